# Pump-code table

"""Pump code by ratio and band, as the logic sets it after each band search.

The chip cannot tell its corner, but the band that the search picks for a ratio
follows it: a slow part picks a low code and a fast part a high one. From that
the table keeps 55 degrees with the detector gain anywhere in the near-lock fit
and the crossover at or under 4.4 MHz, as fast as those two allow, and the check
counts a tabled crossover under 3.3 MHz at the measured gain as a miss. Run as a
script, it writes the logic's copy of the table, rtl/pump_table.svh. With model
bench fits (fit.json of each corner) as arguments, it prints the derivation
instead.
"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop  # noqa: E402

RATIOS = (0, 1, 2)
BANDS = 32
CODES = loop.PUMP_CODES
MARGIN_DEG = 55.0
CROSSOVER_LIMIT_HZ = 4.4e6
CROSSOVER_FLOOR_HZ = 3.3e6

# (highest band of the group, pump code) for each ratio code, in rising band order
TABLE = {
    0: ((23, 1), (31, 0)),
    1: ((12, 2), (20, 1), (31, 0)),
    2: ((6, 5), (16, 1), (31, 0)),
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
    """Nominal pump current of a code, Icp = 12.5 uA x (143/56 + code)."""
    return loop.PUMP_UNIT_A * loop.pump_units(code_value)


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


def kept_band(fit, ratio):
    """The band that the model's search kept for a ratio, when the fit records it, else None."""
    kept = fit.get("bands", {})
    return kept.get(ratio, kept.get(str(ratio)))


def detector_gains(values):
    """Kd per Icp at which a loop is checked: the fit's measured value and both ends of the near-lock fit."""
    return (values["detector_gain"] / values["icp_a"], *loop.NEAR_LOCK_GAINS)


def worst(values):
    """(lowest margin in degrees, highest crossover in Hz) of a loop over detector_gains()."""
    found = [loop.margin(loop.at_detector_gain(values, gain)) for gain in detector_gains(values)]
    return min(degrees for degrees, _ in found), max(crossover for _, crossover in found)


def best_codes(fit):
    """{ratio: (band, [(code, lowest margin, highest crossover)])} at one corner, for every code."""
    found = {}
    for ratio in RATIOS:
        rows = []
        for value in CODES:
            values = loop.loop_values(fit, ratio, lambda _ratio, _band: value, kept_band(fit, ratio))
            rows.append((value, *worst(values)))
        found[ratio] = (values["band"], rows)
    return found


def holds(degrees, crossover):
    return degrees >= MARGIN_DEG and crossover <= CROSSOVER_LIMIT_HZ


def choose(rows):
    """Code with the highest crossover among those that hold the margin and the crossover limit."""
    good = [row for row in rows if holds(row[1], row[2])]
    if not good:
        raise ValueError(f"no pump code holds {MARGIN_DEG:g} degrees with the crossover at or under "
                         f"{CROSSOVER_LIMIT_HZ / 1e6:g} MHz")
    return max(good, key=lambda row: row[2])[0]


def pick(rows):
    """(code, held): choose() when a code holds, else the code with the most margin and held False."""
    try:
        return choose(rows), True
    except ValueError:
        return max(rows, key=lambda row: row[1])[0], False


def derive(fits):
    """Table from the fits of several corners: each corner's band keeps its own best code, and the group
    boundaries fall midway between the corners' bands. A corner that no code serves keeps the code with the most
    margin, and the check in report() counts it."""
    table = {}
    for ratio in RATIOS:
        picks = {}
        for name, fit in fits.items():
            band, rows = best_codes(fit)[ratio]
            picks.setdefault(band, []).append((name, pick(rows)[0]))
        bands = sorted(picks)
        groups = []
        for index, band in enumerate(bands):
            chosen = round(sum(value for _, value in picks[band]) / len(picks[band]))
            last = BANDS - 1 if index == len(bands) - 1 else (band + bands[index + 1]) // 2
            groups.append((last, chosen))
        merged = []
        for last, value in groups:
            if merged and merged[-1][1] == value:
                merged[-1] = (last, value)
            else:
                merged.append((last, value))
        table[ratio] = tuple(merged)
    return table


def report(fits):
    """Print each corner's bands, gains and codes, the derived table and its check."""
    for name, fit in fits.items():
        for ratio, (band, rows) in best_codes(fit).items():
            values = loop.loop_values(fit, ratio, lambda _ratio, _band: 0, band)
            listed = ", ".join(f"{value}: {crossover / 1e6:.2f} MHz {degrees:.1f} deg" for value, degrees, crossover in rows)
            chosen, held = pick(rows)
            print(f"{name} N = {loop.RATIOS[ratio]}: band {band}, gain {values['ring_gain_hz_per_v'] / 1e6:.1f} MHz/V, "
                  f"tune pole {values['tune_pole_hz'] / 1e6:.1f} MHz, best code {chosen}"
                  f"{'' if held else ' (no code holds)'} (worst over Kd: {listed})")
    table = derive(fits)
    print(f"TABLE = {table}")
    TABLE.update(table)
    failures = 0
    for name, fit in fits.items():
        for ratio in RATIOS:
            values = loop.loop_values(fit, ratio, code, kept_band(fit, ratio))
            degrees, crossover = loop.margin(values)
            bandwidth = loop.closed_bandwidth(values)
            near = [loop.margin(loop.at_detector_gain(values, gain))[0] for gain in loop.NEAR_LOCK_GAINS]
            lowest, highest = worst(values)
            good = holds(lowest, highest) and crossover >= CROSSOVER_FLOOR_HZ
            failures += not good
            print(f"check {name} N = {values['n']}: band {values['band']} code {values['code']}, crossover "
                  f"{crossover / 1e6:.2f} MHz ({highest / 1e6:.2f} MHz at the highest Kd), closed-loop bandwidth "
                  f"{bandwidth / 1e6:.2f} MHz, margin {degrees:.1f} deg ("
                  + ", ".join(f"{value:.1f} at {gain:g} Icp" for gain, value in zip(loop.NEAR_LOCK_GAINS, near))
                  + f"){'' if good else ', MISSED'}")
    return failures


if __name__ == "__main__":
    if len(sys.argv) > 1:
        sys.exit(1 if report({Path(path).parent.name: json.loads(Path(path).read_text()) for path in sys.argv[1:]}) else 0)
    sys.stdout.write(svh())
