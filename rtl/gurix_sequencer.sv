// Start-up sequencer

module gurix_sequencer (
  input  logic ref_in,
  input  logic rst_n,
  input  logic enable,
  input  logic override,
  input  logic recalibrate,
  input  logic request,
  input  logic lost,
  input  logic search_done,
  input  logic search_failed,
  output logic en,
  output logic hold,
  output logic pump_en,
  output logic tracking,
  output logic searching,
  output logic bias_wait,
  output logic search_start,
  output logic settled
);
  localparam int BIAS_CYCLES = 64;

  typedef enum logic [2:0] {OFF, BIAS, SEARCH, TRACK, STOPPED} state_t;

  state_t     state;
  logic [5:0] timer;
  logic       go_search;

  assign en = state != OFF;
  assign hold = state != TRACK;
  assign pump_en = state == TRACK;
  assign tracking = state == TRACK;
  assign searching = state == SEARCH;
  assign bias_wait = state == BIAS;
  assign go_search = request || state == TRACK && lost && recalibrate;

  always_ff @(posedge ref_in or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      timer <= '0;
      search_start <= 1'b0;
      settled <= 1'b0;
    end else begin
      search_start <= 1'b0;
      settled <= 1'b0;
      if (!enable) begin
        state <= OFF;
      end else case (state)
        OFF: begin
          state <= BIAS;
          timer <= '0;
        end
        BIAS: begin
          // Wait for the bias, then search or take the override band
          timer <= timer + 6'd1;
          if (timer == 6'(BIAS_CYCLES - 1)) begin
            if (override) begin
              state <= TRACK;
              settled <= 1'b1;
            end else begin
              state <= SEARCH;
              search_start <= 1'b1;
            end
          end
        end
        SEARCH:
          if (request) search_start <= 1'b1;
          else if (search_done && search_failed) state <= STOPPED;
          else if (search_done) begin
            state <= TRACK;
            settled <= 1'b1;
          end
        default:
          if (go_search && override) begin
            state <= TRACK;
            settled <= 1'b1;
          end else if (go_search) begin
            state <= SEARCH;
            search_start <= 1'b1;
          end
      endcase
    end
endmodule
