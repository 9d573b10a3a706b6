#!/usr/bin/env python3
# Loop-model runner

"""Compile and run the SystemVerilog loop model in Icarus or Verilator.

The model's parameters come from a file that is copied into the build folder
as gurix_params.svh. Plusargs go to the simulation as they are given, for
example a cold start (+ratio=2) or a loop step (+band=6 +ratio=2 +code=2
+vtune=0.59 +vzero=0.59 +phase=1e-9 +cycles=40). A loop step prints one line
"error K SECONDS" for K = 1 to cycles, the first being the start phase.
"""

import argparse
import hashlib
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIMULATORS = ("icarus", "verilator")
FAILURE = re.compile(r"^\s*(ERROR|FATAL|%Error|%Fatal)\b|Assertion failed|\$stop|Aborting", re.M)


class ModelError(RuntimeError):
    pass


def sources(top="gurix_model", extra=()):
    """Model and RTL files in compile order, the timescaled model first."""
    model = sorted((ROOT / "model").glob("*.sv"))
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise ModelError("no RTL in rtl/")
    return [Path(path) for path in extra] + model + rtl


def build(params, simulator, folder, top="gurix_model", extra=()):
    """Compile once for a params file and return the command that runs it."""
    if simulator not in SIMULATORS:
        raise ModelError(f"unknown simulator {simulator}")
    params = Path(params)
    if not params.is_file():
        raise ModelError(f"params file {params} does not exist")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = sources(top, extra)

    # Rebuild only when a source or the params change
    digest = hashlib.sha256(params.read_bytes())
    for path in files + sorted((ROOT / "model").glob("*.svh")) + sorted((ROOT / "rtl").glob("*.svh")):
        digest.update(path.read_bytes())
    stamp = folder / f"{simulator}_{top}.sha"
    program = folder / (f"{top}.vvp" if simulator == "icarus" else f"obj_{top}/{top}")
    if stamp.is_file() and stamp.read_text() == digest.hexdigest() and program.is_file():
        return command(simulator, program)

    shutil.copyfile(params, folder / "gurix_params.svh")
    folders = (folder, ROOT / "model", ROOT / "rtl")
    names = [str(path) for path in files]
    if simulator == "icarus":
        compile_command = ["iverilog", "-g2012", "-s", top, *(f"-I{path}" for path in folders), "-o", str(program), *names]
    else:
        compile_command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                           "--timescale", "1ns/1fs", "--top-module", top, "-CFLAGS", "-O1",
                           "-Mdir", str(folder / f"obj_{top}"), "-o", top, *(f"-I{path}" for path in folders), *names]
    print(f"model: compiling {top} in {simulator}", flush=True)
    done = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    (folder / f"{simulator}_{top}_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not program.is_file():
        lines = [line for line in (done.stdout + done.stderr).splitlines() if "rror" in line]
        raise ModelError(f"{simulator} compile of {top} failed: " + (lines[0] if lines else f"exit code {done.returncode}"))
    stamp.write_text(digest.hexdigest())
    return command(simulator, program)


def command(simulator, program):
    return ["vvp", "-n", str(program)] if simulator == "icarus" else [str(program)]


def run(params, plusargs, simulator="icarus", folder=None, top="gurix_model", extra=(), seconds=120):
    """Run the model and return its output. A failed run raises ModelError."""
    folder = Path(folder or ROOT / "build" / "model" / simulator)
    program = build(params, simulator, folder, top, extra)
    try:
        done = subprocess.run(program + list(plusargs), cwd=folder, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{simulator} run of {top} took over {seconds} s") from None
    output = done.stdout + done.stderr
    found = FAILURE.search(output)
    if done.returncode != 0 or found:
        line = next((line for line in output.splitlines() if FAILURE.search(line)), f"exit code {done.returncode}")
        raise ModelError(f"{simulator} run of {top} failed: {line.strip()}\n{output[-2000:]}")
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True, help="parameter file to use as gurix_params.svh")
    parser.add_argument("--simulator", choices=SIMULATORS, default="icarus")
    parser.add_argument("--build", help="build folder (default build/model/SIMULATOR)")
    parser.add_argument("plusargs", nargs="*", help="plusargs such as +ratio=2")
    arguments = parser.parse_args()
    try:
        output = run(arguments.params, arguments.plusargs, arguments.simulator, arguments.build)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
