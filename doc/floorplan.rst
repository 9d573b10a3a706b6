Floorplan of ring_core
======================

ring_core holds both ring_stage instances, both cap_bank instances and the doubler, with the four phase wires between them. The I half and the Q half are mirrored about a horizontal centre line, and the doubler sits on that line between them. The schematic's wire estimates on the four phases, on the doubler's bases and on the doubler's outputs are taken from this plan, so that the schematic ring already carries the wires that the drawn core will have.

Placement
---------

Every 16-unit pair is one common-centroid row. The 16 units of each side are interleaved (ABBA order) and one dummy npn13G2 closes each end, so a row holds 34 devices. The kit's npn13G2 cell is 6.7 um by 7.1 um, and the rows are drawn at a pitch of 7.0 um, which makes every pair row 238 um long. All rows share that length. The doubler's coupling capacitors (28 um square) stand at both ends of its rows, so the core is about 300 um wide.

The rows are stacked from the top edge to the centre line as listed below. The Q half repeats the list in mirror image below the centre line.

.. list-table::
   :header-rows: 1

   * - Strip, top to centre
     - Contents
     - Height
   * - ring_stage I tails
     - 114 unit tails (44 pair, 40 latch, 30 tuning) with the vbn and vtn gate lines
     - 13 um
   * - ring_stage I latch row
     - 16 + 16 latch units, 2 dummies, the two 16 um by 7.2 um rppd loads at the right end
     - 7.1 um
   * - ring_stage I pair row
     - 16 + 16 pair units, 2 dummies
     - 7.1 um
   * - cap_bank I
     - 31 units of 30 fF a side (32 fF in the drawn core), switches and bleed resistors below them
     - 12 um
   * - doubler I pair row
     - 16 + 16 pair units, 2 dummies, coupling capacitors and bias resistors at both ends
     - 7.1 um
   * - doubler I latch and tails
     - 4 + 4 latch units, 25 unit tails, 200 ohm loads
     - 13 um

Routing channels of 4 um lie between the strips. The core is about 300 um by 155 um.

Wire lengths
------------

A phase net leaves the collectors of one stage and reaches the bases of the other stage, its own cap_bank half and one doubler pair. Each of these runs along a whole row, because the units that it connects are spread over the row. The I and Q nets have the same lengths and the same neighbours, because the halves are mirrored.

.. list-table::
   :header-rows: 1

   * - Net
     - Segments
     - Length
   * - phase (ip, in, qp, qn)
     - collectors along the pair and latch rows (2 x 238 um), along the cap_bank strip (238 um), bases along the other stage's pair row (238 um), crossing to the other half (100 um), spurs to the doubler's coupling capacitor and to the core port (60 um)
     - 1110 um
   * - doubler base (base_ip and the others)
     - bases along the doubler pair row from the coupling capacitor
     - 260 um
   * - doubler output (outp, outn)
     - emitters along the doubler pair row, down to the tails, out to the fwd_buffer port
     - 290 um

The wires are Metal2 and Metal3, 0.4 um wide, each with one neighbour at minimum spacing. The kit's Magic extraction rules give about 12 aF/um² of area and 31 aF/um of fringe to substrate per edge for Metal3, and 38 aF/um of sidewall to a neighbour, which sums to about 0.1 fF/um. The schematic therefore carries the wire estimates below.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Where
   * - each phase
     - 110 fF
     - spice/ring.spice (xwire_ip and the others)
   * - each doubler base
     - 26 fF
     - spice/doubler.spice (xwire_base_ip and the others)
   * - each doubler output
     - 30 fF
     - spice/doubler.spice (xwire_p, xwire_n)

The phase estimate was 10 fF before this plan. The 100 fF more on each phase slow band 0 at the slow corner from 4.89 to about 4.3 GHz at the ring (hand runs of the ring with its chip loads at vtune = 0.9 V, schematic), and the bank and the tuning tail were then resized around them.

Margin for the drawn core
-------------------------

An extracted ring runs at 0.45 to 0.8 of its bare schematic. With the floorplan's wires already in the schematic, the drawn core loses only what this plan leaves out (contacts, vias, coupling inside the rows and device parasitics of the drawn cells). The ring is sized so that band 0 at the slow corner, with vtune at 0.9 V, reaches 7.75 GHz doubled, 1.21 times the 6.4 GHz that range_high asks for (ring bench, slow corner, schematic with these estimates). core_reach checks the drawn core. Every bench now simulates the drawn core extracted, so none of the estimates in the table above is left in spice/ (doc/layout.rst, Schematic against extracted).
