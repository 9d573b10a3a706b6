// Gray count synchroniser

module gurix_gray_sync (
  input  logic       ref_in,
  input  logic       rst_n,
  input  logic [8:0] gray,
  output logic [8:0] div_count
);
  logic [8:0] falling_stage, rising_stage;

  // Sample half a period from the locked div_out edge
  // The first stage runs on the falling edge of ref_in, so its path to the
  // second stage has half a cycle (constrained in the flow).
  always_ff @(negedge ref_in or negedge rst_n)
    if (!rst_n) falling_stage <= '0;
    else falling_stage <= gray;

  always_ff @(posedge ref_in or negedge rst_n)
    if (!rst_n) rising_stage <= '0;
    else rising_stage <= falling_stage;

  // Convert to binary
  always_comb
    for (int i = 0; i < 9; i++) div_count[i] = ^(rising_stage >> i);
endmodule
