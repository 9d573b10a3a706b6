Loop model
==========

The loop model is the logic's own RTL inside real-number SystemVerilog blocks (model/), with every parameter measured at the corner by the model bench (benches/model.py). A short Python model of the linear loop (model/loop.py) gives the phase margin from the same parameters. The loop bench (benches/loop.py) runs the same fits, then compares the SystemVerilog model with the transistors cycle by cycle.

Every figure on this page comes from the model unless it names a schematic run. The jitter figures are estimates from device noise and the ring's impulse sensitivity.

Fits
----

The model bench measures each block through the corner's header and the schematic netlists, with the chip's own next stages as loads, and writes ``gurix_params.svh`` and ``fit.json`` into its run folder. You can run it at one corner with ``make model CORNER=slow``.

.. list-table::
   :header-rows: 1
   :widths: 22 46 32

   * - Parameter
     - Run
     - Form
   * - ``ring_hz_band0``, ``ring_hz_band16``, ``ring_hz_band31``
     - ring with its chip loads at bands 0 and 31, vtune at 0 V, 0.3 V, vdd/2, 0.9 V and vdd, and at band 16 with vtune at vdd/2 (11 runs)
     - linear in vtune between points, the period quadratic in the band code through bands 0, 16 and 31
   * - ``DIV_DELAY``
     - cml_div2 pair, cml2cmos and tspc_div at 3.2 GHz and N = 32 from ring-like drivers, loaded by the detector and the logic
     - ring edge to div_out, traced back stage by stage
   * - ``REF_DELAY``
     - ref_buffer from 50 ohm with 100 ps edges, loaded by the pfd
     - source 50 % point to the buffer output
   * - ``phase_point``, ``charge_per_amp``
     - ref_buffer, pfd and charge_pump at the tabled code for N = 32 with vtune held at vdd/2, div_out stepped over plus and minus 1.2 ns
     - net charge per reference cycle over Icp, against the phase error at the detector inputs
   * - ``up_share``, ``dn_share``, ``ICP_UNIT``
     - DC runs of the pump with up or dn held on, vtune forced to each fit point
     - current over its value at vdd/2, and Icp / (1 + code)
   * - ``R1``, ``C1``, ``C2``
     - AC run of loop_filter with the idle pump and tune_vi on vtune, 10 kHz to 1 GHz
     - Y = G + jwC2 + jwC1 / (1 + jwR1C1), Levenberg-Marquardt on the relative error

The period is bowed in the band code, because a larger bank slows the ring's edges as well as loading them, so band 16 runs about 14 % faster than a straight line in the period from band 0 to band 31 would give. Band 16 is run at vdd/2 only, and its table at the other vtune points is the straight line scaled by the bow measured there (``middle_bow``). The bow moves by about 1.4 % from 0.3 to 0.9 V (ring bench, fast corner), and the quadratic lies within 0.2 % of the ring bench's bands 12, 20 and 24. Each run below or above vdd/2 is as long and as finely stepped as its own side of the span needs.

The ring is fitted out to the rails because acquisition drives vtune there, and the pump's current is fitted out to the rails for the same reason. The charge is fitted out to 1.2 ns, a little beyond the largest step that the loop bench applies, because the model stops on a phase error outside the fitted span. The charge fit holds each phase point for three reference cycles and reads the last one, because the pump's dummy node and replica loop carry a few percent of the charge from one cycle into the next. For the same reason it starts with six cycles in lock and takes the points from zero outwards, alternating in sign, so that the points near lock follow a history near lock. The phase error is read where the detector sees it, so the fit is independent of the bench's own buffers.

The detector gain Kd is the least-squares slope of the charge per cycle within 40 ps of the phase where the charge crosses zero, in amperes (charge per cycle per second of phase error).

Loop equations
--------------

The margin comes from the open-loop gain at the band that the model's own search keeps for each ratio, with the pump code from the table:

.. math::

   G(s) = \frac{K_d}{2\pi} \, Z(s) \, \frac{2\pi K_{ring}}{N s} \, e^{-s / 2 f_{ref}}, \qquad
   Z(s) = \frac{1 + s R_1 C_1}{s (C_1 + C_2) \left(1 + s R_1 \frac{C_1 C_2}{C_1 + C_2}\right)}

Kring is the slope of the fitted ring in Hz/V at the lock vtune of that band, and Kd/2 pi is the detector gain in A/rad. The crossover is found by bisection of |G| = 1, and the margin is 180 degrees plus the phase of G there. The exponential is the detector's sampling delay of half a reference period, which costs 9 degrees at 5 MHz.

The model bench prints ``pm_nN_deg``, ``crossover_nN_mhz``, ``band_nN``, ``pump_code_nN`` and ``ring_gain_nN_mhz_per_v`` for N = 24, 28 and 32, and ``pm_min_deg``, the worst of the three.

Cold start and jitter
---------------------

The cold start is the SystemVerilog model from reset to lock under Verilator at each ratio (``coldstart_nN_us``), with the band search, the pump-code table and the lock detector of the RTL. ``coldstart_us`` is the worst of the three. The bench checks that the code the logic set is the one that the Python table gives for the band it kept.

The jitter budget (model/jitter.py) runs at N = 32 with the fitted loop values and prints ``jitter_ps`` with one figure for each source. It is an estimate.

Comparison with the transistors
-------------------------------

The loop bench runs the fits, then two ngspice runs and the SystemVerilog model in loop-step mode, in Icarus, from the start state of each:

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Comparison
     - Transistor run
     - Step
   * - ``transistors``
     - whole chip for ten reference cycles with hold low, vtune at the model's lock vtune for N = 32, pump_en raised 1 ns before the first reference edge, div_out about 0.9 ns late
     - the first phase error (about 0.9 ns)
   * - ``settle``
     - bias, ref_buffer, pfd, charge_pump, loop_filter and tune_vi on transistors around a ring and dividers fitted at the corner, from the hold level and 300 ps, 100 cycles
     - the first phase error (160 ps at typical)
   * - ``small_step``
     - the same run after div_out steps 20 ps later at cycle 100, 60 cycles
     - 20 ps

The loop bench takes the band for N = 32 that is nearest the target at vdd/2 in the fitted ring, and the lock vtune from the fitted ring at that band, because the transistor run starts as soon as the ring is fitted inside the tuning window (0.3 to 0.9 V), well before the fits end. The reference's first edge is placed from a start run, which is the transistor run's own deck with the reference held and pump_en low. The TSPC divider's state at the operating point depends on the deck, so a start run with other sources put the first div_out edge 1.6 ns away from where the transistor run had it. Each comparison pairs the model's error K with the transistors' reference edge K, starting from the same vtune, C1 node voltage and phase. ``model_error_pct`` is the largest difference in any cycle as a share of the step, worst of the three. ``lock_error_ps`` is the settling run's last ten cycles.

Results
-------

Every figure below comes from the model fitted to schematic runs, except where a run on transistors is named. The runs are ``signoff sim`` of the model and loop benches on 2026-12-20. The first-table figures come from runs before the pump-code table was derived, and the derivation figures from model/pump_table.py on the same fits.

.. list-table::
   :header-rows: 1
   :widths: 26 22 22 30

   * - Figure
     - typ
     - slow
     - fast
   * - ``pm_min_deg``, first table (code 2)
     - 53.5 (model bench)
     - 57.7 (model bench)
     - not run to the end, see below
   * - ``pm_min_deg``, final table
     - 58.8 (derivation)
     - 57.7 (derivation)
     - 58.2 (derivation)
   * - ``coldstart_us``
     - 10.0 (first table), 10.0 at N = 32 with the final table
     - 10.1 (first table)
     - N = 24 does not calibrate
   * - ``lock_error_ps`` (settling run, transistors with fitted ring)
     - 2.09
     -
     -
   * - ``model_error_settle_pct``, ``model_error_small_step_pct``
     - 16.2, 35.4
     -
     -

At the fast corner the model's band search flags calibration failed at N = 24, because band 31 runs at 2.52 GHz at the hold level, 5.1 % above 2.4 GHz and beyond the search's reach. N = 28 and 32 were not reached in that run, because the bench stopped at the first failed cold start.

In the loop bench at typical the settling run settles to -1.6 to -2.1 ps (``lock_error_ps`` 2.09 ps). With the final charge fit, whose zero charge lies at -2.7 ps, the model from the settling run's start follows it within 16.2 % of the 160 ps that the run starts with at its first compared edge, and after the 20 ps step it dips to -9 ps where the transistors dip to -4 ps, 35.4 % of the step, before both settle near -2 ps. The small step therefore misses the 20 % of model_agreement. The pump's charge near lock depends on the cycles before (see the design notes), and a fit from short holds does not follow it closely enough. An earlier fit, taken in rising order from -1 ns, gave 11.7 % and 88 %. The transistor run (41.5 mW, 32 ring cycles in every div_out period, vtune raised for a late div_out) starts with vtune at 0.178 V instead of the lock vtune, as the design notes record, so the model leaves its fitted span in the third cycle and ``model_error_pct`` is not measured.

Planted filter fault
--------------------

The fault filter_c1_quarter (tests/faults/filter_c1_quarter.patch) draws the four C1 units with half their side, so C1 is a quarter of its size. A model bench run at typical on a patched copy (schematic) fitted C1 = 4.01 pF, R1 = 10.02 kohm and C2 = 0.643 pF, and gave ``pm_min_deg`` = 32.4 (32.4 to 33.1 degrees over the three ratios) against 50, with the crossover at 4.8 to 5.2 MHz. The cold start still locked, in 16.2 us. The same fits with C1 divided by four give 36 to 37 degrees at slow and 27 to 28 degrees at fast.

Pump-code table
---------------

The chip cannot tell its corner, but the band that the search keeps for a ratio follows it, so model/pump_table.py sets the pump code by ratio and band. To derive it, run the model bench at the three corners and pass their fits to the script:

::

   python3 model/pump_table.py build/.../typ/fit.json build/.../slow/fit.json build/.../fast/fit.json

It prints each corner's band, ring gain and the crossover and margin of every code, picks the code whose crossover lies nearest 5 MHz among those with at least 50 degrees, places the group boundaries midway between the corners' bands, and checks that every corner and ratio keeps its crossover within 0.6 to 1.5 times 5 MHz with at least 50 degrees. Copy the printed table into ``TABLE`` and regenerate the logic's copy with ``python3 model/pump_table.py > rtl/pump_table.svh``.

Fitted values
-------------

These values come from one model bench run at each corner (``signoff sim signoff/gurix.toml model``) on the schematic netlists, with the ring's resized bank and floorplan wire estimates, and with the first pump-code table of code 2 everywhere.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Value
     - typ
     - slow
     - fast
   * - band 0 at 0 V, vdd/2 and vdd (GHz)
     - 4.375, 4.737, 5.321
     - 3.494, 3.736, 4.082
     - 5.484, 6.120, 7.178
   * - band 31 at 0 V, vdd/2 and vdd (GHz)
     - 1.598, 1.801, 2.133
     - 1.245, 1.382, 1.584
     - 2.156, 2.522, 3.138
   * - R1 (kohm), C1 (pF), C2 (pF)
     - 9.999, 16.01, 0.643
     - 11.19, 17.62, 0.700
     - 8.938, 14.41, 0.586
   * - ICP_UNIT (uA)
     - 49.40
     - 44.46
     - 55.48
   * - Kd near lock, times Icp
     - 1.257
     - 1.192
     - 1.308
   * - REF_DELAY, DIV_DELAY (ps)
     - 114, 662
     - 149, 844
     - 93, 512

The pump's current holds within 9 % of its value at vdd/2 from 0.3 to 0.9 V (it is lowest at 0.9 V, 0.91 at slow) and falls to nothing at the rail it pumps towards. The charge per cycle crosses zero with div_out 9 ps (typ), 15 ps (slow) and 13 ps (fast) early, where the pump's switching charge is balanced, so the loop settles there.

Derivation of the pump-code table
---------------------------------

The table below comes from the fits above through ``python3 model/pump_table.py`` with the three fit.json files. The band is the one that the model's search kept at typical and slow, and the nearest band at vdd/2 at the fast corner, where the model's search did not finish for N = 24. The gain is the fitted ring's slope at the lock vtune.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 16 10 22 22

   * - Corner
     - N
     - Band
     - Gain (MHz/V)
     - Code
     - Crossover (MHz)
     - Margin (degrees)
   * - typ
     - 24, 28, 32
     - 18, 13, 9
     - 625, 691, 751
     - 1
     - 4.96, 4.71, 4.50
     - 58.8, 59.2, 59.5
   * - slow
     - 24, 28, 32
     - 10, 6, 3
     - 478, 520, 550
     - 2
     - 5.32, 4.98, 4.64
     - 57.7, 58.6, 59.4
   * - fast
     - 24, 28, 32
     - 31, 26, 20
     - 868, 1042, 1153
     - 0
     - 3.75, 3.85, 3.74
     - 58.2, 58.3, 58.2

Each corner keeps the code that puts its crossover nearest 5 MHz, and the group boundaries fall midway between the corners' bands:

.. list-table::
   :header-rows: 1
   :widths: 20 26 26 28

   * - N
     - Code 2
     - Code 1
     - Code 0
   * - 24
     - bands 0 to 14
     - bands 15 to 24
     - bands 25 to 31
   * - 28
     - bands 0 to 9
     - bands 10 to 19
     - bands 20 to 31
   * - 32
     - bands 0 to 6
     - bands 7 to 14
     - bands 15 to 31

At the fast corner even code 0 leaves the crossover at 0.75 of the aim, because the ring gain is highest there. The margin stays above 57 degrees at every corner and ratio. You must derive the table again whenever the ring, the pump or the filter changes, because the bands and gains move with them.
