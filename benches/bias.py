#!/usr/bin/env python3
# Bias start-up bench

import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import ngspice, waves  # noqa: E402

ENABLE_NS = 100
STOP_NS = 1500
SETTLED_HOLD = 50e-9
SETTLE_SHARE = 0.01
UNIT_TAILS = 400
LOW_DRAIN = 0.25

DECK = """\
.include {header}
.include {netlist}
.include {loads}

* supplies and enable
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
{enable}
xbias vcc vdd 0 en vbn icp_ref bias

* unit tail under test and the chip's tails as load
vtail tail 0 0.6
xtail tail vbn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u

* unit tails at the headroom limit and at the master's own drain voltage
vlow low 0 {low_drain}
xlow low vbn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u
eown own_source 0 xbias.master_drain 0 1
vown own_source own 0
xown own vbn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u

vload load 0 0.6
xload load vbn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 m={load_count} ad=3.6p as=5.4p pd=14.4u ps=26.4u
xwire vbn 0 cparasitic c=1p ; wire estimate

* pump reference diode
vpump vdd pump 0
xpump icp_ref pump pump_reference
{initial}
.control
set wr_singlescale
set wr_vecnames
tran 0.5n {stop}n
let itail = -i(vtail)
let ilow = -i(vlow)
let iown = i(vown)
let icp = i(vpump)
let icc = -i(vcc)
wrdata {name}.txt v(vbn) v(en) v(icp_ref) itail ilow iown icp icc
.endc
.end
"""

STEP = "ven en 0 pwl(0 0 {start}n 0 {edge}n {{vdd}})"
HELD = "ven en 0 {vdd}"

# Start the held-high run from a point where the core carries nothing, so
# the start-up circuit alone must bring it up.
CORE_OFF = ".ic v(xbias.gate)={vcc} v(xbias.base)=0 v(xbias.collector)=0 v(vbn)=0 v(xbias.start)=0 v(xbias.sum)=0 v(xbias.vbe)=0"


def settle(time, vbn, start):
    """Time from start until vbn stays within SETTLE_SHARE of its last value; None if it never gets there."""
    final = vbn[-1]
    outside = numpy.nonzero(numpy.abs(vbn - final) > SETTLE_SHARE * abs(final))[0]
    if len(outside) == 0:
        return None

    # A vbn that only settles in the last stretch of the record is taken as not settled
    last = outside[-1]
    if last >= len(time) - 2 or time[last + 1] < start or time[-1] - time[last + 1] < SETTLED_HOLD:
        return None
    return time[last + 1] - start


def measure(folder, name, start):
    table = waves.read_table(Path(folder) / f"{name}.txt")
    time = table["time"]
    tail = time >= time[-1] - 50e-9
    figures = {key: float(numpy.mean(table[key][tail])) for key in ("itail", "ilow", "iown", "icp", "icc", "v(vbn)", "v(icp_ref)")}
    figures["settle"] = settle(time, table["v(vbn)"], start)
    return figures


def tail_share(figures):
    """Unit tail current at LOW_DRAIN as a percentage of its current at the master's own drain voltage."""
    if not figures["iown"] > 0:
        raise waves.MeasurementError(f"unit tail at the master's drain voltage carries {figures['iown']:.3g} A")
    return 100 * figures["ilow"] / figures["iown"]


def running(figures):
    return 25e-6 < figures["itail"] < 100e-6 and 25e-6 < figures["icp"] < 100e-6 and figures["settle"] is not None


def main():
    header, netlist, folder = ngspice.signoff_files()
    corner = ngspice.corner()
    print(f"bias: corner {corner['name']}, vcc {corner['vcc']} V, {corner['temp']} C", flush=True)
    common = dict(header=header, netlist=netlist, loads=ROOT / "benches" / "loads.spice", stop=STOP_NS,
                  load_count=UNIT_TAILS - 3, low_drain=LOW_DRAIN)

    # Step enable from low
    print("bias: enable step", flush=True)
    step = DECK.format(name="step", enable=STEP.format(start=ENABLE_NS, edge=ENABLE_NS + 0.1), initial="", **common)
    ngspice.run(step, folder, "step")
    enabled = waves.read_table(Path(folder) / "step.txt")
    edge = waves.crossings(enabled["time"], enabled["v(en)"], corner["vdd"] / 2)
    if len(edge) != 1:
        raise waves.MeasurementError(f"{len(edge)} enable edges in the step run")
    stepped = measure(folder, "step", edge[0])

    # Hold enable high from a dead core
    print("bias: restart from a dead core", flush=True)
    held = DECK.format(name="held", enable=HELD, initial=CORE_OFF.format(vcc=corner["vcc"]), **common)
    ngspice.run(held, folder, "held")
    restarted = measure(folder, "held", 0.0)

    started = running(stepped) and running(restarted)
    print(f"started = {int(started)}")
    if not started:
        print(f"bias: not running (step {stepped}, dead core {restarted})", file=sys.stderr)
        return 1
    print(f"vbn_settle_ns = {stepped['settle'] * 1e9:.1f}")
    print(f"restart_settle_ns = {restarted['settle'] * 1e9:.1f}")
    print(f"vbn_v = {stepped['v(vbn)']:.4f}")
    print(f"itail_ua = {stepped['itail'] * 1e6:.3f}")
    print(f"icp_ref_ua = {stepped['icp'] * 1e6:.3f}")
    print(f"icp_ref_v = {stepped['v(icp_ref)']:.4f}")
    print(f"icc_ua = {stepped['icc'] * 1e6:.1f}")

    # Compare the unit tail at 0.25 V with the master
    share = tail_share(stepped)
    print(f"bias: unit tail {stepped['ilow'] * 1e6:.2f} uA at {LOW_DRAIN} V, {stepped['iown'] * 1e6:.2f} uA at vbn", flush=True)
    print(f"tail_share_pct = {share:.2f}")
    return 0


if __name__ == "__main__":
    ngspice.entry("bias", main, niceness=5)
