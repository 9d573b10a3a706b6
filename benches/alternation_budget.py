# Alternation sensitivity budget

import argparse
import concurrent.futures
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import doubler  # noqa: E402
from benches.lib import ngspice, units, waves  # noqa: E402

CELLS = ("bias", "tune_vi", "fwd_buffer", "quad_buffer", "cml_div2", "cml_div2_light", "cml2cmos", "tspc_div")
EXTRACTED = ROOT / "build" / "extracted" / "ring_core.reduced.spice"
LOADS = ROOT / "benches" / "loads.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
CORNERS = {
    "typ": {"process": "tt", "passives": "typ", "temp": 25.0, "vdd": 1.2, "vcc": 1.8},
    "slow": {"process": "ss", "passives": "wcs", "temp": 125.0, "vdd": 1.14, "vcc": 1.71},
    "fast": {"process": "ff", "passives": "bcs", "temp": -40.0, "vdd": 1.26, "vcc": 1.89},
}
MODEL_NAMES = ("npn13g2", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim",
               "cparasitic")

# The couplings settle with a time constant of about 2 ns, so every run reads the two last windows of 16 periods
# after 14 ns and a group whose windows differ by more than SETTLED_PS fails.
STOP = 14e-9
PERIODS = 16
SETTLED_PS = 0.05
TARGET_HZ = doubler.RING_HZ

# kit spread
BOLTZMANN_OVER_Q = 8.617333e-5
HBT_AREA_SIGMA = 0.1
SIGMA_COPIES = 200
SIGMA_SEED = 1
SIGMA_HZ = 1e9

# runs at a time under the sign-off command, which GURIX_WORKERS lowers as in the other benches
WORKERS = 4

# Offsets, small enough that the response stays linear
OFFSETS = {"base": (1e-3, 1e3, "mV"), "load": (0.01, 100, "%"), "bank": (1e-15, 1e15, "fF")}

# The extracted core has lost its instance names, so its devices are found by model and by the nets on their
# terminals (collector, base, emitter of an npn13G2, either end of an rppd). A base item steps a voltage in series
# with the bases of its pattern. A load or bank item steps the resistance or capacitance of its own side up, and
# that of the other side for the step down, because a negative element would be needed otherwise.
# (group, devices, kind, cell, pattern after the instance name, net, (pattern, net) of the other side)
ITEMS = (
    ("doubler I pair", "xqip units", "base", "ring_core", r"\S+ xdoubler_base_ip dbl_p \S+ npn13g2",
     "xdoubler_base_ip", None),
    ("doubler Q pair", "xqqp units", "base", "ring_core", r"\S+ xdoubler_base_qp dbl_n \S+ npn13g2",
     "xdoubler_base_qp", None),
    ("doubler latches and loads", "I latch, xlatch_ip units", "base", "ring_core",
     r"xdoubler_collector_ip xdoubler_collector_in xdoubler_latch_i \S+ npn13g2", "xdoubler_collector_in", None),
    ("doubler latches and loads", "Q latch, xlatch_qp units", "base", "ring_core",
     r"xdoubler_collector_qp xdoubler_collector_qn xdoubler_latch_q \S+ npn13g2", "xdoubler_collector_qn", None),
    ("doubler latches and loads", "I loads, xload_ip against xload_in", "load", "ring_core",
     r"(?:xdoubler_collector_ip vcc|vcc xdoubler_collector_ip) \S+ rppd", "vcc",
     (r"(?:xdoubler_collector_in vcc|vcc xdoubler_collector_in) \S+ rppd", "vcc")),
    ("doubler latches and loads", "Q loads, xload_qp against xload_qn", "load", "ring_core",
     r"(?:xdoubler_collector_qp vcc|vcc xdoubler_collector_qp) \S+ rppd", "vcc",
     (r"(?:xdoubler_collector_qn vcc|vcc xdoubler_collector_qn) \S+ rppd", "vcc")),
    ("ring pairs", "xstage_i, bases on ip", "base", "ring_core", r"qn ip xstage_i_pair_tail \S+ npn13g2", "ip", 
     None),
    ("ring pairs", "xstage_q, bases on qp", "base", "ring_core", r"ip qp xstage_q_pair_tail \S+ npn13g2", "qp", 
     None),
    ("ring latches", "xstage_i, bases on qp", "base", "ring_core", r"qn qp xstage_i_latch_tail \S+ npn13g2", "qp",
     None),
    ("ring latches", "xstage_q, bases on in", "base", "ring_core", r"ip in xstage_q_latch_tail \S+ npn13g2", "in",
     None),
    ("ring loads", "xstage_i, load on qp against qn", "load", "ring_core", r"(?:qp vcc|vcc qp) \S+ rppd", "vcc",
     (r"(?:qn vcc|vcc qn) \S+ rppd", "vcc")),
    ("ring loads", "xstage_q, load on ip against in", "load", "ring_core", r"(?:ip vcc|vcc ip) \S+ rppd", "vcc",
     (r"(?:in vcc|vcc in) \S+ rppd", "vcc")),
    ("bank", "xbank_i, qp against qn", "bank", "ring_core", r"\S+ xbank_i_plate_\w+ cap_cmim", "qp", (None, "qn")),
    ("bank", "xbank_q, ip against in", "bank", "ring_core", r"\S+ xbank_q_plate_\w+ cap_cmim", "ip", (None, "in")),
    ("fwd_buffer stage 1 pair", "xq1p units", "base", "fwd_buffer", r"stage1_n base_p tail1 \S+ npn13g2", "base_p",
     None),
)
LOAD_TAGS = {"doubler load": "dbl", "ring load": "ring"}


def header(corner):
    """Model header of the corner with the kit's nominal sections."""
    values = CORNERS[corner]
    process, passives = values["process"], values["passives"]
    hbt = "hbt_typ" if passives == "typ" else f"hbt_{passives}"
    lines = [f"* {corner}, nominal models",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".lib {MODELS}/cornerMOShv.lib mos_{process}",
             f".lib {MODELS}/cornerRES.lib res_{passives}",
             f".lib {MODELS}/cornerCAP.lib cap_{passives}",
             f".lib {MODELS}/cornerHBT.lib {hbt}",
             f".lib {MODELS}/cornerDIO.lib dio_{process}",
             f".temp {values['temp']:g}",
             f".param vdd={values['vdd']:g}",
             f".param vcc={values['vcc']:g}"]
    return "\n".join(lines) + "\n"


def mismatch_header(text, seed):
    """A nominal header with the kit's mismatch sections and a fixed seed, for the spread decks."""
    text, count = re.subn(r"(?m)^(\.lib \S+ (?:mos|res|cap|hbt)_[a-z]+)\s*$", r"\1_mismatch", text)
    if count != 5 or "_mismatch_mismatch" in text:
        raise ngspice.SimulationError(f"the header gives {count} of the 5 model sections that have mismatch")
    return text + f".option seed={seed}\n"


def setting(corner):
    """Name, temperature, vcc and nominal header of one of the script's own corners."""
    values = CORNERS[corner]
    return {"name": corner, "temp": values["temp"], "vcc": values["vcc"], "header": header(corner)}


def signoff_setting():
    """The same from the sign-off command's corner and header."""
    found = ngspice.corner()
    if found["seed"]:
        raise ngspice.SimulationError("the budget runs on nominal models, and the sign-off command gave a seed")
    header_path = Path(os.environ["SIGNOFF_HEADER"])
    return {"name": found["name"], "temp": found["temp"], "vcc": found["vcc"], "header": header_path.read_text()}


def cells(extracted=None):
    """The extracted ring core and the schematic of every other block."""
    extracted = EXTRACTED if extracted is None else Path(extracted)
    if not extracted.is_file():
        raise ngspice.SimulationError(f"{extracted} does not exist: run make extracted")
    text = extracted.read_text()
    if not re.search(r"(?im)^\s*\.subckt\s+ring_core\s", text):
        raise ngspice.SimulationError(f"{extracted} holds no ring_core")
    return text + "\n" + "".join((ROOT / "spice" / f"{cell}.spice").read_text() + "\n" for cell in CELLS)


def subcircuit_span(lines, cell):
    """(first, last) line index of the .subckt and .ends of cell."""
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line, re.I)), None)
    if start is None:
        raise ngspice.SimulationError(f"no subcircuit {cell} in the netlist")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)),
               None)
    if end is None:
        raise ngspice.SimulationError(f"subcircuit {cell} has no .ends")
    return start, end


def add_lines(text, cell, rows):
    """text with rows written at the end of cell."""
    lines = text.split("\n")
    _, end = subcircuit_span(lines, cell)
    return "\n".join(lines[:end] + list(rows) + lines[end:])


def split_net(text, cell, pattern, net, label):
    """(text, count): net on the devices of cell whose line after the instance name matches pattern renamed
    NET_LABEL. The devices' other terminals and every other line stay as they were, and no device found raises."""
    lines = text.split("\n")
    start, end = subcircuit_span(lines, cell)
    wanted = re.compile(pattern + r"\b", re.I)
    renamed, count = f"{net}_{label}", 0
    for index in range(start + 1, end):
        body, _, comment = lines[index].partition(";")
        words = body.split()
        if not words or not words[0].lower().startswith("x") or not wanted.match(" ".join(words[1:])):
            continue
        model = next((position for position, word in enumerate(words) if word.lower() in MODEL_NAMES), None)
        if model is None or net not in words[1:model]:
            raise ngspice.SimulationError(f"{cell}: {words[0]} matches {pattern} but has no terminal {net}")
        words = [renamed if 0 < position < model and word == net else word for position, word in enumerate(words)]
        lines[index] = " ".join(words) + (f" ;{comment}" if comment else "")
        count += 1
    if not count:
        raise ngspice.SimulationError(f"{cell}: no device matches {pattern}")
    return "\n".join(lines), count


def matched(text, cell, pattern):
    """Words of each device line of cell whose line after the instance name matches pattern."""
    lines = text.split("\n")
    start, end = subcircuit_span(lines, cell)
    wanted = re.compile(pattern + r"\b", re.I)
    found = []
    for index in range(start + 1, end):
        words = lines[index].split(";")[0].split()
        if words and words[0].lower().startswith("x") and wanted.match(" ".join(words[1:])):
            found.append(words)
    if not found:
        raise ngspice.SimulationError(f"{cell}: no device matches {pattern}")
    return found


def geometry(words):
    """(w, l) of one device line."""
    values = dict(word.split("=", 1) for word in words if "=" in word)
    if "w" not in values or "l" not in values:
        raise ngspice.SimulationError(f"{words[0]} gives no w and l")
    return values["w"], values["l"]


def devices(text):
    """Count of each item's devices, and the geometry of each load size and of the bank unit, read from the
    netlist, so the budget follows the drawn circuit."""
    counts, sizes, missing = {}, {}, []
    for item in ITEMS:
        _, _, kind, cell, pattern, _, _ = item
        try:
            found = matched(text, cell, pattern)
        except ngspice.SimulationError:
            missing.append(item[1])
            continue
        counts[item_name(item)] = len(found)
        if kind == "base":
            continue
        size = load_size(item) if kind == "load" else "bank unit"
        shapes = {geometry(words) for words in found}
        if len(shapes) != 1 or sizes.get(size, shapes) != shapes:
            raise ngspice.SimulationError(f"{item[1]}: devices of more than one size {sorted(shapes)}")
        sizes[size] = shapes
    if missing:
        raise ngspice.SimulationError(f"no devices in the netlist for {', '.join(missing)}")
    return counts, {size: next(iter(shapes)) for size, shapes in sizes.items()}


def with_offset(text, item, step, load_ohms=None):
    """The netlist with one item's offset, step being +1 or -1 times its size: a voltage in series with one side's
    bases, a series resistance on one side's load or a capacitance on one side's phase."""
    _, _, kind, cell, pattern, net, other = item
    size = OFFSETS[kind][0]
    if kind == "base":
        text, _ = split_net(text, cell, pattern, net, "offset")
        return add_lines(text, cell, [f"voffset {net}_offset {net} dc {step * size:.6e}"])
    if step < 0:
        pattern, net = other
    if kind == "bank":
        return add_lines(text, cell, [f"cbank_offset {net} vss {size:.6e}"])
    if load_ohms is None:
        raise ngspice.SimulationError(f"{item[1]}: no load resistance given")
    text, _ = split_net(text, cell, pattern, net, "offset")
    return add_lines(text, cell, [f"roffset {net}_offset {net} {size * load_ohms:.6e}"])


def swap_divider_clock(loads):
    """The ring's loads with the divider's first stage clocked from in and ip swapped."""
    found = re.subn(r"(?m)^(xdiv1 \S+ \S+) ip in ", r"\1 in ip ", loads)
    if found[1] != 1:
        raise ngspice.SimulationError(f"the loads hold {found[1]} xdiv1 lines clocked from ip and in, 1 expected")
    return found[0]


def chain_deck(header_path, netlist_path, loads_path, band, vtune, table, retry=False, klu=True):
    step = doubler.FINAL_STEP / 2 if retry else doubler.FINAL_STEP
    text = doubler.deck(header_path, netlist_path, band, vtune, STOP, step, table, retry=retry, klu=klu)
    include = f".include {LOADS}"
    if include not in text:
        raise ngspice.SimulationError("the doubler chain deck no longer includes benches/loads.spice")
    return text.replace(include, f".include {loads_path}")


def simulate(folder, name, header_path, netlist_path, loads_path, band, vtune):
    """Run one chain deck to STOP with the doubler bench's fallbacks and return its table."""
    tries = [(chain_deck(header_path, netlist_path, loads_path, band, vtune, f"{name}.txt"), name, "KLU"),
             (chain_deck(header_path, netlist_path, loads_path, band, vtune, f"{name}.txt", klu=False), name,
              "the own solver"),
             (chain_deck(header_path, netlist_path, loads_path, band, vtune, f"{name}_retry.txt", retry=True,
                         klu=False), f"{name}_retry", "the own solver, every node shunted, half the step")]
    index, _ = ngspice.run_tries(tries, folder)
    return waves.read_table(Path(folder) / f"{tries[index][1]}.txt")


def windows(table):
    """Signed alternation (ps) of the two last windows of PERIODS periods of the forwarded clock, and its
    frequency (Hz) over both."""
    time = table["time"]
    edges = waves.crossings(time, table["v(fwd_p)"] - table["v(fwd_n)"])
    ring_edges = waves.crossings(time, table["v(ip)"] - table["v(in)"])
    if len(edges) < 2 * PERIODS + 1:
        raise waves.MeasurementError(f"{len(edges)} forwarded clock edges, {2 * PERIODS + 1} needed")
    early, late = edges[-(2 * PERIODS + 1):-PERIODS], edges[-(PERIODS + 1):]
    found = [waves.signed_alternation(window, ring_edges) * 1e12 for window in (early, late)]
    return found[0], found[1], 2 * PERIODS / (late[-1] - early[0])


def settled(name, table):
    """Signed alternation (ps) of the last window, which must agree with the window before it."""
    early, late, frequency = windows(table)
    print(f"{name}: {late:+.4f} ps, window before {early:+.4f} ps, {frequency / 1e9:.4f} GHz", flush=True)
    if abs(late - early) > SETTLED_PS:
        raise waves.MeasurementError(f"{name}: the two last windows differ by {abs(late - early):.3f} ps, "
                                     f"over {SETTLED_PS} ps")
    return late, frequency


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def load_size(item):
    return "doubler load" if item[0].startswith("doubler") else "ring load"


def pair_sigma(temp, units_a_side):
    """sigma of a pair's base offset (V) from the npn13G2 area error of each unit."""
    return thermal_voltage(temp) * HBT_AREA_SIGMA * math.sqrt(2 / units_a_side)


def spread_deck(header_path, copies, sizes):
    """Copies of each load size at 0.1 V and of the bank unit driven at SIGMA_HZ, every copy its own draw."""
    loads = [(LOAD_TAGS[size], *sizes[size]) for size in LOAD_TAGS]
    rows = ["* Load and bank unit spread", f".include {header_path}", "vtop top 0 dc 0.1"]
    for tag, width, length in loads:
        for copy in range(copies):
            rows.append(f"v{tag}{copy} top {tag}{copy} dc 0")
            rows.append(f"x{tag}{copy} {tag}{copy} 0 0 rppd w={width} l={length}")
    rows.append("vac drive 0 dc 0 ac 1")
    for copy in range(copies):
        rows.append(f"vcap{copy} drive cap{copy} dc 0")
        rows.append(f"xcap{copy} cap{copy} 0 cap_cmim w={sizes['bank unit'][0]} l={sizes['bank unit'][1]}")
    rows += [".control", "set num_threads=1", "op"]
    for tag, _, _ in loads:
        rows += [f"let r{tag}{copy} = 0.1 / i(v{tag}{copy})" for copy in range(copies)]
        rows += [f"print r{tag}{copy}" for copy in range(copies)]
    rows.append(f"ac lin 1 {SIGMA_HZ:g} {SIGMA_HZ:g}")
    rows += [f"let c{copy} = imag(i(vcap{copy})) / (2 * pi * {SIGMA_HZ:g})" for copy in range(copies)]
    rows += [f"print c{copy}" for copy in range(copies)]
    rows += [".endc", ".end"]
    return "\n".join(rows) + "\n"


def passive_spread(folder, header_text, sizes, copies=SIGMA_COPIES, seed=SIGMA_SEED):
    """{size: (mean, relative sigma)} of the doubler load, the ring load and the bank unit under the kit's
    mismatch models."""
    header_path = Path(folder) / "spread_header.spice"
    header_path.parent.mkdir(parents=True, exist_ok=True)
    header_path.write_text(mismatch_header(header_text, seed))
    log = ngspice.run(spread_deck(header_path, copies, sizes), folder, "spread")
    prefixes = {size: f"r{tag}" for size, tag in LOAD_TAGS.items()} | {"bank unit": "c"}
    found = ngspice.values(log, [f"{prefix}{copy}" for prefix in prefixes.values() for copy in range(copies)])
    spread = {}
    for size, prefix in prefixes.items():
        values = numpy.abs(numpy.array([found[f"{prefix}{copy}"] for copy in range(copies)]))
        spread[size] = (float(values.mean()), float(values.std(ddof=1) / values.mean()))
    return spread


def sigma_of(item, temp, spread, band, count):
    """(sigma in the offset's own unit, its source) of one item of count devices a side."""
    kind = item[2]
    scale = OFFSETS[kind][1]
    if kind == "base":
        volts = pair_sigma(temp, count)
        return volts * scale, f"VT x 0.1 x sqrt(2/{count}), npn13G2 area error"
    if kind == "load":
        size = load_size(item)
        share = spread[size][1] * math.sqrt(2 / count)
        return share * scale, (f"sqrt(2/{count}) x {spread[size][1] * 100:.3f} % of one of {count} parallel rppd, "
                               "rppd mismatch Monte Carlo")
    capacitance, share = spread["bank unit"]
    farads = capacitance * share * math.sqrt(2 * band)
    return farads * scale, f"sqrt(2 x {band}) units x {share * 100:.3f} % of {capacitance * 1e15:.1f} fF, cap_cmim mismatch Monte Carlo"


def table_text(rows, systematic, corner, rss, nominal):
    """The budget as an RST list-table, ranked by sensitivity times spread."""
    lines = [f".. Alternation sensitivity budget at {corner}, written by benches/alternation_budget.py", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Group", "     - Devices", "     - Offset", "     - Step up, step down (ps)",
             "     - Sensitivity", "     - Sigma", "     - Sensitivity x sigma (ps)", "     - Source of sigma"]
    blank = ["     -"] * 4
    for row in sorted(rows, key=lambda row: -abs(row["product_ps"])):
        lines += [f"   * - {row['group']}", f"     - {row['item']}",
                  f"     - +/-{row['offset']:g} {row['unit']}",
                  f"     - {row['up_ps'] - nominal:+.3f}, {row['down_ps'] - nominal:+.3f}",
                  f"     - {row['sensitivity_ps']:+.4f} ps/{row['unit']}",
                  f"     - {row['sigma']:.4g} {row['unit']}", f"     - {row['product_ps']:+.4f}",
                  f"     - {row['source']}"]
    lines += ["   * - Root-sum-square of the random groups", *blank, "     -", f"     - {rss:.4f}", "     - one sigma"]
    lines += ["   * - Nominal signed alternation", "     - every device at its nominal value", *blank[:3], "     -",
              f"     - {nominal:+.4f}", "     - systematic"]
    for row in systematic:
        lines += [f"   * - {row['group']}", f"     - {row['item']}", *blank, f"     - {row['product_ps']:+.4f}",
                  "     - systematic"]
    return "\n".join(lines) + "\n"


def item_name(item):
    return re.sub(r"\W+", "_", f"{item[0]} {item[1]}").strip("_").lower()


def search(folder, header_path, netlist_path, corner):
    """Band and vtune that put the ring at TARGET_HZ with the nominal netlist."""
    files = (header_path, netlist_path, folder)
    band, vtune, gain = doubler.start_point(files, corner, TARGET_HZ)
    return band, vtune, gain


def budget(folder, corner, workers, text):
    """Sensitivity, sigma and product of every item, and the systematic terms, at one corner's nominal models."""
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(corner["header"])
    loads_text = LOADS.read_text()

    # write the nominal netlist with its unit sets merged and the full one beside it
    def merged(body, name):
        body, count, instances = units.merge(body)
        path = folder / f"{name}.spice"
        path.write_text(f"* {name}: {count} npn13G2 units as {instances} instances (benches/lib/units.py)\n" + body)
        return path

    nominal_path = merged(text, "cells_nominal")
    full_path = folder / "cells_units.spice"
    full_path.write_text(text)
    swapped_loads = folder / "loads_divider_swapped.spice"
    swapped_loads.write_text(swap_divider_clock(loads_text))

    # read the devices of each item from the netlist
    counts, sizes = devices(text)
    for item in ITEMS:
        print(f"{item[0]}, {item[1]}: {counts[item_name(item)]} devices a side", flush=True)

    # measure the kit spread
    print(f"spread of the loads {sizes['doubler load']} and {sizes['ring load']} and the bank unit "
          f"{sizes['bank unit']}, {SIGMA_COPIES} copies at {corner['name']}", flush=True)
    spread = passive_spread(folder / "spread", corner["header"], sizes)
    for size, (mean, share) in spread.items():
        print(f"{size}: mean {mean:.5g}, sigma {share * 100:.4f} %", flush=True)

    # find the band and vtune once at nominal
    print(f"searching the band at {corner['name']}", flush=True)
    band, vtune, gain = search(folder / "search", header_path, nominal_path, corner)
    print(f"band {band}, vtune {vtune:.4f} V", flush=True)

    # nominal run, then the offset and swapped runs at that point
    jobs = {"nominal": (nominal_path, LOADS), "nominal_units": (full_path, LOADS),
            "divider_swapped": (nominal_path, swapped_loads)}
    for item in ITEMS:
        ohms = spread[load_size(item)][0] / counts[item_name(item)] if item[2] == "load" else None
        for step, label in ((1, "up"), (-1, "down")):
            body = with_offset(text, item, step, ohms)
            jobs[f"{item_name(item)}_{label}"] = (merged(body, f"cells_{item_name(item)}_{label}"), LOADS)

    print(f"{len(jobs)} runs to {STOP * 1e9:g} ns, {workers} at a time", flush=True)
    results, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(simulate, folder / "runs", name, header_path, netlist, loads, band, vtune)
                   for name, (netlist, loads) in jobs.items()}
        for name, future in futures.items():
            try:
                results[name] = settled(name, future.result())
            except (ngspice.SimulationError, waves.MeasurementError) as error:
                print(f"{name} failed: {error}", flush=True)
                failed.append(name)
    if failed:
        raise waves.MeasurementError(f"{len(failed)} of {len(jobs)} runs failed: {', '.join(failed)}")

    nominal, frequency = results["nominal"]
    if abs(frequency / (2 * TARGET_HZ) - 1) > doubler.TOLERANCE:
        raise waves.MeasurementError(f"nominal run at {frequency / 1e9:.4f} GHz, not within 1 % of "
                                     f"{2 * TARGET_HZ / 1e9:.4g} GHz")
    print(f"nominal {nominal:+.4f} ps, with every unit drawn {results['nominal_units'][0]:+.4f} ps", flush=True)

    # sensitivity times spread
    rows = []
    for item in ITEMS:
        offset, scale, unit = OFFSETS[item[2]]
        up, down = results[f"{item_name(item)}_up"][0], results[f"{item_name(item)}_down"][0]
        sensitivity = (up - down) / (2 * offset * scale)
        sigma, source = sigma_of(item, corner["temp"], spread, band, counts[item_name(item)])
        rows.append({"group": item[0], "item": item[1], "offset": offset * scale, "unit": unit, "up_ps": up,
                     "down_ps": down, "sensitivity_ps": sensitivity, "sigma": sigma,
                     "product_ps": sensitivity * sigma, "source": source})
        print(f"{item[0]}, {item[1]}: {sensitivity:+.4f} ps/{unit} x {sigma:.4g} {unit} = "
              f"{sensitivity * sigma:+.4f} ps (up {up - nominal:+.4f}, down {down - nominal:+.4f})", flush=True)
    systematic = [{"group": "divider loading", "item": "xdiv1 clocked from in and ip, less from ip and in",
                   "product_ps": results["divider_swapped"][0] - nominal}]
    rss = math.sqrt(sum(row["product_ps"] ** 2 for row in rows))
    return {"corner": corner["name"], "band": band, "vtune_v": vtune, "ring_gain_hz_per_v": gain,
            "fout_ghz": frequency / 1e9, "nominal_ps": nominal, "nominal_units_ps": results["nominal_units"][0],
            "rss_ps": rss, "groups": rows, "systematic": systematic,
            "spread": {size: {"mean": mean, "sigma_share": share} for size, (mean, share) in spread.items()}}


def main():
    parser = argparse.ArgumentParser(description="sensitivity of the forwarded clock's signed alternation to each "
                                                 "device group's offset, times the kit's spread")
    parser.add_argument("--corner", default="slow", choices=sorted(CORNERS))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--folder", default="build/alternation_budget")
    arguments = parser.parse_args()
    started = time.time()

    # Take the corner, header, netlist and folder from the sign-off command when it runs the budget as a bench.
    if os.environ.get("SIGNOFF_HEADER"):
        header_path, netlist_path, folder = ngspice.signoff_files()
        corner, text = signoff_setting(), netlist_path.read_text()
        workers = int(os.environ.get("GURIX_WORKERS", str(WORKERS)))
    else:
        # Use the kit's own ngspice start-up file, which loads the PSP and resistor models, because this script
        # runs outside the sign-off command that would give it one.
        os.environ["SPICE_USERINIT_DIR"] = str(KIT)
        os.environ["PDK"] = "ihp-sg13g2"
        for model in ("cornerHBT.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib"):
            if not (MODELS / model).is_file():
                raise ngspice.SimulationError(f"{MODELS / model} does not exist")
        corner, text = setting(arguments.corner), cells()
        folder, workers = Path(arguments.folder).resolve(), arguments.workers
    print(f"alternation budget at {corner['name']}, {workers} runs at a time", flush=True)

    found = budget(folder, corner, workers, text)
    text = table_text(found["groups"], found["systematic"], corner["name"], found["rss_ps"], found["nominal_ps"])
    table = folder / f"table_{corner['name']}.rst"
    table.write_text(text)
    found["cpu_minutes"] = ngspice.cpu_minutes()
    found["wall_minutes"] = (time.time() - started) / 60
    (folder / f"budget_{corner['name']}.json").write_text(json.dumps(found, indent=1) + "\n")
    print(text)
    print(f"table written to {table}", flush=True)
    print(f"spread_ps = {found['rss_ps']:.4f}")
    print(f"nominal_ps = {found['nominal_ps']:+.4f}")
    print(f"divider_swap_ps = {found['systematic'][0]['product_ps']:+.4f}")
    for row in found["groups"]:
        print(f"{item_name((row['group'], row['item']))}_ps = {row['product_ps']:+.4f}")


if __name__ == "__main__":
    ngspice.entry("alternation budget", main)
