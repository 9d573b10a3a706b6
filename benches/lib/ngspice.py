# ngspice batch runs

import concurrent.futures
import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

from . import units, waves

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line|Undefined parameter|"
                   r"Unable to open input file|could not find a valid modelname|Too (few|many) parameters", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.M | re.I)


# A run that found no operating point or lost its time step, which another form of the same deck may get through
NO_START = re.compile(r"timestep too small|op failed|operating point could not", re.I)


class SimulationError(RuntimeError):
    pass


# Niceness that the runs of the calling thread add to the bench's own
_thread = threading.local()


def niced(niceness, function, *args):
    """Call function with args, its ngspice runs in this thread at niceness above the bench's own."""
    _thread.niceness = niceness
    try:
        return function(*args)
    finally:
        _thread.niceness = 0


def _raise_niceness():
    niceness = getattr(_thread, "niceness", 0)
    return (lambda: os.nice(niceness)) if niceness else None


def signoff_files(merge_units=False):
    """Header, cell netlist and run folder that the sign-off command hands a bench.

    With merge_units, at a corner whose header draws no mismatch, the netlist is the sign-off command's with each set
    of npn13G2 units that share all four nets written as one instance with m (benches/lib/units.py), in
    units_merged.spice in the run folder; a run with mismatch keeps the sign-off command's netlist as it is.
    """
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run the bench through signoff (signoff sim signoff/gurix.toml BENCH)")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    if merge_units and not units.has_mismatch(header.read_text()):
        text, count, instances = units.merge(netlist.read_text())
        folder.mkdir(parents=True, exist_ok=True)
        merged = folder / "units_merged.spice"
        merged.write_text(f"* {netlist.name} with its npn13G2 unit sets merged: {count} units as {instances} instances "
                          f"(benches/lib/units.py)\n" + text)
        print(f"netlist: no mismatch at this corner, {count} npn13G2 units of {netlist.name} simulated as {instances} "
              f"instances with m ({merged.name})", flush=True)
        netlist = merged
    return header, netlist, folder


def pulse_pwl(rises, edge, width=5e-9):
    """PWL text of pulses from 0 to {vdd} with linear edges whose midpoints lie at each rise and rise + width."""
    points = ["0 0"]
    for rise in rises:
        for time, level in ((rise - edge / 2, "0"), (rise + edge / 2, "{vdd}"), (rise + width - edge / 2, "{vdd}"),
                            (rise + width + edge / 2, "0")):
            points.append(f"{time:.9e} {level}")
    return "pwl(" + " ".join(points) + ")"


def corner():
    """The corner's name and numbers as the sign-off command gives them."""
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "vcc": float(os.environ["SIGNOFF_VCC"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
                "seed": os.environ.get("SIGNOFF_SEED", "")}
    except (KeyError, ValueError) as error:
        raise SimulationError(f"corner not set by signoff: {error}") from None


def run(deck, folder, name, minutes=40):
    """Write deck as NAME.sp in folder, run it in batch and return the log. Any error raises.

    A deck whose operating point fails (NO_START) runs once more in plain_start(). The guess of the bias's levels let
    the bias start with the earlier pump, and with the pump of 12.5 uA units it made the operating point fail where
    the plain one converged (lock and currents decks at the slow and fast corners).
    """
    try:
        return run_once(deck, folder, name, minutes)
    except SimulationError as error:
        log = Path(folder) / f"{name}.log"
        failed = NO_START.search(str(error)) or (log.is_file() and NO_START.search(log.read_text()))
        if not failed:
            raise
        print(f"{name}: no operating point, run again {PLAIN_START_LABEL}", flush=True)
        return run_once(plain_start(deck), folder, name, minutes)


# Without the bias guess, the pump's operating point still failed at vtune 0.57 V at slow and 0.9 V at fast with every
# node shunted by 1 Tohm, and converged with 1 Gohm. 1 Gohm takes under 1 nA from vtune, 0.01 fC a reference cycle.
PLAIN_SHUNT = ".options rshunt=1e9"
PLAIN_START_LABEL = "without the .nodeset guess and with every node shunted by 1 Gohm"


def without_guess(deck):
    """The deck without its .nodeset lines."""
    return "\n".join(line for line in deck.split("\n") if not line.lower().startswith(".nodeset"))


def plain_start(deck):
    """The deck without its .nodeset lines and with every node shunted by 1 Gohm, in place of any other shunt."""
    lines = [re.sub(r"\s*rshunt=\S+", "", line) if line.lower().startswith(".option") else line
             for line in without_guess(deck).split("\n")]
    lines = [line for line in lines if line.strip().lower() not in (".options", ".option")]
    end = next((index for index, line in enumerate(lines) if line.strip().lower() in (".control", ".end")), len(lines))
    return "\n".join(lines[:end] + [PLAIN_SHUNT] + lines[end:])


def run_once(deck, folder, name, minutes=40):
    """Write deck as NAME.sp in folder, run it in batch and return the log. Any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60,
                              preexec_fn=_raise_niceness())
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran over {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = [line.strip() for line in log.split("\n") if ERROR.search(line) and not FAILED.match(line)]
    if done.returncode != 0 or found:
        raise SimulationError(f"{name}: ngspice " + (found[0] if found else f"exit code {done.returncode}") + f" (log {folder / name}.log)")
    return log


def run_tries(tries, folder, minutes=40):
    """Run [(deck, name, label)] in order until one runs through; (index of that try, its log).

    A try that fails on its operating point or time step (NO_START, in the error or its log) moves on to the next,
    whose label names it in the printed line; any other failure, and a failure of the last try, raises.
    """
    for index, (deck, name, label) in enumerate(tries):
        try:
            return index, run(deck, folder, name, minutes)
        except SimulationError as error:
            log = Path(folder) / f"{name}.log"
            started = not NO_START.search(str(error)) and not (log.is_file() and NO_START.search(log.read_text()))
            if started or index == len(tries) - 1:
                raise
            print(f"{name}: no operating point or time step with {label}, run again with {tries[index + 1][2]}",
                  flush=True)


def run_many(jobs, folder, workers=3, minutes=40):
    """Run [(name, deck)] in a pool of at most workers ngspice processes; logs in order of jobs."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(run, deck, folder, name, minutes) for name, deck in jobs]
        return [future.result() for future in futures]


def values(log, wanted=()):
    """{name: value} of the 'name = number' lines of a log. A wanted name that failed or is absent raises."""
    found = {name.lower(): float(number) for name, number in VALUE.findall(log)}
    failed = {(first or second).lower() for first, second in FAILED.findall(log)}
    for name in wanted:
        if name.lower() in failed or name.lower() not in found:
            raise SimulationError(f"measure {name} found nothing")
    return found


class LineWriter:
    """A text stream that passes on whole lines only, so that lines that several threads print never mix: print
    writes a line's text and its end in two calls, between which another thread's line could come."""

    def __init__(self, stream):
        self.stream = stream
        self.lock = threading.Lock()
        self.local = threading.local()

    def write(self, text):
        *lines, rest = (getattr(self.local, "pending", "") + text).split("\n")
        self.local.pending = rest
        if lines:
            with self.lock:
                self.stream.write("".join(line + "\n" for line in lines))
        return len(text)

    def flush(self):
        pending, self.local.pending = getattr(self.local, "pending", ""), ""
        with self.lock:
            self.stream.write(pending)
            self.stream.flush()

    def __getattr__(self, name):
        return getattr(self.stream, name)


def cpu_minutes():
    """User and system CPU time of this process and of its finished simulator runs, in minutes."""
    own, runs = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


def entry(label, main, niceness=0):
    """Run a bench's main and exit: its return code, or 1 when a simulation or a measurement fails.

    A bench off the run's longest path raises its niceness, which its ngspice runs inherit, so that the loop
    bench's chain of runs keeps whole cores while sign-off runs eight benches at once. Its printed lines pass
    whole (LineWriter), and the last gives the CPU time that the bench and its runs took.
    """
    sys.stdout = LineWriter(sys.stdout)
    if niceness:
        os.nice(niceness)
    try:
        code = main()
    except (SimulationError, waves.MeasurementError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        code = 1
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    sys.stdout.flush()
    sys.exit(code or 0)
