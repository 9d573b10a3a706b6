// Pump-code table, written by model/pump_table.py; do not edit
function automatic logic [2:0] pump_code_for(input logic [1:0] ratio, input logic [4:0] band);
  case (ratio)
    2'd0:
      pump_code_for = band <= 5'd17 ? 3'd3 : band <= 5'd26 ? 3'd2 : band <= 5'd31 ? 3'd1 : 3'd1;
    2'd1:
      pump_code_for = band <= 5'd12 ? 3'd4 : band <= 5'd21 ? 3'd2 : band <= 5'd31 ? 3'd1 : 3'd1;
    2'd2:
      pump_code_for = band <= 5'd8 ? 3'd4 : band <= 5'd17 ? 3'd2 : band <= 5'd31 ? 3'd0 : 3'd0;
    default: pump_code_for = 3'd0;
  endcase
endfunction
