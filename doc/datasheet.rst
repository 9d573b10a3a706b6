Gurix datasheet
===============

Gurix is a clock multiplier for the transmit side of a die-to-die link on IHP SG13G2. From a 100 MHz reference it forwards a 4.8, 5.6 or 6.4 GHz clock to the link and hands quadrature half-rate clocks (2.4, 2.8 or 3.2 GHz) to a 12.8 Gb/s serializer. A two-stage npn13G2 ring with a switched capacitor bank runs at half the forwarded frequency, and a regenerative doubler builds the forwarded clock from its four phases. An integer-N loop with N = 24, 28 or 32 locks the ring to the reference, and on-chip logic brings it up, searches the band and reports lock.

The ring and doubler are drawn as one cell, ring_core, and every bench simulates its extracted netlist with the other blocks as schematics. The results table comes from one sign-off run of that netlist, and the section on the layout sets it beside the earlier schematic with estimated wire loads. Every figure names its run and says whether it comes from the schematic, the extracted layout or the model.

Block diagram
-------------

::

                vdd = 1.2 V                                          |   vcc = 1.8 V
    ref_in --> ref_buffer --> pfd --> charge_pump --> loop_filter ---+--> tune_vi --> ring_core (drawn): ring_stage x2 + cap_bank x2
                               ^  pump_en    ^ icp[2:0]   ^ hold     |                 | I0 I180    Q90 Q270
                               |                                     |                 +--> doubler (in ring_core) --> fwd_buffer --> fwd_p, fwd_n
                               |                                     |                 +--> quad_buffer x2 --> ser_i*, ser_q*
    div_out, win <-- tspc_div <-- cml2cmos <- cml_div2_light <- followers <- cml_div2 <--+ I phases (dummy cml_div2 on Q)
      |              (6, 7, 8)
      +--> logic (ref_in clock): sequencer, band search, lock detect, registers --> en band[4:0] ratio[1:0] icp[2:0] hold pump_en
    bias (PTAT core with start-up) feeds every block

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 52

   * - Pin
     - Direction
     - Domain
     - Function
   * - vcc, vdd, vss
     - supply
     -
     - 1.8 V HBT supply, 1.2 V CMOS supply, ground, each within 5 %
   * - ref_in
     - input
     - vdd
     - 100 MHz reference
   * - rst_n
     - input
     - vdd
     - reset, asserted asynchronously and released on the second rising edge of ref_in
   * - reg_addr[2:0], reg_wdata[7:0], reg_write
     - input
     - vdd
     - register write port, sampled on the rising edge of ref_in
   * - reg_rdata[7:0]
     - output
     - vdd
     - read data of reg_addr
   * - fwd_p, fwd_n
     - output
     - vcc
     - forwarded clock, at least 0.4 V differential peak to peak into the link input
   * - ser_i_p, ser_i_n, ser_q_p, ser_q_n
     - output
     - vcc
     - quadrature half-rate clocks into the serializer inputs
   * - lock
     - output
     - vdd
     - high while locked

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 14 58 18

   * - Address
     - Name
     - Bits
     - Access
   * - 0
     - control
     - enable [0], start calibration [1], band override [2], recalibrate on loss of lock [3]
     - read and write
   * - 1
     - band
     - band code [4:0], the search result or the override
     - read and write
   * - 2
     - ratio
     - ratio code [1:0] (0: N = 24, 1: N = 28, 2: N = 32); a write starts a new search
     - read and write
   * - 3
     - pump
     - pump-current code [2:0], Icp = 12.5 uA x (143/56 + code), set from the table after each search; a write is refused with the error bit while the loop runs
     - read and write
   * - 4
     - status
     - locked [0], lost lock [1], calibrated [2], calibration failed [3], busy [4], error [5]
     - read; [1] and [5] clear on a write of 1

A write of ratio code 3 or to an unused address is refused and sets the error bit, with no state lost. doc/logic.rst gives the rules for writes during a search.

Start-up
--------

After reset the logic raises en and waits 64 reference cycles for the bias. It then searches the band for the chosen ratio with the loop filter held at vdd/2 and the detector held off: five trials of 72 cycles set the band code from its top bit down, and two checks of 136 cycles keep the nearer of the found band and its neighbour. The logic then loads the pump code that its table gives for the ratio and band with the filter still held, waits ten reference cycles, releases the filter and the detector, and raises lock once the phase has stayed inside the lock window. When the best band leaves the ring more than 3.9 % off the target at vdd/2 (from 3.1 %, depending on where the count window falls), the search sets calibration failed and the loop is not closed. Reset to lock takes at most 9.65 to 9.95 us in the loop model, the slowest ratio at each corner (model bench, clean-clone run of 982a4fc, model fitted to the extracted core), against 20 us.

.. figure:: plots/cold_start.png

   Cold start at N = 32, from reset release to lock, in the SystemVerilog model under Verilator. The model's parameters come from the model bench at typical on the extracted ring core (clean-clone run of 982a4fc), and ``make cold-start-plot`` drew the run.

While hold is high, vtune stays at vdd/2 and the band code steps through the five trials and two checks of the search, here ending at band 12. When hold falls, the first detector pulses lift vtune by about 0.2 V, vtune settles near 0.58 V within about 0.5 us, and lock rises at 9.93 us, once the lock detector has counted its 256 cycles. In the same run the cold start of the slowest ratio took 9.65 us at slow, 9.77 us at fast and 9.95 us at typical.

Loop bandwidth
--------------

The specification asks for a loop bandwidth of 5 MHz. The pump-code table sets, for each ratio and band, the code whose open loop crosses over at or under 4.4 MHz with 55 degrees at the detector gain anywhere from 1.2 to 1.4 Icp. In the model bench's fits of commit 5c038ed (hand runs at the three corners, model fitted to the extracted ring core and the schematic blocks) every tabled crossover lies at 3.48 to 4.35 MHz, and the closed loop's -3 dB bandwidth at 5.92 to 8.05 MHz, at 55.2 to 61.8 degrees (doc/model.rst, Derivation of the pump-code table). In the clean-clone run of 919a792 the model bench's crossovers at the bands that its search kept lay at 3.393 to 4.235 MHz over the three corners and ratios (crossover_low and crossover_high, model fitted to the extracted core), with phase_margin_55 at 55.60 degrees or more.


Results
-------

The results come from one run of ``.ci/run`` on a clean clone of commit 736cc85 (2026-12-23, 8 cores, empty HOME), the clean-clone run of 736cc85, with the figures that the README gives. It ended in ``SIGNOFF PASS`` for the drawn core and in ``SIGNOFF FAIL`` for the chip only because its open list still named the met alternation row and not the three regressed rows, which the next commit corrects. It covers the three corners: typ (tt, 1.2 V / 1.8 V, 25 C), slow (ss, 1.14 V / 1.71 V, 125 C, wcs passives) and fast (ff, 1.26 V / 1.89 V, -40 C, bcs passives). Every bench that holds the ring simulates ring_core extracted, with the other blocks as schematics. A figure with several samples or conditions gives the worst one and where it fell. The run misses four rows (model_agreement, pump_match, code_step_phase and pump_linearity) and meets the other 48 that it judges, besides two stretch rows that it only prints. The jitter is an estimate from device noise.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 12 20 14

   * - Row
     - Limit
     - typ
     - slow
     - fast
     - Source
     - Status
   * - lock_typical
     - at most 25 ps
     - 1.196
     - -
     - -
     - loop bench, extracted core
     - met
   * - lock
     - at most 25 ps
     - 1.196
     - 13.46
     - 1.936
     - loop bench, extracted core
     - met
   * - model_agreement
     - at most 20 %
     - 7.781
     - 46.35
     - 14.88
     - loop bench, extracted core
     - missed, pending
   * - power
     - at most 60 mW
     - 51.54
     - -
     - -
     - loop bench, extracted core
     - met
   * - jitter
     - at most 6 ps rms
     - -
     - 3.057
     - -
     - model bench, model fitted to the extracted core
     - met
   * - jitter_stretch
     - at most 4 ps rms
     - -
     - 3.057
     - -
     - model bench, model fitted to the extracted core
     - stretch, printed
   * - phase_margin
     - at least 50 deg
     - 56.7
     - 56.38
     - 58.45
     - model bench, model fitted to the extracted core
     - met
   * - cold_start
     - at most 20 us
     - 9.755
     - 9.815
     - 9.755
     - model bench, model fitted to the extracted core
     - met
   * - range_low
     - at most 4.8 GHz
     - 2.497
     - 1.947
     - 3.476
     - ring bench, extracted core
     - met
   * - range_high
     - at least 6.4 GHz
     - 8.311
     - 6.682
     - 10.76
     - ring bench, extracted core
     - met
   * - band_overlap
     - at least 5 %
     - 19.27
     - 11.87
     - 30.02
     - ring bench, extracted core
     - met
   * - alternation
     - at most 2 ps
     - 1.301 (sample 14)
     - 1.086 (sample 2)
     - 1.714 (sample 14)
     - doubler bench, extracted core
     - met
   * - alternation_stretch
     - at most 1 ps
     - 1.301 (sample 14)
     - 1.086 (sample 2)
     - 1.714 (sample 14)
     - doubler bench, extracted core
     - stretch, printed
   * - duty_cycle
     - at least 46 and at most 54 %
     - 48.62 to 51.89
     - 48.64 to 52.28
     - 48.63 to 51.72
     - doubler bench, extracted core
     - met
   * - reference_spur
     - at most -35 dBc
     - -42.97
     - -45.66
     - -40.38
     - pump bench (worst of vtune 0.3, 0.6 and 0.9 V), extracted core
     - met
   * - logic_failures
     - at most 0
     - 0
     - -
     - -
     - logic bench, RTL in the model
     - met
   * - logic_cases
     - at least 6
     - 42
     - -
     - -
     - logic bench, RTL in the model
     - met
   * - reset_unknowns
     - at most 0
     - 0
     - -
     - -
     - logic bench, RTL in the model
     - met
   * - setup_slack
     - at least 0 ns
     - 1.821
     - -
     - -
     - flow bench, routed logic
     - met
   * - hold_slack
     - at least 0 ns
     - 0.0632
     - -
     - -
     - flow bench, routed logic
     - met
   * - route_violations
     - at most 0
     - 0
     - -
     - -
     - flow bench, routed logic
     - met
   * - ring_gain
     - at least 13.5 %/V
     - 22.62
     - 17.14
     - 29.02
     - ring bench, extracted core
     - met
   * - ring_stall
     - at most 0
     - 0
     - 0
     - 0
     - ring bench, extracted core
     - met
   * - ring_division
     - at most 0
     - 0
     - 0
     - 0
     - ring bench, extracted core
     - met
   * - hold_drift
     - at least 0 %
     - 9.082
     - 2.794
     - 16.73
     - ring bench, extracted core
     - met
   * - cold_tail
     - at least 0.25 V
     - 0.5463 (temp=-40 vcc=1.71)
     - 0.5496 (temp=-40 vcc=1.71)
     - 0.5266 (temp=-40 vcc=1.71)
     - doubler bench, extracted core
     - met
   * - cold_swing
     - at least 0.4 V
     - 0.4659 (temp=-40 vcc=1.71)
     - 0.4257 (temp=-40 vcc=1.71)
     - 0.5082 (temp=-40 vcc=1.71)
     - doubler bench, extracted core
     - met
   * - divider_counts
     - at most 0
     - 0
     - 0
     - 0
     - divider bench, schematic
     - met
   * - divider_prescale
     - at most 0
     - 0
     - 0
     - 0
     - divider bench, schematic
     - met
   * - bias_start
     - at least 1
     - 1
     - 1
     - 1
     - bias bench, schematic
     - met
   * - bias_settle
     - at most 500 ns
     - 218.3
     - 272.2
     - 175.1
     - bias bench, schematic
     - met
   * - bias_tail_share
     - at least 90 %
     - 95.62
     - 93.92
     - 95.84
     - bias bench, schematic
     - met
   * - ring_off
     - at most 20 uA
     - 0.452 (temp=-40 vcc=1.89 vdd=1.26)
     - 0.397 (temp=-40 vcc=1.89 vdd=1.26)
     - 0.509 (temp=-40 vcc=1.89 vdd=1.26)
     - bias_off bench, extracted core
     - met
   * - bias_off_lv
     - at most 1.32 V
     - 1.26 (temp=-40 vcc=1.89 vdd=1.26)
     - 1.26 (temp=-40 vcc=1.89 vdd=1.26)
     - 1.26 (temp=-40 vcc=1.89 vdd=1.26)
     - bias_off bench, extracted core
     - met
   * - bias_off_vce
     - at most 1.6 V
     - 0.0161 (temp=-40 vcc=1.89 vdd=1.26)
     - 0.0146 (temp=-40 vcc=1.89 vdd=1.26)
     - 0.1325 (temp=-40 vcc=1.89 vdd=1.26)
     - bias_off bench, extracted core
     - met
   * - pump_match
     - at least -3 and at most 3 %
     - -5.052
     - -2.022
     - -7.691
     - pump bench, extracted core
     - missed, pending
   * - spur_estimate
     - at least -6 and at most 6 dB
     - 1.95
     - 2.09
     - 1.52
     - pump bench, extracted core
     - met
   * - pump_kick
     - at most 5 %
     - 0.0159
     - 1.822
     - 0.0022
     - pump bench, extracted core
     - met
   * - pump_linearity
     - at most 10 %
     - 14.4
     - 15.84
     - 13.23
     - pump bench, extracted core
     - missed, pending
   * - search_hold
     - at most 10 mV
     - 0
     - 0
     - 0
     - pump bench, extracted core
     - met
   * - transistor_count
     - at most 0
     - 0
     - 0
     - 0
     - loop bench, extracted core
     - met
   * - transistor_sign
     - at least 1
     - 1
     - 1
     - 1
     - loop bench, extracted core
     - met
   * - phase_margin_55
     - at least 55 deg
     - 55.8
     - 56.38
     - 56.58
     - model bench, model fitted to the extracted core
     - met
   * - filter_zero
     - at least -30 and at most 30 %
     - -1.311
     - -18.87
     - 22.32
     - filter bench, schematic
     - met
   * - filter_c2
     - at least 0.39 pF
     - 0.7996
     - 0.8794
     - 0.7444
     - filter bench, schematic
     - met
   * - replica_margin
     - at least 45 deg
     - 77.21
     - 82.51
     - 71.1
     - pump bench, schematic
     - met
   * - kick_second_swing
     - at most 20 %
     - 6.355
     - 6.256
     - 6.6
     - pump bench, schematic
     - met
   * - holder_offset
     - at most 5 mV
     - 0.058
     - 0.152
     - 0.025
     - pump bench, schematic
     - met
   * - code_step
     - at most 5 mV
     - 3.358
     - 3.333
     - 3.526
     - pump bench, schematic
     - met
   * - code_step_phase
     - at most 10 ps
     - 7.42
     - 1.371
     - 11.98
     - pump bench, schematic
     - missed, pending
   * - icp_window
     - at most 3 %
     - 1.784
     - 2.277
     - 1.801
     - pump bench, schematic
     - met
   * - crossover_low
     - at least 3.3 MHz
     - 3.324
     - 3.345
     - 3.456
     - model bench, model fitted to the extracted core
     - met
   * - crossover_high
     - at most 4.4 MHz
     - 3.995
     - 3.643
     - 4.079
     - model bench, model fitted to the extracted core
     - met
   * - alternation_spread
     - at most 0.68 ps
     - -
     - 0.6087
     - -
     - budget bench, extracted core
     - met

Four rows are missed and stand in signoff/pending with their reasons. model_agreement (46.35 % at slow), pump_match (-7.69 % at fast) and code_step_phase (11.98 ps at fast) were met by the core before the redraw and regressed with the loop's retuning for the redrawn ring (doc/design_notes.rst, Loop regressions after the ring redraw). pump_linearity reaches 15.84, 14.40 and 13.23 % at slow, typ and fast against 10 %, set by the detector's near-lock gain (doc/design_notes.rst, Near-lock gain of the detector). alternation is met in all 48 samples, at worst 1.714 ps at fast sample 14, and the budget's spread is 0.61 ps at slow.

.. figure:: plots/tuning_typ.png

   Band tuning curves at typical, ring bench (clean-clone run of 982a4fc, extracted core).

.. figure:: plots/lock_typ.png

   Settling run at typical, loop bench, the schematic loop around a ring fitted to the extracted core (clean-clone run of 982a4fc).

.. figure:: plots/phase_noise_slow.png

   Phase noise by source at the slow corner, an estimate (model bench, clean-clone run of 982a4fc, noise of the extracted core and the schematic blocks).

Doubler loads
-------------

Each doubler pair drives its collectors into regenerative loads: a 200 ohm rppd on each collector with a cross-coupled npn13G2 latch at a quarter of the pair current. The alternative is dynamic loads alone, an hv PMOS on each collector with no latch, whose gate is clocked through 0.55 pF by the quadrature phase that is low while that collector rises. The testbench benches/doubler_loads.py runs both in the same chain, and the variant with dynamic loads is benches/doubler_dynamic.spice. The ring is the schematic ring_stage and cap_bank, wired as spice/ring_core.spice wires them, with the drawn core's phase and output wire capacitance added as estimates. The doubler's inner wires (bases and collectors, about 49 fF each in the drawn core) carry no estimate in either variant. tune_vi, the bias, fwd_buffer with the link input and the ring's other loads complete the chain, as in the doubler bench. Each variant runs with nominal devices, in a band whose vtune lies within 0.3 to 0.9 V, at the vtune that puts the forwarded clock within 1 % of 6.4 GHz. You run it at one corner with:

.. code-block:: sh

   make doubler-loads CORNER=typ   # signoff sim benches/doubler_loads.toml doubler_loads

The table comes from that command at each corner on commit eaa77ea (schematic). The 2f figures are amplitudes of the differential tone at twice the ring frequency, and the residual is the ring-frequency tone at the doubler output against that 2f tone.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - typ, regenerative
     - typ, dynamic
     - slow, regenerative
     - slow, dynamic
     - fast, regenerative
     - fast, dynamic
   * - band, vtune
     - 11, 0.504 V
     - 11, 0.316 V
     - 3, 0.485 V
     - 4, 0.349 V
     - 25, 0.881 V
     - 25, 0.673 V
   * - forwarded clock
     - 6.388 GHz
     - 6.386 GHz
     - 6.396 GHz
     - 6.404 GHz
     - 6.396 GHz
     - 6.360 GHz
   * - 2f at fwd_buffer's input
     - 71.5 mV
     - 53.0 mV
     - 93.2 mV
     - 67.3 mV
     - 55.8 mV
     - 41.8 mV
   * - 2f at fwd_buffer's output
     - 294.8 mV
     - 289.0 mV
     - 340.3 mV
     - 321.4 mV
     - 257.0 mV
     - 257.5 mV
   * - ring-frequency residual at the doubler output
     - -60.2 dBc
     - -58.0 dBc
     - -54.6 dBc
     - -53.0 dBc
     - -66.9 dBc
     - -63.4 dBc
   * - duty cycle at fwd_buffer
     - 50.05 %
     - 50.08 %
     - 50.07 %
     - 50.12 %
     - 50.03 %
     - 50.05 %
   * - period alternation
     - 0.07 ps
     - 0.08 ps
     - 0.34 ps
     - 0.40 ps
     - 0.13 ps
     - 0.12 ps
   * - doubler current from vcc
     - 2.76 mA
     - 2.26 mA
     - 3.38 mA
     - 2.76 mA
     - 2.39 mA
     - 1.96 mA

The regenerative loads give 33 to 39 % more 2f at fwd_buffer's input at every corner, for 22 % more current (the latch tails). fwd_buffer's two stages limit, so its output differs by 6 % at most. With nominal devices both variants hold duty within 0.12 % of 50 % and alternation under 0.5 ps, so this comparison does not rank them on mismatch. For a 3 mV offset of the doubler pair with ideal quadrature drive at typical, the regenerative loads gave 1.72 ps of alternation against 2.17 ps (doc/design_notes.rst, Load of the doubler pairs, schematic). A larger 2f swing at fwd_buffer's input also lowers the alternation and duty error that each mV of offset causes. The regenerative loads are therefore kept. With the dynamic loads the ring runs faster in the same band and needs about 0.2 V less vtune, although their clock coupling adds 0.55 pF to each phase. In every run the Q phases lag the I phases by 89.8 to 89.9 degrees, so each clocked load is at its lowest resistance while its collector rises. Each corner took 3 to 5 minutes with one ngspice process.

Layout of the ring core
-----------------------

Both ring stages, both capacitor banks and the doubler are drawn as one cell, ring_core, by the klayout.db script layout/ring_core.py. The I half lies above the centre line and the Q half is its mirror image below it, with the doubler on the line between them, so the four phase wires have the same lengths and the same neighbours. Every ring pair is a common-centroid row of 16 units a side with a dummy at each end, and each doubler pair has 32 units a side in two such rows. Every row runs ABBA on its left half and BAAB on its right, the ring loads are four interleaved segments a side between dummies, and each phase's extracted capacitance to every other net matches its complement's within 0.1 fF. The cell is 386.4 um by 349.4 um. tune_vi, the bias, the buffers and the divider stay schematic. doc/layout.rst gives the placement, the wiring and the extracted capacitance of each net.

.. figure:: plots/ring_core_layout.png
   :width: 100%

   ring_core as drawn by ``make layout``, plotted by ``make layout_plot``.

The run of signoff/ring_core.toml in the clean-clone run of 982a4fc ended with ``SIGNOFF PASS``: the kit's DRC deck found no marker (its density and antenna rules are not run), the layout matched the schematic, the planted bank unit of the wrong size was caught by LVS, and the core bench doubled band 0 at vtune = 0.9 V to 7.318 GHz at slow, 9.098 GHz at typ and 11.608 GHz at fast (core_reach, at least 6.4 GHz). Each phase carries 182 to 185 fF of extracted wiring, 36.6 fF of it to the other phase of its pair, where the floorplan had estimated 110 fF of wire and 53 fF of coupling-capacitor plate. Every bench simulates ring_core extracted, from the netlist in which scripts/reduce_extracted.py merges the MOS fingers, which gave the same ring frequencies as Magic's own within 16 ppm over 19 ring runs at the slow corner (doc/layout.rst).

Effect of the layout
~~~~~~~~~~~~~~~~~~~~

The table sets the worst figure of each row on the extracted core (clean-clone run of 982a4fc) beside the schematic that carried the floorplan's wire estimates (clean-clone run of a8f8a00, 30 fF bank unit and the earlier tune_vi). The two runs differ in more than the layout: tune_vi became a cascoded converter, the bank unit grew from 30 to 32 fF and the pump-code table was derived again, so the loop rows do not isolate the layout. The ring rows do, within the bank unit's effect, which doc/design_notes.rst gives (Ring, Bank unit against the search's hold level).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - Schematic with estimates
     - Extracted core
   * - range_low
     - 4.346 (fast)
     - 4.207 (fast)
   * - range_high
     - 7.628 (slow)
     - 7.308 (slow)
   * - band_overlap
     - 7.846 (slow)
     - 9.282 (slow)
   * - ring_gain
     - 16 (slow)
     - 16.39 (slow)
   * - hold_drift
     - 2.831 (slow)
     - 0.2674 (slow)
   * - alternation
     - 2.543 (slow sample 8)
     - 3.507 (slow sample 6)
   * - duty_cycle
     - 47.06 to 52.14 %
     - 47.82 to 52.01 %
   * - cold_tail
     - 0.5456 (fast temp=-40 vcc=1.71)
     - 0.5431 (fast temp=-40 vcc=1.71)
   * - cold_swing
     - 0.4189 (slow temp=-40 vcc=1.71)
     - 0.4178 (slow temp=-40 vcc=1.71)
   * - reference_spur
     - -42.61 (fast)
     - -41.88 (fast)
   * - pump_match
     - 0.51 (slow)
     - 0.416 (slow)
   * - lock
     - 10.45 (fast)
     - 7.224 (slow)
   * - power
     - 44.13 (typ)
     - 44.55 (typ)
   * - phase_margin
     - 56.07 (slow)
     - 50.23 (slow)
   * - cold_start
     - 9.815 (fast)
     - 9.945 (typ)
   * - jitter
     - 3.303 (slow)
     - 2.537 (slow)
   * - model_agreement
     - 102.1 (typ)
     - 77.1 (slow)

The drawn core runs about 4 % slower at band 0 with vtune at 0.9 V at the slow corner, because the phases carry more wire than their estimate, and range_high keeps 14 % of margin. Alternation rose on the extracted core, to 3.51 ps at its worst sample, and the sensitivity budget at slow puts the doubler pairs and the ring latches first (doc/alternation_budget.rst), so that row stays open. The hold drift at the slow corner falls to 0.27 % of margin with the larger bank unit. The phase margin fell by about 4 to 6 degrees, because the model now carries tune_vi's pole, and the jitter estimate fell from 3.30 to 2.54 ps with the cascoded tune_vi.

Design choices
--------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Choice
     - Why
     - Measured effect
   * - regenerative doubler loads
     - a cross-coupled load regenerates each 2f hump, where a clocked load only follows it
     - with the ring driving the doubler at 6.4 GHz, 71.5 mV against 53.0 mV of 2f at fwd_buffer's input at typical and 33 to 39 % more at every corner, for 2.76 mA against 2.26 mA (Doubler loads, ``make doubler-loads`` on commit eaa77ea, schematic); 1.72 ps against 2.17 ps of alternation for a 3 mV pair offset with ideal quadrature drive at typical (doubler study recorded in doc/design_notes.rst, Load of the doubler pairs, schematic)
   * - AC coupling into the doubler
     - a DC offset between a ring phase pair reaches the doubler's tails and makes alternate humps unequal
     - 1.18 pF coupling with one common bias; alternation at its worst from 3.0 to 8.2 ps (four typical samples, DC coupled, doubler bench runs recorded in doc/design_notes.rst, Alternation under mismatch, schematic) to 2.54 ps (48 samples over three corners, clean-clone run of a8f8a00, schematic)
   * - unit-instance pairs
     - unit npn13G2 instances cut the area mismatch as the square root of their count: 32 a side in the doubler pairs, 16 in the ring pairs and latches
     - the doubler pairs lead the alternation budget; with 32 units a side and the ring's swing at 3.2 GHz raised to 0.42 V at slow, the spread of the budget is 0.61 ps against 1.69 ps before (budget bench at slow on the code of 60e6155, extracted core, doc/alternation_budget.rst); 48 units a side raised it, because the extra base load lowered the swing
   * - ring latch share
     - the latch's share of the stage current sets the ring's speed, and with it the band and the swing at 3.2 GHz
     - 45, 48, 50 and 52 latch units put 3.2 GHz at slow at bands 9, 5, 2 and 0, with 0.23, 0.29, 0.36 and 0.42 V of swing; 60 units held band 0 at 6.05 GHz of forwarded clock at slow, under 6.4 GHz (doc/design_notes.rst, Base amplitude not raised by the ring current)
   * - light fwd_buffer
     - a buffer that passes 3.2 GHz more strongly than 6.4 GHz turns a widened low pulse into a later rising edge
     - with 16 and 8 units a side the Q pair gave 1.07 ps/mV and the I pair 0.45 ps/mV at slow; with 4 and 2 units a side 0.52 and 0.51 ps/mV (doc/design_notes.rst, Q pair offset turned into more alternation by fwd_buffer)
   * - followers on the first divider stage
     - both latches of the first cml_div2 must carry the same load, or ip and in see different kickback
     - the divider's swap term fell from +0.43 to +0.001 ps at slow (budget bench on the code of 60e6155, extracted core) for 0.26 mA
   * - fixed latch tail
     - the latch's loop gain must stay above 1 while the tuning tail moves
     - a 0.5 mA latch ran at 14 to 18 GHz with 25 mV of swing (ring study recorded in doc/design_notes.rst, Weak latch, schematic); with the 2 mA latch the ring oscillates in bands 0 and 31 with vtune at both rails at every corner (ring_stall, clean-clone run of a8f8a00, schematic)
   * - bank unit and bit count
     - 5 binary bits of a 55.7 fF unit cover the corner spread with at least 5 % overlap between bands; the unit grew from 32 fF when the ring's current rose, which costs band 0 about 0.3 %
     - 27, 30 and 32 fF units put band 31 at 2.53, 2.28 and 2.07 GHz at the fast corner with vtune at 0.3 V (ring runs recorded in doc/design_notes.rst, Bank unit against the corner spread, schematic); on the extracted core the 30 fF unit left band 31 at 2.562 GHz at the hold level, 6.75 % above 2.4 GHz, so the search failed calibration at N = 24, and the 32 fF unit gives 2.417 GHz there (model bench at fast, clean-clone run of 982a4fc, extracted); range_low 4.207 GHz at fast and range_high 7.308 GHz at slow (clean-clone run of 982a4fc, extracted)
   * - pump replica amplifier (earlier pump)
     - channel-length modulation moved the pump current by 14 % over vtune 0.3 to 0.9 V
     - up and dn within 0.51 % over 0.3 to 0.9 V at every corner (pump bench, clean-clone run of a8f8a00, schematic), against 14 % with plain mirrors (pump study recorded in doc/design_notes.rst, Plain mirrors in the pump)
   * - replica loop through a resistor to the dummy (earlier pump)
     - the switches cascode the replica node to about 2 Mohm, which put its pole under the amplifier's crossover
     - a 1 fC kick on vbn_cp of the idle pump grew to 3.4 times its first swing after 200 ns with the earlier pump (hand run of a kick deck of the idle pump in the search state at typical and code 0, schematic); with 200 kohm to the dummy and 4 pF on vbn_cp, 0.0007 % or less of the first swing is left after 200 ns at codes 0, 3 and 7 at every corner (pump_kick, clean-clone run of 301c180, schematic pump)
   * - disabled pump groups on the dummy (earlier pump)
     - a disabled group that keeps switching with its source and sink off leaves their nodes floating and throws charge at the dummy
     - long pulses delivered 72 to 78 % of Icp times the phase with the earlier pump; the charge at plus and minus 1200 ps now lies within 2 % of the line through the charge points, and the worst point, at plus or minus 200 ps, within 10.64 % (pump_linearity, clean-clone run of 301c180, schematic pump); the spur is -60.79, -54.01 and -59.84 dBc at typ, slow and fast, against -45.71, -46.28 and -41.88 dBc with the earlier pump (reference_spur, clean-clone runs of 301c180 and e375848)
   * - dummy holder of 1.25 Icp by code, 2 pF (earlier pump)
     - a one-sided pulse puts the whole of Icp through the dummy
     - the dummy stays within 123 mV of vtune through pulses of 1.2 ns at code 7 at every corner (pump bench, clean-clone run of 301c180, schematic pump), and up and dn match within 1.13 % at nominal (pump_match); under the kit's mismatch the match spreads to -8.39 % (doc/pump_mismatch.rst)
   * - pump units of 12.5 uA, Icp = 12.5 uA x (143/56 + code)
     - codes 2 and 1.5 times apart left some bands on code 0 with a crossover near 2 MHz
     - every crossover at the kept bands at 3.393 to 4.235 MHz (crossover_low and crossover_high, clean-clone run of 919a792, model fitted to the extracted core), against 2.075 to 4.146 MHz with the earlier pump (clean-clone run of d55348d)
   * - rail-to-rail dummy holder
     - the earlier holder's pmos half was in triode from 0.5 V, so the dummy sat up to 149 mV below vtune at 0.9 V
     - holder_offset 0.026 to 0.155 mV over 0.3 to 0.9 V (clean-clone run of 919a792, schematic pump), against 51.8 to 149.4 mV (clean-clone run of d55348d)
   * - unit sources of 56u/3u
     - the earlier 16u/0.5u sources left saturation at 0.9 V at slow, and small devices spread the up and dn match
     - icp_window 1.80 to 2.28 % against 4.41 to 8.66 % (clean-clone runs of 919a792 and d55348d, schematic pump); up and dn match within -2.27 to +2.14 % over 8 mismatch seeds against -8.39 to +7.02 % (doc/pump_mismatch.rst, schematic)
   * - disabled groups steered to the dummy, every source and sink biased
     - parked gate lines at the rails put charge on the bias lines at a code change
     - a code step in lock moves vtune by 3.50 to 3.66 mV and the phase by 3.4 to 8.8 ps (code_step, code_step_phase, clean-clone run of 919a792, schematic pump), against 11.4 to 39.4 mV and 9.1 to 140.7 ps (clean-clone run of d55348d)
   * - switch lines that make before they break
     - a unit's drain charged while both of its switches were part off
     - the lock run at slow and 0.6 V carried -0.44 fC a cycle against -4.0 fC, and a code step 2.3 ps against 22.6 ps (hand runs of the pump bench at slow with four base units, schematic pump, doc/design_notes.rst, Pump of 12.5 uA units)
   * - C1 = 48 pF and the pump-code table for 55 degrees
     - no code held 55 degrees with C1 = 16 pF, and 40 pF left typical N = 28 at 54.95 degrees with the redrawn ring
     - 57.9 degrees at the worst corner and ratio with the measured detector gain and 55.3 degrees with 1.4 Icp, against 50.24 degrees before (phase_margin and phase_margin_55, clean-clone runs of 301c180 and e375848, model fitted to the extracted core)
   * - detector reset pulse
     - the reset pulse sets the dead zone and the charge that both switches pass each cycle
     - 580 ps in the first detector (doc/design_notes.rst, Long reset pulse, schematic), 203 ps at typical after the rebuild (pump bench, clean-clone run of a8f8a00, schematic) and 297 ps at slow (jitter budget, clean-clone run of a553dba, schematic); the spur is -42.6 dBc or lower at every corner (clean-clone run of a8f8a00, schematic)
   * - layout of the ring core
     - ring and doubler are drawn as one mirrored cell, so the four phase wires have equal lengths and neighbours
     - 182 to 185 fF on each phase; the doubled ring reaches 7.314 GHz at band 0 at the slow corner, against 7.634 GHz on the schematic with estimates (core bench, extracted, layout of commit 797d541), and range_high is 7.316 GHz (ring bench at slow, extracted, commit 5a9a929); Layout of the ring core gives every row

You must derive the pump-code table again (model/pump_table.py) whenever the ring, the pump or the filter changes, because the bands and gains move with them.
