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
  output logic applying,
  output logic apply_code,
  output logic calibration_start,
  output logic closing,
  output logic search_start,
  output logic settled
);
  localparam int BIAS_CYCLES = 64;
  localparam int PUMP_WAIT_CYCLES = 10;

  typedef enum logic [2:0] {OFF, BIAS, SEARCH, APPLY, TRACK, STOPPED} state_t;

  state_t     state, next_state;
  logic [5:0] timer;
  logic       go_search, starting, enter_apply;

  assign en = state != OFF;
  assign hold = state != TRACK;
  assign pump_en = state == TRACK;
  assign tracking = state == TRACK;
  assign searching = state == SEARCH;
  assign bias_wait = state == BIAS;
  assign applying = state == APPLY;
  assign go_search = request || state == TRACK && lost && recalibrate;

  // The pump code is loaded in the first cycle of APPLY, one cycle after
  // pump_en has fallen when the loop was tracking, so the code never changes
  // on the edge that moves pump_en.
  assign apply_code = state == APPLY && timer == '0;

  // Choose the next state
  always_comb begin
    next_state = state;
    starting = 1'b0;
    enter_apply = 1'b0;
    if (!enable) begin
      next_state = OFF;
    end else case (state)
      OFF:
        next_state = BIAS;
      BIAS:
        if (timer == 6'(BIAS_CYCLES - 1)) begin
          if (override) enter_apply = 1'b1;
          else starting = 1'b1;
        end
      SEARCH:
        if (request) starting = 1'b1;
        else if (search_done && search_failed) next_state = STOPPED;
        else if (search_done) enter_apply = 1'b1;
      default:
        if (go_search && override) enter_apply = 1'b1;
        else if (go_search) starting = 1'b1;
        else if (state == APPLY && timer == 6'(PUMP_WAIT_CYCLES)) next_state = TRACK;
    endcase
    if (starting) next_state = SEARCH;
    if (enter_apply) next_state = APPLY;
  end

  // Status bits change on the same edge as the state
  assign calibration_start = starting || enter_apply;
  assign closing = next_state == TRACK && state != TRACK;

  always_ff @(posedge ref_in or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      timer <= '0;
      search_start <= 1'b0;
      settled <= 1'b0;
    end else begin
      state <= next_state;
      if (next_state == BIAS && state != BIAS || enter_apply) timer <= '0;
      else if (state == BIAS || state == APPLY) timer <= timer + 6'd1;
      search_start <= starting;
      settled <= closing;
    end
endmodule
