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

RESULTS_TABLE

Failures and mends
------------------

FAILURES_TEXT
