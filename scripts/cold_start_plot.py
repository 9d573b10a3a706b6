# Cold-start plot

import argparse
import os
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import run as model_run  # noqa: E402

TRACE = re.compile(r"^trace (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$")
COLD_START = re.compile(r"^coldstart_us = (\S+)$", re.M)
CORNER = re.compile(r"at corner (\w+)")
RUN_CYCLES = 1400
FIELDS = ("time_us", "release_us", "vtune", "band", "lock", "hold", "pump_en")


class TraceError(ValueError):
    pass


def parse(output):
    """({field: array}, cold start in us) from the trace module's output."""
    rows = []
    for line in output.splitlines():
        if not line.startswith("trace"):
            continue
        found = TRACE.match(line.strip())
        if not found:
            raise TraceError(f"unreadable trace line: {line!r}")
        try:
            rows.append([float(value) for value in found.groups()])
        except ValueError:
            raise TraceError(f"unreadable number in {line!r}") from None
    if len(rows) < 10:
        raise TraceError(f"{len(rows)} trace lines, at least 10 expected")
    starts = COLD_START.findall(output)
    if len(starts) != 1:
        raise TraceError(f"{len(starts)} cold-start figures in the output, 1 expected (no lock in the run?)")
    table = numpy.array(rows)
    trace = {name: table[:, column] for column, name in enumerate(FIELDS)}
    if not numpy.all(numpy.diff(trace["time_us"]) > 0):
        raise TraceError("trace time does not rise")
    return trace, float(starts[0])


def release_time(trace):
    """Reset release in us, the last value the trace holds."""
    release = trace["release_us"][-1]
    if not release > 0:
        raise TraceError("reset was never released in the trace")
    return release


def draw(trace, cold_start_us, title, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    time = trace["time_us"] - release_time(trace)
    figure, (top, middle, bottom) = pyplot.subplots(3, 1, sharex=True, figsize=(5.5, 4.6), dpi=90,
                                                    gridspec_kw={"height_ratios": (3, 2, 1.4)})
    top.plot(time, trace["vtune"], linewidth=0.9)
    top.set_ylabel("vtune (V)")
    middle.step(time, trace["band"], where="post", linewidth=0.9)
    middle.set_ylabel("band code")
    middle.set_ylim(-1, 32)
    middle.set_yticks((0, 8, 16, 24, 31))
    bottom.step(time, trace["hold"] + 1.5, where="post", linewidth=0.9, label="hold")
    bottom.step(time, trace["lock"], where="post", linewidth=0.9, label="lock")
    bottom.set_yticks((0.5, 2.0))
    bottom.set_yticklabels(("lock", "hold"))
    bottom.set_ylim(-0.3, 2.8)
    bottom.set_xlabel("time after reset release (us)")
    for axes in (top, middle, bottom):
        axes.axvline(cold_start_us, color="tab:red", linestyle="--", linewidth=0.8)
    top.annotate(f"lock at {cold_start_us:.2f} us", (cold_start_us, top.get_ylim()[1]), xytext=(4, -12),
                 textcoords="offset points", ha="left", fontsize=8, color="tab:red")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="SV loop model from reset to lock, drawn against time")
    parser.add_argument("params", help="gurix_params.svh of a model bench run")
    parser.add_argument("--ratio", type=int, default=2, help="ratio code (2 is N = 32)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "cold_start.png"))
    parser.add_argument("--build", default=str(ROOT / "build" / "cold_start"))
    arguments = parser.parse_args()

    params = Path(arguments.params)
    if not params.is_file():
        print(f"cold start: {params} does not exist (run the model bench at the corner first)", file=sys.stderr)
        return 1
    found = CORNER.search(params.read_text().split("\n", 1)[0])
    corner = found.group(1) if found else params.stem

    # Keep the Verilator build to two jobs on a shared machine
    os.environ.setdefault("MAKEFLAGS", "-j2")
    print(f"cold start: model at {corner} from {params}, ratio code {arguments.ratio}", flush=True)
    try:
        output = model_run.run(params, [f"+ratio={arguments.ratio}", f"+run_cycles={RUN_CYCLES}"], "verilator",
                               arguments.build, top="cold_start_trace",
                               extra=[ROOT / "scripts" / "cold_start_trace.sv"])
        trace, cold_start_us = parse(output)
    except (model_run.ModelError, TraceError) as error:
        print(f"cold start: {error}", file=sys.stderr)
        return 1
    n = (24, 28, 32)[arguments.ratio]
    print(f"cold start: lock {cold_start_us:.3f} us after reset release", flush=True)
    draw(trace, cold_start_us, f"Cold start at N = {n}, SV model under Verilator, {corner} fit", arguments.out)
    print(f"cold start: wrote {arguments.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
