Logic flow
==========

The logic in ``rtl/`` (top ``gurix_logic``) is placed and routed by the PDK's stock OpenROAD flow under ``$FLOW_HOME`` on the ihp-sg13g2 platform. ``flow/run.sh`` copies ``rtl/`` and the files of ``flow/`` into a work folder, ``build/flow/`` by default or ``$FLOW_WORK``, and runs the flow's ``make finish`` there with ``WORK_HOME`` pointing at that folder. Nothing is written into ``$FLOW_HOME`` or into the repository. The flow uses two threads unless ``FLOW_CORES`` says otherwise.

You run the flow alone with ``make flow``, and the flow bench with ``signoff sim signoff/gurix.toml flow --corner typ``. The bench runs ``flow/run.sh`` in its own run folder, then times the routed block and counts its violations.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - flow/run.sh
     - copies the design and runs the flow
   * - flow/config.mk
     - the flow's design configuration
   * - flow/constraint.sdc
     - clocks, derates, port delays and exceptions
   * - flow/make_tracks.tcl, flow/fastroute.tcl
     - routing tracks and global-routing layer adjustment
   * - flow/final_report.tcl
     - final timing and antenna check of the routed block at one corner
   * - benches/flow.py
     - the flow bench

Settings
--------

Synthesis reads the SystemVerilog with the slang front end. The flow times and repairs the slow and the fast corner together, with the PDK's own Liberty of sg13g2_stdcell. The slow Liberty is characterised at 1.08 V and 125 C and the fast one at 1.32 V and -40 C, so they lie outside the chip's vdd range of 1.14 to 1.26 V on both sides.

.. list-table::
   :header-rows: 1
   :widths: 32 22 46

   * - Setting
     - Value
     - Reason
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow fast, ``slow_1p08V_125C``, ``fast_1p32V_m40C``
     - the stock flow repairs one corner unless both are given
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30 %, 0.50
     - at 40 % and 0.60 the detailed router needed 8.5 minutes and the flow 11 minutes
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 holds on the clock nets too, at the leaves and at the root
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.05 ns each
     - a small margin, so that both corners end above zero after routing
   * - MAKE_TRACKS
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid, which slows routing
   * - global-routing layer adjustment
     - 0.3
     - leaves room on each layer for the detailed router, where the platform takes 0.05
   * - FILL_CELLS
     - sg13g2_fill_1, 2, 4 and 8
     - no decap cells, because the flow fills after detailed routing, where they are not clean
   * - USE_FILL
     - 0
     - no metal density fill is drawn in the block

Constraints
-----------

Every figure that the timing depends on is in ``flow/constraint.sdc``. Times are in ns.

.. list-table::
   :header-rows: 1
   :widths: 32 30 38

   * - Constraint
     - Value
     - Reason
   * - ref_in
     - 10.0 ns period
     - 100 MHz reference
   * - div_out
     - 4.0 ns period
     - the fastest div_out of a band search, 250 MHz
   * - clock uncertainty
     - 0.2 setup, 0.05 hold
     -
   * - timing derate
     - 0.95 early, 1.05 late, on cells and nets
     -
   * - reg_addr, reg_wdata, reg_write
     - input delay 2.0 max, 0.1 min, to ref_in
     - the register port is sampled on ref_in
   * - every output
     - output delay 2.0 max, 0.0 min, to ref_in, with 10 fF of load
     - outputs settle within 8 ns of the ref_in edge
   * - every input
     - driven by sg13g2_buf_4
     -

These exceptions are made, each for the reason given:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Exception
     - Reason
   * - ``set_clock_groups -asynchronous`` between ref_in and div_out
     - the Gray count, the heartbeat and the watchdog's stalled cross through two-stage synchronisers, and lock and status bit 1 are combinational from stalled (doc/logic.rst, Clocks and crossings)
   * - ``set_max_delay 5.0`` from rst_n and win, with ``set_false_path -hold``
     - both are asynchronous and enter through two-stage synchronisers, so only their wire is bounded, to half a ref_in cycle
   * - none on the falling-edge Gray stage
     - the path from the falling-edge stage to the rising-edge stage keeps its half-cycle check of ref_in

Note that the clock groups leave the skew between the Gray bits unbounded in the flow. The logic bench's gray_skew case shows lock with each bit delayed by 0 to 296 ps.

Figures
-------

The bench times the routed block in two openroad sessions, one for each corner. Each session reads ``6_final.odb``, that corner's Liberty alone, ``constraint.sdc`` with propagated clocks and the flow's ``6_final.spef``, and reports the worst setup and hold slack. The SPEF is extracted once with the platform's OpenRCX rules, so both corners see the same nominal parasitics and only the 5 % derate widens them. The same sessions run ``check_antennas`` on the routed nets. The router's violations come from its final report ``5_route_drc.rpt``, which must agree with the last count in its log.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - setup_slack_ns
     - worst setup slack of slow and fast, recovery and output paths included
   * - hold_slack_ns
     - worst hold slack of slow and fast, removal and output paths included
   * - violations
     - detailed-router DRC violations plus nets that break the antenna rule

The bench fails, and prints no figure, when the flow fails, when a report or a corner's session is missing, when a slack or count cannot be read, when the router's report and log disagree, or when ``check_setup`` finds a register without a clock or a combinational loop.

Results
-------

These figures come from the routed layout, with OpenRCX parasitics, in the run of ``signoff sim signoff/gurix.toml flow --corner typ`` on commit b5b4c1f (2026-12-21). The run on commit 6b7baaa gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Where
   * - setup slack, slow
     - 1.837 ns
     - div_out domain, Gray counter increment
   * - setup slack, fast
     - 2.986 ns
     -
   * - hold slack, slow
     - 0.199 ns
     -
   * - hold slack, fast
     - 0.054 ns
     - ref_in domain, stalled synchroniser stage to stage
   * - half-cycle path, slow
     - 4.28 ns of slack
     - falling-edge to rising-edge Gray stage
   * - router violations
     - 0
     - after 5 iterations
   * - antenna violations
     - 0
     -

The flow's own report, with both corners in one session, gives 1.84 ns of setup and 0.06 ns of hold slack. No slew, capacitance or fanout limit is broken at either corner.

The block measures 296.5 um by 296.5 um, with a core of 67,120 um2. Its 1495 cells (177 flip-flops, 1114 logic cells and inverters, 129 timing-repair buffers and 75 clock buffers and inverters) cover 22,030 um2, which is 33 % of the core. On a machine shared with a full CI run, the flow took 417 s of wall time with two threads and the bench 7.0 minutes in all (485 s and 8.2 minutes on commit 6b7baaa, under a heavier load).

The picture shows the routed block of the same run. It is drawn from the flow's ``6_final.gds`` by ``scripts/logic_layout_plot.py``, which you run as ``klayout -zz -r scripts/logic_layout_plot.py -rd gds=GDS -rd png=doc/plots/logic_layout.png``.

.. image:: plots/logic_layout.png
   :width: 60 %

The flow's ``make lvs`` fails as installed, so the block is not checked against its netlist here.
