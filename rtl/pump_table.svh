// Pump-code table, written by model/pump_table.py; do not edit
function automatic logic [2:0] pump_code_for(input logic [1:0] ratio, input logic [4:0] band);
  case (ratio)
    2'd0:
      pump_code_for = band <= 5'd23 ? 3'd1 : band <= 5'd31 ? 3'd0 : 3'd0;
    2'd1:
      pump_code_for = band <= 5'd12 ? 3'd2 : band <= 5'd20 ? 3'd1 : band <= 5'd31 ? 3'd0 : 3'd0;
    2'd2:
      pump_code_for = band <= 5'd6 ? 3'd5 : band <= 5'd16 ? 3'd1 : band <= 5'd31 ? 3'd0 : 3'd0;
    default: pump_code_for = 3'd0;
  endcase
endfunction
