// Loop filter model
`timescale 1ns / 1fs

module gurix_loop_filter (
  input  logic hold,
  input  logic load,
  input  real  current,
  input  real  correction,
  input  int   pump_events,
  input  real  start_vtune,
  input  real  start_vzero,
  output real  state_time,
  output real  state_vzero,
  output real  state_vtune,
  output real  state_current
);
  `include "gurix_params.svh"
  `include "gurix_model.svh"

  real dt, vzero, vtune;

  initial begin
    state_time = 0.0;
    state_vzero = 0.0;
    state_vtune = 0.0;
    state_current = 0.0;
  end

  // Load the start state
  always @(posedge load) begin
    state_time = `SECONDS_NOW;
    state_vzero = start_vzero;
    state_vtune = start_vtune;
    state_current = 0.0;
  end

  // Hold both nodes at vdd/2
  always @(hold) begin
    if (hold === 1'b1) begin
      state_time = `SECONDS_NOW;
      state_vzero = VDD / 2.0;
      state_vtune = VDD / 2.0;
      state_current = 0.0;
    end
  end

  // Advance under the old current, then take the pump's new one
  // The filter is solved exactly for a constant current, and the pump's end
  // correction lands on C2 as a step.
  always @(pump_events) begin
    if (hold !== 1'b1 && pump_events > 0) begin
      dt = `SECONDS_NOW - state_time;
      if (dt < 0.0) dt = 0.0;
      vzero = filter_vzero(state_vzero, state_vtune, state_current, dt);
      vtune = filter_vtune(state_vzero, state_vtune, state_current, dt);
      state_time = `SECONDS_NOW;
      state_vzero = clamp_rails(vzero);
      state_vtune = clamp_rails(vtune + correction / C2);
      state_current = current;
    end
  end
endmodule
