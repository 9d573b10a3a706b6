Alternation budget
==================

The forwarded clock (v(fwd_p) - v(fwd_n), 6.4 GHz) is made by the doubler from the ring's four phases at 3.2 GHz. The I pair (32 npn13G2 units a side on base_ip and base_in) drives dbl_p, and the Q pair (32 a side on base_qp and base_qn) drives dbl_n. Each base is AC-coupled to its phase through 1.18 pF and biased from one reference through 1 kohm. The pair collectors carry 200 ohm rppd loads (w=2u l=1.4u) and a latch of 8 units a side. fwd_buffer takes dbl_p and dbl_n into a first stage of 4 units a side. The two ring stages each hold a pair and a latch of 16 units a side, loads of four parallel rppd segments (w=8u l=14.4u) on each phase, and a cap_bank. Any difference between the two halves of a ring cycle makes adjacent periods of the forwarded clock differ, which is the period alternation.

The budget ranks the device groups by how much alternation one sigma of the kit's mismatch gives each of them. It measures the signed alternation's sensitivity to a fixed offset in each group on nominal models, and multiplies it by the kit's spread for that group.

Running the budget
------------------

The sign-off runs the budget as the bench ``budget`` at the slow corner, where the row alternation_spread holds the root-sum-square of the groups to 0.68 ps. At that spread the worst of 16 mismatch samples stays under the 2 ps of the alternation row nineteen times in twenty. The bench also prints the nominal alternation (nominal_ps) and the divider's swap term (divider_swap_ps) beside it. ``make alternation-budget`` runs the same script outside the sign-off, at the slow corner unless you give ``CORNER=typ`` or ``CORNER=fast``, on build/extracted/ring_core.reduced.spice, which ``make extracted`` writes when it is missing. It then sets SPICE_USERINIT_DIR and PDK itself. One run at slow takes about 12 CPU-minutes, 4 to 5 minutes on three cores, and prints each run as it ends. It writes these files to its run folder (build/alternation_budget/ by hand):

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

Every run is the doubler bench's chain deck (benches/doubler.py) with the extracted ring core, the other blocks as schematics, and the kit's nominal model sections at the corner. The slow corner is ss MOS, wcs passives, hbt_wcs, 125 C, vdd 1.14 V and vcc 1.71 V. The band and vtune are searched once on the nominal netlist, as the doubler bench searches them, and kept for every run. Each run lasts 14 ns, because the couplings settle with a time constant of about 2 ns. The signed alternation (benches.lib.waves.signed_alternation, with the rising crossings of v(ip) - v(in) as the ring edges) is read over the last 16 periods of the forwarded clock and over the 16 before them. A run whose two windows differ by more than 0.05 ps fails, and so does the budget.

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

The extracted core has no instance names, so the script finds each group's devices by model and by the nets on their terminals, and it counts them and reads their sizes from the netlist. With no mismatch, the npn13G2 units that share all four nets are merged into one instance with m (benches/lib/units.py). Every budget run repeats the nominal deck with every unit drawn, and the two must agree (-0.0124 ps merged against -0.0109 ps unmerged in the run below).

The sigma of each item is taken as follows:

.. list-table::
   :header-rows: 1

   * - Devices
     - Sigma
     - Source
   * - npn13G2 pairs and latches, N units a side
     - VT x 0.1 x sqrt(2/N), 0.858 mV for 32 units, 1.213 mV for 16 and 1.715 mV for 8 at 125 C
     - the 10 % area error (agauss sigma 0.1) that the kit draws for each instance
   * - rppd loads, one side against the other
     - sqrt(2/n) times the relative sigma of one of the n parallel segments of a side
     - 200 copies of each size at 0.1 V under the kit's mismatch sections (seed 1)
   * - cap_bank, one side against the other
     - sqrt(2 x band) times the sigma of one unit
     - 200 copies of the unit at 1 GHz under the kit's mismatch sections (seed 1)

At slow the Monte Carlo decks gave 236.8 ohm with a sigma of 0.968 % for the doubler load, 533 ohm with 0.146 % for a ring load segment, and 61.8 fF with 0.166 % for the 6.07 um bank unit, which matches the card's 1 % over the square root of the unit's area in um².

Results
-------

The table below comes from the budget bench at slow in ``signoff sim signoff/gurix.toml budget --corner slow`` on the code of 60e6155 (extracted ring core, other blocks schematic). The search chose band 0 at vtune 0.7195 V. The bank carries no unit at band 0, so its sigma is zero there.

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
   * - doubler I pair
     - xqip units
     - +/-1 mV
     - +0.429, -0.419
     - +0.4244 ps/mV
     - 0.8577 mV
     - +0.3640
     - VT x 0.1 x sqrt(2/32), npn13G2 area error
   * - doubler Q pair
     - xqqp units
     - +/-1 mV
     - +0.422, -0.413
     - +0.4176 ps/mV
     - 0.8577 mV
     - +0.3582
     - VT x 0.1 x sqrt(2/32), npn13G2 area error
   * - ring pairs
     - xstage_i, bases on ip
     - +/-1 mV
     - +0.181, -0.170
     - +0.1756 ps/mV
     - 1.213 mV
     - +0.2131
     - VT x 0.1 x sqrt(2/16), npn13G2 area error
   * - ring latches
     - xstage_i, bases on qp
     - +/-1 mV
     - -0.132, +0.140
     - -0.1361 ps/mV
     - 1.213 mV
     - -0.1651
     - VT x 0.1 x sqrt(2/16), npn13G2 area error
   * - doubler latches and loads
     - Q loads, xload_qp against xload_qn
     - +/-1 %
     - -0.071, +0.086
     - -0.0789 ps/%
     - 1.369 %
     - -0.1080
     - sqrt(2/1) x 0.968 % of one of 1 parallel rppd, rppd mismatch Monte Carlo
   * - ring loads
     - xstage_q, load on ip against in
     - +/-1 %
     - -0.981, +0.985
     - -0.9831 ps/%
     - 0.1032 %
     - -0.1014
     - sqrt(2/4) x 0.146 % of one of 4 parallel rppd, rppd mismatch Monte Carlo
   * - ring pairs
     - xstage_q, bases on qp
     - +/-1 mV
     - +0.084, -0.076
     - +0.0803 ps/mV
     - 1.213 mV
     - +0.0974
     - VT x 0.1 x sqrt(2/16), npn13G2 area error
   * - ring loads
     - xstage_i, load on qp against qn
     - +/-1 %
     - +0.511, -0.501
     - +0.5061 ps/%
     - 0.1032 %
     - +0.0522
     - sqrt(2/4) x 0.146 % of one of 4 parallel rppd, rppd mismatch Monte Carlo
   * - doubler latches and loads
     - I loads, xload_ip against xload_in
     - +/-1 %
     - +0.041, -0.026
     - +0.0333 ps/%
     - 1.369 %
     - +0.0456
     - sqrt(2/1) x 0.968 % of one of 1 parallel rppd, rppd mismatch Monte Carlo
   * - doubler latches and loads
     - Q latch, xlatch_qp units
     - +/-1 mV
     - -0.013, +0.019
     - -0.0157 ps/mV
     - 1.715 mV
     - -0.0269
     - VT x 0.1 x sqrt(2/8), npn13G2 area error
   * - fwd_buffer stage 1 pair
     - xq1p units
     - +/-1 mV
     - +0.004, +0.000
     - +0.0017 ps/mV
     - 2.426 mV
     - +0.0042
     - VT x 0.1 x sqrt(2/4), npn13G2 area error
   * - ring latches
     - xstage_q, bases on in
     - +/-1 mV
     - +0.005, -0.001
     - +0.0031 ps/mV
     - 1.213 mV
     - +0.0038
     - VT x 0.1 x sqrt(2/16), npn13G2 area error
   * - doubler latches and loads
     - I latch, xlatch_ip units
     - +/-1 mV
     - +0.003, +0.003
     - -0.0002 ps/mV
     - 1.715 mV
     - -0.0003
     - VT x 0.1 x sqrt(2/8), npn13G2 area error
   * - bank
     - xbank_i, qp against qn
     - +/-1 fF
     - -0.025, +0.042
     - -0.0338 ps/fF
     - 0 fF
     - -0.0000
     - sqrt(2 x 0) units x 0.166 % of 61.8 fF, cap_cmim mismatch Monte Carlo
   * - bank
     - xbank_q, ip against in
     - +/-1 fF
     - -0.075, +0.091
     - -0.0830 ps/fF
     - 0 fF
     - -0.0000
     - sqrt(2 x 0) units x 0.166 % of 61.8 fF, cap_cmim mismatch Monte Carlo
   * - Root-sum-square of the random groups
     -
     -
     -
     -
     -
     - 0.6087
     - one sigma
   * - Nominal signed alternation
     - every device at its nominal value
     -
     -
     -
     -
     - -0.0124
     - systematic
   * - divider loading
     - xdiv1 clocked from in and ip, less from ip and in
     -
     -
     -
     -
     - +0.0005
     - systematic

Before and after each change
----------------------------

Each column is one budget run at slow on the code named, extracted core, with each group the root-sum-square of its items in picoseconds. The first column is ``make alternation-budget`` on the core before these changes, and the others are ``make alternation-budget`` or the budget bench. The band of each run comes from its own search, and the sensitivities depend on it, because the ring's swing at 3.2 GHz falls with the bank capacitance that the band adds.

.. list-table::
   :header-rows: 1

   * - Group
     - b0d59e7, before
     - e84c37c, fwd_buffer of 4 and 2 units
     - 69cff77, divider followers
     - 6587f0d, core redrawn
     - 785e134, wiring symmetric
     - 60e6155, 52-unit latch tail
   * - doubler I pair
     - 0.548
     - 0.635
     - 0.632
     - 0.502
     - 0.602
     - 0.364
   * - doubler Q pair
     - 1.293
     - 0.619
     - 0.620
     - 0.480
     - 0.590
     - 0.358
   * - doubler latches and loads
     - 0.211
     - 0.118
     - 0.118
     - 0.129
     - 0.150
     - 0.120
   * - ring pairs
     - 0.301
     - 0.178
     - 0.179
     - 0.166
     - 0.221
     - 0.234
   * - ring latches
     - 0.720
     - 0.483
     - 0.485
     - 0.348
     - 0.515
     - 0.165
   * - ring loads
     - 0.477
     - 0.314
     - 0.315
     - 0.147
     - 0.160
     - 0.114
   * - bank
     - 0.029
     - 0.017
     - 0.017
     - 0.020
     - 0.026
     - 0.000
   * - fwd_buffer stage 1 pair
     - 0.001
     - 0.004
     - 0.010
     - 0.006
     - 0.001
     - 0.004
   * - root-sum-square, one sigma
     - 1.690
     - 1.079
     - 1.079
     - 0.818
     - 1.036
     - 0.609
   * - nominal alternation
     - -0.153
     - -0.374
     - -0.270
     - -0.333
     - -0.003
     - -0.012
   * - divider swap, systematic
     - +0.432
     - +0.215
     - -0.001
     - +0.002
     - +0.002
     - +0.001
   * - band and vtune
     - 4, 0.52 V
     - 4, 0.52 V
     - 4, 0.52 V
     - 6, about 0.32 V
     - 9, 0.59 V
     - 0, 0.72 V

The light fwd_buffer removed the Q pair's excess. The redrawn core (32-unit doubler pairs, ring loads of four times the area, ring tails of 60, 45 and 54 units and a 55.7 fF bank unit) cut the ring loads and latches but ran 3.2 GHz at a band with more bank capacitance, so the doubler pairs barely fell. The symmetric wiring removed the nominal alternation, and its run's search landed at band 9, where the swing was lowest. The 52-unit latch tail puts 3.2 GHz at slow at band 0, where the ring swings 0.42 V, and the spread falls to 0.61 ps. The doubler pairs lead, then the ring pairs and latches.

Two other changes were tried on the redrawn core by editing the extracted netlist of 6587f0d, and neither is in the design: ring latches of 32 units a side left band 0 at slow under 3.2 GHz at vtune 0.9 V, and doubler pairs of 48 units a side gave a spread of 0.89 ps, because the extra base load lowered the swing.
