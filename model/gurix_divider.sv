// Divider model
`timescale 1ns / 1fs

module gurix_divider (
  input  logic       cycle,
  input  logic [1:0] ratio,
  output logic       div_out,
  output logic       win
);
  `include "gurix_params.svh"

  localparam real DELAY_NS = DIV_DELAY * 1e9;

  int modulus, count;

  always_comb
    case (ratio)
      2'd0: modulus = 24;
      2'd1: modulus = 28;
      default: modulus = 32;
    endcase

  // Start one cycle before an edge
  initial begin
    div_out = 1'b0;
    win = 1'b0;
    count = -1;
  end

  // Count ring cycles and place the edges
  // win is high one divider-clock period (4 ring cycles) either side of the
  // div_out rising edge.
  always @(cycle) begin
    assert (ratio != 2'd3) else $error("divider: ratio code 3");
    count = count + 1 >= modulus ? 0 : count + 1;
    if (count == 0) div_out <= #(DELAY_NS) 1'b1;
    if (count == modulus / 2) div_out <= #(DELAY_NS) 1'b0;
    if (count == modulus - 4) win <= #(DELAY_NS) 1'b1;
    if (count == 4) win <= #(DELAY_NS) 1'b0;
  end
endmodule
