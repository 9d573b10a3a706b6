#!/usr/bin/env python3
# Short ring and doubler runs for the corner crossings

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import doubler, ring  # noqa: E402
from benches.lib import ngspice, waves  # noqa: E402

# Band 31 with vtune at 0 V and band 0 with vtune at vdd, each with the (fastest, slowest) frequency expected
RING_POINTS = (("low", 31, 0.0, (4.0e9, 1.0e9)), ("high", 0, None, (8.0e9, 3.4e9)))

# Tuning window of the band search, and the bands that anchor a second band choice
WINDOW = (0.3, 0.9)
MIDDLE = 0.6
ANCHORS = (16, 0)
BAND_MOVES = 3


def ring_run():
    """Rail runs of the ring bench at both ends of the ring's reach: oscillation, frequency and division."""
    header, netlist, folder = ngspice.signoff_files()
    corner = ngspice.corner()
    stalls = 0
    for label, band, vtune, expected in RING_POINTS:
        vtune = corner["vdd"] if vtune is None else vtune
        name = ring.point_name("rail", band, vtune)
        print(f"crossing ring run at {corner['name']}: band {band}, vtune {vtune} V", flush=True)

        # Run the rail point long enough for the divider
        text = ring.deck((header, netlist), band, vtune, name, expected, cycles=ring.RAIL_CYCLES)
        ring.simulate(text, folder, name)
        try:
            frequency = ring.ring_frequency(folder, name)
        except waves.MeasurementError as error:
            print(f"crossing ring run: {error}", flush=True)
            stalls += 1
            continue
        errors = ring.division_errors(folder, name, corner["vdd"])
        for error in errors:
            print(f"division: {error}", flush=True)
        print(f"ring_{label}_ghz = {frequency / 1e9:.4f}")
        print(f"division_errors_{label} = {len(errors)}")
    print(f"stall_runs = {stalls}")
    return 0


def nearest_band(measured, target):
    """Band for the target at mid vtune, with 1/f linear in the code between the two measured bands nearest it."""
    ranked = sorted(measured, key=lambda band: abs(1 / measured[band] - 1 / target))
    if len(ranked) < 2:
        raise waves.MeasurementError(f"{len(ranked)} measured bands, 2 needed")
    first, second = sorted(ranked[:2])
    slope = (1 / measured[second] - 1 / measured[first]) / (second - first)
    if not slope > 0:
        raise waves.MeasurementError(f"ring frequency does not fall from band {first} to band {second}")
    return min(31, max(0, round(first + (1 / target - 1 / measured[first]) / slope)))


def choose_point(files, corner, target):
    """Band, vtune and gain for the target, inside the tuning window where three band moves allow.

    The doubler bench's own search extrapolates 1/f from bands 0 and 16, which overshoots by several bands at fast
    transistors, where the band sits above 16 and the period bows below the straight line. It then lands with
    vtune near vdd, where the ring gain has fallen, so each miss is measured as a band and the band is chosen
    again between the two nearest.
    """
    band, vtune, gain = doubler.start_point(files, corner, target)
    measured = {}
    for _ in range(BAND_MOVES):
        if WINDOW[0] <= vtune <= WINDOW[1]:
            break
        measured[band] = target + (MIDDLE - vtune) * gain
        if len(measured) == 1:
            anchor = ANCHORS[band == ANCHORS[0]]
            measured[anchor] = doubler.measure_ring(files, [(anchor, MIDDLE)])[0]
        chosen = nearest_band(measured, target)
        if chosen == band:
            break
        print(f"band {band} asks {vtune:.3f} V: trying band {chosen}", flush=True)
        band, vtune, gain = doubler.choose_vtune(files, chosen, target)
    if not WINDOW[0] <= vtune <= WINDOW[1]:
        print(f"band {band} asks {vtune:.3f} V, outside the tuning window", flush=True)
    return band, vtune, gain


def doubler_run():
    """The doubler chain at 6.4 GHz without mismatch, with the doubler bench's search and final run."""
    files = ngspice.signoff_files()
    corner = ngspice.corner()
    target = doubler.RING_HZ
    files[2].mkdir(parents=True, exist_ok=True)
    print(f"crossing doubler run at {corner['name']}, vcc {corner['vcc']} V, {corner['temp']} C", flush=True)

    # Find the band and vtune
    band, vtune, gain = choose_point(files, corner, target)
    print(f"band {band}, vtune {vtune:.4f} V, ring gain {gain / 1e6:.0f} MHz/V", flush=True)

    # Run the chain, once more if the forwarded clock misses by over 1%
    for attempt in range(2):
        table = doubler.final_run(files, band, vtune)
        found, lowest = doubler.figures(table, corner["vcc"], target)
        error = found["fout_ghz"] * 1e9 / (2 * target) - 1
        print(f"final run {attempt + 1}: {found['fout_ghz']:.4f} GHz at vtune {vtune:.4f} V", flush=True)
        if abs(error) <= doubler.TOLERANCE:
            break
        vtune -= error * target / gain
    else:
        raise waves.MeasurementError(f"forwarded clock not within 1% of {2 * target / 1e9:.4g} GHz after two runs")

    print(f"lowest tail node {lowest}", flush=True)
    print(f"band = {band}")
    print(f"vtune_v = {vtune:.4f}")
    for key, value in found.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    runs = {"ring": ring_run, "doubler": doubler_run}
    if len(sys.argv) != 2 or sys.argv[1] not in runs:
        print(f"usage: {sys.argv[0]} ring|doubler", file=sys.stderr)
        sys.exit(2)
    ngspice.entry(f"crossing {sys.argv[1]} run", runs[sys.argv[1]])
