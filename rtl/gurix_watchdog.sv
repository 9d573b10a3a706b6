// Reference watchdog

module gurix_watchdog (
  input  logic div_out,
  input  logic rst_n,
  input  logic heartbeat,
  output logic stalled
);
  logic [2:0] beat_sync;
  logic [2:0] quiet;
  logic [3:0] moving;

  // Synchronise the reference toggle
  always_ff @(posedge div_out or negedge rst_n)
    if (!rst_n) beat_sync <= '0;
    else beat_sync <= {beat_sync[1:0], heartbeat};

  // Trip after 4 quiet div_out cycles
  // Once tripped, stalled stays high for 8 cycles of renewed toggling, so the
  // reference domain sees it through its own synchroniser when it restarts.
  always_ff @(posedge div_out or negedge rst_n)
    if (!rst_n) begin
      quiet <= '0;
      moving <= '0;
      stalled <= 1'b0;
    end else if (beat_sync[2] == beat_sync[1]) begin
      moving <= '0;
      if (quiet != 3'd4) quiet <= quiet + 3'd1;
      if (quiet == 3'd3) stalled <= 1'b1;
    end else begin
      quiet <= '0;
      if (stalled) begin
        moving <= moving + 4'd1;
        if (moving == 4'd7) stalled <= 1'b0;
      end
    end
endmodule
