# Logic flow bench

"""Runs the logic through the stock OpenROAD flow and reports slack and violations."""

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
REPORT_SCRIPT = ROOT / "flow" / "final_report.tcl"
KIT_LIB_DIR = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
PLATFORM_PATH = Path("ihp-sg13g2") / "gurix_logic" / "base"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.", re.M)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.", re.M)
DRC_ENTRY = re.compile(r"^violation type:", re.M)
SETUP_PROBLEMS = re.compile(r"^Warning: There (?:is|are) \d+ .*(?:no clock|loop|unclocked).*$", re.M)


class FlowError(RuntimeError):
    pass


def number(text, what):
    """A float from a report field; anything else (INF, nan, words) raises."""
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"garbled {what}: {text!r}")
    return float(text)


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"garbled {what}: {text!r}")
    return int(text)


def parse_timing(text):
    """Worst setup and hold slack in ns from one corner's report."""
    problems = SETUP_PROBLEMS.findall(text)
    if problems:
        raise FlowError("constraints incomplete: " + "; ".join(problems))
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        key = "setup" if kind == "max" else "hold"
        if key in found:
            raise FlowError(f"worst {key} slack reported twice")
        found[key] = number(value, f"worst {key} slack")
    missing = [key for key in ("setup", "hold") if key not in found]
    if missing:
        raise FlowError("no worst " + " or ".join(missing) + " slack in the report")
    return found


def parse_antennas(text):
    """Nets that break the antenna rule, from check_antennas."""
    values = ANTENNA_NETS.findall(text)
    if len(values) != 1:
        raise FlowError(f"expected one antenna net count, found {len(values)}")
    return count(values[0], "antenna net count")


def parse_drc_report(text):
    """Violations listed in the detailed router's final report; an empty report is clean."""
    entries = len(DRC_ENTRY.findall(text))
    if text.strip() and entries == 0:
        raise FlowError("router report holds no violation entries but is not empty")
    return entries


def parse_route_log(text):
    """The detailed router's count after its last iteration."""
    values = ROUTER_COUNT.findall(text)
    if not values:
        raise FlowError("no violation count in the detailed-route log")
    return count(values[-1], "router violation count")


def worst(corners):
    """Least setup and hold slack over the corners, with the corner of each."""
    if not corners:
        raise FlowError("no corner reported")
    result = {}
    for key in ("setup", "hold"):
        corner = min(corners, key=lambda name: corners[name][key])
        result[key] = (corners[corner][key], corner)
    return result


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} missing")
    return path.read_text(errors="replace")


def run_flow(work):
    print(f"flow: running flow/run.sh in {work}", flush=True)
    environment = dict(os.environ, FLOW_WORK=str(work))
    result = subprocess.run(["sh", str(RUN_SCRIPT)], cwd=ROOT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh failed with exit code {result.returncode}")


def report_corner(work, corner):
    work = work.resolve()
    results = work / "results" / PLATFORM_PATH
    liberty = KIT_LIB_DIR / CORNERS[corner]
    for path in (results / "6_final.odb", results / "6_final.spef", liberty):
        if not path.is_file():
            raise FlowError(f"{path} missing")
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIBERTY=str(liberty),
                       FLOW_SDC=str(work / "design" / "constraint.sdc"), FLOW_CORNER=corner)
    report = work / f"final_{corner}.rpt"
    with open(report, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(REPORT_SCRIPT)],
                                cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"openroad report at {corner} failed with exit code {result.returncode}, see {report}")
    text = read(report)
    if f"corner {corner}" not in text:
        raise FlowError(f"{report} does not name corner {corner}")
    return parse_timing(text), parse_antennas(text)


def main():
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            print(f"flow: {tool} not found", file=sys.stderr)
            return 1
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"

    try:
        run_flow(work)

        # Time both corners, each in its own session
        with concurrent.futures.ThreadPoolExecutor(len(CORNERS)) as pool:
            jobs = {corner: pool.submit(report_corner, work, corner) for corner in CORNERS}
            reports = {corner: job.result() for corner, job in jobs.items()}
        timing = {corner: report[0] for corner, report in reports.items()}
        antennas = max(report[1] for report in reports.values())
        for corner, slack in timing.items():
            print(f"flow: {corner} setup slack {slack['setup']:.4f} ns, hold slack {slack['hold']:.4f} ns", flush=True)

        # Count router and antenna violations
        reports_dir = work / "reports" / PLATFORM_PATH
        logs_dir = work / "logs" / PLATFORM_PATH
        drc = parse_drc_report(read(reports_dir / "5_route_drc.rpt"))
        router = parse_route_log(read(logs_dir / "5_2_route.log"))
        if drc != router:
            raise FlowError(f"router report lists {drc} violations but its log counts {router}")
        print(f"flow: {drc} router violations, {antennas} antenna nets", flush=True)
        slack = worst(timing)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: worst setup at {slack['setup'][1]}, worst hold at {slack['hold'][1]}", flush=True)
    print(f"setup_slack_ns = {slack['setup'][0]:.4f}")
    print(f"hold_slack_ns = {slack['hold'][0]:.4f}")
    print(f"violations = {drc + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
