// Band search

module gurix_band_search (
  input  logic       ref_in,
  input  logic       rst_n,
  input  logic       start,
  input  logic [8:0] div_count,
  output logic       done,
  output logic       failed,
  output logic [4:0] band
);
  localparam int SETTLE_CYCLES = 8;
  localparam int TRIAL_CYCLES = 64;
  localparam int CHECK_CYCLES = 128;

  // The fine span from vdd/2 to the 0.3 V or 0.9 V edge of the tuning window
  // at the lowest ring gain of 13.5 %/V is 4.05 %, or 5.2 counts of 128. An
  // error of 5 counts or more fails, so a ring up to 3.1 % off always passes and
  // one that passes is never more than 3.9 % off. A limit of 3 counts failed the
  // fast corner's band 31 at N = 24, 2.7 % fast at vdd/2, on the count's
  // quantisation alone.
  localparam logic [8:0] REACH_COUNTS = 9'd4;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, CHECK_SETTLE, CHECK_COUNT} state_t;

  state_t     state;
  logic [7:0] timer;
  logic [8:0] first_count, counted, found_error, error;
  logic [4:0] code, found, neighbour;
  logic [2:0] bit_index;
  logic       second, fast;

  // Call the ring fast above 64 counts
  assign counted = div_count - first_count;
  assign fast = counted > 9'(TRIAL_CYCLES);
  assign error = counted > 9'(CHECK_CYCLES) ? counted - 9'(CHECK_CYCLES) : 9'(CHECK_CYCLES) - counted;
  assign neighbour = found == 5'd31 ? 5'd30 : found + 5'd1;

  always_ff @(posedge ref_in or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      first_count <= '0;
      code <= '0;
      found <= '0;
      found_error <= '0;
      bit_index <= '0;
      second <= 1'b0;
      // Reset to the first trial's band, which the chip sees for one cycle before the search takes over
      band <= 5'b10000;
      done <= 1'b0;
      failed <= 1'b0;
    end else begin
      done <= 1'b0;
      timer <= timer + 8'd1;
      if (start) begin
        // Try the MSB first
        state <= SETTLE;
        timer <= '0;
        code <= '0;
        bit_index <= 3'd4;
        band <= 5'b10000;
        failed <= 1'b0;
      end else case (state)
        SETTLE:
          if (timer == 8'(SETTLE_CYCLES - 1)) begin
            state <= COUNT;
            timer <= '0;
            first_count <= div_count;
          end
        COUNT:
          if (timer == 8'(TRIAL_CYCLES - 1)) begin
            // Keep the bit while the ring is fast
            timer <= '0;
            if (fast) code <= band;
            if (bit_index == 3'd0) begin
              state <= CHECK_SETTLE;
              second <= 1'b0;
              found <= fast ? band : code;
              band <= fast ? band : code;
            end else begin
              state <= SETTLE;
              bit_index <= bit_index - 3'd1;
              band <= (fast ? band : code) | (5'd1 << (bit_index - 3'd1));
            end
          end
        CHECK_SETTLE:
          if (timer == 8'(SETTLE_CYCLES - 1)) begin
            state <= CHECK_COUNT;
            timer <= '0;
            first_count <= div_count;
          end
        CHECK_COUNT:
          if (timer == 8'(CHECK_CYCLES - 1)) begin
            timer <= '0;
            if (!second) begin
              // Count the neighbour across the target
              found_error <= error;
              second <= 1'b1;
              band <= neighbour;
              state <= CHECK_SETTLE;
            end else begin
              // Keep the nearer of the two
              state <= IDLE;
              done <= 1'b1;
              band <= error < found_error ? neighbour : found;
              failed <= (error < found_error ? error : found_error) > REACH_COUNTS;
            end
          end
        default: ;
      endcase
    end
endmodule
