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
  bit div_running = 1'b0;

  gurix_logic dut (
    .ref_in(ref_in), .rst_n(rst_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .div_out(div_out), .win(win),
    .en(en), .band(band), .ratio(ratio), .icp(icp), .hold(hold), .pump_en(pump_en), .lock(lock)
  );

  // Reference at 100 MHz
  always #5 ref_in = ~ref_in;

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
    write_register(3'd3, 8'd6);
    expect_register("pump written", 3'd3, 8'd6);
    check("pump drives icp", {5'd0, icp}, 8'd6);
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
    write_register(3'd0, 8'h01);
    wait_cycles(2);
    check("enabled", {5'd0, en, hold, pump_en}, 8'b110);
  endtask

  `include "pump_table.svh"

  initial begin
    if (!$test$plusargs("skew")) begin
      test_registers();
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
