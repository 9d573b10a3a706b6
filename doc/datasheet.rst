Gurix datasheet
===============

Gurix is a clock multiplier for the transmit side of a die-to-die link on IHP SG13G2. From a 100 MHz reference it forwards a 4.8, 5.6 or 6.4 GHz clock to the link and hands quadrature half-rate clocks (2.4, 2.8 or 3.2 GHz) to a 12.8 Gb/s serializer. A two-stage npn13G2 ring with a switched capacitor bank runs at half the forwarded frequency, and a regenerative doubler builds the forwarded clock from its four phases. An integer-N loop with N = 24, 28 or 32 locks the ring to the reference, and on-chip logic brings it up, searches the band and reports lock.

The results table comes from the schematic netlists with estimated wire loads. The ring and doubler are drawn as one cell, ring_core, and the section on its layout gives the extracted figures beside the schematic ones. Every figure names its run and says whether it comes from the schematic, the extracted layout or the model.

Block diagram
-------------

::

                vdd = 1.2 V                                          |   vcc = 1.8 V
    ref_in --> ref_buffer --> pfd --> charge_pump --> loop_filter ---+--> tune_vi --> ring_stage x2 + cap_bank x2
                               ^  pump_en    ^ icp[2:0]   ^ hold     |                 | I0 I180    Q90 Q270
                               |                                     |                 +--> doubler --> fwd_buffer --> fwd_p, fwd_n
                               |                                     |                 +--> quad_buffer x2 --> ser_i*, ser_q*
    div_out, win <-- tspc_div <-- cml2cmos <----------------------- cml_div2 x2 <------+ I phases (dummy cml_div2 on Q)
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
     - pump-current code [2:0], Icp = 50 uA x (1 + code), set from the table after each search
     - read and write
   * - 4
     - status
     - locked [0], lost lock [1], calibrated [2], calibration failed [3], busy [4], error [5]
     - read; [1] and [5] clear on a write of 1

A write of ratio code 3 or to an unused address is refused and sets the error bit, with no state lost. doc/logic.rst gives the rules for writes during a search.

Start-up
--------

After reset the logic raises en and waits 64 reference cycles for the bias. It then searches the band for the chosen ratio with the loop filter held at vdd/2 and the detector held off: five trials of 72 cycles set the band code from its top bit down, and two checks of 136 cycles keep the nearer of the found band and its neighbour. The logic then loads the pump code that its table gives for the ratio and band, releases the filter and the detector, and raises lock once the phase has stayed inside the lock window. When the best band leaves the ring more than 3.9 % off the target at vdd/2 (from 3.1 %, depending on where the count window falls), the search sets calibration failed and the loop is not closed. Reset to lock takes 9.6 to 9.8 us in the loop model at every corner and ratio (model bench, clean-clone run of a8f8a00, model fitted to the schematic), against 20 us.

.. figure:: plots/cold_start.png

   Cold start at N = 32, from reset release to lock, in the SystemVerilog model under Verilator. The model's parameters come from the model bench at typical on the extracted ring core (``signoff sim signoff/gurix.toml model --corner typ`` on commit a05e181), and ``make cold-start-plot`` drew the run.

While hold is high, vtune stays at vdd/2 and the band code steps through the five trials and two checks of the search, here ending at band 13. The code reads 0 for one reference cycle as the search begins, before the first trial sets its top bit. When hold falls, the first detector pulses lift vtune by 0.11 V, vtune settles within 5 mV in 0.25 us, and lock rises 2.6 us after hold falls, at 9.61 us, once the lock detector has counted its 256 cycles. In the same model bench run the cold start took 9.60 to 9.62 us at the three ratios.

Results
-------

The results come from one run of ``.ci/run`` on a clean clone of commit a8f8a00 (2026-12-21) at the three corners: typ (tt, 1.2 V / 1.8 V, 25 C), slow (ss, 1.14 V / 1.71 V, 125 C, wcs passives) and fast (ff, 1.26 V / 1.89 V, -40 C, bcs passives). The jitter is an estimate from device noise.

.. list-table::
   :header-rows: 1
   :widths: 28 16 32 24

   * - Row
     - Limit
     - Figure
     - Source
   * - lock, phase error over the last ten cycles
     - at most 25 ps
     - 6.07 (typ), 2.99 (slow), 10.45 (fast) ps
     - loop bench, schematic
   * - power, locked at 6.4 GHz
     - at most 60 mW
     - 44.1 mW (typ)
     - loop bench, whole chip on transistors
   * - jitter, 10 kHz to 50 MHz at 6.4 GHz
     - at most 6 ps rms
     - 3.30 ps (slow), an estimate
     - model bench, schematic noise
   * - phase_margin
     - at least 50 degrees
     - 56.1 (slow), 56.9 (typ), 56.2 (fast) degrees
     - model; tune_vi's pole is left out
   * - cold_start
     - at most 20 us
     - 9.82 us (fast)
     - model
   * - range_low, range_high
     - at most 4.8, at least 6.4 GHz
     - 4.35 (fast), 7.63 (slow) GHz
     - ring bench, schematic
   * - band_overlap
     - at least 5 %
     - 7.85 % (slow)
     - ring bench, schematic
   * - duty_cycle, 16 mismatch samples a corner
     - 46 to 54 %
     - 47.06 to 52.14 %
     - doubler bench, schematic
   * - alternation, 16 mismatch samples a corner
     - at most 2 ps
     - 2.54 ps (slow sample 8), missed
     - doubler bench, schematic
   * - reference_spur
     - at most -35 dBc
     - -42.6 dBc (fast)
     - pump bench, schematic
   * - model_agreement
     - at most 20 %
     - 102.1 % (typ), missed
     - loop bench, model against schematic
   * - logic failures, cases, unknowns after reset
     - 0, at least 6, 0
     - 0, 34, 0
     - logic bench
   * - setup and hold slack, violations
     - at least 0 ns, none
     - 1.816 ns, 0.055 ns, none
     - flow bench, routed logic

Two rows are missed and stand on signoff/pending with their reasons. The transistor runs of the loop bench show a pole of tune_vi near 4 MHz inside the 5 MHz crossover, which the model leaves out, so the phase margin on transistors is lower than the model's figure (doc/design_notes.rst, Pole of tune_vi inside the loop).

.. figure:: plots/tuning_typ.png

   Band tuning curves at typical, ring bench (clean-clone run of a553dba, schematic).

.. figure:: plots/lock_typ.png

   Settling run at typical, loop bench, transistors around a fitted ring (clean-clone run of a553dba, schematic).

.. figure:: plots/phase_noise_slow.png

   Phase noise by source at the slow corner, an estimate (model bench, clean-clone run of a553dba).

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

Both ring stages, both capacitor banks and the doubler are drawn as one cell, ring_core, by the klayout.db script layout/ring_core.py. The I half lies above the centre line and the Q half is its mirror image below it, with the doubler on the line between them, so the four phase wires have the same lengths and the same neighbours. Every 16-unit pair is a common-centroid row with a dummy at each end. The cell is 386.4 um by 254.0 um. tune_vi, the bias, the buffers and the divider stay schematic. doc/layout.rst gives the placement, the wiring and the extracted capacitance of each net.

.. figure:: plots/ring_core_layout.png
   :width: 100%

   ring_core as drawn by ``make layout``, plotted by ``make layout_plot``.

The run of signoff/ring_core.toml on commit e1056e4 (2026-12-21) ended with ``SIGNOFF PASS``. The kit's DRC deck found no marker (its density and antenna rules are not run), the layout matched the schematic, and the extraction gave 4,878 fF of wiring. Each phase carries 182 to 185 fF, 36.6 fF of it to the other phase of its pair, where the floorplan had estimated 110 fF of wire and 53 fF of coupling-capacitor plate. Every bench now simulates ring_core extracted, from the netlist in which scripts/reduce_extracted.py merges the MOS fingers. That netlist gave the same ring frequencies as Magic's own within 16 ppm over 19 ring runs at the slow corner.

Effect of the layout
~~~~~~~~~~~~~~~~~~~~

The table sets the extracted core beside the schematic that carried the floorplan's wire estimates. Each row names its runs.

.. list-table::
   :header-rows: 1
   :widths: 18 12 18 18 34

   * - Row
     - Corner
     - Schematic with estimates
     - Extracted
     - Runs
   * - core_reach, doubled ring at band 0 and vtune 0.9 V
     - slow, typ, fast
     - 7.634, 9.804, 12.891 GHz
     - 7.314, 9.042, 11.467 GHz
     - core bench on the layout of commit 797d541, and hand runs of the same deck with the estimates
   * - range_high
     - slow
     - 7.63 GHz
     - 7.316 GHz
     - ring bench, schematic from the earlier clean-clone run that doc/layout.rst cites, extracted on commit 5a9a929 (Magic's netlist)
   * - range_low
     - slow
     - 2.47 GHz
     - 2.676 GHz
     - as above
   * - band_overlap
     - slow
     - 7.82 %
     - 8.58 %
     - as above
   * - ring_gain
     - slow
     - 16.0 %/V
     - 15.47 %/V
     - as above
   * - hold_drift
     - slow
     - 2.83 %
     - 2.19 % (band 5)
     - as above
   * - ring_stall, ring_division
     - slow
     - 0, 0
     - 0, 0
     - as above
   * - alternation at 6.4 GHz
     - slow
     - 2.56 ps (worst of 16 samples)
     - 1.32 and 0.81 ps (samples 1 and 2)
     - doubler bench, runs as for the ring rows; the cold_swing schematic figure comes from a hand run
   * - duty_cycle at fwd_buffer
     - slow
     - 47.05 % (worst of 16 samples)
     - 49.01 and 50.98 % (samples 1 and 2)
     - as above
   * - cold_tail
     - -40 C, vcc 1.71 V
     - 0.546 V (fast corner)
     - 0.558 V (slow corner)
     - as above
   * - cold_swing
     - slow, -40 C, vcc 1.71 V
     - 0.428 V (hand run)
     - 0.418 V
     - as above
   * - phase_margin
     - typ
     - 56.9 degrees
     - 54.3 degrees (N = 24)
     - model bench, clean-clone run of a8f8a00 and ``signoff sim signoff/gurix.toml model --corner typ`` on commit a05e181
   * - cold_start
     - typ
     - 9.81 us
     - 9.62 us (N = 28)
     - as above

The drawn core reaches 4.2 % less than the schematic with estimates at the slow corner, and range_high keeps 14 % of margin over 6.4 GHz. The slow bands gained about 8 %, so every band still overlaps its neighbour by 8.6 % or more. The two extracted doubler samples show that the chain works on the drawn core, and not yet that alternation and duty hold over 16 samples. tune_vi became a cascoded converter between the two model bench runs, so the phase margin and cold start rows do not isolate the layout. The lock, power, reference_spur, model_agreement and jitter rows have not yet been run on the extracted core, so the results table keeps their schematic figures.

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
     - 16 unit npn13G2 a side cut the area mismatch by 4 against one large device
     - the doubler pair's offset and the ring's duty error scale with it (alternation budget by device group, runs named in doc/alternation_budget.rst, schematic)
   * - fixed latch tail
     - the latch's loop gain must stay above 1 while the tuning tail moves
     - a 0.5 mA latch ran at 14 to 18 GHz with 25 mV of swing (ring study recorded in doc/design_notes.rst, Weak latch, schematic); with the 2 mA latch the ring oscillates in bands 0 and 31 with vtune at both rails at every corner (ring_stall, clean-clone run of a8f8a00, schematic)
   * - bank unit and bit count
     - 5 binary bits of a 30 fF unit cover the corner spread with at least 5 % overlap between bands
     - 27, 30 and 32 fF units put band 31 at 2.53, 2.28 and 2.07 GHz at the fast corner (ring runs recorded in doc/design_notes.rst, Bank unit against the corner spread, schematic); with 30 fF, range_low is 4.35 GHz at fast and range_high 7.63 GHz at slow, 1.19 times its limit (clean-clone run of a8f8a00, schematic)
   * - pump replica amplifier
     - channel-length modulation moved the pump current by 14 % over vtune 0.3 to 0.9 V
     - up and dn within 0.51 % over 0.3 to 0.9 V at every corner (pump bench, clean-clone run of a8f8a00, schematic), against 14 % with plain mirrors (pump study recorded in doc/design_notes.rst, Plain mirrors in the pump)
   * - detector reset pulse
     - the reset pulse sets the dead zone and the charge that both switches pass each cycle
     - 580 ps in the first detector (doc/design_notes.rst, Long reset pulse, schematic), 203 ps at typical after the rebuild (pump bench, clean-clone run of a8f8a00, schematic) and 297 ps at slow (jitter budget, clean-clone run of a553dba, schematic); the spur is -42.6 dBc or lower at every corner (clean-clone run of a8f8a00, schematic)
   * - layout of the ring core
     - ring and doubler are drawn as one mirrored cell, so the four phase wires have equal lengths and neighbours
     - 182 to 185 fF on each phase; the doubled ring reaches 7.314 GHz at band 0 at the slow corner, against 7.634 GHz on the schematic with estimates (core bench, extracted, layout of commit 797d541), and range_high is 7.316 GHz (ring bench at slow, extracted, commit 5a9a929); Layout of the ring core gives every row

You must derive the pump-code table again (model/pump_table.py) whenever the ring, the pump or the filter changes, because the bands and gains move with them.
