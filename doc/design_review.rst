Design review
=============

The plan was reviewed before design by reviewers who had only the requirement and the plan, and again later by reading the plan and the requirement. Each row gives the failing case they showed, its severity, the fix, and the bench or run that covers it. A case marked open is on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The filter was sized without the 2 pi of the oscillator gain, so a 200 uA pump gave a crossover of 1.25 to 1.7 MHz and a phase margin under 50 degrees at the corners.
     - high
     - Icp x R1 of about 1.75 V at 18 %/V: R1 = 10 kohm, C1 = 16 pF, C2 = 0.64 pF, Icp = 50 uA x (1 + code) up to 400 uA, and a pump-code table over ratio and band.
     - loop bench (lock_typical, lock), which prints the crossover from the measured ring gain, the pump code and R1; the README quotes it. The phase margin over corners and ratios waits for the model (pending).
   * - R2
     - Lock by a 32-cycle frequency window accepts a loop a few percent off, and the search end check accepted errors beyond the fine tuning's reach.
     - high
     - Lock by phase from a never-cleared edge difference, search ends on the nearer of two candidates counted over 128 cycles, fail flag when the error exceeds the fitted reach.
     - The logic and its bench are not built yet (pending).
   * - R3
     - The ring gain was too low for range, overlap and the search residual once the rppd and cmim spreads were counted.
     - high
     - Ring gain at least 13.5 %/V at the slow corner with a tuning reference that does not fall with temperature, and a bank sized from the corner spread.
     - ring bench at typ, slow and fast (range_low, range_high, band_overlap).
   * - R4
     - The kit's npn13G2 mismatch does not shrink with device size, so single-device pairs miss the alternation and duty limits.
     - high
     - Every pair that sets phase or duty is built of unit instances.
     - doubler bench, 16 mismatch samples at each corner (alternation, duty_cycle), and the doubler bench's offset mode, a DC run of one 16-unit pair under the mismatch library (1.04 mV sigma at typical against 5.3 mV for single devices, hand run on the schematic).
   * - R5
     - The divider's NMOS tails could not be driven straight from the ring, and the doubler tails sit too low for a CML pair.
     - high
     - AC coupling through cap_cmim with an rppd bias at both interfaces, with the same load on the Q dummy.
     - ring bench at every corner (ring_division): in the runs at bands 0 and 31 with vtune at 0 V and at vdd, which hold the lowest and highest ring frequency of the corner and two between, the cml_div2 pair and cml2cmos that the ring drives must divide by 2 and 4; at the fast corner the second stage does not (open, pending, ring_division). Divider bench at 2.2, 2.8 and 3.5 GHz at every corner (divider_counts), through the TSPC divider. Doubler bench at -40 C and vcc = 1.71 V at every corner (cold_tail, at least 0.25 V across every tail of the ring, doubler, fwd_buffer and quad_buffer; cold_swing, at least 0.4 V of differential swing at 6.4 GHz).
   * - R6
     - With the bias off, thin-oxide tails on vcc nodes see more than 1.32 V.
     - medium
     - sg13_hv tails and mirrors on vcc nodes, no lv device above 1.32 V in any state, no npn above 1.6 V collector to emitter.
     - bias_off bench at vcc = 1.89 V and vdd = 1.26 V at -40, 25 and 125 C at every corner (bias_off_lv, bias_off_vce).
   * - R7
     - The spur estimate used the undersized loop gain.
     - medium
     - The estimate is stated on the forwarded clock at the final gain, and the pump matches within 3 %.
     - pump bench (reference_spur, pump_match) prints the simulated spur beside the hand estimate. The estimate counts only the DC mismatch and sits about 35 dB below the simulated spur, which comes from switching charge.
   * - S1
     - In lock the Gray-coded div_out count can change just as the reference domain samples it, so the running edge difference moves by one now and then and lock is never declared.
     - high
     - The first synchroniser stage is clocked on the falling edge of ref_in, half a reference period from the locked div_out edge, and the half-cycle path to the second stage is constrained.
     - The logic is not built yet (pending, lock_sampling).
   * - S2
     - Alternation and duty are bound to the extracted ring and doubler, but the plan judged them on the schematic, so unequal wiring on I0 and I180 could pass every row and fail only after layout.
     - high
     - The ring and doubler get a klayout.db layout, DRC, LVS and a configuration of kind analog that holds alternation and duty on the extracted netlist, which the loop then uses.
     - The layout is not built yet (pending, layout). Until then the rows are printed as schematic figures.
   * - S3
     - With vtune driven to a rail during acquisition the latch of the two-stage ring could lose the current it needs, the ring stops, no div_out edge resets the detector and vtune stays at the rail.
     - high
     - The latch has a fixed tail of 2 mA that tuning never takes away, and tuning adds pair current on top.
     - ring bench at every corner: bands 0 and 31 with vtune at 0 V and at vdd oscillate (ring_stall), and the ring-driven divider must divide by 2 and 4 there (ring_division), which it does not yet at the fast corner (open, pending).
   * - S4
     - A band chosen at one temperature has about 2.5 % of tuning left for drift, so a part that locks cold and warms up can run out of range and lose lock.
     - medium
     - A drift budget for a held band over temperature and supply, with the fine range or a compensated ring sized to meet it.
     - Not budgeted or measured yet (pending, drift_budget).
   * - S5
     - With vtune pinned at a rail and the ring 0.3 % slow, the edge difference slips once in 333 cycles, so lock is declared between slips and is high about 80 % of the time.
     - high
     - Lock also requires every div_out edge within about 1 ns of its ref_in edge, and misses clear lock and restart the count.
     - The logic is not built yet (pending, lock_phase_window).
