// Cold-start trace
`timescale 1ns / 1fs

module cold_start_trace;
  `include "gurix_params.svh"
  `include "gurix_model.svh"

  gurix_model model ();

  // Print the loop state every 10 ns
  initial begin
    forever begin
      $display("trace %.4f %.4f %.6f %0d %0d %0d %0d", `SECONDS_NOW * 1e6, model.release_time * 1e6,
               vtune_from(model.state_vzero, model.state_vtune, model.state_current, `SECONDS_NOW - model.state_time),
               model.band, model.lock, model.hold, model.pump_en);
      #10;
    end
  end
endmodule
