Ring core layout
================

ring_core is the drawn cell of the ring and the doubler. It holds both ring_stage instances, both cap_bank instances, the doubler with its coupling capacitors and bias, and the four phase wires between them. Its schematic is spice/ring_core.spice, which instantiates the child blocks as spice/ring.spice and spice/gurix.spice connect them. tune_vi, the bias, the buffers and the divider stay schematic.

One klayout.db script, layout/ring_core.py, draws the cell. It places the kit's PCells (sg13_hv_nmos, sg13_lv_nmos, rppd, cap_cmim and the ptap1 substrate tie) and the npn13G2 cell read from sg13g2_pr.gds, and draws every wire as rectangles and vias. You build the GDS and the picture below with:

.. code-block:: sh

   make layout        # build/layout/ring_core.gds
   make layout_plot   # doc/plots/ring_core_layout.png, from that GDS

``make build`` runs ``make layout`` first, so the sign-off run finds the GDS.

.. image:: plots/ring_core_layout.png
   :width: 100%

The cell is 386.4 um wide and 328.2 um high, 126,820 um² (ring_core.area_um2 of the lvs check).

Placement
---------

The I half (stage_i, bank_i and the doubler's I pair) is drawn above the horizontal centre line, and the Q half is its mirror image below it. Both halves use the same script code with a mirrored transform, so every row, lane and via of one half has its twin in the other.

Each half is also its own mirror image about the vertical middle line with the two phases of every pair exchanged (ip with in, qp with qn, and the doubler's and the bank's p nets with their n nets). The schematic is symmetric under that exchange, which shifts the ring by half a period, so the forwarded clock must show no period alternation with nominal models. Only the centre line (the reference tail, its feeder and the reference load) and the crossings of the twisted lanes depart from the mirror image. The strips of the I half are listed below from the centre line outward, with the height of each row's centre above that line.

.. list-table::
   :header-rows: 1

   * - Strip
     - Height
     - Contents
   * - Centre line
     - 0 um
     - the doubler's reference line on Metal3 with its Metal4 feeder, the 25 um hold capacitor centred on the middle over the doubler tails, the reference load at the right end, the four bias resistors at the row ends
   * - Doubler tails
     - 3.6 to 9.6 um
     - 20 pair tail units, with the 5 latch tail units in the middle between the reference tail on their left and a shorted dummy on their right (two dummies in the Q half)
   * - Doubler latch row
     - 15.0 um
     - 8 + 8 latch units between two dummies, the two 200 ohm loads at its ends
   * - Doubler pair rows
     - 24.0 and 33.0 um
     - 16 + 16 pair units in each row between two dummies, the 28 um coupling capacitors at both ends
   * - Bank switches
     - 38.0 to 60.4 um
     - the ten switches and ten bleed resistors, each under its own capacitor group, and the five bit lanes below them
   * - Bank capacitors
     - 64.0 and 73.8 um
     - two rows of units of w=l=6.07u, each net of the bank on the side of its own spine
   * - Ring pair row
     - 77.9 um
     - 16 + 16 pair units between two dummies
   * - Ring latch row
     - 86.9 um
     - 16 + 16 latch units between two dummies
   * - Ring loads
     - 91.3 to 108.5 um
     - eight rppd segments of w=8u l=14.4u and two dummy segments over a ptap1 strip, the vcc strip on TopMetal1 over their tops
   * - Ring tails
     - 111.5 to 172.2 um
     - 166 tail units in six rows of 32, 14 + 4 + 14, 32, 16 + 16, 32 and 6 (pair, latch and tuning tails)

The npn13G2 rows and the full tail rows are 241.4 um long and share one left edge. The phase spines, supply straps and bias straps stand outside them on both sides.

Rows
----

Each npn13G2 row has 34 slots at a pitch of 7.1 um. The 16 units of each side are interleaved in common-centroid order, A B B A repeated on the left half of the row and B A A B repeated on the right half, and a dummy closes each end. The row is then its own mirror image with the two sides exchanged, and the centroids of both sides still fall on the middle. The doubler's pairs have 32 units a side in two such rows, starting A B B A in the inner row and B A A B in the outer one, so that each pair's centroid is common both along the rows and across them. The doubler's latch row has 18 slots, with 8 units a side between its dummies. A dummy has its collector, base and emitter joined on Metal1 and tied to the substrate tap below the row, so the match drops it. The emitters of a row reach a Metal3 strap through two Via2 on the cell's own Metal2 emitter pad. The collectors go up to two Metal2 lanes above the emitters (1.6 and 3.6 um from the emitter) and the bases down to two lanes below them (1.65 and 3.4 um).

In the ring and doubler rows the two nets of each lane pair trade places at the middle of the row. One net steps out over the other on Metal3, and the other steps in under it on Metal1. Each net therefore has the inner lane on one half of the row and the outer lane on the other, and both leave the row on the inner lane toward their own side. The lanes are 0.3 um wide and run the whole row, so the two phases of a pair carry the same length of wire.

A crossing cannot be its own mirror image, and the net that takes the Metal1 step sees slightly more capacitance to the substrate. The crossing is therefore mirrored in some lane pairs (the flips argument of npn_row), so that every phase, base and collector takes the Metal3 step in as many crossings as the Metal1 step. In the ring stages the base lanes of the pair row and the collector lanes of the latch row are mirrored. In the doubler both lane pairs of the inner pair row are mirrored, while the latch row's collector and base lanes already cross in opposite senses.

The tails are sg13_hv_nmos units of w=24u l=1.5u ng=4, abutted at 7.52 um so that neighbours share a source. Their gates are strapped in poly below the fingers and reach the vbn or vtn lane through Metal1. Metal2 lanes over the fingers carry vss and the two drain nets, and Metal4 risers carry the tail currents up to the emitter straps of the pair and latch rows. A ptap1 strip runs beside every row and ties the substrate to vss, so that no n+ region lies more than 20 um from a tie.

A ring stage has 60 pair tail units, 52 latch tail units and 54 tuning tail units, set by PAIR_TAILS, LATCH_TAILS and TUNE_TAILS at the top of the tail placement in layout/ring_core.py. The script fills them in that order into rows of 32 and puts the smaller group of a mixed row in its middle. The risers stand at fixed places (TAIL_RISERS), and the script stops with an error when a row holds a drain net that no riser reaches. You can therefore change the counts in spice/ring_stage.spice and in the script and run ``make layout`` again.

Each ring load is four rppd segments of w=8u l=14.4u in parallel. Both loads of a stage share one row above the latch row, in the order A B B A B A A B at a pitch of 9 um, with a dummy segment at each end. Each segment drops on Metal3 to the latch row's collector lane of its net. Because those lanes trade places at the middle of the row, each net reaches its inner lane from two segments and its outer lane from the other two. A ptap1 strip runs under the row. Each dummy has both ends tied to that strip on Metal1, so all three of its terminals are on vss, and both LVS and scripts/reduce_extracted.py drop it in the same way as the shorted npn13G2 dummies. The tops of the segments take vcc from a 6 um TopMetal1 strip that runs across the cell to the vcc straps on both sides.

Each net of a bank (qp and qn for bank_i, in and ip for bank_q) fills both capacitor rows on the side of its own spine, and the other net's half is its mirror image. From the outer end inward a side holds the groups of bit 4, 3, 2 and 1 in both rows (8, 4, 2 and 1 units a row) and the single unit of bit 0 in the lower row, 31 units a side with a 3 um gap at the middle. The units of a group share one Metal5 bottom plate in each row. The top plates of each row half are joined on TopMetal1 and carried to the spine. Each group's switch and bleed resistor sit below the group, and its Metal4 riser runs up under the lower row's plate to the upper row's, so a riser passes only plates of its own net. The bit lanes run under the switches, away from every phase wire.

Both rows of a side therefore see the same neighbours as the mirrored rows of the other side. Note that a bank whose two nets each take one row is not symmetric, because only the upper row lies next to the ring pair row and its pair tail, which swings at twice the ring frequency.

The doubler's coupling capacitors have their top plate on the ring phase and their bottom plate on the base, so the Metal5 plate's capacitance loads the base and not the ring.

Wires
-----

Each phase has one Metal4 spine that collects its lanes, its bank row and its coupling capacitor. ip and qp run on the left, in and qn on the right, 38 and 42 um outside the rows, and a vss shield runs 2 um from each side of every spine. Because the halves are mirrored and the lanes trade places, the four phase wires have the same lengths and the same neighbours.

vcc and vss run on 2 um Metal4 straps on both sides, and Metal5 straps across the top and bottom edges join the two sides. vbn, vtn and b0 to b4 have 1 um straps on both sides. Every lane reaches the straps on both sides, so no phase spine has more lanes passing under it than another. Every port is labelled on Metal4 (the doubler outputs dbl_p and dbl_n on their Metal3 emitter straps) in the top cell.

The doubler's reference line is 0.6 um of Metal3 on the centre line, with the four bias resistors at its ends, 140.7 um either side of the middle. The reference tail (left of the latch tails in the I half's doubler tail row), the reference load at the right end and both tabs of the hold capacitor join a 1 um Metal4 feeder above the line, and one via stack joins the feeder to the line at its middle. The tail and load currents therefore never flow along the line. The hold capacitor is centred on the middle over the doubler tails of both halves, and its bottom plate reaches vss through the tails' source lanes. The reference load takes vcc on a Metal3 lane that runs under the right coupling capacitor to the right strap, so the same lane is drawn out to the left strap to give the other base plate the same wire below it.

The doubler's tail row is centred on the middle. The pair tail reaches the emitter straps of both pair rows through four Metal4 risers, 30 and 45 um from each end of the rows, and the latch tail reaches the latch row through one riser at the middle. The collector risers stand at 70 and 75 um from each end, the inner lane's riser nearer the end on both sides.

The table gives the extracted capacitance on the main nets. Each figure is the sum of the capacitors on the net in Magic's netlist of the core (build/extracted/magic/ring_core.spice), written by ``make extracted`` on the code that follows commit 6587f0d (extracted layout, Magic, capacitance only). The capacitance of the devices themselves is in their models and is not in these figures.

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - To vss
     - To the other phase of its pair
   * - ip, in
     - 191.3, 191.3 fF
     - 106.6, 106.6 fF
     - 32.0 fF
   * - qp, qn
     - 193.9, 193.9 fF
     - 109.1, 109.0 fF
     - 32.1 fF
   * - doubler bases (base_ip, base_in, base_qp, base_qn)
     - 81.2, 81.1, 80.1, 80.0 fF
     -
     -
   * - doubler collectors (collector_ip, collector_in, collector_qp, collector_qn)
     - 94.5, 94.6, 94.5, 94.6 fF
     -
     -
   * - doubler outputs (dbl_p, dbl_n)
     - 143.7, 143.6 fF
     -
     -
   * - bank plates of bit 0 and bit 4 (bank_i)
     - 4.0 and 33.9 fF on both sides
     -
     -

The floorplan's schematic estimate was 110 fF of wire on each phase and 53 fF of coupling-capacitor plate. The drawn phase carries 191 to 194 fF, and the coupling capacitor's plate sits on the base. No bit line couples more than 0.05 fF to any phase, and vbn couples 0.09 fF to each of them.

Symmetry
~~~~~~~~

You can check the symmetry on the reduced netlist (build/extracted/ring_core.reduced.spice). Sum the wiring capacitors between every two nets, fold each floating resistor body into the nets around it, and compare every sum with the sum between the images of its two nets under the exchange. The bank plates are exchanged p with n, and the tails, the latch tails, dbl_p, dbl_n and the supplies are their own images. On the run above, no pair differs from its image by more than 0.10 fF, the largest being each doubler collector to its latch tail (5.95 against 5.84 fF) and the phases to the ring pair tails (0.09 fF). Every pair must match its image within 0.2 fF.

A nominal run of the alternation budget's deck (benches/alternation_budget.py) at the slow corner on that netlist, at the band and vtune that the doubler bench's search finds (band 6, vtune 0.324 V, 6.396 GHz), gives a signed alternation of -0.002 ps on the forwarded clock (extracted layout).

Bias line drops
---------------

Every line that feeds matched devices is listed below with a hand estimate of the DC drop between matched taps. The sheet resistances are those of Magic's extraction deck for the kit (ihp-sg13g2-extract.tech), taken at its high corner: 103 mohm/sq for Metal3 and 21 mohm/sq for TopMetal1. The base current is that of one npn13G2 unit at 15.6 uA of collector current (1 mA of pair tail over 64 units), 59 nA at hbt_wcs and 125 C from a DC operating point in ngspice (model), so 1.9 uA for a side of 32 units.

.. list-table::
   :header-rows: 1

   * - Line
     - Matched taps
     - Current and resistance
     - Drop between matched taps
   * - doubler reference line, Metal3 0.6 um
     - base_ip against base_in, base_qp against base_qn (bias resistors at the two ends)
     - 3.8 uA of base current in each half (two sides), 24.2 ohm from the middle to each end (234.5 squares)
     - 0.092 mV from the middle to each end, the same at both ends, so 0 mV nominal and 0.018 mV for a 20 % difference of the two halves' base currents
   * - ring vbn and vtn tail gate lines, doubler vbn
     - the tail units of each stage
     - no DC current (MOS gates)
     - 0 mV
   * - vcc strip of each ring load row, TopMetal1 6 um
     - the A and B segments of the two loads
     - 1.09 mA a segment (the 3, 3 and 2.7 mA of the tail comments in spice/ring_stage.spice over eight segments), 0.032 ohm per 9 um pitch
     - 0.034 mV (one segment's current over one pitch, since A B B A cancels the linear part of the drop and leaves this much of the quadratic part)

Both bases of a side (I and Q) join the same end of the reference line through equal stubs, so they see no difference.

Sign-off
--------

signoff/ring_core.toml is the drawn core's own configuration, of kind analog. It includes the locked signoff/ring_core.limits.toml with its one row, core_reach, lists ring_core with its layout and schematic and the three children that its schematic instantiates, and runs one bench, core. You run it from the project's root:

.. code-block:: sh

   signoff run signoff/ring_core.toml            # every check at the three corners
   signoff run signoff/ring_core.toml --only drc
   signoff sim signoff/ring_core.toml core --corner slow

The run of signoff/ring_core.toml in the clean-clone run of 736cc85 ended with ``SIGNOFF PASS``. The kit's DRC deck found no marker (its density and antenna rules are not run), the layout matched the schematic, the extraction gave 6,754 fF of wiring (ring_core.wiring_fF), the cell's area was 135,008 um² and the planted fault was caught. lef and rebuilt do not apply, because no LEF is handed over and no view is committed.

The core bench (benches/core.py) holds ring_core extracted. tune_vi, the bias and the core's next stages are schematic, and the bench includes them from spice/ itself, so the configuration lists ring_core alone as the bench's cell. The next stages are fwd_buffer with the link input, both quad_buffer with the serializer inputs, and the divider up to the TSPC divider's clock input, as the ring bench loads the ring. It runs band 0 with vtune at 0.9 V and prints the ring frequency, the doubler's output frequency over an even number of periods, and core.fout_high_ghz, twice the ring frequency. A doubler output more than 1 % from twice the ring frequency fails the bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - core_reach, extracted
   * - slow
     - 6.584 GHz
   * - typ
     - 8.080 GHz
   * - fast
     - 10.14 GHz

core_reach asks for at least 6.4 GHz at every corner, and the slow corner keeps 2.9 %. The latch tail sets it: with 60 pair and 54 tuning units, a 60-unit latch tail held the slow corner at 6.048 GHz, a 45-unit one reached 7.25 GHz, and the 52 units drawn give 6.58 GHz with the swing that the doubler needs at 3.2 GHz (doc/design_notes.rst, Band 0 and the latch tail).

The planted fault tests/faults/bank_unit_wrong_size.patch draws the bit 0 unit on the right-hand side of each bank 6.07 um by 4.6 um, against the 6.07 um square unit, and lvs must find the size mismatch.

Reduced netlist
---------------

Magic lists every MOS finger as its own device. A ring stage's tails come out as 696 fingers of w=6u where the schematic has three multiplied devices, and each of the 20 shorted npn13G2 dummies adds a thermal node, so the ring bench runs about 2.5 times as long on Magic's netlist as on the schematic. scripts/reduce_extracted.py writes a reduced copy. It merges MOS fingers that share model, size, junction areas and terminals (either channel end first) into one device with m, placed where the first finger stood, and drops every device whose terminals all lie on one net. Every wiring capacitor passes unchanged, and so does every npn13G2, MIM and rppd unit, because the pairs' mismatch averages over their separate units. The kit divides a MOS device's threshold and mobility mismatch by the square root of its m, so a merged tail keeps the spread of its fingers. On the layout of commit 797d541 the 1,180 fingers became 48 devices, and 20 dummies (16 npn13G2 and 4 MOS) were dropped. On the present layout the 1,660 fingers become 47 devices, and 28 dummies are dropped (20 npn13G2, the 4 rppd load segments and the 4 fingers of the doubler's dummy tail). You write it with:

.. code-block:: sh

   make extracted   # build/extracted/magic/ring_core.spice, then build/extracted/ring_core.reduced.spice

signoff accepts it as ring_core's own netlist (``extracted = "build/extracted/ring_core.reduced.spice"`` in the cell's entry). With that entry in signoff/ring_core.toml, ``signoff run signoff/ring_core.toml --only drawn`` passed drc, lvs and pex on the code of commit d386fd7 (2026-12-21). The reduced netlist matched the schematic uniquely (297 devices and 15 ports), pex gave 4,878 fF of wiring, the same as Magic's netlist, and the planted bank fault was still caught by lvs. Both configurations now name it.

The table compares the two netlists on the code of commit d386fd7 (2026-12-21, layout of commit 797d541, extracted ring_core with the other blocks as schematic). The core bench figures come from ``signoff sim signoff/ring_core.toml core --corner CORNER``, the ring bench figures from ``GURIX_WORKERS=2 signoff sim signoff/gurix.toml ring --corner slow``, with the entry above in the configuration for the reduced runs. The reduced ring run had the machine to itself. Beside the run on Magic's netlist, the two core bench runs at the slow corner, one ring deck and the drawn checks ran for about 6 minutes, so its time is slightly high.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Magic's netlist
     - Reduced netlist
   * - core, core.fout_high_ghz at slow
     - 7.3142 GHz, 2 min 29 s
     - 7.3143 GHz, 52 s
   * - core, core.fout_high_ghz at typ and fast
     - 9.042 and 11.467 GHz (table above)
     - 9.0416 and 11.4666 GHz, 40 and 51 s
   * - ring, from the first deck to the 14th band or rail result
     - 20 min 28 s
     - 6 min 25 s
   * - ring, whole bench
     - 27 min 28 s, every row met (range_high 7.3155 GHz, range_low 2.6756 GHz)
     - failed after 8 min 33 s at band 24 with vtune at 0.9 V
   * - ring, oscillation frequency of each of the 19 runs that both finished
     -
     - within 16 ppm of Magic's netlist

The reduced ring bench failed because the operating point of band 24 with vtune at 0.9 V did not converge. Gmin stepping and source stepping both failed, and ngspice stopped at the bias cell's npn13G2 xq1_1. The same deck converged on Magic's netlist by dynamic gmin stepping. Writing the merged devices where their first finger stood did not change that. Run by hand on the reduced netlist with the loop bench's starting guess for the bias added (``.nodeset v(vbn)=0.8 v(icp_ref)=0.7``), that deck converged by dynamic gmin stepping in 27 s and gave 1.92724 GHz, against 1.92726 GHz on Magic's netlist. The ring deck now carries that guess, as do the doubler, pump, loop, model and core decks, and every bench of both configurations simulates the reduced netlist.

Unit HBTs at a corner without mismatch
--------------------------------------

The reduced netlist keeps every npn13G2 unit, because the kit draws one emitter area for each instance (``agauss(1, 0.1)`` in the npn13G2 cell of its mismatch library, with no scaling by m), so a 16-unit side averages its draws only as 16 instances. At a corner without mismatch models the units of one set that share all four nets are one device repeated. The benches that hold the core (ring, doubler, pump, model, loop and divider) then write the sign-off command's netlist again in their run folder, units_merged.spice, with each such set inside ring_core, fwd_buffer, quad_buffer and cml_div2 as its first instance and m = the set's size (benches/lib/units.py, called from ``ngspice.signoff_files(merge_units=True)``), and print how many units became how many instances. The bias cell keeps its 50 units (design note Bias units merged). Every net, every wiring capacitor and every other device stays as it was, and a run whose header holds a mismatch section keeps the command's netlist unchanged, so the mismatch samples of the doubler bench simulate every unit.

The figures below come from hand runs on this machine, one ngspice process each with the machine otherwise idle, on decks of the clean-clone run of commit 982a4fc (extracted core):

.. list-table::
   :header-rows: 1

   * - Run
     - Every unit
     - Sets merged
   * - one npn13G2 with m = 16 against 16 units in parallel, DC sweep of the base from 0.85 to 0.98 V at 125 C with self-heating
     - collector current
     - the same to 1e-9
   * - the same pair with a 100 ohm load, .noise from 1 kHz to 1 GHz
     - output noise 13.734028 uV
     - 13.734028 uV, every point the same to 1e-8
   * - doubler search deck, typical at -40 C and 1.71 V, 1.9 ns (every npn13G2 of the doubler bench's netlist, 326 units in 36 sets, the bias's included)
     - 3.21799 GHz, 30 s
     - 3.21796 GHz, 9 s
   * - doubler final deck at that condition, 5.6 ns
     - 49.5 s
     - 29.3 s
   * - ring fit deck, band 0 at the hold level, slow corner
     - 38.2 s
     - 17.2 s

Schematic of the core's children
--------------------------------

The extraction gives the wires inside the core, and the match refuses ideal elements, so the wire estimates that lay inside the core are no longer in its children. spice/cap_bank.spice lost its ten bottom-plate estimates (xplate_p0 to xplate_n4, 0.59 to 9.6 fF), and spice/doubler.spice lost its four coupling-plate estimates (xplate_ip to xplate_qn, 53 fF), its four base estimates (xwire_base_ip to xwire_base_qn, 26 fF) and its two output estimates (xwire_p, xwire_n, 30 fF). The phase estimates left spice/ring.spice when the benches took the extracted core. signoff/gurix.toml lists the children in its library only for the match of the core's schematic, and every bench of it simulates ring_core extracted. Before that switch the children ran as schematic without their estimates, beside the phase estimates, and ``signoff sim signoff/gurix.toml ring --corner slow`` gave range_high 8.62 GHz (schematic, 2026-12-21), where the README gives 7.63 GHz from the same command with them.

Schematic against extracted
---------------------------

Every bench of signoff/gurix.toml holds ring_core extracted, with tune_vi, the bias, the buffers and the divider as schematic. spice/ring.spice instantiates ring_core and tune_vi and puts the doubler's outputs on the ring's ports, and benches/loads.spice loads them from fwd_buffer on. The phase estimates are gone, because the extraction gives the phase wires. The doubler outputs keep 10 fF each for the run from the core's labels to fwd_buffer, which the core does not draw (doc/design_notes.rst, Ring core layout).

The tables below were taken with the 30 fF bank unit, before it grew to 32 fF (doc/design_notes.rst, Ring, Bank unit against the search's hold level), and the section after them gives the sign-off run with the 32 fF unit. They compare the benches on the extracted core with the schematic figures of the README, which held the floorplan's estimates (the clean-clone run of a8f8a00). The extracted ring figures come from ``GURIX_WORKERS=3 signoff sim signoff/gurix.toml ring --corner CORNER`` on the code of commit a05e181 (2026-12-21, extracted ring_core with the other blocks as schematic), with all eight band codes measured. These runs set the ring bench's recorded end frequencies (ENDS). The README gives its schematic figures at the worst corner only.

.. list-table::
   :header-rows: 1

   * - Row
     - Extracted, slow
     - Extracted, typ
     - Extracted, fast
     - Schematic with estimates
   * - range_low
     - 2.661 GHz
     - 3.369 GHz
     - 4.474 GHz
     - 2.48 (slow), 3.20 (typ), 4.35 GHz (fast)
   * - range_high
     - 7.323 GHz
     - 9.114 GHz
     - 11.648 GHz
     - 7.63 GHz (slow)
   * - band_overlap
     - 9.32 %
     - 13.75 %
     - 21.62 %
     - 7.85 % (slow)
   * - ring_gain
     - 16.43 %/V
     - 21.08 %/V
     - 27.96 %/V
     - 16.0 %/V (slow)
   * - hold_drift
     - 2.05 % (band 5)
     - 6.18 % (band 13)
     - 9.40 % (band 23)
     - 2.83 % (slow)
   * - ring_stall, ring_division
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0

The drawn core is 4.0 % slower than the schematic at band 0 with vtune at 0.9 V at the slow corner, as the core bench found (7.314 GHz). The slow bands gained instead (range_low 2.661 against 2.48 GHz at slow), so the ratio of the end bands falls and every band overlaps its neighbour by more. The phases carry more wire than their estimate (182 fF against 163 fF of wire and coupling-plate estimate), which accounts for band 0 but not for band 31, where the bank's 930 fF a side dominates, and these runs do not isolate why the slow bands gained. The ring gain at slow rose from 15.47 %/V in the first extracted run (commit 5a9a929) to 16.43 %/V with the cascoded tune_vi. range_low at the fast corner keeps 0.33 GHz under its 4.8 GHz limit.

The doubler bench ran with 16 mismatch samples and the cold run at each corner, ``signoff sim signoff/gurix.toml doubler --corner CORNER -j N`` (extracted ring_core with the other blocks as schematic), at slow on the code of commit eb3ed7d with four ngspice processes (9 min 57 s), at typ on the code of commit 0d24dca with four (8 min 2 s) and at fast on the code of commit ea3f320 with two (16 min 9 s). The schematic figures are the README's, worst of 16 samples at each corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Extracted, slow
     - Extracted, typ
     - Extracted, fast
     - Schematic with estimates
   * - alternation, worst sample
     - 2.96 ps (sample 13)
     - 2.82 ps (sample 13)
     - 2.31 ps (sample 13)
     - 2.54 ps (slow, sample 8)
   * - samples above 2 ps, above 1 ps
     - 2, 10 of 16
     - 1, 9 of 16
     - 1, 4 of 16
     - 8 of 48 above 2 ps
   * - duty_cycle
     - 47.95 to 51.92 %
     - 48.49 to 51.38 %
     - 48.84 to 51.00 %
     - 47.06 % (slow, sample 9) to 52.14 %
   * - cold_tail (-40 C, 1.71 V)
     - 0.556 V
     - 0.553 V
     - 0.544 V
     - 0.546 V (fast)
   * - cold_swing (-40 C, 1.71 V)
     - 0.417 V
     - 0.470 V
     - 0.528 V
     - 0.419 V (slow)

On the extracted core, alternation misses its 2 ps limit at every corner, in 4 of 48 samples, and sample 13 is the worst at every corner. Every sample's duty lies within 46 to 54 %. The forwarded clock ran within 0.24 % of 6.4 GHz, and over the samples fwd_buffer swung at least 0.517 V and the lowest tail kept at least 0.423 V. cold_swing at slow keeps 17 mV over its limit. The samples ran at band 5 (slow), 13 (typ) and 23 (fast), with vtune at 0.49 to 0.68 V, and the cold runs at bands 6, 13 and 23 with vtune at 0.59 to 0.66 V. doc/alternation_budget.rst gives the sensitivity budget by device group at slow.

The pump bench ran once at the fast corner, ``signoff sim signoff/gurix.toml pump --corner fast`` on the code of commit caca442 (2026-12-21, extracted ring_core with the other blocks as schematic, two ngspice processes, 7 min 3 s). It chose band 23, where the ring runs at 3.183 GHz at vtune = 0.6 V, with the forwarded-clock gain of 2.514 GHz/V and the table's pump code 0.

.. list-table::
   :header-rows: 1

   * - Row (fast corner)
     - Extracted
     - Schematic with estimates
   * - reference_spur
     - -42.06 dBc
     - -42.6 dBc
   * - spur_estimate
     - -15.33 dB
     - -25.2 dB
   * - pump_match
     - -0.35 %
     - 0.51 %
   * - search_hold
     - 1.09 mV
     - 1.20 mV

spur_estimate still misses its 6 dB at the fast corner, for the cause that the pending list gives (the net charge a cycle is small at pump code 0, and the timing of the up and dn packets sets the tone).

With the 32 fF bank unit
~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone run of 982a4fc (``.ci/run``, extracted ring_core with the other blocks as schematics, 32 fF bank unit) gives these figures, worst over the samples where a row has them.

.. list-table::
   :header-rows: 1

   * - Row
     - Extracted, slow
     - Extracted, typ
     - Extracted, fast
   * - range_low
     - 2.496 GHz
     - 3.160 GHz
     - 4.207 GHz
   * - range_high
     - 7.308 GHz
     - 9.098 GHz
     - 11.62 GHz
   * - band_overlap
     - 9.28 %
     - 13.49 %
     - 21.74 %
   * - ring_gain
     - 16.39 %/V
     - 21.12 %/V
     - 27.94 %/V
   * - hold_drift
     - 0.27 %
     - 5.77 %
     - 8.36 %
   * - alternation, worst sample
     - 3.51 ps (sample 6)
     - 2.57 ps (sample 13)
     - 2.30 ps (sample 13)
   * - samples above 2 ps, above 1 ps
     - 4, 8 of 16
     - 2, 7 of 16
     - 1, 7 of 16
   * - duty_cycle
     - 47.82 to 52.01 %
     - 48.35 to 51.47 %
     - 48.70 to 51.07 %
   * - cold_tail, cold_swing (-40 C, 1.71 V)
     - 0.557 V, 0.418 V
     - 0.552 V, 0.471 V
     - 0.543 V, 0.528 V
   * - reference_spur
     - -46.28 dBc
     - -45.71 dBc
     - -41.88 dBc
   * - spur_estimate
     - 0.81 dB
     - -3.61 dB
     - -15.33 dB

The larger unit slows the slow bands by about 6 % and leaves band 0 nearly where it was, so range_low falls and range_high keeps its 14 % of margin. The held band at the slow corner now keeps only 0.27 % of the fine range after its drift. Alternation grew with the larger bank, to 3.51 ps at the slow corner's sample 6, with 7 of 48 samples above 2 ps.

With the larger ring, doubler and bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The present core has 32-unit doubler pairs in two rows, 8-unit doubler latches, ring loads of four w=8u l=14.4u segments, ring tails of 60, 52 and 54 units and a 55.7 fF bank unit. The README gives its figures from the clean-clone run of 736cc85 (extracted ring_core with the other blocks as schematics).
