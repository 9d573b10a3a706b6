Charge pump match under mismatch
================================

The charge pump steers unit currents to vtune or to a dummy held at vtune. Its replica amplifier sets the sink gate line (vbn_cp) so that a replica unit with both switches on sits at vtune, which makes the dn current follow the up current. The pump_match row of ``signoff/gurix.toml`` holds the up and dn mismatch within 3 % at every corner, on nominal models. This page shows how far the match spreads when the kit's mismatch models are drawn.

Running the samples
-------------------

You run the samples with ``make pump-mismatch``, which writes its runs into ``build/pump_mismatch/``. The target is not part of CI. It calls ``signoff sim`` on ``benches/pump_mismatch.toml``, which includes ``signoff/gurix.toml`` and adds the bench pump_mismatch and the row pump_match_mismatch. That row asks for 8 samples at the typical corner, so signoff runs the bench 8 times, each with the kit's mismatch sections and its own seed (1 to 8) in the model header.

Each sample runs the match deck of the pump bench at three codes: 0, the top code of the pump table and 7. The deck holds up on in one pump and dn on in a second pump, each fed by its own bias cell, and forces both outputs to 0.3, 0.6 and 0.9 V. The mismatch is 200 (up - dn) / (up + dn) in percent, and the bench prints the worst by magnitude of each code (``updn_mismatch_pct_code0`` and so on) and of all codes and vtune (``updn_mismatch_pct``). The row holds that worst figure between -3 and 3 % in every sample.

Note that the two pumps and their bias cells are separate instances with their own draws. The figure therefore contains the difference between the two reference currents as well as the mismatch between up and dn inside one pump. The netlist is simulated as signoff writes it, so every unit HBT of the bias cell has its own draw.

A sample's printed currents are in ``spec/pump_mismatch/typ_sample_N/command.log`` and its ngspice decks and logs sit beside it. ``spec/table.md`` holds the row's verdict over all samples.

Results
-------

The run below simulated the schematic bias and charge_pump with the kit's mismatch models, 8 seeds at the typical corner (tt, vdd 1.2 V, vcc 1.8 V, 25 C). It ran on commit 40943d4 with uncommitted changes to spice/charge_pump.spice, where the top code of the pump table was 1. The command was the following, and it took 1 min 58 s on two cores.

.. code-block:: sh

   signoff sim benches/pump_mismatch.toml pump_mismatch --corner typ -j 2 --out build/mismatch_work/run1

.. list-table:: Up and dn mismatch in %, by seed, code and vtune
   :header-rows: 1

   * - Seed
     - Code
     - 0.3 V
     - 0.6 V
     - 0.9 V
   * - 1
     - 0
     - +1.03
     - +1.30
     - +1.58
   * - 1
     - 1
     - +2.46
     - +2.62
     - +2.73
   * - 1
     - 7
     - +1.79
     - +1.85
     - +1.81
   * - 2
     - 0
     - -7.34
     - -7.22
     - -7.03
   * - 2
     - 1
     - -4.53
     - -4.41
     - -4.35
   * - 2
     - 7
     - -3.33
     - -3.21
     - -3.21
   * - 3
     - 0
     - +7.33
     - +7.28
     - +7.88
   * - 3
     - 1
     - +8.23
     - +8.18
     - +8.75
   * - 3
     - 7
     - +6.54
     - +6.50
     - +6.93
   * - 4
     - 0
     - -0.62
     - -0.18
     - +0.67
   * - 4
     - 1
     - -0.33
     - -0.13
     - +0.34
   * - 4
     - 7
     - +0.89
     - +1.03
     - +1.36
   * - 5
     - 0
     - +7.49
     - +7.89
     - +8.79
   * - 5
     - 1
     - +10.81
     - +11.16
     - +11.88
   * - 5
     - 7
     - +7.51
     - +7.82
     - +8.30
   * - 6
     - 0
     - +4.26
     - +4.89
     - +6.89
   * - 6
     - 1
     - +5.27
     - +5.82
     - +7.48
   * - 6
     - 7
     - +6.48
     - +6.84
     - +8.07
   * - 7
     - 0
     - -4.51
     - -4.47
     - -4.15
   * - 7
     - 1
     - -4.63
     - -4.66
     - -4.54
   * - 7
     - 7
     - -5.66
     - -5.60
     - -5.56
   * - 8
     - 0
     - -9.72
     - -9.60
     - -9.16
   * - 8
     - 1
     - -9.74
     - -9.65
     - -9.33
   * - 8
     - 7
     - -6.22
     - -6.07
     - -5.72

The worst mismatch is +11.88 % at seed 5, code 1 and vtune 0.9 V, where up gave 97.26 uA and dn 86.35 uA. Only seeds 1 (+2.73 %) and 4 (+1.36 %) stay within 3 %, and the other six miss the row, so pump_match_mismatch fails. The worst of each sample lies between -9.74 % (seed 8) and +11.88 % (seed 5).

Within one sample the figure changes by at most 4.4 points across codes and vtune, and it keeps its sign in every sample but seed 4. Most of the spread is therefore common to all codes and does not come from the switched code groups.
