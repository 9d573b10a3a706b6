// Pump-code table, written by model/pump_table.py; do not edit
function automatic logic [2:0] pump_code_for(input logic [1:0] ratio, input logic [4:0] band);
  case (ratio)
    2'd0:
      pump_code_for = band <= 5'd31 ? 3'd2 : 3'd2;
    2'd1:
      pump_code_for = band <= 5'd31 ? 3'd2 : 3'd2;
    2'd2:
      pump_code_for = band <= 5'd31 ? 3'd2 : 3'd2;
    default: pump_code_for = 3'd0;
  endcase
endfunction
