// Loop filter model
`timescale 1ns / 1fs

module gurix_loop_filter (
  input  logic hold,
  input  logic load,
  input  logic compared,
  input  real  charge,
  input  real  pulse_start,
  input  real  pulse_end,
  input  real  start_vtune,
  input  real  start_vzero,
  output real  state_time,
  output real  state_vzero,
  output real  state_vtune
);
  `include "gurix_params.svh"
  `include "gurix_model.svh"

  real begin_time, width, current, vzero, vtune;

  initial begin
    state_time = 0.0;
    state_vzero = 0.0;
    state_vtune = 0.0;
  end

  // Load the start state
  always @(posedge load) begin
    state_time = seconds_now();
    state_vzero = start_vzero;
    state_vtune = start_vtune;
  end

  // Hold both nodes at vdd/2
  always @(hold) begin
    if (hold === 1'b1) begin
      state_time = seconds_now();
      state_vzero = VDD / 2.0;
      state_vtune = VDD / 2.0;
    end
  end

  // Apply the charge of one comparison
  // The charge is known only at the later edge, so the pulse is applied
  // afterwards as a constant current over the time between both edges.
  always @(compared) begin
    if (hold !== 1'b1) begin
      begin_time = pulse_start > state_time ? pulse_start : state_time;
      vzero = filter_vzero(state_vzero, state_vtune, 0.0, begin_time - state_time);
      vtune = filter_vtune(state_vzero, state_vtune, 0.0, begin_time - state_time);
      width = pulse_end - begin_time;
      if (width > 0.0) begin
        current = charge / width;
        state_vzero = clamp_rails(filter_vzero(vzero, vtune, current, width));
        state_vtune = clamp_rails(filter_vtune(vzero, vtune, current, width));
      end else begin
        state_vzero = vzero;
        state_vtune = clamp_rails(vtune + charge / C2);
      end
      state_time = pulse_end;
    end
  end
endmodule
