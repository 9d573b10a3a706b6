Alternation budget
==================

The forwarded clock's period alternation comes from mismatch in the ring, the doubler and fwd_buffer. The doubler's inputs are AC-coupled, so a DC offset between the ring's phases never reaches its tails. What remains is the doubler pair's own offset, the difference in amplitude and shape between the two phases of a pair, and the offset of fwd_buffer's first stage. This budget measures each device group's share with ring_core extracted and the other blocks as schematic.

Method
------

Every mismatch model of the kit carries an instance parameter mm_ok, and an instance with mm_ok=0 takes its nominal values. benches/alternation_budget.py writes a copy of the netlist for each device group, with mm_ok=0 on every kit device outside that group, and runs the doubler chain of the doubler bench on each copy. The model header holds the kit's mismatch sections with a fixed seed for each sample, so a rerun draws the same values. A group's draw in its own run need not equal its draw in the run with every device's mismatch, because the devices switched off may take no draw, so the budget compares groups by their statistics and not sample by sample. The band and vtune are found once a sample, with every device's mismatch, and every group's run uses them.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
   * - ring loads
     - the rppd loads of both ring_stage instances
   * - ring pairs and latches
     - the npn13G2 pair and latch units of both ring_stage instances
   * - ring tails
     - the pair, latch and tuning tails of both ring_stage instances
   * - bank
     - both cap_bank instances (capacitors, switches, bleed resistors)
   * - doubler pairs
     - the doubler's pairs, latches, loads, coupling capacitors and input bias
   * - doubler tails
     - the doubler's four tails
   * - fwd_buffer
     - every device of fwd_buffer
   * - fwd_buffer stage 1 pair
     - the 16 + 16 input units of fwd_buffer
   * - all devices
     - every device, as in the doubler bench

The extracted core (build/extracted/ring_core.spice) has lost the schematic's instance names, so the script tells its devices apart by model and by the nets on their terminals. A ring pair or latch unit is an npn13G2 whose emitter is a stage's pair or latch tail, a ring tail is an sg13_hv_nmos with a channel end on such a tail, and a doubler tail one with a channel end on dbl_p, dbl_n or a latch tail of the doubler. Every device on a bank plate belongs to the bank, and every device on a doubler base, collector or reference net to the doubler pairs. The shorted dummies fall in no group.

Because the draws of the devices after a switched-off one can change, a group's own run does not reproduce a given sample. With ``--leave-out`` each group's run switches off only that group's mismatch and keeps every other device's. The draws of the devices before the group then stay as in the sample, and a group whose removal brings a figure back names its cause.

Run the budget with ``make alternation-budget`` (``CORNER=slow`` or ``CORNER=fast`` picks another corner), which draws and extracts the core first. It runs outside CI, takes about 15 minutes a corner on three cores, and writes its table to build/alternation_budget/.

Results
-------

The table below comes from ``make alternation-budget`` at the typical corner with seeds 1 and 2 (``--seeds 1 2``), before the core was drawn, on the schematic with the floorplan's wire estimates, ring loads of w=16u l=7.2u and the AC-coupled doubler. fwd_buffer then had 500 ohm second-stage loads and 0.75 mA followers, which were raised afterwards for cold_swing. Every figure is the worst or the RMS of the two samples.

.. list-table::
   :header-rows: 1

   * - Device group with its mismatch
     - Worst alternation (ps)
     - RMS alternation (ps)
     - Duty farthest from 50 (%)
   * - all devices
     - 1.58
     - 1.22
     - 52.05
   * - ring loads
     - 0.76
     - 0.54
     - 50.07
   * - ring pairs and latches
     - 0.47
     - 0.45
     - 50.18
   * - ring tails
     - 0.05
     - 0.04
     - 50.07
   * - bank
     - 0.14
     - 0.13
     - 50.07
   * - doubler pairs
     - 0.48
     - 0.36
     - 50.15
   * - doubler tails
     - 0.03
     - 0.03
     - 50.06
   * - fwd_buffer
     - 0.04
     - 0.03
     - 49.45

The ring's own groups (loads, pairs and latches) carry most of the alternation, because an offset inside the ring moves each stage's switching point and so the duty of the phases that the doubler combines. The doubler pairs come next. The tails, the bank and fwd_buffer are small. The groups add with their signs, so a sample's whole figure can lie above or below the root sum of its parts.

Two samples give a coarse budget. Run more seeds (``--seeds 1 2 3 4 5 6``) before you move a group's size on its strength.

On the extracted core
---------------------

With ring_core extracted, the doubler bench at the slow corner gave 2.96 ps in sample 13 and 2.39 ps in sample 6, the only two of 16 samples above 2 ps (doc/layout.rst, Schematic against extracted). The budget was run for those two seeds with ``--leave-out`` at the slow corner, by hand on the code of commit caca442, with the script's netlist set to build/extracted/ring_core.reduced.spice, the netlist that signoff simulates, so that each seed draws as in the doubler bench. The script's own search chose band 3 at about 0.41 V where the bench ran band 5 at 0.63 V, so the runs with every device's mismatch differ a little from the bench.

.. list-table::
   :header-rows: 1

   * - Device group without its mismatch
     - Sample 13 (ps)
     - Sample 6 (ps)
   * - none (all devices)
     - 2.68
     - 2.49
   * - ring loads
     - 0.63
     - 0.32
   * - ring pairs and latches
     - 1.44
     - 0.20
   * - ring tails
     - 0.45
     - 2.53
   * - bank
     - 1.56
     - 1.04
   * - doubler pairs
     - 0.61
     - 2.82
   * - doubler tails
     - 0.83
     - 3.86
   * - fwd_buffer
     - 2.52
     - 3.37
   * - fwd_buffer stage 1 pair
     - 2.38
     - 2.73

These runs do not name one group. Leaving out one group moves the figure by up to 2.2 ps down or 1.4 ps up, and the moves do not add up to the whole, because the devices after the group in the deck (the rest of the core, then quad_buffer and the divider, which load the ring) take other draws. Only the ring loads bring both samples under 1 ps, as they led the schematic budget above.

The budget with one group's mismatch at a time ran on the same netlist at the slow corner with seeds 13, 6 and 1 (by hand on the code of commit ea3f320, two ngspice processes, 22 min 40 s).

.. list-table::
   :header-rows: 1

   * - Device group with its mismatch
     - Worst alternation (ps)
     - RMS alternation (ps)
     - Duty farthest from 50 (%)
   * - all devices
     - 2.68
     - 2.16
     - 51.64
   * - ring loads
     - 1.47
     - 1.10
     - 50.27
   * - ring pairs and latches
     - 0.60
     - 0.47
     - 50.29
   * - ring tails
     - 0.33
     - 0.32
     - 50.20
   * - bank
     - 0.34
     - 0.30
     - 50.21
   * - doubler pairs
     - 0.92
     - 0.59
     - 50.29
   * - doubler tails
     - 0.32
     - 0.31
     - 50.20
   * - fwd_buffer
     - 0.35
     - 0.32
     - 50.91
   * - fwd_buffer stage 1 pair
     - 0.34
     - 0.33
     - 50.23

The ring loads lead on the extracted core as on the schematic, then the doubler pairs and the ring pairs and latches. The groups that carry little all read 0.30 to 0.35 ps, which is the floor of the extracted chain at this corner with hardly any mismatch. Three seeds give a coarse budget, and two of them are the worst samples of the mismatch run.
