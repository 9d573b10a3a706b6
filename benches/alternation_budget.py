# Alternation budget by device group

import argparse
import concurrent.futures
import math
import os
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import doubler  # noqa: E402
from benches.lib import ngspice, waves  # noqa: E402

CELLS = ("bias", "tune_vi", "fwd_buffer", "quad_buffer", "cml_div2", "cml2cmos", "tspc_div")
EXTRACTED = ROOT / "build" / "extracted" / "ring_core.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
CORNERS = {
    "typ": {"process": "tt", "passives": "typ", "temp": 25.0, "vdd": 1.2, "vcc": 1.8},
    "slow": {"process": "ss", "passives": "wcs", "temp": 125.0, "vdd": 1.14, "vcc": 1.71},
    "fast": {"process": "ff", "passives": "bcs", "temp": -40.0, "vdd": 1.26, "vcc": 1.89},
}
MISMATCH_DEVICES = ("npn13G2", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh",
                    "cap_cmim")

# Each group is a subcircuit and a pattern that the device lines in it carry their mismatch by. The extracted core
# has lost its instance names, so its devices are told apart by their model and the nets on their terminals
# (collector, base, emitter of an npn13G2; either channel end of a MOS, which the extraction may swap).
PHASE = r"(?:ip|in|qp|qn)"
RING_TAIL = r"xstage_[iq]_(?:pair|latch)_tail"
DOUBLER_TAIL = r"(?:dbl_[pn]|xdoubler_latch_[iq])"
GROUPS = {
    "ring loads": [("ring_core", rf"x\S+ (?:{PHASE} vcc|vcc {PHASE}) \S+ rppd\b")],
    "ring pairs and latches": [("ring_core", rf"x\S+ \S+ \S+ {RING_TAIL} \S+ npn13g2\b")],
    "ring tails": [("ring_core", rf"x\S+ (?:{RING_TAIL} \S+ \S+|\S+ \S+ {RING_TAIL}) \S+ sg13_hv_nmos\b")],
    "bank": [("ring_core", r"x\S+ .*\bxbank_[iq]_plate_\w+\b")],
    "doubler pairs": [("ring_core", r"x\S+ .*\bxdoubler_(?:base|collector|reference)\w*\b")],
    "doubler tails": [("ring_core", rf"x\S+ (?:{DOUBLER_TAIL} \S+ \S+|\S+ \S+ {DOUBLER_TAIL}) \S+ sg13_hv_nmos\b")],
    "fwd_buffer": [("fwd_buffer", r"x")],
    "fwd_buffer stage 1 pair": [("fwd_buffer", r"xq1")],
}
EVERYTHING = "all devices"


def header(corner, seed):
    """Model header of one mismatch sample at a corner, the kit's mismatch sections with a fixed seed."""
    values = CORNERS[corner]
    process, passives = values["process"], values["passives"]
    hbt = "hbt_typ" if passives == "typ" else f"hbt_{passives}"
    lines = [f"* {corner} mismatch sample {seed}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}_mismatch",
             f".lib {MODELS}/cornerMOShv.lib mos_{process}_mismatch",
             f".lib {MODELS}/cornerRES.lib res_{passives}_mismatch",
             f".lib {MODELS}/cornerCAP.lib cap_{passives}_mismatch",
             f".lib {MODELS}/cornerHBT.lib {hbt}_mismatch",
             f".lib {MODELS}/cornerDIO.lib dio_{process}",
             f".option seed={seed}",
             f".temp {values['temp']:g}",
             f".param vdd={values['vdd']:g}",
             f".param vcc={values['vcc']:g}"]
    return "\n".join(lines) + "\n"


def cells(extracted=None):
    """The extracted ring core and the schematic of every other block."""
    extracted = EXTRACTED if extracted is None else Path(extracted)
    if not extracted.is_file():
        raise ngspice.SimulationError(f"{extracted} does not exist: run signoff extract signoff/gurix.toml ring_core")
    text = extracted.read_text()
    if not re.search(r"(?im)^\s*\.subckt\s+ring_core\s", text):
        raise ngspice.SimulationError(f"{extracted} holds no ring_core")
    return text + "\n" + "".join((ROOT / "spice" / f"{cell}.spice").read_text() + "\n" for cell in CELLS)


def keep_mismatch(netlist, group, leave_out=False):
    """The netlist with mm_ok=0 on every kit device outside the group, or inside it with leave_out; None keeps every
    device's mismatch."""
    if group is None:
        return netlist
    wanted = GROUPS[group]
    devices = re.compile(r"\s(" + "|".join(MISMATCH_DEVICES) + r")(\s|$)", re.I)
    rows, subcircuit = [], None
    for line in netlist.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuit = words[1]
        elif words and words[0].lower() == ".ends":
            subcircuit = None
        body = line.split(";")[0]
        if words and words[0].lower().startswith("x") and devices.search(body):
            inside = any(subcircuit == name and re.match(pattern, body.strip(), re.I) for name, pattern in wanted)
            if inside == leave_out:
                line = body.rstrip() + " mm_ok=0"
        rows.append(line)
    return "\n".join(rows)


def search(folder, header_path, netlist_path):
    """Band and vtune that put the forwarded clock at 6.4 GHz, with every device's mismatch."""
    files = (header_path, netlist_path, folder)
    band = doubler.choose_band(files, doubler.RING_HZ)
    band, vtune, _ = doubler.choose_vtune(files, band, doubler.RING_HZ)
    return band, vtune


def final(folder, header_path, netlist_path, band, vtune, vcc):
    table = doubler.final_run((header_path, netlist_path, folder), band, vtune)
    found, _ = doubler.figures(table, vcc, doubler.RING_HZ)
    return found


def sample(folder, corner, seed, groups, workers, leave_out=False):
    """{group: figures} of one mismatch sample; the search runs once, with every device's mismatch."""
    folder = Path(folder) / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header(corner, seed))
    text = cells()
    paths = {}
    for group in [None, *groups]:
        label = "all" if group is None else re.sub(r"\W+", "_", group)
        paths[group] = folder / f"cells_{label}.spice"
        paths[group].write_text(keep_mismatch(text, group, leave_out))

    # find the band and vtune once
    print(f"sample {seed} at {corner}: searching the band", flush=True)
    band, vtune = search(folder / "search", header_path, paths[None])
    print(f"sample {seed}: band {band}, vtune {vtune:.4f} V", flush=True)

    # run every group at that point
    vcc = CORNERS[corner]["vcc"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {group: pool.submit(final, folder / ("all" if group is None else re.sub(r"\W+", "_", group)),
                                      header_path, paths[group], band, vtune, vcc) for group in paths}
        found = {}
        for group, future in futures.items():
            found[EVERYTHING if group is None else group] = future.result()
            print(f"sample {seed}: {EVERYTHING if group is None else group}: alternation "
                  f"{found[EVERYTHING if group is None else group]['alternation_ps']:.3f} ps", flush=True)
    return found


def summary(samples):
    """[(group, worst alternation, rms alternation, worst duty)] over the samples, every group in each sample."""
    if not samples:
        raise waves.MeasurementError("no sample to sum up")
    groups = list(samples[0])
    rows = []
    for group in groups:
        if any(group not in found for found in samples):
            raise waves.MeasurementError(f"group {group} is missing from a sample")
        alternation = numpy.array([found[group]["alternation_ps"] for found in samples])
        duty = [found[group]["duty_pct"] for found in samples]
        rows.append((group, float(alternation.max()), float(math.sqrt(numpy.mean(alternation ** 2))),
                     max(duty, key=lambda value: abs(value - 50))))
    return rows


def table_text(rows, corner, count, leave_out=False):
    """The budget as an RST list-table."""
    lines = [f".. Alternation budget at {corner}, {count} mismatch samples, written by benches/alternation_budget.py",
             "", ".. list-table::", "   :header-rows: 1", "",
             f"   * - Device group {'without' if leave_out else 'with'} its mismatch", "     - Worst alternation (ps)", "     - RMS alternation (ps)",
             "     - Duty farthest from 50 (%)"]
    for group, worst, rms, duty in rows:
        lines += [f"   * - {group}", f"     - {worst:.2f}", f"     - {rms:.2f}", f"     - {duty:.2f}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="alternation at 6.4 GHz with one device group's mismatch at a time")
    parser.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4])
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--folder", default="build/alternation_budget")
    parser.add_argument("--leave-out", action="store_true", help="switch off each group's mismatch and keep the rest")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()

    # Use the kit's own ngspice start-up file, which loads the PSP and resistor models, because this script runs
    # outside the sign-off command that would give it one.
    os.environ["SPICE_USERINIT_DIR"] = str(KIT)
    os.environ["PDK"] = "ihp-sg13g2"
    for model in ("cornerHBT.lib", "cornerMOShv.lib"):
        if not (MODELS / model).is_file():
            raise ngspice.SimulationError(f"{MODELS / model} does not exist")

    # one sample after the other, each with its groups side by side
    samples = [sample(folder, arguments.corner, seed, list(GROUPS), arguments.workers, arguments.leave_out)
               for seed in arguments.seeds]
    text = table_text(summary(samples), arguments.corner, len(samples), arguments.leave_out)
    (folder / f"table_{arguments.corner}.rst").write_text(text)
    print(text)
    print(f"table written to {folder / f'table_{arguments.corner}.rst'}", flush=True)


if __name__ == "__main__":
    ngspice.entry("alternation budget", main)
