# Datasheet plots

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop, ring  # noqa: E402
from benches.lib import waves  # noqa: E402

OUT = ROOT / "doc" / "plots"


def tuning_curves(runs, corner):
    """Band frequencies at both ends of the vtune window, from a ring bench run at one corner."""
    table = ring.read_csv(runs / "spec" / "ring" / corner / "ring_bands.csv")
    figure, axes = pyplot.subplots(figsize=(5, 3.5), dpi=100)
    for code, low, high in table:
        axes.plot(ring.WINDOW, [2 * low / 1e9, 2 * high / 1e9], color="tab:blue", linewidth=0.8)
    axes.axhspan(4.8, 6.4, color="tab:green", alpha=0.1)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("forwarded clock (GHz)")
    axes.set_title(f"Bands 0 to 31, ring bench, schematic, {corner}")
    figure.tight_layout()
    figure.savefig(OUT / f"tuning_{corner}.png")


def lock_transient(runs, corner):
    """Phase error at the detector and vtune of the settling run at one corner."""
    table = waves.read_table(runs / "spec" / "loop" / corner / "settle.txt")
    reference = waves.crossings(table["time"], table["v(ref_buf)"], table["v(ref_buf)"].max() / 2)
    divided = waves.crossings(table["time"], table["v(div_out)"], table["v(div_out)"].max() / 2)
    errors = loop.phase_errors(reference, divided)
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=100)
    top.plot(reference * 1e9, errors * 1e12, marker=".", linewidth=0.8)
    top.set_ylabel("phase error (ps)")
    bottom.plot(table["time"] * 1e9, table["v(vtune)"], linewidth=0.8)
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"Settling run, loop bench, {corner}, fitted ring and dividers")
    figure.tight_layout()
    figure.savefig(OUT / f"lock_{corner}.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    corner = sys.argv[1] if len(sys.argv) > 1 else "typ"
    runs = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "signoff" / "gurix"
    print(f"plots: tuning curves and lock transient at {corner} from {runs}", flush=True)
    tuning_curves(runs, corner)
    lock_transient(runs, corner)


if __name__ == "__main__":
    main()
