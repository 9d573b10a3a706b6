// Reference buffer model
`timescale 1ns / 1fs

module gurix_ref_buffer (
  input  logic ref_in,
  output logic ref_detector
);
  `include "gurix_params.svh"

  initial ref_detector = 1'b0;

  // Delay each edge alone
  always @(posedge ref_in) ref_detector <= #(REF_DELAY * 1e9) 1'b1;
  always @(negedge ref_in) ref_detector <= #(REF_DELAY * 1e9) 1'b0;
endmodule
