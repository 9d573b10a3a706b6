Charge pump match under mismatch
================================

The charge pump steers unit currents to vtune or to a dummy held at vtune. Its replica amplifier sets the sink gate line (vbn_cp) so that a replica unit with both switches on sits at vtune, which makes the dn current follow the up current. The replica node is tied to the dummy through about 200 kohm, which keeps the replica loop stable and carries no current at balance, and 4 pF on vbn_cp sets the loop's dominant pole. The pump_match row of ``signoff/gurix.toml`` holds the up and dn mismatch within 3 % at every corner, on nominal models. This page shows how far the match spreads when the kit's mismatch models are drawn.

Running the samples
-------------------

You run the samples with ``make pump-mismatch``, which writes its runs into ``build/pump_mismatch/``. The target is not part of CI. It calls ``signoff sim`` on ``benches/pump_mismatch.toml``, which includes ``signoff/gurix.toml`` and adds the bench pump_mismatch and the row pump_match_mismatch. That row asks for 8 samples at the typical corner, so signoff runs the bench 8 times, each with the kit's mismatch sections and its own seed (1 to 8) in the model header.

Each sample runs the match deck of the pump bench at three codes: 0, the top code of the pump table and 7. The deck forces the pump output to 0.3, 0.6 and 0.9 V and solves two operating points at each, with up held on in the first and dn held on in the second, by altering a source (vside) from 1 to 0. One pump and one bias cell carry both currents, so the figure is the pump's own match and not a difference between two bias cells. The mismatch is 200 (up - dn) / (up + dn) in percent, and the bench prints the worst by magnitude of each code (``updn_mismatch_pct_code0`` and so on) and of all codes and vtune (``updn_mismatch_pct``). The row holds that worst figure between -3 and 3 % in every sample.

The netlist is simulated as signoff writes it, so every unit HBT of the bias cell has its own draw. A sample's printed currents are in ``spec/pump_mismatch/typ_sample_N/command.log`` and its ngspice decks and logs sit beside it. ``spec/table.md`` holds the row's verdict over all samples.

Results
-------

The run below simulated the schematic bias and charge_pump with the kit's mismatch models, 8 seeds at the typical corner (tt, vdd 1.2 V, vcc 1.8 V, 25 C). It ran on commit 7a901d3 with no uncommitted changes to ``spice/`` or ``benches/pump.py``, and the top code of the pump table was 1. The command was the following, and it took 1 min 36 s on two cores. No other corner and no extracted layout were sampled.

.. code-block:: sh

   signoff sim benches/pump_mismatch.toml pump_mismatch --corner typ -j 2 --out build/mismatch_work/run2

.. list-table:: Up and dn mismatch in %, by seed, code and vtune (schematic, run2)
   :header-rows: 1

   * - Seed
     - Code
     - 0.3 V
     - 0.6 V
     - 0.9 V
   * - 1
     - 0
     - +3.87
     - +4.03
     - +4.78
   * - 1
     - 1
     - +1.80
     - +1.97
     - +2.79
   * - 1
     - 7
     - -0.20
     - +0.06
     - +1.11
   * - 2
     - 0
     - -8.39
     - -7.89
     - -7.45
   * - 2
     - 1
     - -7.02
     - -6.52
     - -6.02
   * - 2
     - 7
     - -7.96
     - -7.31
     - -6.46
   * - 3
     - 0
     - +6.38
     - +6.69
     - +7.02
   * - 3
     - 1
     - +5.67
     - +6.00
     - +6.45
   * - 3
     - 7
     - +3.82
     - +4.20
     - +4.91
   * - 4
     - 0
     - -2.40
     - -2.23
     - -1.71
   * - 4
     - 1
     - -4.14
     - -3.94
     - -3.35
   * - 4
     - 7
     - -1.90
     - -1.56
     - -0.59
   * - 5
     - 0
     - -5.40
     - -5.15
     - -4.71
   * - 5
     - 1
     - -1.62
     - -1.33
     - -0.74
   * - 5
     - 7
     - -2.22
     - -1.80
     - -0.93
   * - 6
     - 0
     - +4.83
     - +5.25
     - +5.97
   * - 6
     - 1
     - +3.29
     - +3.78
     - +4.63
   * - 6
     - 7
     - +3.61
     - +4.33
     - +5.55
   * - 7
     - 0
     - -0.82
     - -0.46
     - +0.05
   * - 7
     - 1
     - -0.39
     - +0.04
     - +0.68
   * - 7
     - 7
     - -3.30
     - -2.72
     - -1.81
   * - 8
     - 0
     - +4.43
     - +5.41
     - +5.75
   * - 8
     - 1
     - +0.52
     - +1.63
     - +2.09
   * - 8
     - 7
     - +3.16
     - +4.32
     - +5.06

The worst mismatch is -8.39 % at seed 2, code 0 and vtune 0.3 V, where up gave 48.06 uA and dn 52.27 uA. None of the 8 seeds stays within 3 %, and the nearest is seed 7, whose worst is -3.30 % at code 7. The row pump_match_mismatch of ``benches/pump_mismatch.toml`` therefore fails, and ``spec/table.md`` reports it missed on the schematic. The worst of each sample lies between -8.39 % (seed 2) and +7.02 % (seed 3).

The spread comes from each unit source and sink being compared with the replica's own source and sink, of about 8 and 3 um2 of gate. Note that at code 7 the eight units average their own draws, yet seed 2 still reads -7.96 % there, because the replica's error is common to every code. Only larger devices would narrow the spread.

Pump of 12.5 uA units
---------------------

The chip's pump is now the pump of 12.5 uA units in its fourth version (doc/design_notes.rst, Pump of 12.5 uA units), whose unit source is 56u/3u and sink 6u/3u and whose replica has the same area as a unit. The samples above are of the earlier pump. An earlier version of the same pump (commit 70bfc08, with caps on the unit drains and four base units) kept every one of the 8 seeds within -2.50 to +1.82 %.

The fourth version was run with the same command on commit 5c038ed less its last change of the table, when the top code of the table was 5 (it is now 4), at codes 0, 5 and 7 and vtune 0.3, 0.6 and 0.9 V, schematic bias and pump, 8 seeds at the typical corner. Every seed stays within 3 %, and pump_match_mismatch is met:

.. list-table:: Worst up and dn mismatch of each seed (schematic, pump of 12.5 uA units)
   :header-rows: 1

   * - Seed
     - Worst (%)
     - Code and vtune
   * - 1
     - -1.53
     - 7, 0.3 V
   * - 2
     - +1.82
     - 0, 0.9 V
   * - 3
     - -2.27
     - 0, 0.3 V
   * - 4
     - -1.58
     - 0, 0.3 V
   * - 5
     - +2.14
     - 0, 0.9 V
   * - 6
     - -2.06
     - 0, 0.3 V
   * - 7
     - -1.49
     - 5, 0.9 V
   * - 8
     - -1.80
     - 0, 0.3 V

Over the 72 readings the mismatch runs from -2.27 to +2.14 %, with a spread of 1.05 % (one sigma).
