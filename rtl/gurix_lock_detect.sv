// Lock and loss-of-lock detector

module gurix_lock_detect (
  input  logic       ref_in,
  input  logic       rst_n,
  input  logic       active,
  input  logic       rearm,
  input  logic [8:0] div_count,
  input  logic       win,
  input  logic       stalled,
  output logic       lock,
  output logic       lost,
  output logic       stall_drop,
  output logic       heartbeat
);
  localparam int LOCK_CYCLES = 256;
  localparam int MISS_LIMIT = 4;

  logic [8:0] ref_count, difference, last_difference, locked_difference, drift;
  logic [1:0] win_sync, stall_sync;
  logic [8:0] steady;
  logic [2:0] misses;
  logic       locked, blocked, moved, far, stall_seen;

  // Count reference edges, never cleared
  always_ff @(posedge ref_in or negedge rst_n)
    if (!rst_n) begin
      ref_count <= '0;
      heartbeat <= 1'b0;
    end else begin
      ref_count <= ref_count + 9'd1;
      heartbeat <= ~heartbeat;
    end

  assign difference = ref_count - div_count;
  assign drift = difference - locked_difference;
  assign moved = difference != last_difference;
  assign far = drift > 9'd1 && drift < 9'd511;

  // Synchronise win and the watchdog
  always_ff @(posedge ref_in or negedge rst_n)
    if (!rst_n) begin
      win_sync <= '0;
      stall_sync <= '0;
    end else begin
      win_sync <= {win_sync[0], win};
      stall_sync <= {stall_sync[0], stalled};
    end

  assign stall_seen = stall_sync[1];

  // Declare lock after a steady stretch, drop it on a move or missed windows
  always_ff @(posedge ref_in or negedge rst_n)
    if (!rst_n) begin
      last_difference <= '0;
      locked_difference <= '0;
      steady <= '0;
      misses <= '0;
      locked <= 1'b0;
      blocked <= 1'b0;
      lost <= 1'b0;
    end else begin
      last_difference <= difference;
      lost <= 1'b0;
      misses <= win_sync[1] ? 3'd0 : (misses == 3'(MISS_LIMIT) ? misses : misses + 3'd1);
      if (rearm) blocked <= 1'b0;

      if (!active) begin
        steady <= '0;
        locked <= 1'b0;
      end else if (locked) begin
        if (far || misses == 3'(MISS_LIMIT - 1) && !win_sync[1] || stall_seen) begin
          locked <= 1'b0;
          blocked <= 1'b1;
          lost <= 1'b1;
          steady <= '0;
        end
      end else if (moved || !win_sync[1] || stall_seen) begin
        steady <= '0;
      end else if (steady == 9'(LOCK_CYCLES - 1)) begin
        if (!blocked && !rearm) begin
          locked <= 1'b1;
          locked_difference <= difference;
        end
      end else begin
        steady <= steady + 9'd1;
      end
    end

  // The watchdog drops lock at once, because the reference may have stopped
  assign lock = locked && !stalled;
  assign stall_drop = locked && stalled;
endmodule
