# Loop filter bench

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import ngspice, waves  # noqa: E402
from benches.lib.loop_filter import FILTER_NOMINAL, filter_deck, fit_filter  # noqa: E402


def zero_hz(r1, c1):
    return 1 / (2 * math.pi * r1 * c1)


def pole_hz(r1, c1, c2):
    return (c1 + c2) / (2 * math.pi * r1 * c1 * c2)


def zero_error_pct(r1, c1, nominal=FILTER_NOMINAL):
    """Departure of the zero from the one that the pump-code table was derived for, in %."""
    if not (r1 > 0 and c1 > 0):
        raise waves.MeasurementError(f"filter fit gives R1 = {r1:.4g} ohm and C1 = {c1:.4g} F")
    return 100 * (zero_hz(r1, c1) / zero_hz(*nominal[:2]) - 1)


def bench():
    header, netlist, folder = ngspice.signoff_files()
    corner = ngspice.corner()
    print(f"filter bench at {corner['name']}: .ac of the loop filter with the idle pump and tune_vi on vtune", flush=True)

    # Fit the impedance at vtune
    ngspice.run(filter_deck(header, netlist, corner["vdd"]), folder, "filter")
    table = waves.read_table(Path(folder) / "filter.txt")
    r1, c1, c2, leak = fit_filter(table["frequency"], table["z_re"] + 1j * table["z_im"])
    print(f"filter: R1 {r1 / 1e3:.3f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF, leak {leak:.3g} S", flush=True)

    print(f"r1_kohm = {r1 / 1e3:.4f}")
    print(f"c1_pf = {c1 * 1e12:.4f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print(f"zero_khz = {zero_hz(r1, c1) / 1e3:.3f}")
    print(f"pole_mhz = {pole_hz(r1, c1, c2) / 1e6:.3f}")
    print(f"zero_error_pct = {zero_error_pct(r1, c1):.3f}")


if __name__ == "__main__":
    ngspice.entry("filter bench", bench, niceness=5)
