// Detector and pump model
`timescale 1ns / 1fs

module gurix_pump (
  input  logic       ref_detector,
  input  logic       div_out,
  input  logic       pump_en,
  input  logic [2:0] icp,
  input  real        state_time,
  input  real        state_vzero,
  input  real        state_vtune,
  output real        charge,
  output real        pulse_start,
  output real        pulse_end,
  output real        phase,
  output logic       compared = 1'b0,
  output int         outside_fit
);
  `include "gurix_params.svh"
  `include "gurix_model.svh"

  logic ref_seen, div_seen, ref_last, div_last;
  real ref_time, div_time, vtune;

  initial begin
    ref_seen = 1'b0;
    div_seen = 1'b0;
    ref_last = 1'b0;
    div_last = 1'b0;
    charge = 0.0;
    pulse_start = 0.0;
    pulse_end = 0.0;
    phase = 0.0;
    outside_fit = 0;
  end

  // Pair the edges as a tri-state detector
  // Both edges are handled in one process, so edges that arrive in the same
  // time step pair as zero phase error.
  always begin
    @(ref_detector or div_out or pump_en);
    if (pump_en !== 1'b1) begin
      ref_seen = 1'b0;
      div_seen = 1'b0;
    end else begin
      if (ref_detector && !ref_last && !ref_seen) begin
        ref_seen = 1'b1;
        ref_time = seconds_now();
      end
      if (div_out && !div_last && !div_seen) begin
        div_seen = 1'b1;
        div_time = seconds_now();
      end
    end
    ref_last = ref_detector;
    div_last = div_out;

    if (ref_seen && div_seen) begin
      ref_seen = 1'b0;
      div_seen = 1'b0;
      phase = div_time - ref_time;
      if (!phase_in_fit(phase)) outside_fit++;

      // Charge by the table, scaled by the current and its headroom
      pulse_start = phase > 0.0 ? ref_time : div_time;
      pulse_end = seconds_now();
      vtune = filter_vtune(state_vzero, state_vtune, 0.0, pulse_start - state_time);
      charge = ICP_UNIT * (1 + icp) * charge_per_amp_at(phase) * pump_share(phase >= 0.0, vtune);
      compared = ~compared;
    end
  end
endmodule
