# Logic bench

"""Self-checking logic bench around the loop model, in Verilator and Icarus."""

import concurrent.futures
import os
import re
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import run as model  # noqa: E402

CASES_DIR = ROOT / "tests" / "cases"
TYPICAL = CASES_DIR / "params_typical.svh"
PINNED = CASES_DIR / "params_pinned.svh"
UNIT_BENCH = CASES_DIR / "logic_unit_tb.sv"
RESET_BENCH = CASES_DIR / "logic_reset_tb.sv"
SIMULATORS = ("verilator", "icarus")
WORKERS = 2
COLD_START_LIMIT_US = 20.0

# Build in the run's own folder, so that no run reuses another's build
BUILD = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")

# Band 0 of the typical table runs at 3.6 GHz with vtune at vdd/2
END_BAND_HZ = 3.6e9
TARGET_HZ = {0: 2.4e9, 1: 2.8e9, 2: 3.2e9}

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
SUMMARY = ("lock_rises", "searches", "lock_final", "status", "band", "pump_code", "vtune_final", "phase_outside_fit")
WATCH = ("code_changes_pumping", "pump_wait_misses", "coded_closings", "status_gaps", "lost_gaps")
UNIT_CASES = ("status_search_end", "status_lock_loss", "pump_write_tracking", "pump_under_hold")

LOCKED, LOST, CALIBRATED, FAILED, BUSY, ERROR = (1 << bit for bit in range(6))


class BenchError(RuntimeError):
    pass


def parse_figures(text, names):
    """Read "name = number" lines for every name; a missing or garbled one raises."""
    found = {}
    for name, value in LINE.findall(text):
        if name in names:
            if not NUMBER.match(value):
                raise BenchError(f"garbled line for {name}: {value}")
            if name in found:
                raise BenchError(f"{name} printed twice")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    return found


def has(status, bit):
    return int(status) & bit != 0


# Expectations, each giving a list of failed checks
def locks(figures):
    checks = {
        "lock rose once": figures["lock_rises"] == 1,
        "lock held": figures["lock_final"] == 1,
        "calibrated": has(figures["status"], CALIBRATED),
        "no fail flag": not has(figures["status"], FAILED),
        "no lost lock": not has(figures["status"], LOST),
        "lock within the cold-start limit": figures.get("coldstart_us", 1e9) <= COLD_START_LIMIT_US,
    }
    return [name for name, passed in checks.items() if not passed]


def calibration_fails(figures):
    checks = {
        "fail flag set": has(figures["status"], FAILED),
        "not calibrated": not has(figures["status"], CALIBRATED),
        "lock never rose": figures["lock_rises"] == 0,
    }
    return [name for name, passed in checks.items() if not passed]


def lock_lost(figures):
    checks = {
        "lock rose once": figures["lock_rises"] == 1,
        "lock fell": figures["lock_final"] == 0,
        "lost lock set": has(figures["status"], LOST),
    }
    return [name for name, passed in checks.items() if not passed]


def never_locks(figures):
    checks = {
        "calibrated": has(figures["status"], CALIBRATED),
        "lock never rose": figures["lock_rises"] == 0,
    }
    return [name for name, passed in checks.items() if not passed]


def locks_at_most_once(figures):
    checks = {
        "lock rose at most once": figures["lock_rises"] <= 1,
        "lock low at the end": figures["lock_final"] == 0,
        "lost lock set after a rise": figures["lock_rises"] == 0 or has(figures["status"], LOST),
    }
    return [name for name, passed in checks.items() if not passed]


def recalibrates(figures):
    checks = {
        "second search": figures["searches"] == 2,
        "lock rose twice": figures["lock_rises"] == 2,
        "lock held": figures["lock_final"] == 1,
        "lost lock set": has(figures["status"], LOST),
        "calibrated": has(figures["status"], CALIBRATED),
    }
    return [name for name, passed in checks.items() if not passed]


def watched(figures):
    """Checks that hold in every model case: the pump code and the status bits over every cycle."""
    checks = {
        "pump code steady while pump_en is high": figures["code_changes_pumping"] == 0,
        "pump_en ten cycles after the code": figures["pump_wait_misses"] == 0,
        "status never without busy, calibrated or failed": figures["status_gaps"] == 0,
        "lost lock from the cycle in which lock falls": figures["lost_gaps"] == 0,
    }
    return [name for name, passed in checks.items() if not passed]


def short_scale(short):
    """Ring scale that leaves band 0 short of 3.2 GHz by the given share at vdd/2."""
    return TARGET_HZ[2] * (1 - short) / END_BAND_HZ


# Model cases: name, table, plusargs, reference cycles from reset, expectation
# Lock comes about 1000 cycles after reset, so 1500 cycles show it held or lost;
# the pinned and slipping loops run 3000 cycles, past their first lock.
MODEL_CASES = [
    ("lock_n24", TYPICAL, ["+ratio=0"], 1500, locks),
    ("lock_n28", TYPICAL, ["+ratio=1"], 1500, locks),
    ("lock_n32", TYPICAL, ["+ratio=2"], 1500, locks),
    ("end_band_2pct_short", TYPICAL, ["+ratio=2", f"+scale={short_scale(0.02):.6f}"], 1500, locks),
    ("end_band_4pct_short", TYPICAL, ["+ratio=2", f"+scale={short_scale(0.04):.6f}"], 1500, calibration_fails),
    ("end_band_6pct_short", TYPICAL, ["+ratio=2", f"+scale={short_scale(0.06):.6f}"], 1500, calibration_fails),
    ("held_0p5pct_off", TYPICAL, ["+ratio=2", "+offset_after_lock=0.005", "+pump_off_after_lock"], 1500, lock_lost),
    ("held_2pct_off", TYPICAL, ["+ratio=2", "+offset_after_lock=0.02", "+pump_off_after_lock"], 1500, lock_lost),
    ("held_4pct_off", TYPICAL, ["+ratio=2", "+offset_after_lock=-0.04", "+pump_off_after_lock"], 1500, lock_lost),
    ("pinned_0p3pct_slow", PINNED, ["+ratio=2", "+scale=0.997"], 3000, never_locks),
    ("coincident_edges", TYPICAL, ["+ratio=2", "+coincide"], 1500, locks),
    ("recalibration", TYPICAL, ["+ratio=2", "+recalibrate", "+offset_after_lock=0.05", "+offset_cycles=40"], 2500,
     recalibrates),
    ("slip_0p05pct_n32", PINNED, ["+ratio=2", "+scale=0.9995"], 3000, locks_at_most_once),
    ("slip_0p1pct_n24", PINNED, ["+ratio=0", "+scale=0.74925"], 3000, locks_at_most_once),
    ("reference_stopped", TYPICAL, ["+ratio=2", "+stop_after_lock"], 1500, lock_lost),
]


def run_model_case(simulator, case):
    name, table, plusargs, cycles, expectation = case
    folder = BUILD / f"{simulator}_{table.stem}"
    output = model.run(table, plusargs + [f"+run_cycles={cycles}"], simulator, folder)
    figures = parse_figures(output, SUMMARY + WATCH)
    if "coldstart_us" in output:
        figures |= parse_figures(output, ("coldstart_us",))
    return expectation(figures) + watched(figures), figures


def run_unit_case(simulator, plusargs):
    folder = BUILD / f"{simulator}_unit"
    output = model.run(TYPICAL, plusargs, simulator, folder, top="gurix_logic_tb", extra=[UNIT_BENCH])
    figures = parse_figures(output, ("checks_run", "checks_failed"))
    if figures["checks_run"] < 1:
        raise BenchError("no checks ran")
    failed = [line.split("check ", 1)[1] for line in output.splitlines() if line.startswith("check ") and "FAILED" in line]
    if len(failed) != figures["checks_failed"]:
        failed += ["unlisted failed check"] * int(figures["checks_failed"] - len(failed))
    return failed, figures


def reset_unknowns():
    folder = BUILD / "icarus_reset"
    output = model.run(TYPICAL, [], "icarus", folder, top="gurix_logic_reset_tb", extra=[RESET_BENCH])
    return int(parse_figures(output, ("reset_unknowns",))["reset_unknowns"])


def run_case(simulator, name, job):
    """Run one case and return its failed checks; a run that fails is one failed check."""
    started = time.time()
    try:
        failed, figures = job()
        detail = ", ".join(f"{key} {value:g}" for key, value in figures.items())
    except (model.ModelError, BenchError) as error:
        failed, detail = [f"run failed: {str(error).splitlines()[0]}"], ""
    verdict = "passed" if not failed else "FAILED (" + "; ".join(failed) + ")"
    print(f"logic: {simulator} {name} {verdict} in {time.time() - started:.1f} s  {detail}", flush=True)
    return failed


def main():
    for tool in ("iverilog", "vvp", "verilator"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} not found", file=sys.stderr)
            return 1
    for path in (TYPICAL, PINNED, UNIT_BENCH, RESET_BENCH):
        if not path.is_file():
            print(f"logic: {path} missing", file=sys.stderr)
            return 1

    jobs = []
    for simulator in SIMULATORS:
        for case in MODEL_CASES:
            jobs.append((simulator, case[0], lambda s=simulator, c=case: run_model_case(s, c)))
        jobs.append((simulator, "registers", lambda s=simulator: run_unit_case(s, [])))
        jobs.append((simulator, "gray_skew", lambda s=simulator: run_unit_case(s, ["+skew"])))
        for name in UNIT_CASES:
            jobs.append((simulator, name, lambda s=simulator, n=name: run_unit_case(s, [f"+case={n}"])))

    # Build each model once before the cases share it
    print(f"logic: {len(jobs)} cases in {' and '.join(SIMULATORS)}", flush=True)
    try:
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            builds = [pool.submit(model.build, table, simulator, BUILD / f"{simulator}_{table.stem}")
                      for simulator in SIMULATORS for table in (TYPICAL, PINNED)]
            builds += [pool.submit(model.build, TYPICAL, simulator, BUILD / f"{simulator}_unit",
                                   "gurix_logic_tb", [UNIT_BENCH]) for simulator in SIMULATORS]
            for build in builds:
                build.result()
    except model.ModelError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run_case(*job), jobs))
    failures = sum(len(failed) for failed in results)
    passed = sum(1 for failed in results if not failed)

    try:
        unknowns = reset_unknowns()
    except (model.ModelError, BenchError) as error:
        print(f"logic: reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"logic: reset test in icarus, {unknowns} output bits unknown", flush=True)

    print(f"failures = {failures}")
    print(f"cases_passed = {passed}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
