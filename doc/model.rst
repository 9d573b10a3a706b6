Loop model
==========

The loop model is the logic's own RTL inside real-number SystemVerilog blocks (model/), with every parameter measured at the corner by the model bench (benches/model.py). A short Python model of the linear loop (model/loop.py) gives the phase margin from the same parameters. The loop bench (benches/loop.py) runs the same fits, then compares the SystemVerilog model with the transistors cycle by cycle.

Every figure on this page comes from the model unless it names a transistor run. The jitter figures are estimates from device noise and the ring's impulse sensitivity.

Fits
----

The model bench measures each block through the corner's header and the netlists that signoff hands it (ring_core extracted, the other blocks as schematics), with the chip's own next stages as loads, and writes ``gurix_params.svh`` and ``fit.json`` into its run folder. You can run it at one corner with ``make model CORNER=slow``.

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
     - ref_buffer, pfd and charge_pump at the tabled code for N = 32 into loop_filter and tune_vi from vdd/2, div_out from the settling run's behavioural divider, stepped over plus and minus 1.2 ns and then 4 ps apart within 20 ps of lock
     - net charge per reference cycle over Icp, the mean of eight cycles, against the phase error at the detector inputs
   * - ``up_share``, ``dn_share``, ``ICP_UNIT``
     - DC runs of the pump with up or dn held on, vtune forced to each fit point
     - current over its value at vdd/2, and Icp / (1 + code)
   * - ``R1``, ``C1``, ``C2``
     - AC run of loop_filter with the idle pump and tune_vi on vtune, 10 kHz to 1 GHz
     - Y = G + jwC2 + jwC1 / (1 + jwR1C1), Levenberg-Marquardt on the relative error
   * - ``tune_point``, ``tune_pole_hz``
     - AC run of tune_vi driving ring_core's vtn port, with the core's supply current read at vtune of 0.3 V, vdd/2 and 0.9 V, 10 kHz to 1 GHz (one ngspice run)
     - the first-order pole that gives the measured lag of the tail current at 5 MHz, linear in vtune between points

The period is bowed in the band code, because a larger bank slows the ring's edges as well as loading them, so band 16 runs about 14 % faster than a straight line in the period from band 0 to band 31 would give. Band 16 is run at vdd/2 only, and its table at the other vtune points is the straight line scaled by the bow measured there (``middle_bow``). The bow moves by about 1.4 % from 0.3 to 0.9 V (ring bench, fast corner), and the quadratic lies within 0.2 % of the ring bench's bands 12, 20 and 24. Each run below or above vdd/2 is as long and as finely stepped as its own side of the span needs.

The ring is fitted out to the rails because acquisition drives vtune there, and the pump's current is fitted out to the rails for the same reason. The charge is fitted out to 1.2 ns, beyond the largest step that the loop bench applies, because the model stops on a phase error outside the fitted span.

The charge fit runs in two passes of decks that run side by side. The coarse pass holds 11 points from -1.2 to +1.2 ns and finds where the charge crosses zero. The fine pass holds 11 points 4 ps apart within 20 ps of that phase. Each point is held for 13 reference cycles and read as the mean of the last eight, because the filter, the pump's dummy and its replica loop carry charge from one cycle into the next (at the slow corner 15 % of a step in the charge arrives over the next five cycles, in hand runs of the charge decks with four base units, schematic pump), and the two halves of the eight cycles must agree within 0.05 fC or 5 %. Each deck sweeps outwards from its first point, so that each point follows a history near it. div_out comes from the same behavioural divider as in the settling run (a tanh of a sine through 200 ohm, 72 ps from 20 to 80 %, as the TSPC divider's output), and a source with a corner every 20 ps from 100 ps before each input's source edge to 250 ps after it holds the time step over the detector's and pump's switching. The phase error is read where the detector sees it, so the fit is independent of the bench's own buffers. The decks hold the bias at its operating point, with a source that sinks the current that the bias sinks from the pump's icp_ref and one that holds vbn, both read from a DC run of the bias into an idle pump at the corner; without the bias's fifty HBTs a deck runs in 30 % less time and the charge of a fine point moved by 0.001 fC or less at typical. The fine pass starts as soon as the coarse decks nearest zero phase bracket the lock.

The detector gain Kd is the least-squares slope of the charge per cycle within 20 ps of the phase where the charge crosses zero, in amperes (charge per cycle per second of phase error).

Loop equations
--------------

The margin comes from the open-loop gain at the band that the model's own search keeps for each ratio, with the pump code from the table:

.. math::

   G(s) = \frac{K_d}{2\pi} \, Z(s) \, H(s) \, \frac{2\pi K_{ring}}{N s} \, e^{-s / 2 f_{ref}}, \qquad
   Z(s) = \frac{1 + s R_1 C_1}{s (C_1 + C_2) \left(1 + s R_1 \frac{C_1 C_2}{C_1 + C_2}\right)}, \qquad
   H(s) = \frac{1}{1 + s / 2\pi f_p}

Kring is the slope of the fitted ring in Hz/V at the lock vtune of that band, and Kd/2 pi is the detector gain in A/rad. H(s) is the lag from vtune to the ring's tuning tails, with fp read from ``tune_pole_hz`` at the lock vtune. tune_vi's response is not a single pole. Its tail current lags vtune by a few degrees already at 1 MHz and falls by about 6 % up to 5 MHz, with two higher poles near 70 MHz, so fp is the single pole with the measured phase at 5 MHz, where the margin is read, and it lies below the -3 dB frequency. The SystemVerilog ring follows the same lag: at each of its edges it steps a lagged vtune exactly for a vtune ramp between edges, and reads its frequency at that voltage. The crossover is found by bisection of ``|G| = 1``, and the margin is 180 degrees plus the phase of G there. The exponential is the detector's sampling delay of half a reference period, which costs 9 degrees at 5 MHz.

The model bench prints ``pm_nN_deg``, ``crossover_nN_mhz``, ``closed_bw_nN_mhz`` (the closed-loop -3 dB bandwidth), ``pm_kd12_nN_deg`` and ``pm_kd14_nN_deg`` (the margin with Kd at 1.2 and 1.4 Icp), ``band_nN``, ``pump_code_nN`` and ``ring_gain_nN_mhz_per_v`` for N = 24, 28 and 32. ``pm_min_deg`` is the worst margin of the three at the measured Kd, which the row phase_margin holds at 50 degrees, and ``pm_kd_min_deg`` the worst over the three ratios and the three detector gains, which the row phase_margin_55 holds at 55 degrees.

Cold start and jitter
---------------------

The cold start is the SystemVerilog model from reset to lock under Verilator at each ratio (``coldstart_nN_us``), with the band search, the pump-code table and the lock detector of the RTL. ``coldstart_us`` is the worst of the three. The bench checks that the code the logic set is the one that the Python table gives for the band it kept.

The jitter budget (model/jitter.py) runs at N = 32 with the fitted loop values and prints ``jitter_ps`` with one figure for each source. It is an estimate.

Comparison with the transistors
-------------------------------

The loop bench makes its own fits in its own run folder, as the model bench does, and shares nothing with it. It then finds the transistor ring's lock point, runs two ngspice runs and the SystemVerilog model in loop-step mode, in Icarus, from the start state of each:

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Comparison
     - Transistor run
     - Step
   * - ``transistors``
     - whole chip for ten reference cycles with hold low, started in lock: the band for N = 32, the vtune at which the transistor ring runs within 0.02 % of 3.2 GHz, pump_en raised 1 ns before the first reference edge, div_out about 200 ps late
     - the first phase error (about 200 ps)
   * - ``settle``
     - ref_buffer, pfd, charge_pump, loop_filter and tune_vi on transistors, with the bias held at its operating point as in the charge fit, around a ring and dividers fitted at the corner, from the transistor ring's lock vtune and div_out about 200 ps late, 60 cycles
     - the first phase error
   * - ``small_step``
     - the same run after div_out steps 20 ps later at cycle 60, 100 cycles
     - 20 ps

The band is the one nearest the target at vdd/2 in the fitted ring. The lock point comes from ring runs of the ring bench's deck at that band. After its operating point the ring slows by about 0.3 % over 100 ns while its nodes settle, so one warm run of 100 ns at vdd/2 comes first, and every later ring run and the chip deck start from its nodes' levels (the bias and tune_vi start from their operating point, and in the chip deck the dividers too, whose latches held at the means of their swings made its operating point fail). Lock runs of 40 ring cycles, three side by side at vdd/2 and 40 mV either side and then along the secant, close on the vtune where the ring runs within 0.02 % of 3.2 GHz, each read in two windows of 12 cycles that must agree within 0.01 %. Their slope there is the ring gain of the settling run's behavioural ring.

The transistor run places its reference itself, because the TSPC divider's state at the operating point depends on the deck. The reference is parked at div_out's DC level, pump_en low and the clamps on; the run's control script runs to 5 ns and on to div_out's next rising edge, then moves the reference's first rise to about 200 ps before div_out's edge one period later (at the lock runs' frequency), and pump_en's rise and the clamps' release to 1 ns before it, with ngspice's alter, and resumes. So one operating point serves the whole run. Its guess for the bias's outputs is their level in the warm run. A switch holds vtune and the C1 node at the lock vtune until pump_en rises, because the pump is not idle at the operating point. The bench prints the ten counted div_out periods, the sign of the first vtune step and the power over the run's end, which must agree with the reference cycle before within 1 % (0.07 % or less in the clean-clone run of 9c58bb4, read from its records afterwards).

The settling run starts as soon as the lock point, the reference buffer's delay, tune_vi's poles and the coarse charge pass's lock are known, beside the fine charge pass and the transistor run.

The model starts each comparison from the same vtune, C1 node voltage and phase, and from the ring's frequency, not its vtune: a scale on its ring table puts its start frequency on the lock runs' frequency at the start vtune (on 3.2 GHz at the lock vtune for the settling run). The bench prints the transistor run's own ring frequency before its first reference edge and the model's start frequency, and gives no ``model_error_pct`` when they differ by more than 0.03 %. Each comparison pairs the model's error K with the transistors' reference edge K. ``model_error_pct`` is the largest difference in any cycle as a share of the step, worst of the three. ``lock_error_ps`` is the worst of the settling run's last ten cycles, whose mean must agree with the ten before within 0.5 ps, and ``lock_gap_ps`` is the model's lock phase less the settling run's, each the mean of its last ten cycles.

Results
-------

Every figure below comes from the model fitted to the extracted ring_core and the schematics of the other blocks, except where a transistor run is named, all from the clean-clone run of 9c58bb4 (``.ci/run``). The model and loop benches each made their own fits at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Figure
     - typ
     - slow
     - fast
   * - ``pm_min_deg``
     - 62.79
     - 57.46
     - 59.32
   * - ``pm_kd_min_deg``
     - 61.94
     - 55.27
     - 58.00
   * - ``detector_gain_per_icp``
     - 1.307
     - 1.264
     - 1.296
   * - crossover (MHz)
     - 2.72 to 2.99
     - 2.08 to 3.60
     - 3.87 to 4.15
   * - ``closed_bw_nN_mhz``
     - 4.55 to 5.16
     - 3.31 to 6.87
     - 7.09 to 7.80
   * - ``coldstart_us``
     - 9.935
     - 9.695
     - 9.635
   * - ``jitter_ps`` (estimate)
     -
     - 2.32
     -
   * - ``lock_error_ps`` (settling run, transistors with fitted ring)
     - 14.58
     - 7.24
     - 15.90
   * - ``lock_gap_ps`` (model less settling run)
     - -0.06
     - +0.04
     - -0.58
   * - ``start_gap_pct`` (model less transistor run)
     - 0.012
     - 0.020
     - 0.004
   * - ``model_error_settle_pct``, ``model_error_small_step_pct``
     - 1.9, 4.6
     - 2.8, 3.3
     - 2.3, 6.2
   * - ``model_error_transistors_pct``
     - 1.5
     - 4.4
     - 4.6
   * - ``power_mw`` (transistor run)
     - 44.6
     - 50.0
     - 42.7

The margin at the measured Kd is 57.5 to 62.8 degrees at the worst ratio of each corner, and with Kd at 1.2 and 1.4 Icp it is 55.3 to 61.9 degrees, so phase_margin and phase_margin_55 are met at every corner. The least margin falls at the slow corner and N = 32, the one ratio on code 1. The crossover lies at 2.08 to 4.15 MHz and the closed-loop bandwidth at 3.31 to 7.80 MHz over the corners and ratios. The cold start locks at every corner and ratio, in 9.64 to 9.94 us.

model_agreement is met at every corner, with 4.6, 4.4 and 6.2 % at typ, slow and fast against 20 %. The model settles within 0.6 ps of the settling run's lock phase, and its start frequency lies within 0.021 % of the transistor run's ring. In the transistor runs the ten counted periods hold 32 ring cycles each and the first vtune step is up for the late div_out, at every corner. The change from 16.2, 73.1 and 31.9 % (clean-clone run of 301c180) came from the charge fit's eight-cycle means on a 2 ps grid about lock with div_out shaped as in the settling run (X3), the transistor run started in lock with its ring's nodes settled (X9), the model started at the ring's measured frequency (Y4), and the settling run started at the lock vtune and read in settled windows (doc/design_notes.rst, Loop bench and Model).

Planted filter fault
--------------------

The fault filter_c1_quarter (tests/faults/filter_c1_quarter.patch) draws the ten C1 units with half their side, so C1 is a quarter of its size. The filter bench (benches/filter.py) fits R1, C1 and C2 to an .ac of the filter with the idle pump and tune_vi on vtune, and its row filter_zero holds the zero of R1 and C1 within 30 % of the 10 kohm and 40 pF for which the pump-code table holds 55 degrees. The kit's resistor and capacitor corners move that zero by -19 to +24 % (filter bench at the three corners, schematic). A quartered C1 moves it up four times, so filter_zero catches the fault at every corner without the model bench's rerun. phase_margin keeps its row on the model bench.

Pump-code table
---------------

The chip cannot tell its corner, but the band that the search keeps for a ratio follows it, so model/pump_table.py sets the pump code by ratio and band. To derive it, run the model bench at the three corners and pass their fits to the script:

::

   python3 model/pump_table.py build/.../typ/fit.json build/.../slow/fit.json build/.../fast/fit.json

It prints each corner's band, ring gain, tails' pole and, for every code, the lowest margin and the highest crossover over the measured detector gain and 1.2 and 1.4 Icp, the two ends of the near-lock fit. It picks the code with the highest crossover among those that keep at least 55 degrees with the crossover at or under 4.4 MHz (or the code with the most margin where none does), places the group boundaries midway between the corners' bands, and checks every corner and ratio against the same two limits, printing the closed-loop bandwidth beside the crossover. The specification's 5 MHz is the closed-loop bandwidth, which a crossover of 2 to 4.4 MHz gives. Copy the printed table into ``TABLE`` and regenerate the logic's copy with ``python3 model/pump_table.py > rtl/pump_table.svh``.

Fitted values
-------------

These values come from the model bench in the clean-clone run of 982a4fc (``.ci/run``, extracted ring_core and the other blocks as schematics, 32 fF bank unit).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Value
     - typ
     - slow
     - fast
   * - band 0 at 0 V, vdd/2 and vdd (GHz)
     - 3.915, 4.272, 4.768
     - 3.228, 3.466, 3.722
     - 4.784, 5.392, 6.318
   * - band 16 at 0 V, vdd/2 and vdd (GHz)
     - 2.515, 2.840, 3.311
     - 2.018, 2.240, 2.491
     - 3.237, 3.806, 4.720
   * - band 31 at 0 V, vdd/2 and vdd (GHz)
     - 1.523, 1.742, 2.066
     - 1.196, 1.342, 1.513
     - 2.020, 2.417, 3.072
   * - ``middle_bow``
     - 0.860
     - 0.852
     - 0.866
   * - tails' pole at 0.3 V, vdd/2 and 0.9 V (MHz)
     - 22.0, 29.3, 34.0
     - 20.0, 25.6, 29.4
     - 25.5, 34.5, 39.3
   * - R1 (kohm), C1 (pF), C2 (pF)
     - 9.995, 16.01, 0.709
     - 11.151, 17.61, 0.846
     - 8.930, 14.41, 0.649
   * - ICP_UNIT (uA)
     - 49.40
     - 44.49
     - 55.43
   * - Kd near lock, times Icp
     - 1.180
     - 1.071
     - 1.291
   * - REF_DELAY, DIV_DELAY (ps)
     - 114, 722
     - 149, 965
     - 93, 535

C2 includes tune_vi's converter gate, which adds about 0.07 pF at typical and 0.2 pF at slow. The charge per cycle is nearly flat within about 5 ps of the lock phase (0.15 Icp from -4 to +6 ps at typical) and steepens outside it, so Kd, the slope over 40 ps on each side, is an average. Band 16 at vdd/2 is the only middle-band run, and the other middle-band points are the straight line scaled by ``middle_bow``.

Derivation of the pump-code table
---------------------------------

The present table was derived from the model bench's fits in the clean-clone run of 34717a9 (the redrawn ring core with its 52-unit latch tail and 54-unit tuning tail, extracted), with the pump's base group at 143/56 of a unit (Icp = 12.5 uA x (143/56 + code)) and C1 at 48 pF. That run's fits had C1 at 40 pF, so C1 in them was scaled by 1.2 for the derivation, which is a model figure. The redrawn ring's gain at the tabled bands is 0.77 to 1.18 GHz/V at slow and typical and up to 1.83 GHz/V at fast, and tune_vi's pole into the 54 tuning tails lies at 18 to 26 MHz, so only about 3.3 to 3.9 MHz of crossover keeps 55 degrees at slow and typical. The table is:

.. code-block:: python

   TABLE = {0: ((23, 1), (31, 0)), 1: ((12, 2), (20, 1), (31, 0)), 2: ((6, 5), (16, 1), (31, 0))}

.. list-table::
   :header-rows: 1

   * - Corner
     - N
     - Band
     - Code
     - Crossover at the measured Kd (at 1.4 Icp), MHz
     - Closed-loop bandwidth, MHz
     - Worst margin over Kd, deg
   * - typ
     - 24
     - 19
     - 1
     - 3.83 (3.97)
     - 7.41
     - 56.3
   * - typ
     - 28
     - 16
     - 1
     - 4.00 (4.15)
     - 7.79
     - 55.8
   * - typ
     - 32
     - 12
     - 1
     - 3.33 (3.45)
     - 6.16
     - 59.6
   * - slow
     - 24
     - 14
     - 1
     - 3.34 (3.34)
     - 6.38
     - 58.1
   * - slow
     - 28
     - 9
     - 2
     - 3.40 (3.40)
     - 6.53
     - 57.2
   * - slow
     - 32
     - 1
     - 5
     - 3.64 (3.64)
     - 7.06
     - 56.4
   * - fast
     - 24
     - 28
     - 0
     - 4.08 (4.46)
     - 7.83
     - 56.5
   * - fast
     - 28
     - 24
     - 0
     - 3.46 (3.78)
     - 6.26
     - 59.8
   * - fast
     - 32
     - 21
     - 0
     - 3.81 (4.16)
     - 7.13
     - 58.1

At fast N = 24 the crossover with Kd at 1.4 Icp reaches 4.46 MHz, over the derivation's 4.4 MHz, while the crossover at the measured Kd, which the crossover_high row reads, is 4.08 MHz; the code below it would leave 3.0 MHz, under the 3.3 MHz floor. The earlier derivation, on the core before the redraw, follows.

The table below comes from hand runs of the model bench at the three corners on the circuits of commit 5c038ed (the pump of 12.5 uA units, Icp = 12.5 uA x (3 + code)), through ``python3 model/pump_table.py`` with their three fit.json files. The band is the one that the model's search keeps at each corner, the gain is the ring's at the lock, each crossover and margin is the worst over Kd at the measured value and at 1.2 and 1.4 Icp, and the closed-loop bandwidth is at the measured Kd.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 14 8 16 16 18

   * - Corner
     - N
     - Band
     - Gain (MHz/V)
     - Code
     - Crossover (MHz)
     - Margin (degrees)
     - Closed-loop bandwidth (MHz)
   * - typ
     - 24, 28, 32
     - 21, 16, 12
     - 713, 802, 862
     - 2, 2, 2
     - 4.11, 3.96, 3.75
     - 57.4, 58.0, 59.3
     - 7.93, 7.60, 7.04
   * - slow
     - 24, 28, 32
     - 14, 9, 4
     - 586, 592, 604
     - 3, 4, 4
     - 4.04, 4.07, 3.67
     - 55.4, 55.2, 57.6
     - 7.88, 7.96, 7.03
   * - fast
     - 24, 28, 32
     - 31, 26, 22
     - 951, 1087, 1338
     - 1, 1, 0
     - 4.35, 4.26, 3.48
     - 58.2, 58.6, 61.8
     - 8.05, 7.84, 5.92

Each corner keeps the code with the highest crossover among those that meet the rule below, and the group boundaries fall midway between the corners' bands:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - N
     - Slow corner's side
     - Middle bands
     - Fast corner's side
   * - 24
     - bands 0 to 17: code 3
     - bands 18 to 26: code 2
     - bands 27 to 31: code 1
   * - 28
     - bands 0 to 12: code 4
     - bands 13 to 21: code 2
     - bands 22 to 31: code 1
   * - 32
     - bands 0 to 8: code 4
     - bands 9 to 17: code 2
     - bands 18 to 31: code 0

The rule is at least 55 degrees with Kd at the measured value and at 1.2 and 1.4 Icp, and the crossover at or under 4.4 MHz; a tabled crossover under 3.3 MHz counts as a miss. With codes at most 1.33 times apart every tabled crossover lies at 3.48 to 4.35 MHz, where the earlier pump's steps of 2 and 1.5 times left 2.3 to 4.5 MHz. With four base units (Icp = 12.5 uA x (4 + code)) the fast corner's N = 32 crossed over at 4.53 MHz or more at code 0, so the base group holds three. The margins at the slow corner stand 0.2 to 0.4 degrees over 55, and the pump's charge memory (doc/design_notes.rst, Charge memory of the pump of 12.5 uA units) is estimated to take about 3.5 degrees at these crossovers, which the model, fitted to the settled charge, does not hold. You must derive the table again whenever the ring, the pump, the filter or tune_vi changes, because the bands, gains and the pole move with them.
