Alternation budget
==================

The forwarded clock's period alternation comes from mismatch in the ring, the doubler and fwd_buffer. The doubler's inputs are AC-coupled, so a DC offset between the ring's phases never reaches its tails. What remains is the doubler pair's own offset, the difference in amplitude and shape between the two phases of a pair, and the offset of fwd_buffer's first stage. This budget measures each device group's share on the schematic.

Method
------

Every mismatch model of the kit carries an instance parameter mm_ok, and an instance with mm_ok=0 takes its nominal values. benches/alternation_budget.py writes a copy of the netlist for each device group, with mm_ok=0 on every kit device outside that group, and runs the doubler chain of the doubler bench on each copy. The model header holds the kit's mismatch sections with a fixed seed for each sample, so a sample draws the same values for a group whatever the other groups do. The band and vtune are found once a sample, with every device's mismatch, and every group's run uses them.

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
   * - all devices
     - every device, as in the doubler bench

Run the budget with ``make alternation-budget`` (``CORNER=slow`` or ``CORNER=fast`` picks another corner). It runs outside CI, takes about 15 minutes a corner on three cores, and writes its table to build/alternation_budget/.

Results
-------

RESULTS
