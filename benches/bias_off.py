#!/usr/bin/env python3
# Bias-off stress bench

import itertools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import ngspice  # noqa: E402


# Hold both supplies at the top of their 5% windows, where the stress is largest
VCC_HIGH = 1.89
VDD_HIGH = 1.26

LV_LIMIT = 1.32
VCE_LIMIT = 1.6

# vtune and band bits with the bias off (filter hold, then both rails)
STATES = [(0.6, 0.0), (0.0, 0.0), (VDD_HIGH, 0.0), (0.6, VDD_HIGH), (0.0, VDD_HIGH)]

RING_CELLS = ("ring_core", "tune_vi")

MOS = re.compile(r":sg13g2_(lv|hv)_[np]mos_psp(_rf)?$")
NPN = re.compile(r":npn13g2\w*_vbic$")
DEVICE = re.compile(r"^\s*\d+\s*:\s*([nq]\.\S+)\s+(.*)$")

# Stand-in for a missing ring and its doubler: their loads to vcc with no tail current
RING_STANDIN = """\
xstandin_ip vcc ip 0 rppd w=2u l=1.4u ; missing ring, load only
xstandin_in vcc in 0 rppd w=2u l=1.4u
xstandin_qp vcc qp 0 rppd w=2u l=1.4u
xstandin_qn vcc qn 0 rppd w=2u l=1.4u
"""

DOUBLER_STANDIN = """\
xstandin_dp vcc double_p 0 rppd w=2u l=1.4u ; missing doubler, load only
xstandin_dn vcc double_n 0 rppd w=2u l=1.4u
"""

# Followers between the first divide-by-2 and the second
FOLLOWERS = """\
xfollow_half_p vcc half_p follow_half_p 0 npn13G2 Nx=1
xfollow_half_n vcc half_n follow_half_n 0 npn13G2 Nx=1
xfollow_master_p vcc master_p follow_master_p 0 npn13G2 Nx=1
xfollow_master_n vcc master_n follow_master_n 0 npn13G2 Nx=1
xfollow_tail_half_p follow_half_p vbn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 m=2 ad=3.6p as=5.4p pd=14.4u ps=26.4u
xfollow_tail_half_n follow_half_n vbn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 m=2 ad=3.6p as=5.4p pd=14.4u ps=26.4u
xfollow_tail_master_p follow_master_p vbn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 m=2 ad=3.6p as=5.4p pd=14.4u ps=26.4u
xfollow_tail_master_n follow_master_n vbn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 m=2 ad=3.6p as=5.4p pd=14.4u ps=26.4u"""


def subcircuits(path):
    return set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(path).read_text()))


def blocks(netlist):
    """Deck lines for the HBT blocks as they sit in the chip, from the cells at hand."""
    have = {name.lower() for name in subcircuits(netlist)}
    lines, used = [], ["bias"]

    # Place the ring, whose core holds the doubler
    ring = ROOT / "spice" / "ring.spice"
    if ring.is_file() and all(cell in have for cell in RING_CELLS):
        if "ring" not in have:
            lines.append(f".include {ring}")
        lines.append("xring vcc_ring vdd 0 en vtune bits bits bits bits bits vbn ip in qp qn double_p double_n ring")
        used.append("ring")
    else:
        lines.append(RING_STANDIN)
        lines.append(DOUBLER_STANDIN)

    # Place the forwarded-clock buffer
    if "fwd_buffer" in have:
        lines.append("xfwd vcc 0 double_p double_n vbn fwd_p fwd_n fwd_buffer")
        used.append("fwd_buffer")

    # Place the serializer buffers
    if "quad_buffer" in have:
        lines.append("xquad_i vcc 0 ip in vbn ser_ip ser_in quad_buffer")
        lines.append("xquad_q vcc 0 qp qn vbn ser_qp ser_qn quad_buffer")
        used.append("quad_buffer x2")

    # Place the divider's CML stages as the divider level wires them
    # Its CMOS stages are left out, because they are AC-coupled and run from vdd,
    # and their floating TSPC nodes stop the operating point from converging at -40 C.
    if "cml_div2" in have:
        lines.append("xdivide_i vcc 0 ip in vbn half_p half_n master_p master_n cml_div2")
        lines.append("xdivide_q vcc 0 qp qn vbn dummy_p dummy_n dummy_master_p dummy_master_n cml_div2")
        lines.append(FOLLOWERS)
        used.append("cml_div2 x2")
    if "cml_div2" in have and "cml_div2_light" in have:
        lines.append("xdivide_2 vcc 0 follow_half_p follow_half_n vbn quarter_p quarter_n cml_div2_light")
        used.append("cml_div2_light")
    return "\n".join(lines), used


def deck(header, netlist, block_lines):
    runs = []
    for index, (vtune, bits) in enumerate(STATES):
        runs += [f"alter vtune dc={vtune}", f"alter vbits dc={bits}", "op", f"write state{index}.raw"]
    run_lines = "\n".join(runs)
    return f"""\
.include {header}
.include {netlist}
.include {ROOT}/benches/loads.spice

* supplies and controls with the bias off
vcc vcc 0 {VCC_HIGH}
vring vcc_ring 0 {VCC_HIGH}
vdd vdd 0 {VDD_HIGH}
ven en 0 0
vtune vtune 0 0.6
vbits bits 0 0

* bias and the pump's reference diode
xbias vcc vdd 0 en vbn icp_ref bias
xpump_diode icp_ref vdd pump_reference

* HBT blocks
{block_lines}

.control
set filetype=ascii
listing expand > devices.txt
{run_lines}
.endc
.end
"""


def read_raw(path):
    """{node voltage name: value} of an ascii operating-point raw file."""
    text = Path(path).read_text().split("\n")
    try:
        start = text.index("Variables:")
        values_at = text.index("Values:")
    except ValueError:
        raise ngspice.SimulationError(f"{path} is not an ascii raw file") from None
    names = [line.split()[1].lower() for line in text[start + 1:values_at] if line.strip()]
    numbers = " ".join(text[values_at + 1:]).split()
    if len(numbers) != len(names) + 1:
        raise ngspice.SimulationError(f"{path}: {len(names)} variables but {len(numbers) - 1} values")
    return dict(zip(names, map(float, numbers[1:])))


def devices(path):
    """[(name, kind, terminals)] for every MOS and npn13G2 in ngspice's expanded netlist."""
    found = []
    for line in Path(path).read_text().split("\n"):
        match = DEVICE.match(line)
        if not match:
            continue
        name, rest = match[1], match[2].split()
        model = next((index for index, word in enumerate(rest) if MOS.search(word) or NPN.search(word)), None)
        if model is None:
            if re.search(r"sg13g2_\w+_psp|npn13g2", line, re.I):
                raise ngspice.SimulationError(f"unreadable device line: {line.strip()[:120]}")
            continue
        nodes = rest[:model]
        if MOS.search(rest[model]):
            kind = MOS.search(rest[model])[1]
            if len(nodes) != 4:
                raise ngspice.SimulationError(f"{name}: {len(nodes)} terminals, 4 expected")
        else:
            kind = "npn"
            if len(nodes) < 3:
                raise ngspice.SimulationError(f"{name}: {len(nodes)} terminals, 3 at least expected")
            nodes = nodes[:3]
        found.append((name, kind, nodes))
    return found


def voltage(table, node, device):
    if node == "0":
        return 0.0
    key = f"v({node.lower()})"
    if key not in table:
        raise ngspice.SimulationError(f"{device}: no voltage for terminal {node}")
    return table[key]


def ring_current(tables):
    """Largest current that the ring draws from vcc over the off states, in A, and the state's index."""
    currents = []
    for index, table in enumerate(tables):
        if "i(vring)" not in table:
            raise ngspice.SimulationError(f"state {index}: no ring supply current")
        currents.append((-table["i(vring)"], index))
    if not currents:
        raise ngspice.SimulationError("no off state to read the ring current from")
    return max(currents)


def main():
    header, netlist, folder = ngspice.signoff_files()
    temperature = re.findall(r"(?im)^\s*\.temp\s+(\S+)", Path(header).read_text())
    if not temperature:
        raise ngspice.SimulationError(f"{header} sets no temperature")
    block_lines, used = blocks(netlist)
    print(f"bias_off: {temperature[-1]} C, vcc {VCC_HIGH} V, vdd {VDD_HIGH} V, blocks: {', '.join(used)}", flush=True)

    # Solve every off state
    print(f"bias_off: {len(STATES)} operating points", flush=True)
    ngspice.run(deck(header, netlist, block_lines), folder, "bias_off")
    parts = devices(Path(folder) / "devices.txt")
    thin = [part for part in parts if part[1] == "lv"]
    bipolar = [part for part in parts if part[1] == "npn"]
    if not thin or not bipolar:
        raise ngspice.SimulationError(f"{len(thin)} lv devices and {len(bipolar)} npn13G2 read, both expected")
    print(f"bias_off: {len(thin)} lv devices, {len(bipolar)} npn13G2, {len(parts) - len(thin) - len(bipolar)} hv devices", flush=True)

    # Find the worst terminal pair and VCE
    lv_worst, vce_worst, veb_worst = (0.0, "", -1), (-9.0, "", -1), (-9.0, "", -1)
    tables = [read_raw(Path(folder) / f"state{index}.raw") for index in range(len(STATES))]
    for index, table in enumerate(tables):
        for name, _, nodes in thin:
            levels = [voltage(table, node, name) for node in nodes]
            spread = max(abs(first - second) for first, second in itertools.combinations(levels, 2))
            lv_worst = max(lv_worst, (spread, name, index))
        for name, _, nodes in bipolar:
            collector, base, emitter = (voltage(table, node, name) for node in nodes)
            vce_worst = max(vce_worst, (collector - emitter, name, index))
            veb_worst = max(veb_worst, (emitter - base, name, index))

    for label, (value, name, index), limit in (("lv", lv_worst, LV_LIMIT), ("vce", vce_worst, VCE_LIMIT)):
        vtune, bits = STATES[index]
        verdict = "over" if value > limit else "within"
        print(f"bias_off: {label} worst {value:.3f} V at {name} (vtune {vtune} V, bits {bits} V), {verdict} {limit} V", flush=True)
    print(f"bias_off: largest reverse emitter-base voltage {veb_worst[0]:.3f} V at {veb_worst[1]}", flush=True)
    print(f"lv_max_v = {lv_worst[0]:.4f}")
    print(f"vce_max_v = {vce_worst[0]:.4f}")

    # Read the ring's own supply current with en low
    if "ring" in used:
        current, index = ring_current(tables)
        vtune, bits = STATES[index]
        print(f"bias_off: ring draws {current * 1e6:.2f} uA at most (vtune {vtune} V, bits {bits} V)", flush=True)
        print(f"ring_off_ua = {current * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    ngspice.entry("bias_off", main, niceness=5)
