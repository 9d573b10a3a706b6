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
     - loop bench (lock_typical, lock), which prints the crossover from the measured ring gain, the pump code and R1; the README quotes it. The model bench gives the phase margin over the corners and ratios (phase_margin), with tune_vi's pole in the loop.
   * - R2
     - Lock by a 32-cycle frequency window accepts a loop a few percent off, and the search end check accepted errors beyond the fine tuning's reach.
     - high
     - Lock by phase from a never-cleared edge difference, search ends on the nearer of two candidates counted over 128 cycles, fail flag when the error exceeds the fitted reach.
     - logic bench (logic_failures, logic_cases): the ring held 0.5, 2 and 4 % off after lock with the pump disabled, end bands 2, 4 and 6 % short, in Verilator and Icarus.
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
     - ring bench at every corner (ring_division): in the runs at bands 0 and 31 with vtune at 0 V and at vdd, which hold the lowest and highest ring frequency of the corner and two between, the cml_div2 pair and cml2cmos that the ring drives must divide by 2 and 4, which they do at every corner. Divider bench at 2.2, 2.8 and 3.5 GHz at every corner (divider_counts), through the TSPC divider. Doubler bench at -40 C and vcc = 1.71 V at every corner (cold_tail, at least 0.25 V across every tail of the ring, doubler, fwd_buffer and quad_buffer; cold_swing, at least 0.4 V of differential swing at 6.4 GHz).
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
     - logic bench, case with div_out edges on the reference edge and unequal Gray-bit delays (logic_failures). The flow constrains the half-cycle path (flow/constraint.sdc, flow bench setup_slack).
   * - S2
     - Alternation and duty are bound to the extracted ring and doubler, but the plan judged them on the schematic, so unequal wiring on I0 and I180 could pass every row and fail only after layout.
     - high
     - The ring and doubler get a klayout.db layout, DRC, LVS and a configuration of kind analog that holds alternation and duty on the extracted netlist, which the loop then uses.
     - signoff/ring_core.toml (drc, lvs, pex, core_reach and the planted wrong-size bank unit), and every bench of signoff/gurix.toml on the extracted core: the doubler bench judges alternation and duty_cycle there (alternation missed on the extracted core, pending; doc/layout.rst).
   * - S3
     - With vtune driven to a rail during acquisition the latch of the two-stage ring could lose the current it needs, the ring stops, no div_out edge resets the detector and vtune stays at the rail.
     - high
     - The latch has a fixed tail of 2 mA that tuning never takes away, and tuning adds pair current on top.
     - ring bench at every corner: bands 0 and 31 with vtune at 0 V and at vdd oscillate (ring_stall), and the ring-driven divider must divide by 2 and 4 there (ring_division), which it does at every corner.
   * - S4
     - A band chosen at one temperature has about 2.5 % of tuning left for drift, so a part that locks cold and warms up can run out of range and lose lock.
     - medium
     - A drift budget for a held band over temperature and supply, with the fine range or a compensated ring sized to meet it.
     - ring bench at every corner (hold_drift): the band that puts 3.2 GHz at vdd/2 is held while temperature and supply move to their other ends, against the fine range left to the window's edge.
   * - S5
     - With vtune pinned at a rail and the ring 0.3 % slow, the edge difference slips once in 333 cycles, so lock is declared between slips and is high about 80 % of the time.
     - high
     - Lock also requires every div_out edge within about 1 ns of its ref_in edge, and misses clear lock and restart the count.
     - logic bench, case with the loop pinned at a rail 0.3 % slow (lock never rises), and the slipping cases of W5 (logic_failures).
   * - V1
     - The doubler's tails follow the higher of each phase pair, so the ring's own DC offset between ip and in (2.5 to 4.8 mV in the first loop) made alternate humps unequal and gave up to 8 ps of period alternation.
     - high
     - The ring phases are AC-coupled into the doubler pairs through cap_cmim with one common rppd bias, and the remaining terms are budgeted by device group.
     - doubler bench, 16 mismatch samples at each corner (alternation, duty_cycle); the budget by device group (doc/alternation_budget.rst, ``make alternation-budget``).
   * - V2
     - At the fast corner the second cml_div2 did not divide with the ring at band 0 (2.3 to 3.0 GHz at its input) or at band 31 with vtune at 0 V (1.0 GHz).
     - high
     - The cml_div2 tail reference holds a share that does not rise with temperature (5/16 of the PTAT unit and about 33 uA through an rppd), and the hold tails are 1.5 times the track tails, so the latch holds at -40 C with bcs passives.
     - ring bench at every corner (ring_division); divider bench with 1.0 to 6.4 GHz at the ring taps at every corner (divider_prescale).
   * - V3
     - The unit tail (w=2u l=1u) needed 1.51 V of gate at the slow corner and lost 20 to 35 % of its current at 0.25 V of drain.
     - medium
     - A unit tail of sg13_hv_nmos w=24u l=1.5u at 50 uA, used by every block, with every tail count re-derived.
     - bias bench (the unit's current at 0.25 V as a share of its current at the mirror's drain voltage, row tail_share); doubler bench at -40 C and vcc = 1.71 V (cold_tail).
   * - V4
     - With en low, tune_vi still fed about 0.2 mA into each ring stage, so the ring was not off.
     - medium
     - tune_vi has an enable that pulls vtn to vss.
     - bias_off bench (the ring's current with en low).
   * - V5
     - The spur estimate counted only the DC mismatch of up and dn and sat 32 dB below the pump bench.
     - medium
     - The estimate is taken from the pump's measured net charge per cycle.
     - pump bench (the estimate beside the simulated spur, and their difference).
   * - V6
     - The clean-clone CI run took 82 minutes, with no room for the model, the logic, the layout and the flow.
     - high
     - The loop and model rows start first, the doubler's per-sample search is cut to short runs, the ring runs are shortened, the model and loop benches fit the ring from ten short runs, and each fault is aimed at a short bench. With the drawn core in every bench the run took 57.4 minutes (clean-clone run of 982a4fc); the benches now simulate each set of unit HBTs of the clock path as one instance at the corners without mismatch, run ring and doubler decks with the KLU solver first, make the block fit once a corner for the model and loop benches, and run the transistor run for six cycles, and the run takes 29.6 minutes (clean-clone run of e375848, doc/design_notes.rst, Simulation time).
     - the wall time of .ci/run on a clean clone, bench by bench, recorded with each landing.
   * - V7
     - range_high held only 5 % of margin at the slow corner on the schematic, with wire estimates that came from no floorplan.
     - high
     - A floorplan of ring_core (doc/floorplan.rst) gives the wire estimates of the four phases and the doubler outputs, and the ring is resized with them.
     - ring bench at every corner (range_high, range_low, band_overlap).
   * - V8
     - The band search counted with the pump running, so vtune was driven to a rail during every trial.
     - high
     - pump_en from the logic holds the detector's flip-flops in reset while the search runs.
     - pump bench (vtune excursion from the hold level over one search trial with pump_en low); the model's cold start (cold_start).
   * - V9
     - The benches computed the pump code from the gain they measured at their own corner, which the chip cannot do.
     - medium
     - The pump, model and loop benches take the code from the logic's table of ratio and band (model/pump_table.py, generated into rtl/pump_table.svh).
     - model bench (phase_margin at every corner and ratio with the tabled code); pump bench (reference_spur at the tabled code).
   * - V10
     - Without spice/ring.spice the pump bench fell back to a constant ring gain and still printed a spur.
     - low
     - A missing ring is an error.
     - unit test of the pump bench.
   * - W1
     - Acquisition drives vtune outside 0.3 to 0.9 V, where a model fitted inside the window is wrong and the pump loses headroom.
     - high
     - The model's ring is fitted from 0 V to vdd, the pump's current against vtune out to the rails, and the model's assertions hold 0 V to vdd.
     - model bench (cold_start at every corner and ratio).
   * - W2
     - A 100 ps step from the hold level made the comparison with transistors hostage to a 0.1 % fit error.
     - high
     - The transistor run starts at the chip's own lock vtune with div_out about 1 ns late.
     - loop bench (model_agreement) at every corner.
   * - W3
     - Large steps never test the detector's gain near lock, where the margin is set.
     - medium
     - The detector and pump are fitted as charge per cycle over plus and minus 1 ns, and the settling run is compared again after a step of about 20 ps.
     - loop bench (model_agreement, worst of the three comparisons).
   * - W4
     - With the reference stopped, lock stayed high, because the logic runs on ref_in.
     - medium
     - A watchdog clocked by div_out clears lock and sets lost lock when the reference domain's toggle stops for 4 of its cycles.
     - logic bench, case with the reference stopped (logic_failures).
   * - W5
     - A loop that slips slowly at a rail showed lock now and then.
     - medium
     - After lost lock, lock stays low until a new search or a write that clears lost lock.
     - logic bench, cases slipping 0.05 % at N = 32 and 0.1 % at N = 24 (logic_failures).
   * - X1
     - The pump's replica loop oscillated at 55 MHz with no detector edges, because the switches cascode the replica node to about 2 Mohm and put its pole under the amplifier's crossover.
     - high
     - A 200 kohm resistor from the replica node to the dummy brings that pole above the crossover, and 4 pF on vbn_cp (over twenty times the gate load of the largest group) is the one dominant pole at every code.
     - pump bench at every corner (pump_kick): a 1 fC kick into vbn_cp and a 10 fC kick into the dummy of the idle pump at codes 0, 3 and 7, with the share of the first swing left after 200 ns.
   * - X2
     - Disabled pump groups kept toggling their switches with their source and sink off, so their nodes floated and switched charge onto a dummy held by 10 uA, and long pulses delivered 72 to 78 % of Icp times the phase.
     - high
     - Each group's switch gates pass through pass gates, and a disabled group holds its output switches off and its dummy switches on, so its nodes rest on the dummy.
     - pump bench at every corner (pump_linearity): the charge a cycle at 25 phase errors, each the mean of 8 cycles, at code 7, within 10 % of a straight line at plus and minus 200 and 1200 ps (codes 0 and the table's highest until the clean-clone run of 301c180, and since then into the filter by the model and loop benches' charge fits, not judged against the line); pump_match at nominal and doc/pump_mismatch.rst under mismatch.
   * - X3
     - The charge fit read the last of three cycles a point on a 10 ps grid, and the cycle chosen alone put the zero of the charge curve anywhere from -6 to +16 ps, so after the 20 ps step the model and the transistors settled at different phases.
     - high
     - Each point is the mean of eight cycles, 4 ps apart within 20 ps of lock from a fine pass about the coarse pass's zero (2 ps apart until the fit was shortened for CI time), out to 1.2 ns, with div_out from the settling run's own behavioural divider and the time step held at the detector's inputs.
     - loop bench at every corner (model_agreement), which prints ``lock_gap_ps``, the model's lock phase less the settling run's.
   * - X4
     - No pump code gave 55 degrees with C1 = 16 pF, the worst margin being 50.24 degrees at slow.
     - medium
     - C1 = 40 pF, later 48 pF for the redrawn ring's gain, C2 in all kept at about 0.8 pF, and the pump-code table derived again from the three corners.
     - model bench at every corner and ratio (phase_margin, and phase_margin_55 with the detector gain at the measured value and at 1.2 and 1.4 Icp); the planted fault filter_c1_quarter must fail filter_zero, the filter bench's zero of R1 and C1 against the 10 kohm and 40 pF for which the table holds 55 degrees (it failed phase_margin on the model bench until the filter bench took it over, to save the model bench's rerun at every corner).
   * - X5
     - The loop bench read the model bench's fit from a folder of the sign-off command's run tree under a file lock, so it waited behind the model bench and depended on the run tree's layout.
     - high
     - Each bench makes its own fits in its own run folder, and model.shared_fit is gone.
     - no shared folder or lock in benches/; each loop run folder holds its own ring, charge, filter and tune decks.
   * - X6
     - The doubler pairs set most of the alternation, and one mV on the Q pair gave 1.08 ps at slow against 0.45 ps on the I pair.
     - high
     - The Q pair's excess came from fwd_buffer, which passed 3.2 GHz 1.9 times as strongly as 6.4 GHz, so a widened low pulse delayed the next rising edge (doc/design_notes.rst, Q pair offset turned into more alternation by fwd_buffer). Its stages now have 4 and 2 units a side. The doubler pairs have 32 units a side, the ring loads four interleaved segments of four times the area, and the ring's tails 60, 52 and 54 units, the latch share chosen for the swing at 3.2 GHz.
     - budget bench at slow (alternation_spread, each group's sensitivity times the kit's spread, the I and Q pairs 0.42 ps/mV each); doubler bench (alternation) at every corner.
   * - X7
     - The doubler's bias line carried the reference's current past the matched taps of its four bias resistors.
     - medium
     - The reference tail, load and hold capacitor meet a feeder that joins the line at its middle, and the bias resistors tap it symmetrically.
     - the hand estimate of every bias line's drop between matched taps in doc/layout.rst (Bias lines), under 0.05 mV.
   * - X8
     - The first divider stage loaded its slave and not its master, so swapping its clock inputs moved the nominal alternation at slow from -0.16 to +0.28 ps.
     - low
     - Followers on both latches of the first stage, the half-size cml_div2_light as the second stage on the slave's followers, a passive copy of its clock input on the master's, and the same wire on every output of the first stage and of the Q dummy.
     - budget bench at slow: divider_swap_ps, the nominal alternation with the clock inputs swapped less that in order (0.001 ps), beside nominal_ps.
   * - X9
     - The transistor run was six cycles from 0.9 ns late at the model's lock vtune, and never in lock.
     - high
     - Ten reference cycles from the vtune at which the transistor ring runs within 0.02 % of 3.2 GHz (lock runs of the ring bench's deck from a warm run's levels), with div_out about 200 ps late, vtune held at that level until pump_en rises, and power read in it.
     - loop bench at every corner: the ten counted periods, the sign of the first vtune step (transistor_count, transistor_sign) and power.
   * - X10
     - The doubler bench read its window while the couplings were still settling (3.51 ps against 2.26 ps settled for slow sample 6).
     - high
     - The bench runs to 13.6 ns and reads two windows of 16 periods that end the run, runs once more to 20 ns when they differ by more than 0.05 ps, and fails if they still differ.
     - doubler bench at every corner: alternation_earlier_ps beside alternation_ps for every sample.
   * - Y1
     - A C2 of 0.26 pF would cost 7 to 9 dB of spur, and no filter gives 55 degrees at a 5.7 MHz crossover.
     - high
     - C2 in all stays about 0.8 pF, over 0.61 of the first loop's value, and the table keeps the crossover at or under 4.4 MHz where a code allows it (the fast corner at N = 32 reaches 4.47 MHz with Kd at 1.4 Icp on the lowest code, with 58 degrees).
     - model bench (phase_margin_55, and the crossover and closed-loop bandwidth printed for each ratio); pump bench (reference_spur, at most -38 dBc aimed).
   * - Y2
     - A dummy holder of one unit's current and 0.36 pF let a one-sided pulse pull the dummy to a rail from code 2 up, and the replica loop's bandwidth fell eightfold at code 7.
     - high
     - Holder tails of 1.25 Icp on each side in groups that follow the code, 2 pF on the dummy, and a compensation capacitor of 4 pF against about 0.2 pF of gate load at code 7.
     - pump bench at every corner: the dummy's largest excursion from vtune in the charge runs at code 7 (and at codes 0 and the table's highest up to the clean-clone run of 301c180), and the kick at code 7 (pump_kick).
   * - Y3
     - A spread under 1 ps fails the 2 ps row one seed in two; the budget is a spread of 0.68 ps.
     - high
     - The spread is budgeted as each group's sensitivity times the kit's spread and printed beside the worst sample. The ring's extra current bought range rather than base amplitude until the latch's share was raised (doc/design_notes.rst, Base amplitude not raised by the ring current). The spread is 0.61 ps at slow.
     - budget bench at slow (alternation_spread); doubler bench (alternation) at every corner.
   * - Y4
     - The model started from the transistor ring's vtune, where its ring table can be off by 0.13 to 0.17 %, which alone uses up the 20 % of a 200 ps step.
     - medium
     - The model starts from the transistor ring's frequency measured by the lock runs, through a scale on its ring table.
     - loop bench at every corner: it prints the transistor run's ring frequency before its first reference edge and the model's start frequency, and gives no model_error_pct when they differ by more than 0.03 %.
   * - Z1
     - Idle, the dummy sat 35 mV (typical, code 0) to 149 mV (slow, code 7) below vtune at 0.9 V, because the holder's pmos-input half was in triode from 0.5 V up, and the lock run at 0.9 V carried -3.08 fC a cycle, 11 dB more tone than at 0.6 V.
     - high
     - The chip's pump is now the pump of 12.5 uA units in its fourth version (doc/design_notes.rst, Pump of 12.5 uA units), and holder_offset is met at every corner (README, results table). Its holder:  nmos and pmos input pairs into a folded cascode, a class-A output of 165 to 215 uA, 49 to 62 dB of loop gain, 2 pF on the dummy; every length at least 0.5u. At each window end one input pair turns off and its tail leaves saturation, which cannot be avoided with the inputs at vtune on 1.14 V; the active pair's tail keeps 165 mV or more.
     - pump bench at every corner: holder_offset (idle .dc sweep of vtune from 0.3 to 0.9 V at codes 0 and 7, at most 5 mV), lock runs at 0.3, 0.6 and 0.9 V with reference_spur the worst of the three; the pump's own DC decks at the four crossings (doc/crossings.rst).
   * - Z2
     - The replica loop had 18 degrees of margin at ss, -40 C and vtune 0.57 V and rang at 47 MHz, while pump_kick, which reads only what is left after 200 ns, passed.
     - high
     - Met at every corner by the pump of 12.5 uA units, replica_margin and kick_second_swing both (README, results table). It uses L = 2u amplifier devices with 4 uA tails, 50 kohm of rppd from the replica node to the dummy, 5 pF on vbn_cp: 72 to 90 degrees with the crossover 4.6 times or more under the amplifier's own 45-degree lag.
     - pump bench at every corner: replica_margin (the loop broken at the replica sink's gate for an .ac at vtune 0.3, 0.57 and 0.9 V, codes 0 and 7, at least 45 degrees) and kick_second_swing (at most a fifth of the first swing); the pump's .ac decks at the four crossings.
   * - Z3
     - A code change while the loop ran put about 50 fC on vtune (code 3 to 4 at typical, a 56 mV dip), because parked gate lines rested at the rails, and the logic changed the code on the edge that closed the loop.
     - high
     - The logic loads a new code under hold and raises pump_en ten reference cycles later, and refuses a pump write while the loop runs, so the chip never changes code while pumping. The pump of 12.5 uA units keeps every unit source and sink biased at every code and steers a disabled group to the dummy, and its switch lines make before they break; code_step and code_step_phase are met at every corner (README, results table). At the fast_wcs crossing code_step_phase read 10.7 ps (doc/crossings.rst).
     - pump bench at every corner: code_step and code_step_phase (code 3 to 4 and the table's step at N = 32, in lock); logic bench cases pump_under_hold and pump_write_tracking.
   * - Z4
     - The unit sources were 36 to 63 mV into triode at vtune 0.9 V at slow, and Icp fell 8 %.
     - medium
     - Met at every corner by the pump of 12.5 uA units, whose units of 12.5 uA have 56u/3u sources in 7 fingers of 8u (README, results table).
     - pump bench at every corner: icp_window (Icp at 0.3 and 0.9 V within 3 % of its 0.6 V value) with Icp printed at each; the pump's DC decks at the crossings.
   * - Z9
     - Calibrated rose one cycle after busy fell, so the status read 0x00 for one cycle at the end of a search; lost lock read low for one cycle after lock fell.
     - low
     - The status takes the sequencer's own edges: busy falls and calibrated rises in the same cycle, lost lock reads high from the cycle in which lock falls.
     - logic bench cases status_search_end and status_lock_loss, which read the status on every cycle, in Icarus and Verilator.
   * - T5
     - With pump steps of 2 and 1.5 times, a band whose gain was above about 18 %/V fell back to code 0, a crossover near 2 MHz and a closed-loop bandwidth of 2.3 to 2.9 MHz.
     - medium
     - The chip's pump is Icp = 12.5 uA x (143/56 + code), adjacent codes at most 1.4 times apart; with four base units the fast corner's N = 32 could not get under 4.4 MHz at code 0, and with the redrawn ring's higher gain neither could three. The table was derived again from the model bench's fits at the three corners, and crossover_low and crossover_high are rows of the model bench (README, results table, with each ratio's crossover and closed-loop bandwidth in doc/datasheet.rst).
     - model bench at every corner (phase_margin_55, and each ratio's crossover and closed-loop bandwidth printed); model/pump_table.py counts a tabled crossover under 3.3 MHz as a miss.
   * - D1
     - doc/logic.rst called band 0 the fastest and gave the earlier pump's Icp; the datasheet named two missed rows where its table marks four.
     - low
     - Each statement now says what the ring, pump and run do.
     - reading, no bench
