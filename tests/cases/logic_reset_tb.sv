// Logic reset testbench
`timescale 1ns / 1fs

module gurix_logic_reset_tb;
  logic ref_in = 1'b0, rst_n, reg_write = 1'b0, div_out = 1'b0, win = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0, reg_rdata;
  logic en, hold, pump_en, lock;
  logic [4:0] band;
  logic [1:0] ratio;
  logic [2:0] icp;
  int unknowns = 0, samples = 0;

  gurix_logic dut (
    .ref_in(ref_in), .rst_n(rst_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .div_out(div_out), .win(win),
    .en(en), .band(band), .ratio(ratio), .icp(icp), .hold(hold), .pump_en(pump_en), .lock(lock)
  );

  always #5 ref_in = ~ref_in;

  // Count unknown output bits at every address
  task automatic count_unknowns(input string moment);
    int counted_before;
    counted_before = unknowns;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #0.1;
      for (int i = 0; i < 8; i++) if ($isunknown(reg_rdata[i])) unknowns++;
    end
    reg_addr = 3'd0;
    foreach (band[i]) if ($isunknown(band[i])) unknowns++;
    foreach (ratio[i]) if ($isunknown(ratio[i])) unknowns++;
    foreach (icp[i]) if ($isunknown(icp[i])) unknowns++;
    if ($isunknown(en)) unknowns++;
    if ($isunknown(hold)) unknowns++;
    if ($isunknown(pump_en)) unknowns++;
    if ($isunknown(lock)) unknowns++;
    samples++;
    if (unknowns != counted_before) $display("reset: %0d unknown bits %s", unknowns - counted_before, moment);
  endtask

  initial begin
    // Assert reset with no clock on div_out
    #2 rst_n = 1'b0;
    @(negedge ref_in);
    count_unknowns("in reset, first cycle");
    repeat (3) @(negedge ref_in);
    count_unknowns("in reset");

    // Release and sample every cycle, div_out still and then running
    rst_n = 1'b1;
    repeat (20) begin
      @(negedge ref_in);
      count_unknowns("after release, div_out still");
    end
    fork
      forever #5.1 div_out = ~div_out;
    join_none
    win = 1'b1;
    repeat (100) begin
      @(negedge ref_in);
      count_unknowns("after release, div_out running");
    end

    // Reset again while running
    rst_n = 1'b0;
    #1;
    count_unknowns("in a second reset");
    repeat (3) @(negedge ref_in);
    count_unknowns("in a second reset, later");
    rst_n = 1'b1;
    repeat (10) begin
      @(negedge ref_in);
      count_unknowns("after the second release");
    end

    $display("reset: %0d samples", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
