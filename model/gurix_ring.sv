// Ring oscillator model
`timescale 1ns / 1fs

module gurix_ring (
  input  logic       en,
  input  logic [4:0] band,
  input  real        state_time,
  input  real        state_vzero,
  input  real        state_vtune,
  input  real        state_current,
  input  real        scale,
  input  real        start_time,
  output logic       cycle = 1'b0,
  output real        frequency
);
  `include "gurix_params.svh"
  `include "gurix_model.svh"

  real next_edge, vtune, wait_ns;
  real lagged, last_vtune, last_edge;

  initial frequency = 0.0;

  // Toggle cycle once per ring period
  // The edge times are kept in real seconds and each wait is taken from the
  // current time, so the 1 fs rounding never accumulates.
  always begin
    wait (en === 1'b1);
    if (start_time > `SECONDS_NOW) #((start_time - `SECONDS_NOW) * 1e9);
    next_edge = `SECONDS_NOW;

    // Start the tails settled at vtune
    last_edge = `SECONDS_NOW;
    last_vtune = vtune_from(state_vzero, state_vtune, state_current, last_edge - state_time);
    lagged = last_vtune;
    while (en === 1'b1) begin
      cycle = ~cycle;

      // Read vtune and check the fitted range
      vtune = vtune_from(state_vzero, state_vtune, state_current, `SECONDS_NOW - state_time);
      assert (vtune >= -1e-9 && vtune <= VDD + 1e-9)
        else $error("ring: vtune %f V outside the fitted 0 V to %f V", vtune, VDD);
      assert (!$isunknown(band)) else $error("ring: band unknown");

      // The ring follows vtune through the tails' pole
      lagged = tune_lag(lagged, last_vtune, vtune, `SECONDS_NOW - last_edge);
      last_vtune = vtune;
      last_edge = `SECONDS_NOW;
      frequency = ring_hz(band, lagged) * scale;
      next_edge = next_edge + 1.0 / frequency;
      wait_ns = (next_edge - `SECONDS_NOW) * 1e9;
      #(wait_ns > 0.0 ? wait_ns : 0.0);
    end
  end
endmodule
