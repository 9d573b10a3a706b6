# Phase-noise plot

import json
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import waves  # noqa: E402
from model import jitter  # noqa: E402


def load(path):
    """A budget that jitter.budget wrote as jitter.json, with its arrays restored."""
    path = Path(path)
    if not path.is_file():
        raise waves.MeasurementError(f"{path} does not exist: run the budget first")
    result = json.loads(path.read_text())
    for key in ("frequency_hz", "total_dbc"):
        result[key] = numpy.array(result[key])
    result["spectra"] = {name: numpy.array(level) for name, level in result["spectra"].items()}
    return result


def main():
    if len(sys.argv) != 3:
        print("usage: python3 scripts/phase_noise_plot.py RUN_FOLDER/jitter.json doc/plots/phase_noise_slow.png")
        return 2
    result = load(sys.argv[1])
    print(f"phase_noise_plot: {result['total_ps']:.3f} ps rms from {sys.argv[1]}", flush=True)
    jitter.plot(result, sys.argv[2])
    print(f"phase_noise_plot: wrote {sys.argv[2]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
