// Gurix loop model
`timescale 1ns / 1fs

module gurix_model;
  `include "gurix_params.svh"
  `include "gurix_model.svh"

  localparam real HALF_PERIOD_NS = REF_PERIOD * 0.5e9;

  // Run settings
  int ratio_code = 2, band_code = 0, pump_code = 0, step_cycles = 0, run_cycles = 0;
  int max_cycles = 3000;
  real start_vtune = 0.6, start_vzero = 0.6, start_phase = 0.0;
  real after_lock_offset = 0.0;
  int offset_cycles = 0;
  bit step_mode, offset_after_lock, pump_off_after_lock, stop_after_lock, recalibrate, coincide;

  // Chip-level nets
  logic ref_in, ref_logic, ref_detector, rst_n, reg_write, div_out, win, cycle;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic logic_en, logic_hold, logic_pump_en, lock;
  logic [4:0] logic_band;
  logic [1:0] logic_ratio;
  logic [2:0] logic_icp;
  logic en, hold, pump_en, pump_off, load, ref_stopped;
  logic [4:0] band;
  logic [1:0] ratio;
  logic [2:0] icp;
  real ring_scale, ring_start, frequency;
  real current, correction, phase;
  real state_time, state_vzero, state_vtune, state_current;
  int pump_events, outside_fit, comparisons;

  // Logic under test
  gurix_logic logic_block (
    .ref_in(ref_logic), .rst_n(rst_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .div_out(div_out), .win(win),
    .en(logic_en), .band(logic_band), .ratio(logic_ratio), .icp(logic_icp),
    .hold(logic_hold), .pump_en(logic_pump_en), .lock(lock)
  );

  // Hold the logic's outputs in a loop step
  assign en = step_mode ? 1'b1 : logic_en;
  assign hold = step_mode ? 1'b0 : logic_hold;
  assign pump_en = step_mode ? 1'b1 : logic_pump_en & !pump_off;
  assign band = step_mode ? band_code[4:0] : logic_band;
  assign ratio = step_mode ? ratio_code[1:0] : logic_ratio;
  assign icp = step_mode ? pump_code[2:0] : logic_icp;

  // The logic is clocked by the buffered reference only to make its sampling
  // edge coincide with the locked div_out edge.
  assign ref_logic = coincide ? ref_detector : ref_in;

  gurix_ref_buffer ref_buffer (.ref_in(ref_in), .ref_detector(ref_detector));

  gurix_ring ring (
    .en(en), .band(band),
    .state_time(state_time), .state_vzero(state_vzero), .state_vtune(state_vtune),
    .state_current(state_current), .scale(ring_scale), .start_time(ring_start), .cycle(cycle), .frequency(frequency)
  );

  gurix_divider divider (.cycle(cycle), .ratio(ratio), .div_out(div_out), .win(win));

  gurix_pump pump (
    .ref_detector(ref_detector), .div_out(div_out), .pump_en(pump_en), .icp(icp),
    .state_time(state_time), .state_vzero(state_vzero), .state_vtune(state_vtune),
    .state_current(state_current), .current(current), .correction(correction),
    .pump_events(pump_events), .phase(phase), .comparisons(comparisons), .outside_fit(outside_fit)
  );

  gurix_loop_filter loop_filter (
    .hold(hold), .load(load), .current(current), .correction(correction), .pump_events(pump_events),
    .start_vtune(start_vtune), .start_vzero(start_vzero),
    .state_time(state_time), .state_vzero(state_vzero), .state_vtune(state_vtune),
    .state_current(state_current)
  );

  // Reference clock, first rising edge at 20 ns
  initial begin
    ref_in = 1'b0;
    ref_stopped = 1'b0;
    #(3 * HALF_PERIOD_NS);
    forever begin
      #(HALF_PERIOD_NS);
      if (!ref_stopped) ref_in = 1'b1;
      #(HALF_PERIOD_NS);
      ref_in = 1'b0;
    end
  end

  function automatic real vtune_at(input real time_now);
    vtune_at = vtune_from(state_vzero, state_vtune, state_current, time_now - state_time);
  endfunction

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_in);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_in);
    reg_write = 1'b0;
    reg_addr = 3'd4;
  endtask

  // Print each comparison of a loop step
  always @(comparisons) begin
    if (step_mode && comparisons > 0) begin
      if (comparisons == 1) $display("start_hz = %.9e", frequency);
      if (comparisons <= step_cycles) $display("error %0d %.6e", comparisons, phase);
      if (!phase_in_fit(phase))
        $error("pump: phase %e s outside the fitted span", phase);
      if (comparisons == step_cycles) begin
        $display("vtune_final = %.6f", vtune_at(`SECONDS_NOW));
        $finish;
      end
    end
  end

  // Count lock rises and searches
  int lock_rises = 0, searches = 0;
  real lock_time = 0.0, release_time = 0.0;
  always @(posedge lock) begin
    lock_rises++;
    if (lock_rises == 1) lock_time = `SECONDS_NOW;
  end

  always @(posedge ref_in)
    if (logic_block.search_start === 1'b1) searches++;

  // Watch the logic's status and pump code once a cycle
  int code_changes_pumping = 0, pump_wait_misses = 0, coded_closings = 0, status_gaps = 0, lost_gaps = 0;
  int since_code = -1;
  logic [2:0] last_icp = 3'd0;
  logic last_pump_en = 1'b0, last_lock = 1'b0;
  bit seen_busy = 1'b0, lock_fell = 1'b0;

  always @(negedge ref_in) begin
    #1;
    if (rst_n === 1'b1 && reg_addr == 3'd4) begin
      if (reg_rdata[4]) seen_busy = 1'b1;
      if (seen_busy && logic_en && reg_rdata[4:2] == 3'b000) status_gaps++;
      if (lock_fell && !reg_rdata[1]) lost_gaps++;
    end
    if (last_lock && !lock) lock_fell = 1'b1;

    // A closing must come exactly ten cycles after the code it uses
    if (logic_icp !== last_icp) begin
      if (logic_pump_en || last_pump_en) code_changes_pumping++;
      since_code = 0;
    end else if (since_code >= 0) begin
      since_code++;
    end
    if (logic_pump_en && !last_pump_en) begin
      if (since_code >= 0) coded_closings++;
      if (since_code >= 0 && since_code != 10) pump_wait_misses++;
      since_code = -1;
    end

    last_icp = logic_icp;
    last_pump_en = logic_pump_en;
    last_lock = lock;
  end

  // Disturb the loop once it has locked
  initial begin
    wait (lock === 1'b1);
    if (pump_off_after_lock) begin
      pump_off = 1'b1;
      $display("model: pump off at %.3f us", `SECONDS_NOW * 1e6);
    end
    if (offset_after_lock) begin
      ring_scale = ring_scale * (1.0 + after_lock_offset);
      $display("model: ring scaled by %f at %.3f us", 1.0 + after_lock_offset, `SECONDS_NOW * 1e6);
      if (offset_cycles > 0) begin
        #(2 * offset_cycles * HALF_PERIOD_NS);
        ring_scale = ring_scale / (1.0 + after_lock_offset);
        $display("model: ring scale restored at %.3f us", `SECONDS_NOW * 1e6);
      end
    end
    if (stop_after_lock) begin
      ref_stopped = 1'b1;
      $display("model: reference stopped at %.3f us", `SECONDS_NOW * 1e6);
    end
  end

  task automatic report_state();
    $display("lock_rises = %0d", lock_rises);
    $display("searches = %0d", searches);
    $display("lock_final = %0d", lock);
    $display("status = %0d", reg_rdata);
    $display("band = %0d", logic_band);
    $display("pump_code = %0d", logic_icp);
    $display("vtune_final = %.6f", vtune_at(`SECONDS_NOW));
    $display("phase_outside_fit = %0d", outside_fit);
    $display("code_changes_pumping = %0d", code_changes_pumping);
    $display("pump_wait_misses = %0d", pump_wait_misses);
    $display("coded_closings = %0d", coded_closings);
    $display("status_gaps = %0d", status_gaps);
    $display("lost_gaps = %0d", lost_gaps);
  endtask

  initial begin
    // Read the run settings
    step_mode = $value$plusargs("cycles=%d", step_cycles);
    void'($value$plusargs("ratio=%d", ratio_code));
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("code=%d", pump_code));
    void'($value$plusargs("vtune=%f", start_vtune));
    void'($value$plusargs("vzero=%f", start_vzero));
    void'($value$plusargs("phase=%f", start_phase));
    void'($value$plusargs("max_cycles=%d", max_cycles));
    void'($value$plusargs("run_cycles=%d", run_cycles));
    ring_scale = 1.0;
    void'($value$plusargs("scale=%f", ring_scale));
    offset_after_lock = $value$plusargs("offset_after_lock=%f", after_lock_offset);
    void'($value$plusargs("offset_cycles=%d", offset_cycles));
    pump_off_after_lock = $test$plusargs("pump_off_after_lock");
    stop_after_lock = $test$plusargs("stop_after_lock");
    recalibrate = $test$plusargs("recalibrate");
    coincide = $test$plusargs("coincide");
    ring_start = 0.0;
    pump_off = 1'b0;
    load = 1'b0;
    rst_n = 1'b0;
    reg_write = 1'b0;
    reg_addr = 3'd4;
    reg_wdata = 8'd0;

    // Check the parameter tables
    assert (VTUNE_POINTS >= 2 && VTUNE_POINTS <= 8) else $fatal(1, "model: %0d vtune points, 2 to 8 expected", VTUNE_POINTS);
    assert (PHASE_POINTS >= 2 && PHASE_POINTS <= 64) else $fatal(1, "model: %0d phase points, 2 to 64 expected", PHASE_POINTS);
    assert (vtune_point(0) ** 2 < 1e-12 && (vtune_point(VTUNE_POINTS - 1) - VDD) ** 2 < 1e-12)
      else $fatal(1, "model: vtune points run from %f V to %f V, 0 V to vdd expected", vtune_point(0), vtune_point(VTUNE_POINTS - 1));
    for (int i = 1; i < VTUNE_POINTS; i++)
      assert (vtune_point(i) > vtune_point(i - 1)) else $fatal(1, "model: vtune point %0d does not rise", i);
    for (int i = 1; i < PHASE_POINTS; i++)
      assert (phase_point(i) > phase_point(i - 1)) else $fatal(1, "model: phase point %0d does not rise", i);
    assert (phase_point(0) <= -1e-9 && phase_point(PHASE_POINTS - 1) >= 1e-9)
      else $fatal(1, "model: phase points span %e s to %e s, at least -1 ns to 1 ns expected", phase_point(0), phase_point(PHASE_POINTS - 1));
    assert (TUNE_POINTS >= 1 && TUNE_POINTS <= 8) else $fatal(1, "model: %0d tune points, 1 to 8 expected", TUNE_POINTS);
    for (int i = 0; i < TUNE_POINTS; i++)
      assert (tune_pole_hz(i) > 0.0) else $fatal(1, "model: tails' pole at tune point %0d not positive", i);
    for (int i = 1; i < TUNE_POINTS; i++)
      assert (tune_point(i) > tune_point(i - 1)) else $fatal(1, "model: tune point %0d does not rise", i);
    for (int i = 0; i < VTUNE_POINTS; i++)
      assert (ring_hz_band0(i) > 0.0 && ring_hz_band16(i) > 0.0 && ring_hz_band31(i) > 0.0) else $fatal(1, "model: ring frequency at vtune point %0d not positive", i);

    // Check the fitted ranges of the settings
    assert (ratio_code >= 0 && ratio_code <= 2) else $fatal(1, "model: ratio %0d outside 0 to 2", ratio_code);
    assert (band_code >= 0 && band_code <= 31) else $fatal(1, "model: band %0d outside 0 to 31", band_code);
    assert (start_vtune >= 0.0 && start_vtune <= VDD) else $fatal(1, "model: vtune %f outside 0 V to vdd", start_vtune);

    if (step_mode) begin
      // Start the ring so that div_out comes start_phase late
      assert (pump_code >= 0 && pump_code <= 7) else $fatal(1, "model: code %0d outside 0 to 7", pump_code);
      assert (phase_in_fit(start_phase)) else $fatal(1, "model: phase %e s outside the fitted span", start_phase);
      ring_start = 4 * HALF_PERIOD_NS * 1e-9 + REF_DELAY + start_phase - DIV_DELAY;
      load = 1'b1;
      #(20 * (step_cycles + 10) * HALF_PERIOD_NS);
      $fatal(1, "model: loop step ended after %0d of %0d comparisons", comparisons, step_cycles);
    end else begin
      // Release reset and set the ratio
      repeat (4) @(negedge ref_in);
      rst_n = 1'b1;
      release_time = `SECONDS_NOW;
      repeat (2) @(negedge ref_in);
      write_register(3'd2, 8'(ratio_code));
      if (recalibrate) write_register(3'd0, 8'b0000_1001);

      // Run a fixed time for the logic cases, or wait for lock within the bound
      // Note that $finish ends a Verilator run only at the end of the time
      // step, so no statement may follow it in the same process.
      if (run_cycles > 0) begin
        #(2 * run_cycles * HALF_PERIOD_NS);
        if (lock_rises > 0) $display("coldstart_us = %.4f", (lock_time - release_time) * 1e6);
        report_state();
      end else fork
        begin
          wait (lock_rises > 0);
          $display("coldstart_us = %.4f", (`SECONDS_NOW - release_time) * 1e6);
          report_state();
        end
        begin
          #(2 * max_cycles * HALF_PERIOD_NS);
          report_state();
          $fatal(1, "model: no lock within %0d reference cycles of reset", max_cycles);
        end
      join_any
      $finish;
    end
  end
endmodule
