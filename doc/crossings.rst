Corner crossings
================

The sign-off corners pair slow transistors with high temperature and fast transistors with low temperature, and every corner moves the resistors and capacitors with the transistors. The specification's ranges also allow the crossings of those pairs. Each block's shortest bench has been run once at four crossings, outside CI, and the results are recorded here, failures included.

Running the crossings
---------------------

You run every crossing with ``make crossings``. It takes about an hour with two ngspice processes, and it writes one log a case into ``build/crossings/``. The benches are the sign-off benches of ``signoff/gurix.toml`` (bias, bias_off, divider and pump), and two short runs of ``scripts/crossing_runs.py`` in place of the ring and doubler benches: ring_short is one rail run of the ring bench's deck (band 31, vtune at 0 V, the ring with its chip loads and the divider that it drives), and doubler_short is one final-length run of the doubler bench's deck at band 16 and vtune = 0.6 V, without mismatch.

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

The bias_off rows keep their own conditions (vcc = 1.89 V, vdd = 1.26 V) where the case does not set them.

Results
-------

The figures below come from one ``make crossings`` run on the schematic netlists, with estimated wire loads. Three blocks were mended while it ran, so the cases did not all see the same netlists. slow_cold ran at commit 7dfc4e5, fast_hot_low and slow_bcs at 7ba15a7 (cml2cmos gain stage and the pump's shunted decks), and fast_wcs at a9c56bf (tune_vi idle current of about 3 uA). A dash marks a figure that the run did not give.

.. list-table:: Crossing results (make crossings, schematic)
   :header-rows: 1

   * - Bench and figure
     - Row
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - bias, tail_share_pct
     - at least 90 %
     - 95.1
     - 95.2
     - 92.0
     - 96.1
   * - bias, vbn_settle_ns
     - at most 500 ns
     - 263
     - 229
     - 246
     - 190
   * - bias_off, ring_off_ua (worst temperature)
     - at most 20 uA
     - 7.5
     - 21.5 (missed)
     - 19.6
     - 8.5
   * - bias_off, lv_max_v
     - at most 1.32 V
     - 1.26
     - 1.26
     - 1.26
     - 1.333 (missed)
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
     - 6 (missed)
     - 0
     - 0
     - 0
   * - pump, spur_dbc
     - at most -35 dBc
     - no value
     - -37.6
     - no value
     - -50.0
   * - pump, spur_estimate_error_db
     - -6 to 6 dB
     - no value
     - -0.8
     - no value
     - -13.2 (missed)
   * - pump, search_excursion_mv
     - at most 10 mV
     - no value
     - 0.0001
     - no value
     - 0.0001
   * - pump, updn_mismatch_pct
     - -3 to 3 %
     - no value
     - -0.88
     - no value
     - -0.38
   * - ring_short, ring_ghz at band 31 and 0 V
     -
     - 2.69
     - 4.34
     - 3.55
     - 3.08
   * - ring_short, stall and division errors
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - doubler_short, fout_ghz at band 16 and 0.6 V
     -
     - 7.65
     - 11.94
     - 9.49
     - 9.23
   * - doubler_short, duty_pct and alternation_ps
     -
     - 49.97, 0.28
     - 49.96, 0.32
     - 49.99, 0.26
     - 49.95, 0.39
   * - doubler_short, fwd_swing_min_v
     -
     - 0.31
     - 0.47
     - 0.53
     - 0.28
   * - doubler_short, tail_min_v
     - at least 0.25 V
     - 0.62
     - 0.58
     - 0.57
     - 0.81

The doubler figures are at the frequency where band 16 lands, not at 6.4 GHz, so they are read against the doubler rows only as a guide. Mismatch was off in every run.

The wall time of each bench in this run, with two ngspice processes, was 11 to 14 s for bias, 6 to 30 s for bias_off, 112 to 167 s for the divider where it finished first time, 144 to 300 s for the pump, 154 to 193 s for ring_short and 119 to 132 s for doubler_short.

Failures and mends
------------------

slow_cold, divider_prescale
  cml2cmos did not toggle with 5.0 and 6.4 GHz at the ring taps. Its gain stage's trip point sat above the input inverter's bias level. The gain stage now has the input inverter's lengths (design notes, Divider). A hand run of the same deck then divides at 5.0 GHz but not at 6.4 GHz, which is above the ring's reach in that case. The 6.4 GHz case stays on the pending list (crossing_cml2cmos). The divider bench was not rerun whole at slow_cold.

slow_cold, pump
  The lock run's operating point failed with NaN in a bias HBT. The pump's lock and trial decks now shunt every node with 1e12 ohm and give the bias a starting guess (design notes, Detector, pump and filter), and the operating point of the same deck then converges with vtune at 0.6 V. The pump bench was not rerun whole at slow_cold.

fast_hot_low, ring_off
  The ring drew 21.5 uA with en low at 125 C, over the 20 uA row, and the same 21.5 uA at the fast sign-off corner. tune_vi's idle current was cut, first to about 3 uA, which gave 13.6 uA at the fast corner, and then to about 4 uA (see below).

fast_wcs, bias_off_lv
  With the idle current at about 3 uA the converter's lv drain reached 1.333 V at 125 C with wcs passives, over 1.32 V. The idle rhigh is now l=80u, between the two. With it the drain reaches 1.313 V in fast_wcs and the ring draws 16.6 uA at the fast corner (bias_off bench, run by hand after the crossings).

fast_wcs, spur_estimate
  The pump put only -0.24 fC a cycle on vtune, so the net-charge estimate (-63.2 dBc) fell 13.2 dB under the bench's -50.0 dBc. With so little net charge the tone comes from the up and dn packets arriving at slightly different times, which a net charge does not show. The spur itself has 15 dB of margin. The case stays on the pending list (crossing_spur_estimate).

slow_bcs, pump
  One of the pump bench's ring runs (band 31, vtune = 0.55 V) stopped with "Transient op failed" and NaN in the thermal node of the bias's xq1_1. The ring deck belongs to the ring bench and sets no shunt. The case stays on the pending list (crossing_ring_op).

slow_cold and fast_wcs, doubler_short swing
  fwd_buffer gave 0.31 V and 0.28 V of swing at 7.65 and 9.23 GHz, under the 0.4 V that cold_swing holds at 6.4 GHz. These runs are not at 6.4 GHz, and the doubler and fwd_buffer are outside the blocks mended here. The case stays on the pending list (crossing_fwd_swing).
