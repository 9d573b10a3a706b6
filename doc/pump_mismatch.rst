Charge pump match under mismatch
================================

The charge pump steers unit currents to vtune or to a dummy held at vtune. Its replica amplifier sets the sink gate line (vbn_cp) so that a replica unit with both switches on sits at vtune, which makes the dn current follow the up current. The replica node is tied to the dummy through 50 kohm, which carries no current at balance, and 5 pF on vbn_cp sets the loop's dominant pole. Each unit carries 12.5 uA, and each unit source is 56u/3u and each sink 6u/3u, so every unit is compared with a replica of the same area. The pump_match row of ``signoff/gurix.toml`` holds the up and dn mismatch within 3 % at every corner, on nominal models. This page shows how far the match spreads when the kit's mismatch models are drawn.

Running the samples
-------------------

You run the samples with ``make pump-mismatch``, which writes its runs into ``build/pump_mismatch/``. The target is not part of CI. It calls ``signoff sim`` on ``benches/pump_mismatch.toml``, which includes ``signoff/gurix.toml`` and adds the bench pump_mismatch and the row pump_match_mismatch. That row asks for 8 samples at the typical corner, so signoff runs the bench 8 times, each with the kit's mismatch sections and its own seed (1 to 8) in the model header.

Each sample runs the match deck of the pump bench at three codes: 0, the top code of the pump table and 7. The deck forces the pump output to 0.3, 0.6 and 0.9 V and solves two operating points at each, with up held on in the first and dn held on in the second, by altering a source (vside) from 1 to 0. One pump and one bias cell carry both currents, so the figure is the pump's own match and not a difference between two bias cells. The mismatch is 200 (up - dn) / (up + dn) in percent, and the bench prints the worst by magnitude of each code (``updn_mismatch_pct_code0`` and so on) and of all codes and vtune (``updn_mismatch_pct``). The row holds that worst figure between -3 and 3 % in every sample.

The netlist is simulated as signoff writes it, so every unit HBT of the bias cell has its own draw. A sample's printed currents are in ``spec/pump_mismatch/typ_sample_N/command.log`` and its ngspice decks and logs sit beside it. ``spec/table.md`` holds the row's verdict over all samples.

Results
-------

The run below simulated the schematic bias and charge_pump (the pump of 12.5 uA units) with the kit's mismatch models, 8 seeds at the typical corner (tt, vdd 1.2 V, vcc 1.8 V, 25 C), with the pump table whose top code is 4. It took about 2 minutes on two cores. No other corner and no extracted layout were sampled.

.. code-block:: sh

   signoff sim benches/pump_mismatch.toml pump_mismatch --corner typ -j 2

.. list-table:: Worst up and dn mismatch in % over vtune 0.3 to 0.9 V, by seed and code (schematic)
   :header-rows: 1

   * - Seed
     - Code 0
     - Code 4
     - Code 7
   * - 1
     - -2.50
     - -1.99
     - -1.91
   * - 2
     - -2.20
     - -2.19
     - -1.97
   * - 3
     - -1.63
     - -1.56
     - -1.43
   * - 4
     - -0.36
     - -0.35
     - +1.49
   * - 5
     - +1.61
     - +1.82
     - +1.74
   * - 6
     - -0.83
     - -1.00
     - -0.72
   * - 7
     - -2.13
     - -2.09
     - -1.96
   * - 8
     - -2.24
     - +1.31
     - +1.31

Every seed stays within 3 %, from -2.50 % (seed 1, code 0, vtune 0.3 V) to +1.82 %, with a spread of 1.73 % (one sigma over all codes). The earlier pump, whose unit source and sink were about 8 and 3 um2 of gate, spread from -8.39 to +7.02 % over the same seeds (commit 7a901d3).
