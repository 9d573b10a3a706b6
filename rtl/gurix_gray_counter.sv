// div_out Gray counter

module gurix_gray_counter (
  input  logic       div_out,
  input  logic       rst_n,
  output logic [8:0] gray
);
  logic [8:0] count, next_count;

  assign next_count = count + 9'd1;

  // Register the Gray code so that one bit moves per edge
  always_ff @(posedge div_out or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray <= '0;
    end else begin
      count <= next_count;
      gray <= next_count ^ (next_count >> 1);
    end
endmodule
