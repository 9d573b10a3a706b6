Gurix datasheet
===============

Gurix is a clock multiplier for the transmit side of a die-to-die link on IHP SG13G2. From a 100 MHz reference it forwards a 4.8, 5.6 or 6.4 GHz clock to the link and hands quadrature half-rate clocks (2.4, 2.8 or 3.2 GHz) to a 12.8 Gb/s serializer. A two-stage npn13G2 ring with a switched capacitor bank runs at half the forwarded frequency, and a regenerative doubler builds the forwarded clock from its four phases. An integer-N loop with N = 24, 28 or 32 locks the ring to the reference, and on-chip logic brings it up, searches the band and reports lock.

Every figure on this page comes from the schematic netlists with estimated wire loads, unless a model run is named. The drawn ring core is not yet simulated in these benches.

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
     - 0.29 V against 0.20 V of doubler output and 1.72 ps against 2.17 ps of alternation for a 3 mV pair offset, with ideal quadrature drive at typical (doubler study recorded in doc/design_notes.rst, Load of the doubler pairs, schematic); the same comparison with the ring driving the doubler is not made yet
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
     - the drawn wiring loads every phase
     - not yet simulated in these benches

You must derive the pump-code table again (model/pump_table.py) whenever the ring, the pump or the filter changes, because the bands and gains move with them.
