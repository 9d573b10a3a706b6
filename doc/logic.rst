Logic
=====

The logic brings the chip up, finds the ring's band for the chosen ratio and watches the loop for lock. It is synthesisable SystemVerilog in ``rtl/``, one module a file, with ``gurix_logic`` as its top. Everything runs on ref_in except the Gray counter and the watchdog, which run on div_out.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Module
     - Function
   * - gurix_logic
     - top, reset synchroniser and the band multiplexer
   * - gurix_registers
     - register block and the pump-code table (``pump_table.svh``, written by ``model/pump_table.py``)
   * - gurix_sequencer
     - start-up, search and tracking states, and en, hold and pump_en
   * - gurix_band_search
     - binary search from the MSB and the final check of two bands
   * - gurix_gray_counter
     - 9-bit Gray count of div_out edges (div_out domain)
   * - gurix_gray_sync
     - samples the Gray count on the falling edge of ref_in, then on the next rising edge
   * - gurix_lock_detect
     - edge difference, win check, lock and lost lock
   * - gurix_watchdog
     - clears lock when the reference stops (div_out domain)

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - ref_in
     - input
     - 100 MHz reference, the logic's clock
   * - rst_n
     - input
     - reset, asserted asynchronously and released on the second rising edge of ref_in
   * - reg_addr[2:0]
     - input
     - register address, also selects reg_rdata
   * - reg_wdata[7:0]
     - input
     - write data
   * - reg_write
     - input
     - write strobe, sampled on the rising edge of ref_in
   * - reg_rdata[7:0]
     - output
     - read data of reg_addr, combinational
   * - div_out
     - input
     - divided ring clock from tspc_div
   * - win
     - input
     - high one divider-clock period either side of the div_out rising edge
   * - en
     - output
     - bias and ring enable
   * - band[4:0]
     - output
     - cap_bank code, the trial code during a search
   * - ratio[1:0]
     - output
     - divider ratio code
   * - icp[2:0]
     - output
     - pump-current code, Icp = 12.5 uA x (143/56 + code), changed only while hold is high and pump_en low
   * - hold
     - output
     - holds the C1 node at vdd/2
   * - pump_en
     - output
     - releases the detector's flip-flops
   * - lock
     - output
     - high while locked

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 12 48 15 15

   * - Address
     - Name
     - Bits
     - Reset
     - Access
   * - 0
     - control
     - enable [0], start calibration [1], band override [2], recalibrate on loss of lock [3]
     - 0x01
     - read and write, [1] reads 0
   * - 1
     - band
     - band code [4:0], the search result or the override
     - 16
     - read and write
   * - 2
     - ratio
     - ratio code [1:0], 0 to 2 for N = 24, 28 and 32
     - 2
     - read and write
   * - 3
     - pump
     - pump-current code [2:0], loaded from the table before the loop closes
     - 0
     - read and write
   * - 4
     - status
     - see below
     - 0
     - read, [1] and [5] clear on a write of 1
   * - 5 to 7
     - none
     - read 0
     -
     - a write is refused

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Status bit
     - Name
     - Set and cleared
   * - 0
     - locked
     - the lock output
   * - 1
     - lost lock
     - reads 1 from the cycle in which lock falls (also while the watchdog holds lock low), cleared by writing 1
   * - 2
     - calibrated
     - rises in the cycle in which busy falls and pump_en rises, cleared when a search or an override closing starts
   * - 3
     - calibration failed
     - rises in the cycle in which busy falls at a search that ends beyond the tuning reach, cleared when a search or an override closing starts
   * - 4
     - busy
     - high during the bias wait, the search and the pump wait
   * - 5
     - error
     - set by a refused write, cleared by writing 1

The chip starts on its own after reset, because enable resets to 1. You can start a search by writing the ratio or by writing control with enable and start calibration set. With the override bit set, a search request skips the search and closes the loop at the band register's code, with the tabled pump code for it and the same pump wait as after a search.

While en is high, status reads exactly one of busy, calibrated and calibration failed. Each status bit changes on the clock edge of its cause, so a read in any cycle is consistent with hold, pump_en and lock in that cycle.

Writes are refused, with the error bit set and no other state changed, in these cases:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Write
     - Result
   * - address 5, 6 or 7
     - refused
   * - ratio code 3
     - refused, the old ratio is kept
   * - control, band or pump during a search or the pump wait
     - refused, so neither sees its band or pump change
   * - pump while the loop is closed (pump_en high), locked or not
     - refused, the code and lock are kept
   * - ratio during a search or the pump wait
     - accepted, the search restarts at the new ratio
   * - status during a search or the pump wait
     - accepted

A pump write is taken only while pump_en is low and neither a search nor the pump wait runs, so no code ever changes under a running pump. A written code drives icp at once, and the tabled code replaces it when the loop next closes.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - State
     - pump_en
     - Pump write
   * - enable low
     - low
     - taken
   * - bias wait
     - low
     - taken
   * - search
     - low
     - refused
   * - pump wait
     - low
     - refused
   * - loop closed
     - high
     - refused
   * - calibration failed
     - low
     - taken

Note that a write in the two cycles after rst_n rises is lost, because the register block is still in reset.

Start-up and band search
------------------------

After reset the sequencer holds en low for one cycle, then raises en and waits 64 cycles for the bias. During the search hold is high and pump_en low, so the detector is idle and vtune stays at vdd/2. At the end of the search the pump code is applied with hold still high, and pump_en rises exactly 10 cycles (100 ns) later, which gives the pump's gate lines time to settle before the detector runs.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Step
     - Cycles
     - Action
   * - reset release
     - 2
     - rst_n synchronised on ref_in
   * - en low
     - 1
     -
   * - bias wait
     - 64
     - en high, hold high
   * - trials, bits 4 to 0
     - 5 x (8 + 64)
     - each bit is set, the ring settles for 8 cycles, then div_out edges are counted over 64 cycles
   * - check of two bands
     - 2 x (8 + 128)
     - the found code and its neighbour are counted over 128 cycles each
   * - band loaded
     - 1
     - search result in the band register, hold high, pump_en low, tabled pump code loaded at the end of the cycle
   * - pump wait
     - 10
     - pump code steady, hold high, pump_en low
   * - close the loop
     -
     - hold falls, pump_en rises, busy falls, calibrated rises and lock detection starts, all on one edge

At the target frequency div_out runs at f_ring / N = fref, so a trial counts 64 edges in 64 reference cycles. A count above 64 means the ring is fast, and a set bit adds bank capacitance, so the bit is kept. Where the frequency falls with the code, the search ends at the highest code whose ring is still fast, and its neighbour one code up is the first slow one. The nearer of the two to 128 counts is kept. Near band 0 it does not fall (bands 1 to 4 can run faster than band 0), so at the top of the range the kept band can be a code or two from the nearest.

The reach is the fine span from vdd/2 to the edge of the 0.3 to 0.9 V tuning window at the lowest ring gain of 13.5 %/V, which is 4.05 %, or 5.2 counts of 128. A final error of 5 counts or more sets calibration failed. Because a count of 128 cycles is exact to one count, a ring up to 3.1 % off always passes, and one that passes is never more than 3.9 % off. The sequencer then stops with en and hold high and pump_en low, and lock never rises. Such a search skips the pump wait, and busy falls in the cycle in which calibration failed rises.

An override closing goes from the bias wait, or from a request in any later state, straight to the band-loaded step with the band register's code. When it starts with the loop closed, pump_en falls first and the code changes one cycle later, so the code never changes on the edge that moves pump_en.

Lock detection
--------------

The Gray counter counts div_out edges in the div_out domain. The reference domain samples it on the falling edge of ref_in, half a period from the locked div_out edge, and again on the next rising edge, so a Gray bit that changes with the reference edge is never caught in flight. The edge difference (reference count less div_out count, modulo 512) is never cleared. win passes through two flip-flops on the rising edge of ref_in.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Condition
   * - lock rises
     - 256 cycles in a row with the difference unchanged and every win sample high, and lost lock not set since the last search or clear
   * - lock falls, lost lock reads 1 in the same cycle
     - the difference moves 2 or more from its value at lock, or 4 win samples in a row are low, or the watchdog trips
   * - new search
     - lock falls with recalibrate on loss of lock set
   * - lock may rise again
     - after a new search, or after a write of 1 to status bit 1, with a fresh 256-cycle count

A loop pinned at a rail with 0.3 % of error drifts 30 ps a cycle and leaves win before 256 cycles, so it never shows lock. A loop slipping 0.1 % or less can show lock once, and lost lock then holds it low.

The watchdog runs on div_out and watches a heartbeat that toggles on every falling edge of ref_in. When the heartbeat has not moved for 4 div_out cycles, lock falls at once and status bit 1 reads 1, even though the reference domain has stopped. When the reference returns, the reference domain records lost lock.

Clocks and crossings
--------------------

The logic has two clocks, ref_in at 100 MHz and div_out, which runs at up to 250 MHz during a search. These paths cross between them or have a timing exception:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Path
     - Handling
   * - Gray count (div_out) to the falling-edge stage (ref_in)
     - asynchronous, one bit moves per div_out edge
   * - falling-edge stage to rising-edge stage
     - half a ref_in cycle, which the flow must constrain
   * - heartbeat (falling edge of ref_in) to the watchdog
     - asynchronous, two stages on div_out
   * - watchdog's stalled to lock and status bit 1
     - combinational, so lock falls while the reference is stopped
   * - watchdog's stalled into the reference domain
     - asynchronous, two stages on ref_in
   * - win
     - asynchronous input, two stages on ref_in
   * - rst_n
     - asserted asynchronously, released through two stages in each domain

Loop model
----------

The loop model in ``model/`` puts ``gurix_logic`` inside real-number blocks, one a file, with ``gurix_model`` as the top. It runs in Icarus and Verilator with a 1 fs time precision.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Block
     - Behaviour
   * - gurix_ref_buffer
     - delays ref_in by REF_DELAY to the detector
   * - gurix_ring
     - one cycle a ring period, at the frequency of band and vtune (1/f linear in the band between band 0 and band 31, linear in vtune between points), stopped while en is low
   * - gurix_divider
     - counts N ring cycles and places div_out and win DIV_DELAY after the ring edge, win 4 ring cycles either side of the div_out edge
   * - gurix_pump
     - tri-state detector with a net charge per reference cycle of ICP_UNIT x (PUMP_BASE_UNITS + icp) x charge_per_amp(phase) x the up or dn share at vtune. The up or dn current flows from the first edge to the second, and the rest of the charge is put on C2 at the second edge.
   * - gurix_model
     - top, drives the register port and counts, once a cycle, pump-code changes with pump_en high, closings that do not come 10 cycles after the code, status reads with none of busy, calibrated and failed, and reads with lock fallen and lost lock low
   * - gurix_loop_filter
     - R1 in series with C1, C2 across, solved exactly between pump events for a constant current, both nodes at vdd/2 while hold is high

The parameters come from ``gurix_params.svh`` on the include path. The model bench writes it from its fits, and ``tests/cases/params_typical.svh`` is an example in round numbers.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Parameter
     - Unit
     - Meaning
   * - VDD
     - V
     - CMOS supply, the top of the vtune range
   * - REF_DELAY
     - s
     - ref_in to the detector
   * - DIV_DELAY
     - s
     - ring edge to div_out edge
   * - R1, C1, C2
     - ohm, F
     - loop filter
   * - VTUNE_POINTS, vtune_point(i)
     - V
     - at most 8 rising points, the first 0 V and the last VDD
   * - ring_hz_band0(i), ring_hz_band31(i)
     - Hz
     - ring frequency at band 0 and band 31 at vtune_point(i)
   * - PHASE_POINTS, phase_point(i)
     - s
     - at most 32 rising points, div_out late positive, at least -1 to 1 ns
   * - charge_per_amp(i)
     - s
     - net charge into vtune per reference cycle over Icp at phase_point(i), vtune at VDD/2
   * - up_share(i), dn_share(i)
     -
     - up and dn current at vtune_point(i) over their values at VDD/2
   * - ICP_UNIT
     - A
     - Icp = ICP_UNIT x (PUMP_BASE_UNITS + icp), with PUMP_BASE_UNITS = 4 in ``gurix_model.svh``

The model checks the sizes, order and spans of the tables when it starts. Assertions stop the run when vtune at the ring is outside 0 V to VDD or not a number, or when band or ratio is out of range. vtune is held at the rails, because the pump runs out of headroom there. Beyond the fitted phase span the charge grows with unit slope, as a tri-state detector pumps for the whole gap. Acquisition in a cold start passes through such phases, so the model counts them (phase_outside_fit), while in a loop step each one is an error.

You run the model with ``model/run.py``, which compiles it once for a params file and passes plusargs on:

::

   python3 model/run.py --params tests/cases/params_typical.svh --simulator verilator +ratio=2

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - Plusargs
     - Run
   * - ``+ratio=R``
     - cold start from reset, prints ``coldstart_us`` when lock rises, and fails after ``+max_cycles`` reference cycles (3000 by default)
   * - ``+band=B +ratio=R +code=C +vtune=V +vzero=V1 +phase=P +cycles=K``
     - loop step with the logic's outputs held (hold low, pump_en high), the filter at vtune V and C1 node V1, div_out P seconds late, and one line ``error k SECONDS`` for k = 1 to K, the first at the start phase
   * - ``+run_cycles=K``
     - cold start run for K reference cycles, then a summary of lock rises, searches, status, band, pump code and vtune, and the counts of the status and pump-code watch
   * - ``+scale=X``
     - every ring frequency multiplied by X
   * - ``+offset_after_lock=X``, ``+offset_cycles=K``, ``+pump_off_after_lock``
     - at the first lock the ring is scaled by 1 + X (for K cycles if given) and the pump can be turned off
   * - ``+stop_after_lock``
     - the reference stops at the first lock
   * - ``+recalibrate``
     - control is written with recalibrate on loss of lock
   * - ``+coincide``
     - the logic runs on the detector's reference, so the locked div_out edge coincides with its clock edge

Testbench
---------

``benches/logic.py`` runs every case in Verilator and in Icarus and checks the result itself. Ring tables are the case files ``tests/cases/params_typical.svh`` (2.2 to 3.6 GHz over the bands at vdd/2, 18 %/V) and ``tests/cases/params_pinned.svh`` (every band at 3.2 GHz with vtune at vdd, flat above vdd/2). ``tests/cases/logic_unit_tb.sv`` holds the register, status, pump-write and Gray-skew testbench, which drives div_out and win directly and samples the outputs and status once a cycle, and ``tests/cases/logic_reset_tb.sv`` the reset test. You run it with ``make logic``.

Every model case also passes the model's once-a-cycle watch: no pump-code change with pump_en high, pump_en exactly 10 cycles after the last code change, no status read without busy, calibrated or failed, and lost lock from the cycle in which lock falls.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Case
     - Set-up
     - Expected
   * - lock_n24, n28, n32
     - typical table, ratio 0, 1, 2
     - lock rises once within 20 us and holds, calibrated
   * - end_band_2pct_short
     - band 0 at vdd/2 2 % short of 3.2 GHz
     - locks
   * - end_band_4pct_short, 6pct
     - 4 % and 6 % short
     - calibration failed, lock never rises
   * - held_0p5pct_off, 2pct, 4pct
     - after lock the pump is off and the ring 0.5 % fast, 2 % fast, 4 % slow
     - lock falls, lost lock set
   * - pinned_0p3pct_slow
     - pinned table 0.3 % slow at vdd
     - lock never rises
   * - coincident_edges
     - locked div_out edge on the logic's clock edge
     - locks and holds
   * - recalibration
     - recalibrate set, ring 5 % fast for 40 cycles after lock
     - a second search runs and locks
   * - slip_0p05pct_n32, slip_0p1pct_n24
     - pinned table 0.05 % slow at N = 32, 0.1 % slow at N = 24
     - lock rises at most once, then lost lock holds it low
   * - reference_stopped
     - the reference stops at lock
     - lock falls, lost lock set
   * - registers
     - every register read and written, refused writes, write-one-to-clear bits, start calibration, override, enable
     - 57 checks pass
   * - status_search_end
     - a search that ends on band 31, then one beyond the reach, status read every cycle
     - busy falls in the cycle in which calibrated or failed rises, never a cycle with none or two of them, the loop closes as busy falls
   * - status_lock_loss
     - lock on the override band, lost by win, by a stopped reference and by drift, status read every cycle
     - lost lock reads 1 from the cycle in which lock falls each time, and status bit 0 follows the lock pin
   * - pump_write_tracking
     - pump writes while locked, after lost lock, in the pump wait and with enable low
     - refused with the error bit and the code and lock kept while pump_en is high or in the wait, taken with enable low
   * - pump_under_hold
     - four closings (a search, the override from enable low and from tracking, a second search), two or more after a code that the table cannot give
     - no code change with pump_en high, pump_en exactly 10 cycles after the last code change, hold high until then
   * - gray_skew
     - Gray bits delayed 0 to 296 ps each, div_out within 30 ps of the reference edge for 1500 cycles
     - lock rises once and is never lost

The bench prints ``failures`` (failed checks over every case and both simulators), ``cases_passed`` and ``reset_unknowns``. A run that fails or prints a garbled summary counts as a failed check.

Results
-------

In the run of ``signoff sim signoff/gurix.toml logic --corner typ`` on this version, every figure from the model with the case tables above, both simulators gave the same figures:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - failures
     - 0
   * - cases_passed
     - 42 of 42
   * - reset_unknowns
     - 0
   * - cold start from reset, N = 24, 28, 32
     - 9.785, 9.845, 9.805 us
   * - cold start, coincident edges, N = 32
     - 9.785 us

The bench takes 1.5 to 2 minutes of wall time with two simulator processes, most of it in the Verilator builds and the Icarus runs. Yosys (``read_slang``, generic ``synth``) maps ``gurix_logic`` to 928 cells with 177 flip-flops, which shows that the RTL synthesises. The PDK's stock OpenROAD flow places and routes it, as doc/flow.rst describes.
