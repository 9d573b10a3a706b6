// Logic unit testbench
`timescale 1ns / 1fs

module gurix_logic_tb;
  logic ref_in = 1'b0, rst_n, reg_write = 1'b0, div_out = 1'b0, win = 1'b1;
  logic [2:0] reg_addr = 3'd4;
  logic [7:0] reg_wdata = 8'd0, reg_rdata;
  logic en, hold, pump_en, lock;
  logic [4:0] band;
  logic [1:0] ratio;
  logic [2:0] icp;
  int checks = 0, failed = 0;
  real div_period = 10.0, div_offset = 3.0;
  bit div_running = 1'b0, ref_stopped = 1'b0;

  gurix_logic dut (
    .ref_in(ref_in), .rst_n(rst_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .div_out(div_out), .win(win),
    .en(en), .band(band), .ratio(ratio), .icp(icp), .hold(hold), .pump_en(pump_en), .lock(lock)
  );

  // Reference at 100 MHz, stopped low on request
  always #5 if (!ref_stopped || ref_in) ref_in = ~ref_in;

  // div_out at its own period, started against a reference edge
  initial begin
    wait (div_running);
    @(posedge ref_in);
    #(div_offset);
    forever begin
      div_out = 1'b1;
      #(div_period / 2);
      div_out = 1'b0;
      #(div_period / 2);
    end
  end

  task automatic check(input string name, input logic [7:0] seen, input logic [7:0] expected);
    checks++;
    if (seen === expected) $display("check %s ok", name);
    else begin
      failed++;
      $display("check %s FAILED: read %b, expected %b", name, seen, expected);
    end
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_in);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_in);
    reg_write = 1'b0;
    reg_addr = 3'd4;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(negedge ref_in);
    reg_addr = address;
    #1;
    data = reg_rdata;
    reg_addr = 3'd4;
  endtask

  task automatic expect_register(input string name, input logic [2:0] address, input logic [7:0] expected);
    logic [7:0] data;
    read_register(address, data);
    check(name, data, expected);
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge ref_in);
  endtask

  task automatic wait_search();
    logic [7:0] data;
    int cycles = 0;
    do begin
      wait_cycles(8);
      cycles += 8;
      read_register(3'd4, data);
    end while (data[4] && cycles < 2000);
  endtask

  task automatic test_registers();
    logic [7:0] data;

    // Check the reset values
    #1 rst_n = 1'b0;
    wait_cycles(3);
    rst_n = 1'b1;
    wait_cycles(3);
    expect_register("control reset", 3'd0, 8'h01);
    expect_register("band reset", 3'd1, 8'd16);
    expect_register("ratio reset", 3'd2, 8'd2);
    expect_register("pump reset", 3'd3, 8'd0);
    expect_register("status busy in bias wait", 3'd4, 8'h10);
    check("en high after reset", {7'd0, en}, 8'd1);
    check("hold high before the search", {6'd0, hold, pump_en}, 8'b10);

    // Refuse unused addresses and ratio code 3
    for (int address = 5; address < 8; address++) begin
      write_register(3'(address), 8'hff);
      expect_register($sformatf("address %0d refused", address), 3'd4, 8'h30);
      expect_register($sformatf("address %0d reads zero", address), 3'(address), 8'h00);
      write_register(3'd4, 8'h20);
      expect_register($sformatf("error cleared after address %0d", address), 3'd4, 8'h10);
    end
    write_register(3'd2, 8'h03);
    expect_register("ratio code 3 refused", 3'd2, 8'd2);
    expect_register("ratio code 3 sets error", 3'd4, 8'h30);
    write_register(3'd4, 8'h20);
    expect_register("ratio 1 written", 3'd2, 8'd2);
    write_register(3'd2, 8'h01);
    expect_register("ratio 1 read", 3'd2, 8'd1);
    expect_register("band kept", 3'd1, 8'd16);
    expect_register("control kept", 3'd0, 8'h01);

    // Refuse band, pump and control writes during the search
    div_period = 10.0 / 1.02;
    div_running = 1'b1;
    wait_cycles(70);
    check("hold high in the search", {6'd0, hold, pump_en}, 8'b10);
    write_register(3'd1, 8'd3);
    write_register(3'd3, 8'd5);
    write_register(3'd0, 8'h00);
    expect_register("search refuses writes", 3'd4, 8'h30);
    check("en kept in the search", {7'd0, en}, 8'd1);
    write_register(3'd4, 8'h20);

    // Restart the search with a ratio write
    wait_cycles(200);
    write_register(3'd2, 8'h02);
    wait_cycles(600);
    expect_register("restarted search busy", 3'd4, 8'h10);
    wait_search();
    expect_register("search calibrated", 3'd4, 8'h04);
    expect_register("search result", 3'd1, 8'd31);
    expect_register("ratio after restart", 3'd2, 8'd2);
    expect_register("tabled pump code", 3'd3, 8'(pump_code_for(2'd2, 5'd31)));
    check("loop closed", {6'd0, hold, pump_en}, 8'b01);

    // Read back every written field
    write_register(3'd1, 8'd5);
    expect_register("band written", 3'd1, 8'd5);
    check("band drives the ring", {3'd0, band}, 8'd5);
    write_register(3'd3, 8'(~pump_code_for(2'd2, 5'd31)));
    expect_register("pump write refused while tracking", 3'd3, 8'(pump_code_for(2'd2, 5'd31)));
    check("icp kept while tracking", {5'd0, icp}, 8'(pump_code_for(2'd2, 5'd31)));
    expect_register("refused pump write sets error", 3'd4, 8'h24);
    write_register(3'd4, 8'h20);
    write_register(3'd0, 8'h09);
    expect_register("control written", 3'd0, 8'h09);
    write_register(3'd0, 8'h01);

    // Lock with div_out on the reference, then lose it by win
    div_period = 10.0;
    div_running = 1'b0;
    wait_cycles(300);
    expect_register("locked", 3'd4, 8'h05);
    win = 1'b0;
    wait_cycles(8);
    win = 1'b1;
    expect_register("lost lock", 3'd4, 8'h06);
    wait_cycles(400);
    expect_register("lost lock holds lock low", 3'd4, 8'h06);

    // Clear lost lock by writing one
    write_register(3'd4, 8'h1e);
    expect_register("other status bits not cleared", 3'd4, 8'h04);
    wait_cycles(300);
    expect_register("locked again", 3'd4, 8'h05);

    // Start a search from the control register
    div_period = 10.0 / 1.02;
    write_register(3'd0, 8'h03);
    wait_cycles(4);
    expect_register("start calibration busy", 3'd4, 8'h10);
    expect_register("start bit reads zero", 3'd0, 8'h01);
    wait_search();
    expect_register("calibrated again", 3'd4, 8'h04);

    // Take the override band without a search
    write_register(3'd1, 8'd20);
    write_register(3'd0, 8'h07);
    wait_cycles(4);
    expect_register("override waits for the pump code", 3'd4, 8'h10);
    check("override holds the loop open", {6'd0, hold, pump_en}, 8'b10);
    wait_cycles(12);
    expect_register("override skips the search", 3'd4, 8'h04);
    expect_register("override band kept", 3'd1, 8'd20);
    check("override band drives the ring", {3'd0, band}, 8'd20);
    check("override closes the loop", {6'd0, hold, pump_en}, 8'b01);
    expect_register("override reads back", 3'd0, 8'h05);
    write_register(3'd0, 8'h01);

    // Disable and enable
    write_register(3'd0, 8'h00);
    wait_cycles(2);
    check("disabled", {5'd0, en, hold, pump_en}, 8'b010);
    expect_register("lock low when disabled", 3'd4, 8'h04);
    write_register(3'd3, 8'd6);
    expect_register("pump written", 3'd3, 8'd6);
    check("pump drives icp", {5'd0, icp}, 8'd6);
    write_register(3'd0, 8'h01);
    wait_cycles(2);
    check("enabled", {5'd0, en, hold, pump_en}, 8'b110);
  endtask

  `include "pump_table.svh"

  // Watch the outputs once a cycle, after the read tasks have restored reg_addr
  logic [7:0] status, last_status;
  logic [2:0] last_icp = 3'd0;
  logic last_lock = 1'b0, last_pump_en = 1'b0, status_valid, last_valid = 1'b0;
  bit seen_busy = 1'b0, lock_fell = 1'b0;
  int status_gaps = 0, status_overlaps = 0, busy_falls = 0, swap_misses = 0, open_ends = 0;
  int lock_falls = 0, lost_gaps = 0, lock_mismatches = 0;
  int code_changes_pumping = 0, hold_gaps = 0, closings = 0, coded_closings = 0, wait_misses = 0;
  int since_code = -1;

  always @(negedge ref_in) begin
    #2;
    status_valid = reg_addr == 3'd4 && rst_n === 1'b1;
    status = reg_rdata;

    // Status against busy, calibrated and failed
    if (status_valid) begin
      if (status[4]) seen_busy = 1'b1;
      if (seen_busy && en && !status[4] && !status[3] && !status[2]) status_gaps++;
      if (status[4] && (status[3] || status[2])) status_overlaps++;
      if (last_valid && last_status[4] && !status[4] && en) begin
        busy_falls++;
        if (last_status[3] || last_status[2] || !(status[3] || status[2])) swap_misses++;
        if (status[2] && !pump_en) open_ends++;
      end
      if (status[0] !== lock) lock_mismatches++;
    end

    // Lost lock from the cycle in which lock falls
    if (last_lock && !lock) begin
      lock_falls++;
      lock_fell = 1'b1;
    end
    if (lock_fell && status_valid && !status[1]) lost_gaps++;

    // Pump code only under hold, pump_en ten cycles later
    if (icp !== last_icp) begin
      if (pump_en || last_pump_en) code_changes_pumping++;
      since_code = 0;
    end else if (since_code >= 0) begin
      since_code++;
    end
    if (!pump_en && !hold) hold_gaps++;
    if (pump_en && !last_pump_en) begin
      closings++;
      if (since_code >= 0) begin
        coded_closings++;
        if (since_code != 10) wait_misses++;
        $display("pump_en rose %0d cycles after the code changed", since_code);
      end
      since_code = -1;
    end

    last_status = status;
    last_valid = status_valid;
    last_lock = lock;
    last_icp = icp;
    last_pump_en = pump_en;
  end

  task automatic count(input string name, input int seen, input int expected);
    checks++;
    if (seen == expected) $display("check %s ok", name);
    else begin
      failed++;
      $display("check %s FAILED: counted %0d, expected %0d", name, seen, expected);
    end
  endtask

  task automatic at_least(input string name, input int seen, input int least);
    checks++;
    if (seen >= least) $display("check %s ok", name);
    else begin
      failed++;
      $display("check %s FAILED: counted %0d, expected at least %0d", name, seen, least);
    end
  endtask

  task automatic reset_chip();
    #1 rst_n = 1'b0;
    wait_cycles(3);
    rst_n = 1'b1;
    wait_cycles(3);
  endtask

  task automatic wait_lock(input int limit);
    int cycles = 0;
    while (lock !== 1'b1 && cycles < limit) begin
      wait_cycles(1);
      cycles++;
    end
  endtask

  // Wait for busy to rise and fall again
  task automatic wait_idle(input int limit);
    int cycles = 3;
    wait_cycles(3);
    while ((status[4] || !status_valid) && cycles < limit) begin
      wait_cycles(1);
      cycles++;
    end
  endtask

  // Close the loop on the override band, div_out on the reference
  task automatic close_on_override();
    div_period = 10.0;
    div_running = 1'b1;
    reset_chip();
    write_register(3'd0, 8'h05);
    wait_idle(200);
    wait_lock(400);
  endtask

  task automatic test_search_end();
    // End a search on band 31
    div_period = 10.0 / 1.02;
    div_running = 1'b1;
    reset_chip();
    wait_cycles(10);
    wait_idle(2000);
    wait_cycles(20);
    expect_register("search ends calibrated", 3'd4, 8'h04);

    // End a search beyond the reach
    div_period = 10.0 / 1.2;
    write_register(3'd2, 8'h02);
    wait_cycles(10);
    wait_idle(2000);
    wait_cycles(20);
    expect_register("search ends failed", 3'd4, 8'h08);

    count("busy falls at both search ends", busy_falls, 2);
    count("calibrated or failed rise as busy falls", swap_misses, 0);
    count("cycles without busy, calibrated or failed", status_gaps, 0);
    count("cycles with busy and a result", status_overlaps, 0);
    count("calibrated ends with the loop open", open_ends, 0);
  endtask

  task automatic test_lock_loss();
    // Lose lock by win
    close_on_override();
    expect_register("locked on the override band", 3'd4, 8'h05);
    win = 1'b0;
    wait_cycles(8);
    win = 1'b1;
    wait_cycles(4);
    expect_register("lost lock by win", 3'd4, 8'h06);

    // Lose lock by a stopped reference
    write_register(3'd4, 8'h02);
    lock_fell = 1'b0;
    wait_lock(400);
    expect_register("locked before the reference stops", 3'd4, 8'h05);
    ref_stopped = 1'b1;
    #200;
    check("lock low with the reference stopped", {7'd0, lock}, 8'd0);
    check("lost lock with the reference stopped", {7'd0, reg_rdata[1]}, 8'd1);
    ref_stopped = 1'b0;
    wait_cycles(20);
    expect_register("lost lock after the reference returns", 3'd4, 8'h06);

    // Lose lock by drift
    write_register(3'd4, 8'h02);
    lock_fell = 1'b0;
    wait_lock(400);
    expect_register("locked before the drift", 3'd4, 8'h05);
    div_period = 10.5;
    wait_cycles(60);
    expect_register("lost lock by drift", 3'd4, 8'h06);

    count("lock falls", lock_falls, 3);
    count("cycles with lock fallen and lost lock low", lost_gaps, 0);
    count("cycles with status bit 0 off the lock pin", lock_mismatches, 0);
  endtask

  task automatic test_pump_write();
    logic [2:0] code;

    // Refuse a write while locked
    close_on_override();
    code = icp;
    expect_register("locked before the pump write", 3'd4, 8'h05);
    write_register(3'd3, 8'(code ^ 3'b101));
    expect_register("pump write while locked sets error", 3'd4, 8'h25);
    expect_register("pump code kept while locked", 3'd3, 8'(code));
    check("icp kept while locked", {5'd0, icp}, 8'(code));
    wait_cycles(300);
    check("lock held after the pump write", {7'd0, lock}, 8'd1);
    count("lock falls after the pump write", lock_falls, 0);
    write_register(3'd4, 8'h20);

    // Refuse a write with lock lost and pump_en still high
    win = 1'b0;
    wait_cycles(8);
    win = 1'b1;
    write_register(3'd3, 8'(code ^ 3'b101));
    expect_register("pump write after lost lock sets error", 3'd4, 8'h26);
    check("icp kept after lost lock", {5'd0, icp}, 8'(code));
    write_register(3'd4, 8'h22);

    // Refuse a write during the pump wait
    write_register(3'd0, 8'h07);
    write_register(3'd3, 8'(code ^ 3'b101));
    expect_register("pump write in the wait sets error", 3'd4, 8'h30);
    check("tabled code in the wait", {5'd0, icp}, 8'(pump_code_for(2'd2, 5'd16)));
    write_register(3'd4, 8'h20);
    wait_idle(20);

    // Take a write with pump_en low
    write_register(3'd0, 8'h00);
    write_register(3'd3, 8'(code ^ 3'b101));
    expect_register("pump write while disabled taken", 3'd3, 8'(code ^ 3'b101));
    check("icp follows while disabled", {5'd0, icp}, 8'(code ^ 3'b101));
    expect_register("no error while disabled", 3'd4, 8'h04);
    count("code changes with pump_en high", code_changes_pumping, 0);
  endtask

  task automatic test_pump_hold();
    // Search from a code that the table cannot give
    div_period = 10.0 / 1.02;
    div_running = 1'b1;
    reset_chip();
    write_register(3'd3, 8'(~pump_code_for(2'd2, 5'd31)));
    wait_idle(2000);
    wait_cycles(20);
    expect_register("search ends on band 31", 3'd1, 8'd31);
    check("tabled code after the search", {5'd0, icp}, 8'(pump_code_for(2'd2, 5'd31)));

    // Close on the override band from the disabled state
    write_register(3'd0, 8'h00);
    write_register(3'd3, 8'(~pump_code_for(2'd2, 5'd20)));
    write_register(3'd1, 8'd20);
    write_register(3'd0, 8'h05);
    wait_idle(200);
    wait_cycles(20);
    check("tabled code on the override band", {5'd0, icp}, 8'(pump_code_for(2'd2, 5'd20)));

    // Close again from tracking on another band
    write_register(3'd1, 8'd5);
    write_register(3'd0, 8'h07);
    wait_idle(200);
    wait_cycles(20);
    check("tabled code on the new band", {5'd0, icp}, 8'(pump_code_for(2'd2, 5'd5)));

    // Search again from tracking
    write_register(3'd0, 8'h03);
    wait_cycles(10);
    wait_idle(2000);
    wait_cycles(20);

    count("loop closings", closings, 4);
    at_least("closings after a code change", coded_closings, 2);
    count("pump_en not ten cycles after the code", wait_misses, 0);
    count("code changes with pump_en high", code_changes_pumping, 0);
    count("cycles with hold and pump_en low", hold_gaps, 0);
  endtask

  initial begin
    string name;
    if (!$test$plusargs("skew")) begin
      if (!$value$plusargs("case=%s", name)) name = "registers";
      if (name == "registers") test_registers();
      else if (name == "status_search_end") test_search_end();
      else if (name == "status_lock_loss") test_lock_loss();
      else if (name == "pump_write_tracking") test_pump_write();
      else if (name == "pump_under_hold") test_pump_hold();
      else $display("unknown case %s", name);
      $display("checks_run = %0d", checks);
      $display("checks_failed = %0d", failed);
      $finish;
    end
  end

  // Lock detection with div_out on the reference edge
  logic skew_rst_n, skew_div = 1'b0, skew_lock, skew_lost, stall_drop, heartbeat;
  logic [8:0] gray, gray_late, div_count;
  int lock_rises = 0, lost_count = 0;
  int unsigned seed = 1;

  gurix_gray_counter skew_counter (.div_out(skew_div), .rst_n(skew_rst_n), .gray(gray));

  // Delay each Gray bit by its own amount, 0 to 296 ps
  for (genvar i = 0; i < 9; i++) begin : bit_delay
    always @(posedge gray[i]) gray_late[i] <= #(0.037 * i) 1'b1;
    always @(negedge gray[i]) gray_late[i] <= #(0.037 * i) 1'b0;
  end

  gurix_gray_sync skew_sync (.ref_in(ref_in), .rst_n(skew_rst_n), .gray(gray_late), .div_count(div_count));

  gurix_lock_detect skew_detect (
    .ref_in(ref_in), .rst_n(skew_rst_n), .active(1'b1), .rearm(1'b0),
    .div_count(div_count), .win(1'b1), .stalled(1'b0),
    .lock(skew_lock), .lost(skew_lost), .stall_drop(stall_drop), .heartbeat(heartbeat)
  );

  always @(posedge skew_lock) lock_rises++;
  always @(posedge ref_in) if (skew_lost) lost_count++;

  // Place each div_out edge within 30 ps either side of the reference edge
  initial begin
    if ($test$plusargs("skew")) begin
      gray_late = '0;
      #1 skew_rst_n = 1'b0;
      wait_cycles(3);
      skew_rst_n = 1'b1;
      repeat (1500) begin
        @(negedge ref_in);
        seed = seed * 1103515245 + 12345;
        #(4.970 + 0.001 * (seed[25:16] % 61));
        skew_div = 1'b1;
        #2;
        skew_div = 1'b0;
      end
      checks = 2;
      failed = (lock_rises != 1) + (lost_count != 0);
      $display("skew_lock_rises = %0d", lock_rises);
      $display("skew_lost = %0d", lost_count);
      $display("checks_run = %0d", checks);
      $display("checks_failed = %0d", failed);
      $finish;
    end
  end
endmodule
