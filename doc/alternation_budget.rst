Alternation budget
==================

The forwarded clock (v(fwd_p) - v(fwd_n), 6.4 GHz) is made by the doubler from the ring's four phases at 3.2 GHz. The I pair (16 npn13G2 units a side on base_ip and base_in) drives dbl_p, and the Q pair (16 a side on base_qp and base_qn) drives dbl_n. Each base is AC-coupled to its phase through 1.18 pF and biased from one reference through 1 kohm. The pair collectors carry 200 ohm rppd loads (w=2u l=1.4u) and a latch of 4 units a side. fwd_buffer takes dbl_p and dbl_n into a first stage of 16 units a side. The two ring stages each hold a pair and a latch of 16 units a side, loads of rppd w=16u l=7.2u on the phases, and a cap_bank. Any difference between the two halves of a ring cycle makes adjacent periods of the forwarded clock differ, which is the period alternation.

The budget ranks the device groups by how much alternation one sigma of the kit's mismatch gives each of them. It measures the signed alternation's sensitivity to a fixed offset in each group on nominal models, and multiplies it by the kit's spread for that group.

Running the budget
------------------

Run ``make alternation-budget``. It runs at the slow corner unless you give ``CORNER=typ`` or ``CORNER=fast``, and it reads build/extracted/ring_core.reduced.spice, which ``make extracted`` writes when it is missing. The script sets SPICE_USERINIT_DIR and PDK itself, because it runs outside the sign-off command. One run at slow takes about 3.5 minutes on three cores (10 CPU-minutes), and prints each run as it ends. It writes these files to build/alternation_budget/:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - table_slow.rst
     - the budget as an RST list-table, ranked by sensitivity times sigma
   * - budget_slow.json
     - band, vtune, nominal signed alternation, and each item's step responses, sensitivity, sigma and product
   * - runs/
     - every chain deck with its log and table

Method
------

Every run is the doubler bench's chain deck (benches/doubler.py) with the extracted ring core, the other blocks as schematics from spice/, and the kit's nominal model sections at the corner. The slow corner is ss MOS, wcs passives, hbt_wcs, 125 C, vdd 1.14 V and vcc 1.71 V. The band and vtune are searched once on the nominal netlist and kept for every run. Each run lasts 14 ns, because the couplings settle with a time constant of about 2 ns. The signed alternation (benches.lib.waves.signed_alternation, with the rising crossings of v(ip) - v(in) as the ring edges) is read over the last 16 periods of the forwarded clock and over the 16 before them. A run whose two windows differ by more than 0.05 ps fails, and so does the budget.

Each item is offset once up and once down. The sensitivity is the difference of the two signed alternations over twice the offset, and the step responses in the table show that the response is linear. The offsets are placed as follows:

.. list-table::
   :header-rows: 1

   * - Kind
     - Offset
     - How it is placed
   * - pair or latch
     - +/-1 mV
     - a DC source in series with the bases of one side's units
   * - load
     - +/-1 %
     - an ideal resistor of 1 % of the load in series with its vcc end, on one side for the step up and on the other side for the step down
   * - bank
     - +/-1 fF
     - a capacitor from one phase to vss, on one side for the step up and on the other side for the step down
   * - divider loading
     - systematic
     - a copy of benches/loads.spice with xdiv1 clocked from in and ip

The extracted core has no instance names, so the script finds each group's devices by model and by the nets on their terminals. With no mismatch, the npn13G2 units that share all four nets are merged into one instance with m (benches/lib/units.py). Every budget run repeats the nominal deck with every unit drawn, and the two must agree (-0.1528 ps merged against -0.1613 ps unmerged in the run below).

The sigma of each item is taken as follows:

.. list-table::
   :header-rows: 1

   * - Devices
     - Sigma
     - Source
   * - npn13G2 pairs and latches, N units a side
     - VT x 0.1 x sqrt(2/N), 1.213 mV for 16 units and 2.426 mV for 4 at 125 C
     - the 10 % area error (agauss sigma 0.1) that the kit draws for each instance
   * - rppd loads, one side against the other
     - sqrt(2) times the relative sigma of one load
     - 200 copies of each size at 0.1 V under the kit's mismatch sections (seed 1)
   * - cap_bank, one side against the other
     - sqrt(2 x band) times the sigma of one 4.6 um unit
     - 200 copies of the unit at 1 GHz under the kit's mismatch sections (seed 1)

At slow the Monte Carlo decks gave 236.8 ohm with a sigma of 0.968 % for the doubler load, 135.4 ohm with 0.144 % for the ring load, and 35.7 fF with 0.219 % for the bank unit, which matches the card's 1 % over the square root of the unit's area in um².

Results
-------

The table comes from ``make alternation-budget`` at slow on the extracted core of the working tree based on commit b0d59e7, with every other block as schematic. The search chose band 4 at vtune 0.5215 V, and the forwarded clock ran at 6.391 GHz.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Offset
     - Step up, step down (ps)
     - Sensitivity
     - Sigma
     - Sensitivity x sigma (ps)
     - Source of sigma
   * - doubler Q pair
     - xqqp units
     - +/-1 mV
     - +1.060, -1.072
     - +1.0658 ps/mV
     - 1.213 mV
     - +1.2928
     - VT x 0.1 x sqrt(2/16), npn13G2 area error
   * - doubler I pair
     - xqip units
     - +/-1 mV
     - +0.447, -0.457
     - +0.4520 ps/mV
     - 1.213 mV
     - +0.5483
     - VT x 0.1 x sqrt(2/16), npn13G2 area error
   * - ring latches
     - xstage_i, bases on qp
     - +/-1 mV
     - -0.440, +0.433
     - -0.4366 ps/mV
     - 1.213 mV
     - -0.5296
     - VT x 0.1 x sqrt(2/16), npn13G2 area error
   * - ring latches
     - xstage_q, bases on in
     - +/-1 mV
     - -0.403, +0.402
     - -0.4023 ps/mV
     - 1.213 mV
     - -0.4881
     - VT x 0.1 x sqrt(2/16), npn13G2 area error
   * - ring loads
     - xstage_q, load on ip against in
     - +/-1 %
     - -2.131, +2.136
     - -2.1335 ps/%
     - 0.2032 %
     - -0.4335
     - sqrt(2) x 0.144 %, rppd mismatch Monte Carlo
   * - ring pairs
     - xstage_q, bases on qp
     - +/-1 mV
     - +0.229, -0.243
     - +0.2358 ps/mV
     - 1.213 mV
     - +0.2860
     - VT x 0.1 x sqrt(2/16), npn13G2 area error
   * - doubler latches and loads
     - Q loads, xload_qp against xload_qn
     - +/-1 %
     - -0.155, +0.144
     - -0.1497 ps/%
     - 1.369 %
     - -0.2050
     - sqrt(2) x 0.968 %, rppd mismatch Monte Carlo
   * - ring loads
     - xstage_i, load on qp against qn
     - +/-1 %
     - +0.986, -0.980
     - +0.9829 ps/%
     - 0.2032 %
     - +0.1997
     - sqrt(2) x 0.144 %, rppd mismatch Monte Carlo
   * - ring pairs
     - xstage_i, bases on ip
     - +/-1 mV
     - +0.076, -0.077
     - +0.0766 ps/mV
     - 1.213 mV
     - +0.0929
     - VT x 0.1 x sqrt(2/16), npn13G2 area error
   * - doubler latches and loads
     - I latch, xlatch_ip units
     - +/-1 mV
     - -0.020, +0.009
     - -0.0144 ps/mV
     - 2.426 mV
     - -0.0349
     - VT x 0.1 x sqrt(2/4), npn13G2 area error
   * - doubler latches and loads
     - I loads, xload_ip against xload_in
     - +/-1 %
     - +0.017, -0.022
     - +0.0199 ps/%
     - 1.369 %
     - +0.0273
     - sqrt(2) x 0.968 %, rppd mismatch Monte Carlo
   * - doubler latches and loads
     - Q latch, xlatch_qp units
     - +/-1 mV
     - -0.016, +0.006
     - -0.0109 ps/mV
     - 2.426 mV
     - -0.0264
     - VT x 0.1 x sqrt(2/4), npn13G2 area error
   * - bank
     - xbank_i, qp against qn
     - +/-1 fF
     - -0.103, +0.101
     - -0.1019 ps/fF
     - 0.221 fF
     - -0.0225
     - sqrt(2 x 4) units x 0.219 % of 35.7 fF, cap_cmim mismatch Monte Carlo
   * - bank
     - xbank_q, ip against in
     - +/-1 fF
     - -0.079, +0.079
     - -0.0792 ps/fF
     - 0.221 fF
     - -0.0175
     - sqrt(2 x 4) units x 0.219 % of 35.7 fF, cap_cmim mismatch Monte Carlo
   * - fwd_buffer stage 1 pair
     - xq1p units
     - +/-1 mV
     - -0.001, -0.003
     - +0.0008 ps/mV
     - 1.213 mV
     - +0.0009
     - VT x 0.1 x sqrt(2/16), npn13G2 area error
   * - Root-sum-square of the random groups
     -
     -
     -
     -
     -
     - 1.6895
     - one sigma
   * - Nominal signed alternation
     - every device at its nominal value
     -
     -
     -
     -
     - -0.1528
     - systematic
   * - divider loading
     - xdiv1 clocked from in and ip, less from ip and in
     -
     -
     -
     -
     - +0.4315
     - systematic

The root-sum-square of all items is 1.69 ps at one sigma. By group it is 1.29 ps for the doubler Q pair, 0.72 ps for the ring latches, 0.55 ps for the doubler I pair, 0.48 ps for the ring loads, 0.30 ps for the ring pairs, 0.21 ps for the doubler latches and loads, 0.03 ps for the bank and 0.001 ps for fwd_buffer's first stage. The nominal signed alternation is -0.15 ps. Clocking xdiv1 from in and ip moves it by +0.43 ps, so the divider's load on ip and in accounts for a systematic term of that size.

The doubler pairs and the ring latches lead, and the Q pair alone carries more than half of the total variance. The ring loads come fourth. They are the most sensitive items, but at w=16u l=7.2u two loads differ by only 0.2 % at one sigma. fwd_buffer's first stage contributes nothing, because it drives the second stage through capacitors and its DC offset does not pass them.

Several groups respond more strongly on one side of the ring than on the other. The Q load of the doubler gives 7.5 times the sensitivity of the I load, and the pair of xstage_q gives 3 times that of xstage_i. Only the doubler pairs were traced, as described below.

I and Q pairs of the doubler
----------------------------

The Q pair's sensitivity (1.07 ps/mV) is 2.4 times the I pair's (0.45 ps/mV). Both are linear, within 3 % between the step up and the step down. The difference is real, and it comes from fwd_buffer and from the use of rising edges to measure the period. It does not come from the ring phases, the divider, the start-up kick or the doubler.

An offset on one base of a pair moves the two doubler edges that lie in that base's half cycle in opposite directions, so it widens one pulse of the doubler output. At +1 mV on ip, the rising edge of v(dbl_p) - v(dbl_n) at ring phase 0.19 comes 0.26 ps earlier and the falling edge at 0.44 comes 0.30 ps later, so a high pulse is wider. At +1 mV on qp, the falling edge at 0.44 comes 0.26 ps earlier and the rising edge at 0.69 comes 0.30 ps later, so a low pulse is wider. At the doubler output both offsets move the rising edges about alike. fwd_buffer's output edges depend on the neighbouring edges of its input as well as on their own, through its couplings and bandwidth, so the widened low pulse adds to the rising-edge alternation and the widened high pulse does not. Measured on falling edges, the roles swap. The doubler bench's alternation and the budget use rising edges, so the Q pair counts at 2.4 times the I pair. The path inside fwd_buffer was not separated.

The sensitivities below come from the budget's four I and Q runs, with the signed alternation taken over the last 16 rising or falling crossings of each waveform (hand runs of the budget's chain deck at slow, band 4, vtune 0.5215 V, on the extracted core of the working tree based on commit b0d59e7, schematic elsewhere).

.. list-table::
   :header-rows: 1

   * - Edges used
     - I pair (ps/mV)
     - Q pair (ps/mV)
   * - v(dbl_p) - v(dbl_n), rising
     - +0.461
     - +0.566
   * - v(dbl_p) - v(dbl_n), falling
     - -0.572
     - +0.462
   * - v(fwd_p) - v(fwd_n), rising
     - +0.452
     - +1.066
   * - v(fwd_p) - v(fwd_n), falling
     - +1.071
     - -0.456

The other causes were ruled out by hand runs of the same deck and operating point, each with nominal, I and Q runs:

.. list-table::
   :header-rows: 1

   * - Change
     - I pair (ps/mV)
     - Q pair (ps/mV)
     - Nominal (ps)
   * - none
     - 0.452
     - 1.066
     - -0.153
   * - xdiv1 on qp and qn, the dummy cml_div2 on ip and in
     - 0.452
     - 1.070
     - +0.093
   * - no xdiv1, dummy or later divider stages
     - 0.422
     - 1.057
     - +0.054
   * - start-up kick into qp in place of ip
     - 0.452
     - 1.068
     - -0.156

In the nominal run, the four bases swing 0.234 to 0.236 V peak to peak about the same 1.442 V. The doubler's decision signal, the larger I base less the larger Q base, crosses zero rising at 4.68 V/ns in one half of the ring cycle and 4.75 V/ns in the other, and v(dbl_p) - v(dbl_n) at 3.40 and 3.44 V/ns. The phases reach both pairs alike. The 20 % difference that remains at the doubler output was not traced, and the layout wires into the doubler were not run apart.

No change to the doubler pairs or fwd_buffer was run.
