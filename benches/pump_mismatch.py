# Pump match under mismatch

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import pump  # noqa: E402
from benches.lib import ngspice, units, waves  # noqa: E402


def codes():
    """Pump codes that bound the table, and its top code."""
    return sorted({0, pump.top_code(), 7})


def mismatch(currents):
    """{vtune: up less dn, in % of their mean} of {vtune: (up, dn)}."""
    return {vtune: 200 * (up - dn) / (up + dn) for vtune, (up, dn) in currents.items()}


def worst(values):
    """The value of largest magnitude."""
    values = list(values)
    if not values:
        raise waves.MeasurementError("no mismatch to judge")
    return max(values, key=abs)


def sample_files():
    """Header, netlist and folder of one sample. The netlist stays as signoff wrote it, every unit HBT its own draw."""
    files = ngspice.signoff_files()
    if not units.has_mismatch(files[0].read_text()):
        raise waves.MeasurementError(f"{files[0]} draws no mismatch, so run the bench through a row with samples")
    return files


def code_mismatch(files, code):
    """{vtune: mismatch in %} of one code's match run, each point printed."""
    currents = pump.pump_currents(files, code, f"match_{code}")
    found = mismatch(currents)
    for vtune, (up, dn) in sorted(currents.items()):
        print(f"code {code}, vtune {vtune} V: up {up:.3f} uA, dn {dn:.3f} uA, mismatch {found[vtune]:+.4f} %", flush=True)
    return found


def bench():
    files = sample_files()
    corner = ngspice.corner()
    print(f"pump mismatch bench at {corner['name']}, seed {corner['seed'] or 'unset'}, vdd {corner['vdd']} V, "
          f"{corner['temp']} C, codes {', '.join(map(str, codes()))}", flush=True)

    # Hold up and dn on at each code
    found = {code: code_mismatch(files, code) for code in codes()}

    # Report the worst of each code and of all
    for code, values in found.items():
        print(f"updn_mismatch_pct_code{code} = {worst(values.values()):.4f}")
    print(f"updn_mismatch_pct = {worst(value for values in found.values() for value in values.values()):.4f}")


if __name__ == "__main__":
    ngspice.entry("pump mismatch bench", bench)
