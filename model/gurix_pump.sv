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
  input  real        state_current,
  output real        current,
  output real        correction,
  output int         pump_events,
  output real        phase,
  output int         comparisons,
  output int         outside_fit
);
  `include "gurix_params.svh"
  `include "gurix_model.svh"

  logic ref_seen, div_seen, ref_last, div_last, pulse_on;
  real ref_time, div_time, first_time, share, vtune, charge;

  initial begin
    ref_seen = 1'b0;
    div_seen = 1'b0;
    ref_last = 1'b0;
    div_last = 1'b0;
    pulse_on = 1'b0;
    current = 0.0;
    correction = 0.0;
    phase = 0.0;
    pump_events = 0;
    comparisons = 0;
    outside_fit = 0;
  end

  // Pair the edges as a tri-state detector
  // Both edges are handled in one process, so edges that arrive in the same
  // time step pair as zero phase error.
  always begin
    @(ref_detector or div_out or pump_en);
    if (pump_en !== 1'b1) begin
      // Stop a pulse in flight
      if (pulse_on) begin
        pulse_on = 1'b0;
        current = 0.0;
        correction = 0.0;
        pump_events++;
      end
      ref_seen = 1'b0;
      div_seen = 1'b0;
    end else begin
      if (ref_detector && !ref_last && !ref_seen) begin
        ref_seen = 1'b1;
        ref_time = `SECONDS_NOW;
      end
      if (div_out && !div_last && !div_seen) begin
        div_seen = 1'b1;
        div_time = `SECONDS_NOW;
      end

      // Start the up or dn current at the first edge
      if (ref_seen != div_seen && !pulse_on) begin
        pulse_on = 1'b1;
        first_time = `SECONDS_NOW;
        vtune = vtune_from(state_vzero, state_vtune, state_current, first_time - state_time);
        share = pump_share(ref_seen, vtune);
        current = (ref_seen ? 1.0 : -1.0) * ICP_UNIT * (PUMP_BASE_UNITS + icp) * share;
        correction = 0.0;
        pump_events++;
      end
    end
    ref_last = ref_detector;
    div_last = div_out;

    if (ref_seen && div_seen) begin
      ref_seen = 1'b0;
      div_seen = 1'b0;
      phase = div_time - ref_time;
      if (!phase_in_fit(phase)) outside_fit++;

      // End the pulse with the rest of the table's charge
      // The current flows while the edges are apart, and the charge that the
      // table adds near zero phase (and any offset) is put in at the end.
      if (!pulse_on) begin
        first_time = `SECONDS_NOW;
        vtune = vtune_from(state_vzero, state_vtune, state_current, first_time - state_time);
        share = pump_share(phase >= 0.0, vtune);
      end
      charge = ICP_UNIT * (PUMP_BASE_UNITS + icp) * charge_per_amp_at(phase) * share;
      correction = charge - current * (`SECONDS_NOW - first_time);
      pulse_on = 1'b0;
      current = 0.0;
      pump_events++;
      comparisons++;
    end
  end
endmodule
