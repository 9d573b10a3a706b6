Corner crossings
================

The sign-off corners pair slow transistors with high temperature and fast transistors with low temperature, and every corner moves the resistors and capacitors with the transistors. The specification's ranges also allow the crossings of those pairs. Each block's shortest bench has been run once at four crossings, outside CI, and the results are recorded here, failures included.

Running the crossings
---------------------

You run every crossing with ``make crossings``. It writes one log a case into ``build/crossings/``. The benches are the sign-off benches of ``signoff/gurix.toml`` (bias, bias_off, divider and pump), and two short runs of ``scripts/crossing_runs.py`` in place of the ring and doubler benches:

* ring_short runs the ring bench's rail deck (the ring with its chip loads and the divider that it drives) at both ends of the ring's reach, band 31 with vtune at 0 V and band 0 with vtune at vdd. It gives the ring frequency and the division errors of both runs.
* doubler_short finds the band and vtune for 6.4 GHz out of the doubler with the doubler bench's own search, and then makes the bench's final run without mismatch, so its swing, tail and duty figures are read at the frequency of the cold_swing and cold_tail rows. Where the search ends with vtune outside 0.3 to 0.9 V, the band is chosen again between the two measured bands nearest the target, at most three times.

The first two cases move the temperature and supplies of a sign-off corner with ``signoff sim --at``. The passive cases need a corner whose resistor and capacitor models differ from its transistors, which ``signoff sim`` cannot set on its own, so ``scripts/crossings.toml`` includes the sign-off configuration and adds the two corners. No bench reads an option of its own for them.

.. list-table:: Crossing cases
   :header-rows: 1

   * - Case
     - MOS
     - HBT
     - Resistors and capacitors
     - vdd
     - vcc
     - Temperature
   * - slow_cold
     - ss
     - wcs
     - wcs
     - 1.14 V
     - 1.71 V
     - -40 C
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 1.14 V
     - 1.71 V
     - 125 C
   * - slow_bcs
     - ss
     - wcs
     - bcs
     - 1.14 V
     - 1.71 V
     - 125 C
   * - fast_wcs
     - ff
     - bcs
     - wcs
     - 1.26 V
     - 1.89 V
     - -40 C

The bias_off bench always runs at vcc = 1.89 V and vdd = 1.26 V, its own stress supplies. In slow_cold and fast_hot_low it runs at the case's one temperature, and in the passive cases at -40, 25 and 125 C.

Results
-------

Every figure below comes from the extracted ring core (the reduced netlist that ``make build`` writes) with the other blocks as schematics. No file in ``spice/`` or ``layout/`` changed between the runs, so every case saw the same circuits. The cases were run bench by bench, at most two ngspice processes at a time, and each group of benches ran at the commit named here:

* bias, bias_off, ring_short and doubler_short at 2e91298, with the crossing runs of 5927a98. slow_cold's doubler run used the doubler bench's search without the second band choice, and its point (band 4, vtune 0.408 V) was already inside the window. fast_hot_low's first doubler run missed 6.4 GHz (see below) and was run again at 5927a98.
* divider at 5927a98.
* pump at d421c5c, which merges main at cb3e1b6 with the pump-code table derived again from the extracted core.

A dash marks a figure that the run did not give.

.. list-table:: Crossing results (make crossings benches, extracted ring core)
   :header-rows: 1

   * - Bench and figure
     - Row
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - bias, tail_share_pct
     - at least 90 %
     - 95.14
     - 95.21
     - 91.95
     - 96.10
   * - bias, vbn_settle_ns
     - at most 500 ns
     - 263
     - 229
     - 246
     - 190
   * - bias_off, ring_off_ua (worst temperature)
     - at most 20 uA
     - 0.40
     - 0.44
     - 0.40
     - 0.51
   * - bias_off, lv_max_v
     - at most 1.32 V
     - 1.26
     - 1.26
     - 1.26
     - 1.26
   * - bias_off, vce_max_v
     - at most 1.6 V
     - 0.01
     - 0.32
     - 0.28
     - 0.35
   * - divider, count_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - divider, prescale_errors
     - 0
     - 6 (missed, 5.0 and 6.4 GHz)
     - 0
     - 0
     - 0
   * - pump, band and pump code (table)
     -
     - 4, 1
     - 23, 0
     - --
     - 10, 0
   * - pump, spur_dbc
     - at most -35 dBc
     - -- (match run failed)
     - -36.74
     - -- (ring run failed)
     - -45.01
   * - pump, spur_estimate_error_db
     - -6 to 6 dB
     - --
     - 0.26
     - --
     - -7.59 (missed)
   * - pump, net_charge_fc
     -
     - --
     - -3.32
     - --
     - +0.48
   * - pump, updn_mismatch_pct
     - -3 to 3 %
     - --
     - -3.97 (missed)
     - --
     - -0.38
   * - pump, search_excursion_mv
     - at most 10 mV
     - --
     - 0.0001
     - --
     - 0.0000
   * - ring_short, ring_low_ghz (band 31, vtune 0 V)
     -
     - 1.304
     - 2.103
     - 1.882
     - 1.410
   * - ring_short, ring_high_ghz (band 0, vtune at vdd)
     -
     - 4.036
     - 5.302
     - 4.483
     - 5.020
   * - ring_short, stall_runs and division errors
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - doubler_short, band and vtune
     -
     - 4, 0.408 V
     - 22, 0.566 V
     - 15, 0.561 V
     - 10, 0.374 V
   * - doubler_short, fout_ghz
     -
     - 6.394
     - 6.382
     - 6.389
     - 6.403
   * - doubler_short, duty_pct and alternation_ps
     -
     - 50.26, 0.21
     - 50.03, 0.13
     - 50.05, 0.07
     - 50.13, 0.16
   * - doubler_short, fwd_swing_min_v
     - at least 0.4 V (cold_swing)
     - 0.419
     - 0.924
     - 0.817
     - 0.457
   * - doubler_short, tail_min_v
     - at least 0.25 V (cold_tail)
     - 0.558
     - 0.437
     - 0.418
     - 0.756

Mismatch was off in every run. cold_swing and cold_tail hold their rows at -40 C and vcc = 1.71 V, which only slow_cold matches exactly, and the other cases are read against them as a guide.

The drawn core bench (``signoff sim signoff/ring_core.toml core --corner slow --at temp=-40``, at 5927a98) gave 3.862 GHz at band 0 and vtune 0.9 V in slow_cold, and ring_short gives 4.036 GHz with vtune at vdd, the top of the ring's reach there.

The pump bench stopped in slow_cold and slow_bcs on an operating point (see below). Each was run once more by hand, on the same header and netlists, from a copy of the benches with one line added to the failing deck: the bias's starting guess in the match deck for slow_cold, and ``.options rshunt=1e12`` in the ring deck for slow_bcs. slow_cold's search trial then failed on its own operating point, and its lock figures were read from the lock run with the bench's own functions. The hand runs took 440 s (slow_cold) and 389 s (slow_bcs).

.. list-table:: Pump bench by hand, one line added (d421c5c, extracted ring core)
   :header-rows: 1

   * - Figure
     - Row
     - slow_cold
     - slow_bcs
   * - band and pump code (table)
     -
     - 4, 1
     - 16, 0
   * - spur_dbc
     - at most -35 dBc
     - -42.28
     - -42.97
   * - spur_estimate_error_db
     - -6 to 6 dB
     - -1.21
     - -0.30
   * - net_charge_fc
     -
     - +1.67
     - -1.78
   * - updn_mismatch_pct (worst)
     - -3 to 3 %
     - -0.31
     - +0.49
   * - search_excursion_mv
     - at most 10 mV
     - -- (trial run failed)
     - 0.0003

Run time
--------

Wall time of each bench in these runs, on a machine shared with other simulations (load average 5 to 9 on 8 cores):

.. list-table:: Bench wall time (s)
   :header-rows: 1

   * - Bench
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - bias
     - 10
     - 10
     - 17
     - 15
   * - bias_off
     - 12 (one temperature)
     - 18 (one temperature)
     - 58 (three)
     - 34 (three)
   * - divider
     - 224
     - 191
     - 181
     - 178
   * - pump
     - 286 (stopped at the match run)
     - 423
     - 83 (stopped at a ring run)
     - 383
   * - ring_short
     - 399
     - 404
     - 314
     - 311
   * - doubler_short
     - 99
     - 306
     - 105
     - 119

A case takes about 20 minutes, so ``make crossings`` takes about 80 minutes with one bench at a time. ring_short's two rail runs and the pump bench take about 60 % of it. doubler_short at fast_hot_low made six search runs before its final run.

Failures and mends
------------------

slow_cold, divider_prescale
  The prescaler missed at 5.0 and 6.4 GHz at the ring taps (one cml2cmos period of 3 input cycles in each run, where three periods of 4 are due) and divided right from 1.0 to 4.0 GHz. The extracted ring tops out at 4.036 GHz in this case (band 0 with vtune at vdd, ring_short), and 3.862 GHz with vtune at 0.9 V (core bench). ring_short's run at 4.036 GHz divides by 2 and 4 through cml2cmos with no error. Both misses lie above the ring's reach, so the chip never drives the divider there, and nothing was changed (design notes, Divider).

slow_cold, pump
  The match run failed at vtune = 0.3 V with NaN in the thermal node of xbias_up's xq1_1, because the match deck gives its two biases no starting guess. By hand the deck converges with ``.nodeset v(vbn_up)=0.8 v(icp_up)=0.7 v(vbn_dn)=0.8 v(icp_dn)=0.7``, and a hand run of the pump bench with that line gives -0.31 to +0.22 % of up and dn mismatch. Its lock run then gives -42.28 dBc of spur and an estimate 1.21 dB under it (+1.67 fC a cycle, code 1 at band 4), read from the lock run with the bench's own functions. The search trial of the same hand run failed at its operating point in the same way, although its deck has both the shunt and the starting guess, and so did the trial deck with the guess set to that case's own bias levels (vbn at 0.9 V, icp_ref at 0.53 V). search_excursion_mv has no figure in this case. The match deck now carries that guess and the shunt (benches/pump.py, after this run), and the trial's operating point is open (crossing_pump_op). Starting guesses on vtune, the C1 node and every node of the bias core did not cure it, and the two initial conditions that did (on vtune, or on the bias) would move vtune or the bias away from their own levels during the trial, so neither was put in the bench (design notes, Operating point of the match deck).

slow_bcs, pump
  The ring run at band 31 and vtune = 0.6 V failed at its operating point with NaN in the thermal node of the bias's xq1_1, as in the crossings on the schematic ring, although the ring deck now gives the bias a starting guess. A hand run of the pump bench with ``.options rshunt=1e12`` added to the ring deck converged, with band 31 at 2.149 GHz at 0.6 V, and its figures are in the table above. The ring deck of benches/ring.py now carries the shunt, after this run (design notes, Bias). The whole case has not been run again with it.

fast_hot_low, pump_match
  The pump's up and dn currents differed by -2.56 to -3.97 % over vtune = 0.3 to 0.9 V at the table's code 0, against -3 to 3 %. A hand operating point of the match deck found the path: the sinks of the disabled units leak 1.91 uA in all with their gates at vss, and the toggling dn switches deliver it to vtune. Footers that the code bits turn off brought the case to +0.06 to +0.53 % with -46.83 dBc of spur (commit 80c8f2c, ``signoff sim scripts/crossings.toml pump --corner fast --at temp=125 --at vdd=1.14 --at vcc=1.71``), but each version of them made the lock deck's operating point fail at one sign-off corner (fast, then typical) and the spur row miss there, so the pump is unchanged and the case is open (crossing_pump_match; design notes, Detector, pump and filter).

fast_hot_low, doubler_short
  The doubler bench's search ended at band 28 with vtune at 1.158 V, and its two final runs gave 6.052 and 6.060 GHz, the second at vtune = 1.361 V, above vdd. It takes 1/f as linear in the code from bands 0 and 16, which overshoots by several bands above band 16. doubler_short now chooses the band again between the two nearest measured bands, and ran band 22 at 0.566 V (design notes, Doubler and buffers). The search in benches/doubler.py is unchanged.

fast_wcs, spur_estimate
  The pump put +0.48 fC a cycle on vtune at code 0, and the net-charge estimate (-52.60 dBc) fell 7.59 dB under the bench's -45.01 dBc, outside the 6 dB of spur_estimate. With so little net charge the tone comes from the timing of the up and dn packets. The fundamental of the pump's output current, read by hand from the same lock run, gives -49.87 dBc (-4.86 dB), and -37.42 against -36.74 dBc in fast_hot_low (design notes, Detector, pump and filter). The bench's estimate has not been changed to that form, so the case stays open. The spur itself has 10 dB of margin.

The fwd_buffer swing at 6.4 GHz meets cold_swing's 0.4 V in every case, with the least margin in slow_cold (0.419 V), and every tail keeps at least 0.418 V.

Pump crossings on the redesigned pump
-------------------------------------

The pump bench was run again at the four crossings on the redesigned pump (replica loop through a resistor to the dummy, disabled groups held on the dummy, holder by code) and the 40 pF filter, on the circuits of the clean-clone run of 301c180 (commit ad6ff05), with ``signoff sim scripts/crossings.toml pump`` and each case's options as ``make crossings`` gives them, the four cases side by side. Each case took about 8 minutes. Every figure comes from the extracted ring core with the other blocks as schematics, and the charge curve is run at code 7 alone, as at every corner but typical.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - band and pump code (table)
     - 5, 1
     - 20, 0
     - 15, 0
     - 10, 0
   * - reference_spur (dBc)
     - -50.52
     - -58.23
     - -56.98
     - -64.19
   * - spur_estimate (dB)
     - +1.32
     - +0.67
     - +0.64
     - -1.22
   * - pump_match (%)
     - -1.128
     - -1.173
     - -1.225
     - -0.808
   * - search_hold (mV)
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
   * - pump_kick (%)
     - 0.430
     - 0.0005
     - 0.0007
     - 0.0006
   * - pump_linearity at code 7 (%)
     - 9.37
     - 8.69
     - 10.39
     - 7.58

Every deck of the pump bench found its operating point with its one set of options in every case, the search trial at ss and -40 C included, which had failed on the earlier pump. The disabled groups' sinks no longer reach vtune, so the match at ff, 125 C and 1.14 V is -1.17 % where it was -3.97 %. The net-charge estimate of the spur now lies within 1.4 dB of the bench in every case, where it fell 7.59 dB short at ff with wcs passives. The charge curve at code 7 departs by 10.39 % at ss with bcs passives, over the 10 % of pump_linearity, for the same reason as at the slow corner (doc/design_notes.rst, Charge curve at the slow corner and code 7). The kick at slow_cold leaves 0.43 % of its first swing after 200 ns, the slowest of every case.

Pump crossings on the pump of 12.5 uA units
-------------------------------------------

The pump bench was run at the four crossings on the pump of 12.5 uA units (doc/design_notes.rst, Pump of 12.5 uA units, fourth version), on the circuits of commit 5c038ed, with ``signoff sim scripts/crossings.toml pump -j 1`` and each case's options as ``make crossings`` gives them, the four cases side by side. The other blocks' benches were not run again: their circuits did not change. Every figure comes from the extracted ring core with the other blocks as schematics.

.. list-table:: Pump bench at the crossings (commit 5c038ed, extracted ring core, schematic pump)
   :header-rows: 1

   * - figure
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - band and pump code (table)
     - 20, 0
     - 15, 2
     - 10, 2
   * - reference_spur (dBc, worst of 0.3, 0.6 and 0.9 V)
     - -47.93
     - -47.06
     - -43.26
   * - holder_offset (mV)
     - 0.252
     - 0.155
     - 0.023
   * - replica_margin (deg)
     - 80.44
     - 82.32
     - 72.34
   * - kick_second_swing (%)
     - 6.312
     - 6.357
     - 6.511
   * - code_step (mV)
     - 2.946
     - 3.917
     - 3.376
   * - code_step_phase (ps)
     - 4.909
     - 2.307
     - 10.707, over 10
   * - icp_window (%)
     - 2.242
     - 2.661
     - 1.882
   * - pump_match (%)
     - -0.869
     - 0.501
     - -1.81
   * - pump_linearity at code 7 (%)
     - 16.06
     - 16.82
     - 16.18

slow_cold has no figures: the lock run at vtune 0.3 V found no operating point with any of its four options (the bias guess with and without the shunt, neither, and every node shunted by 1 Gohm), and the bench stopped there. The whole chip's deck at the slow corner failed in the same way until the loop bench started the pump's own nodes at their idle levels (doc/design_notes.rst, Operating point of the whole chip with the pump of 12.5 uA units); the pump bench's decks do not do that yet, so the case is open. code_step_phase at fast_wcs is 0.7 ps over its 10 ps, and pump_linearity misses in every case, for the reason in doc/design_notes.rst (Near-lock gain of the detector). The cases took 291 to 420 s of wall time each with two workers.
