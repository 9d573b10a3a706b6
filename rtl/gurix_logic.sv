// Gurix logic top

module gurix_logic (
  input  logic       ref_in,
  input  logic       rst_n,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  input  logic       div_out,
  input  logic       win,
  output logic       en,
  output logic [4:0] band,
  output logic [1:0] ratio,
  output logic [2:0] icp,
  output logic       hold,
  output logic       pump_en,
  output logic       lock
);
  logic [1:0] release_sync, div_release_sync;
  logic       reset_n, div_reset_n;
  logic [8:0] gray, div_count;
  logic       enable, override, recalibrate, request, rearm;
  logic       tracking, searching, bias_wait, applying, apply_code, calibration_start, closing;
  logic       search_start, settled;
  logic       search_done, search_failed;
  logic       lost, stall_drop, heartbeat, stalled;
  logic [4:0] search_band, register_band;

  // Assert reset at once, release it on ref_in
  always_ff @(posedge ref_in or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  assign reset_n = release_sync[1];

  // Release the div_out domain on div_out
  always_ff @(posedge div_out or negedge rst_n)
    if (!rst_n) div_release_sync <= 2'b00;
    else div_release_sync <= {div_release_sync[0], 1'b1};

  assign div_reset_n = div_release_sync[1];

  gurix_gray_counter gray_counter (.div_out(div_out), .rst_n(div_reset_n), .gray(gray));

  gurix_gray_sync gray_sync (.ref_in(ref_in), .rst_n(reset_n), .gray(gray), .div_count(div_count));

  gurix_watchdog watchdog (.div_out(div_out), .rst_n(div_reset_n), .heartbeat(heartbeat), .stalled(stalled));

  gurix_registers registers (
    .ref_in(ref_in), .rst_n(reset_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .searching(searching), .bias_wait(bias_wait), .applying(applying), .tracking(tracking),
    .apply_code(apply_code), .calibration_start(calibration_start), .closing(closing),
    .search_start(search_start),
    .search_done(search_done), .search_failed(search_failed), .search_band(search_band),
    .settled(settled), .lock(lock), .lost(lost), .stall_drop(stall_drop),
    .enable(enable), .override(override), .recalibrate(recalibrate),
    .request(request), .rearm(rearm), .band(register_band), .ratio(ratio), .icp(icp)
  );

  gurix_sequencer sequencer (
    .ref_in(ref_in), .rst_n(reset_n),
    .enable(enable), .override(override), .recalibrate(recalibrate), .request(request), .lost(lost),
    .search_done(search_done), .search_failed(search_failed),
    .en(en), .hold(hold), .pump_en(pump_en), .tracking(tracking), .searching(searching),
    .bias_wait(bias_wait), .applying(applying), .apply_code(apply_code),
    .calibration_start(calibration_start), .closing(closing), .search_start(search_start), .settled(settled)
  );

  gurix_band_search band_search (
    .ref_in(ref_in), .rst_n(reset_n), .start(search_start), .div_count(div_count),
    .done(search_done), .failed(search_failed), .band(search_band)
  );

  gurix_lock_detect lock_detect (
    .ref_in(ref_in), .rst_n(reset_n), .active(tracking), .rearm(rearm),
    .div_count(div_count), .win(win), .stalled(stalled),
    .lock(lock), .lost(lost), .stall_drop(stall_drop), .heartbeat(heartbeat)
  );

  assign band = searching ? search_band : register_band;
endmodule
