// div_out Gray counter

module gurix_gray_counter (
  input  logic       div_out,
  input  logic       rst_n,
  output logic [8:0] gray
);
  logic [1:0] release_sync;
  logic [8:0] count, next_count;

  // Release reset on div_out
  always_ff @(posedge div_out or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  assign next_count = count + 9'd1;

  // Register the Gray code so that one bit moves per edge
  always_ff @(posedge div_out or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray <= '0;
    end else if (release_sync[1]) begin
      count <= next_count;
      gray <= next_count ^ (next_count >> 1);
    end
endmodule
