// Register block

module gurix_registers (
  input  logic       ref_in,
  input  logic       rst_n,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  input  logic       searching,
  input  logic       bias_wait,
  input  logic       applying,
  input  logic       tracking,
  input  logic       apply_code,
  input  logic       calibration_start,
  input  logic       closing,
  input  logic       search_start,
  input  logic       search_done,
  input  logic       search_failed,
  input  logic [4:0] search_band,
  input  logic       settled,
  input  logic       lock,
  input  logic       lost,
  input  logic       stall_drop,
  output logic       enable,
  output logic       override,
  output logic       recalibrate,
  output logic       request,
  output logic       rearm,
  output logic [4:0] band,
  output logic [1:0] ratio,
  output logic [2:0] icp
);
  `include "pump_table.svh"

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] BAND = 3'd1;
  localparam logic [2:0] RATIO = 3'd2;
  localparam logic [2:0] PUMP = 3'd3;
  localparam logic [2:0] STATUS = 3'd4;

  logic lost_lock, calibrated, calibration_failed, error;
  logic refused, accepted, clear_lost, busy;

  assign busy = bias_wait || searching || applying;

  // Refuse a bad write
  // During a search and the pump wait only the ratio (which restarts the
  // search) and the status bits may be written, so neither sees a band or pump
  // change. A pump write is refused while pump_en is high as well, because a
  // code change under a running pump disturbs vtune.
  always_comb begin
    refused = 1'b0;
    case (reg_addr)
      CONTROL, BAND: refused = searching || applying;
      PUMP: refused = searching || applying || tracking;
      RATIO: refused = reg_wdata[1:0] == 2'd3;
      STATUS: refused = 1'b0;
      default: refused = 1'b1;
    endcase
  end

  assign accepted = reg_write && !refused;
  assign clear_lost = accepted && reg_addr == STATUS && reg_wdata[1];
  assign rearm = search_start || settled || clear_lost;

  // Request a search once the written fields have settled
  always_ff @(posedge ref_in or negedge rst_n)
    if (!rst_n) request <= 1'b0;
    else request <= accepted && (reg_addr == RATIO || reg_addr == CONTROL && reg_wdata[1] && reg_wdata[0]);

  // Store the written fields
  always_ff @(posedge ref_in or negedge rst_n)
    if (!rst_n) begin
      enable <= 1'b1;
      override <= 1'b0;
      recalibrate <= 1'b0;
      band <= 5'd16;
      ratio <= 2'd2;
      icp <= 3'd0;
    end else begin
      if (accepted && reg_addr == CONTROL) begin
        enable <= reg_wdata[0];
        override <= reg_wdata[2];
        recalibrate <= reg_wdata[3];
      end
      if (accepted && reg_addr == RATIO) ratio <= reg_wdata[1:0];

      // Take the search result, then its tabled pump code under hold
      if (accepted && reg_addr == BAND) band <= reg_wdata[4:0];
      else if (search_done && !search_failed) band <= search_band;

      if (accepted && reg_addr == PUMP) icp <= reg_wdata[2:0];
      else if (apply_code) icp <= pump_code_for(ratio, band);
    end

  // Set and clear the status bits
  always_ff @(posedge ref_in or negedge rst_n)
    if (!rst_n) begin
      lost_lock <= 1'b0;
      calibrated <= 1'b0;
      calibration_failed <= 1'b0;
      error <= 1'b0;
    end else begin
      if (lost) lost_lock <= 1'b1;
      else if (clear_lost) lost_lock <= 1'b0;

      if (reg_write && refused) error <= 1'b1;
      else if (accepted && reg_addr == STATUS && reg_wdata[5]) error <= 1'b0;

      // Follow the sequencer's own edges, so busy and calibrated swap in one cycle
      if (calibration_start) begin
        calibrated <= 1'b0;
        calibration_failed <= 1'b0;
      end else if (closing) begin
        calibrated <= 1'b1;
      end else if (search_done && search_failed) begin
        calibration_failed <= 1'b1;
      end
    end

  // Read back
  always_comb
    case (reg_addr)
      CONTROL: reg_rdata = {4'd0, recalibrate, override, 1'b0, enable};
      BAND: reg_rdata = {3'd0, band};
      RATIO: reg_rdata = {6'd0, ratio};
      PUMP: reg_rdata = {5'd0, icp};
      STATUS: reg_rdata = {2'd0, error, busy, calibration_failed, calibrated,
                           lost_lock || lost || stall_drop, lock};
      default: reg_rdata = 8'd0;
    endcase
endmodule
