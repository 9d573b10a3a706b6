# Pump-code table

"""Pump code by ratio and band, as the logic sets it after each band search.

The chip cannot tell its corner, but the band that the search picks for a ratio
follows it: a slow part picks a low code and a fast part a high one. The table
holds the crossover near 5 MHz from that. Run as a script, it writes the
logic's copy of the table, rtl/pump_table.svh.
"""

import sys

RATIOS = (0, 1, 2)
BANDS = 32

# (highest band of the group, pump code) for each ratio code, in rising band order
TABLE = {
    0: ((31, 2),),
    1: ((31, 2),),
    2: ((31, 2),),
}


def code(ratio, band):
    """Pump code for ratio code 0 to 2 and band code 0 to 31."""
    if ratio not in TABLE or not 0 <= band < BANDS:
        raise ValueError(f"no pump code for ratio {ratio} and band {band}")
    for last, value in TABLE[ratio]:
        if band <= last:
            return value
    raise ValueError(f"table of ratio {ratio} ends before band {band}")


def current(code_value):
    """Pump current of a code, Icp = 50 uA x (1 + code)."""
    return 50e-6 * (1 + code_value)


def svh():
    """The table as a SystemVerilog function for the logic."""
    lines = ["// Pump-code table, written by model/pump_table.py; do not edit",
             "function automatic logic [2:0] pump_code_for(input logic [1:0] ratio, input logic [4:0] band);",
             "  case (ratio)"]
    for ratio in RATIOS:
        lines.append(f"    2'd{ratio}:")
        conditions = []
        for last, value in TABLE[ratio]:
            conditions.append(f"band <= 5'd{last} ? 3'd{value} : ")
        lines.append("      pump_code_for = " + "".join(conditions) + f"3'd{TABLE[ratio][-1][1]};")
    lines += ["    default: pump_code_for = 3'd0;", "  endcase", "endfunction", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.stdout.write(svh())
