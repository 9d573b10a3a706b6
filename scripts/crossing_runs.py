#!/usr/bin/env python3
# Short ring and doubler runs for the corner crossings

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import doubler, ring  # noqa: E402
from benches.lib import ngspice, waves  # noqa: E402

RING_POINT = (31, 0.0)
DOUBLER_POINT = (16, 0.6)


def ring_run():
    """One rail run of the ring bench at its slowest point: oscillation, frequency and division."""
    header, netlist, folder = ngspice.signoff_files()
    corner = ngspice.corner()
    band, vtune = RING_POINT
    name = ring.point_name("rail", band, vtune)
    print(f"crossing ring run at {corner['name']}: band {band}, vtune {vtune} V", flush=True)

    # Run the slowest band with vtune at 0 V
    text = ring.deck((header, netlist), band, vtune, name, (4.0e9, 1.0e9), cycles=ring.RAIL_CYCLES)
    ngspice.run(text, folder, name)
    try:
        frequency = ring.ring_frequency(folder, name)
    except waves.MeasurementError as error:
        print(f"crossing ring run: {error}", flush=True)
        print("stall_runs = 1")
        return 0
    errors = ring.division_errors(folder, name, corner["vdd"])
    for error in errors:
        print(f"division: {error}", flush=True)
    print("stall_runs = 0")
    print(f"ring_ghz = {frequency / 1e9:.4f}")
    print(f"division_errors = {len(errors)}")
    return 0


def doubler_run():
    """One final-length run of the doubler chain at a middle band and the hold level, without mismatch."""
    header, netlist, folder = ngspice.signoff_files()
    corner = ngspice.corner()
    band, vtune = DOUBLER_POINT
    print(f"crossing doubler run at {corner['name']}: band {band}, vtune {vtune} V", flush=True)

    # Run the chain where the ring lands, then measure at its own frequency
    table = doubler.final_run((header, netlist, Path(folder)), band, vtune)
    time, phase = table["time"], table["v(ip)"] - table["v(in)"]
    cycles = len(waves.crossings(time[time >= doubler.SEARCH_START], phase[time >= doubler.SEARCH_START])) - 1
    ring_hz = waves.frequency(time, phase, doubler.SEARCH_START, cycles=cycles)
    found, lowest = doubler.figures(table, corner["vcc"], ring_hz)
    print(f"ring at {ring_hz / 1e9:.4f} GHz, lowest tail node {lowest}", flush=True)
    for key, value in found.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    runs = {"ring": ring_run, "doubler": doubler_run}
    if len(sys.argv) != 2 or sys.argv[1] not in runs:
        print(f"usage: {sys.argv[0]} ring|doubler", file=sys.stderr)
        sys.exit(2)
    ngspice.entry(f"crossing {sys.argv[1]} run", runs[sys.argv[1]])
