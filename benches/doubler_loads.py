# Doubler load comparison

import argparse
import math
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import ngspice, waves  # noqa: E402

RING_HZ = 3.2e9
TOLERANCE = 0.01
SEARCH_START = 0.5e-9
SEARCH_STOP = 1.9e-9
SEARCH_STEP = 6e-12
FINAL_STOP = 5.6e-9
FINAL_STEP = 3.125e-12
PERIODS = 16
FIRST_BANDS = (0, 16)
SEARCH_VTUNE = (0.45, 0.75)

# Each variant runs in a band whose vtune lies in the loop's tuning window, so that both rings carry a tuning
# current that the chip would give them.
VTUNE_LIMITS = (0.3, 0.9)
KICK = "pulse(0 200u 20p 10p 10p 60p 1)"
RETRY_KICK = "pulse(0 150u 40p 10p 10p 60p 1)"

# Product doubler from the netlist, the variant from its own file beside this bench
VARIANTS = {
    "regenerative": ("doubler", None),
    "dynamic": ("doubler_dynamic", ROOT / "benches" / "doubler_dynamic.spice"),
}

# Wire estimates from the drawn core's extraction (doc/layout.rst), which the schematic core lacks. Each phase
# carries about 182 fF, 36.6 fF of it to the other phase of its pair, and each doubler output 92 fF.
PHASE_WIRE = "145f"
PAIR_WIRE = "36.6f"
OUTPUT_WIRE = "92f"
DOUBLER_LINE = re.compile(r"^xdoubler\s+vcc\s+vss\s+ip\s+in\s+qp\s+qn\s+vbn\s+dbl_p\s+dbl_n\s+doubler\s*$", re.M)
SENSE = "i(v.xring.xcore.vdoubler)"
PROBES = ("v(ip)", "v(in)", "v(qp)", "v(qn)", "v(dbl_p)", "v(dbl_n)", "v(fwd_p)", "v(fwd_n)")
BLOCKS = ("ring", "bias", "fwd", "quad", "divider")


def core_text(schematic, doubler):
    """ring_core as spice/ring_core.spice wires it, with the named doubler on its own probed supply and the
    wire estimates added."""
    found = DOUBLER_LINE.findall(schematic)
    if len(found) != 1:
        raise waves.MeasurementError(f"ring_core schematic holds {len(found)} doubler instances, 1 expected")
    lines = [
        f"xdoubler vcc_doubler vss ip in qp qn vbn dbl_p dbl_n {doubler}",
        "",
        "* doubler supply through a current probe",
        "vdoubler vcc vcc_doubler 0",
        "",
        "* wires of the drawn core",
    ]
    for phase in ("ip", "in", "qp", "qn"):
        lines.append(f"xwire_{phase} {phase} vss cparasitic c={PHASE_WIRE} ; wire estimate")
    lines.append(f"xwire_i_pair ip in cparasitic c={PAIR_WIRE} ; wire estimate")
    lines.append(f"xwire_q_pair qp qn cparasitic c={PAIR_WIRE} ; wire estimate")
    lines.append(f"xwire_dbl_p dbl_p vss cparasitic c={OUTPUT_WIRE} ; wire estimate")
    lines.append(f"xwire_dbl_n dbl_n vss cparasitic c={OUTPUT_WIRE} ; wire estimate")
    return DOUBLER_LINE.sub(lambda match: "\n".join(lines), schematic)


def deck(header, netlist, core, variant, band, vtune, stop, step, table, retry=False):
    """Bias, ring with the chosen doubler and tune_vi, and the ring's loads as the doubler bench holds them."""
    extra = VARIANTS[variant][1]
    bits = "\n".join(f"vb{bit} b{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(5))
    supplies = "\n".join(f"vvcc_{block} vcc_{block} 0 {{vcc}}" for block in BLOCKS)
    probes = " ".join(PROBES + (SENSE,))
    return f"""* Doubler load comparison, {variant} loads
.include {header}
.include {netlist}
{f".include {extra}" if extra else "* product doubler from the netlist"}
.include {core}
.include {ROOT}/spice/ring.spice
.include {ROOT}/benches/loads.spice

* supplies
{supplies}
vvdd vdd 0 {{vdd}}
vvcc_load vcc_load 0 {{vcc}}

* controls
ven en_source 0 {{vdd}}
ren en_source en 1k
vtune vtune 0 {vtune:.4f}
{bits}

* start-up kick
ikick 0 ip {RETRY_KICK if retry else KICK}

* chain
xbias vcc_bias vdd 0 en vbn icp_ref bias
xpump_diode icp_ref vdd pump_reference
xring vcc_ring vdd 0 en vtune b0 b1 b2 b3 b4 vbn ip in qp qn dbl_p dbl_n ring
xloads vcc_fwd vcc_quad vcc_divider vcc_load vdd 0 ip in qp qn vbn dbl_p dbl_n fwd_p fwd_n ring_loads

.option method=trap{" rshunt=1e12" if retry else ""}
.nodeset v(vbn)=0.8 v(icp_ref)=0.7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {probes}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {table} {probes}
.endc
.end
"""


def ring_frequency(table, start=SEARCH_START):
    """Ring frequency over the whole cycles of ip - in after start."""
    time = table["time"]
    signal = table["v(ip)"] - table["v(in)"]
    cycles = len(waves.crossings(time[time >= start], signal[time >= start])) - 1
    if cycles < 2:
        raise waves.MeasurementError(f"{cycles} ring cycles after {start:.3g} s, 2 needed")
    return waves.frequency(time, signal, start, cycles=cycles)


def residual_dbc(time, signal, ring_hz, start, cycles):
    """Ring-frequency tone against the 2f tone of a doubled clock, over whole ring cycles from start."""
    fundamental = waves.tone_amplitude(time, signal, ring_hz, start, cycles)
    doubled = waves.tone_amplitude(time, signal, 2 * ring_hz, start, cycles)
    if not doubled > 1e-6:
        raise waves.MeasurementError(f"no 2f tone ({doubled:.3g} V)")
    if not fundamental > 0:
        raise waves.MeasurementError("no ring-frequency tone to compare")
    return 20 * math.log10(fundamental / doubled)


def quadrature_lag_deg(time, in_phase, quadrature, start, cycles):
    """Mean delay of each rising crossing of quadrature after the one of in_phase before it, in degrees."""
    rises = waves.edges_after(time, in_phase, start, cycles + 1)
    later = waves.crossings(time, quadrature)
    lags = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = later[(later > first) & (later <= second)]
        if len(inside) != 1:
            raise waves.MeasurementError(f"{len(inside)} quadrature edges in the cycle at {first:.4g} s")
        lags.append(360 * (inside[0] - first) / (second - first))
    return float(numpy.mean(lags))


def figures(table, target):
    """Figures of a final run, read over the last PERIODS periods of the forwarded clock."""
    missing = [name for name in ("time", SENSE) + PROBES if name not in table]
    if missing:
        raise waves.MeasurementError(f"final run lacks {', '.join(missing)}")
    time = table["time"]
    output = table["v(fwd_p)"] - table["v(fwd_n)"]
    doubled = table["v(dbl_p)"] - table["v(dbl_n)"]
    ring = table["v(ip)"] - table["v(in)"]
    quadrature = table["v(qp)"] - table["v(qn)"]
    start = time[-1] - (PERIODS + 1.5) / (2 * target)
    edges = waves.edges_after(time, output, start, PERIODS + 1)
    cycles = PERIODS // 2
    ring_start = waves.edges_after(time, ring, time[-1] - (cycles + 1.5) / target, 1)[0]
    ring_edges = waves.edges_after(time, ring, ring_start, cycles + 1)
    if ring_edges[-1] > time[-1]:
        raise waves.MeasurementError("the run ends inside the last ring cycle")
    ring_hz = cycles / (ring_edges[-1] - ring_start)
    inside = (time >= edges[0]) & (time <= edges[-1])
    return {
        "fout_ghz": PERIODS / (edges[-1] - edges[0]) / 1e9,
        "fwd_input_2f_mv": waves.tone_amplitude(time, doubled, 2 * ring_hz, ring_start, cycles) * 1e3,
        "fwd_output_2f_mv": waves.tone_amplitude(time, output, 2 * ring_hz, ring_start, cycles) * 1e3,
        "residual_f_dbc": residual_dbc(time, doubled, ring_hz, ring_start, cycles),
        "duty_pct": waves.duty(time, output, edges[0], PERIODS),
        "alternation_ps": waves.alternation(edges) * 1e12,
        # ngspice counts a probe's current from its + node through it, so the doubler's supply reads positive
        "doubler_ma": float(numpy.mean(table[SENSE][inside])) * 1e3,
        "quadrature_lag_deg": quadrature_lag_deg(time, ring, quadrature, ring_start, cycles - 1),
    }


class Chain:
    """Runs of one doubler variant in the ring chain at the corner that signoff gives."""

    def __init__(self, files, variant):
        self.header, self.netlist, self.folder = files
        self.variant = variant
        self.core = self.folder / f"ring_core_{variant}.spice"
        self.core.write_text(core_text((ROOT / "spice" / "ring_core.spice").read_text(), VARIANTS[variant][0]))

    def simulate(self, band, vtune, stop, step, name):
        """One run, once more with a node shunt, half the step and a later kick if its operating point fails."""
        name = f"{self.variant}_{name}_b{band}_v{round(vtune * 10000)}"
        retry = f"{name}_retry"
        tries = [(deck(self.header, self.netlist, self.core, self.variant, band, vtune, stop, step, f"{name}.txt"),
                  name, "the first deck"),
                 (deck(self.header, self.netlist, self.core, self.variant, band, vtune, stop, step / 2,
                       f"{retry}.txt", retry=True), retry, "every node shunted, half the step and a later kick")]
        name = tries[ngspice.run_tries(tries, self.folder)[0]][1]
        return waves.read_table(self.folder / f"{name}.txt")

    def ring(self, band, vtune):
        found = ring_frequency(self.simulate(band, vtune, SEARCH_STOP, SEARCH_STEP, "search"))
        print(f"{self.variant}: band {band} at {vtune:.4f} V, ring {found / 1e9:.4f} GHz", flush=True)
        return found

    def final(self, band, vtune):
        return self.simulate(band, vtune, FINAL_STOP, FINAL_STEP, "final")


def choose_band(chain, target):
    """Band nearest the target at mid vtune, from 1/f linear in the band code."""
    low, high = FIRST_BANDS
    fast, slow = chain.ring(low, 0.6), chain.ring(high, 0.6)
    if not fast > slow:
        raise waves.MeasurementError("ring frequency does not fall with band code")
    slope = (1 / slow - 1 / fast) / (high - low)
    return min(31, max(0, round(low + (1 / target - 1 / fast) / slope)))


def choose_vtune(chain, band, target, moves=2):
    """vtune for the target between the search levels, one band further where the limits miss it."""
    for _ in range(moves + 1):
        first, second = SEARCH_VTUNE
        low, high = chain.ring(band, first), chain.ring(band, second)
        gain = (high - low) / (second - first)
        if gain <= 0:
            raise waves.MeasurementError(f"ring frequency does not rise with vtune at band {band}")
        vtune = first + (target - low) / gain
        if VTUNE_LIMITS[0] <= vtune <= VTUNE_LIMITS[1]:
            return band, vtune, gain
        step = 1 if vtune < VTUNE_LIMITS[0] else -1
        if not 0 <= band + step <= 31:
            raise waves.MeasurementError(f"no band reaches {target / 1e9:.4g} GHz")
        band += step
    raise waves.MeasurementError(f"no band within {moves} moves reaches {target / 1e9:.4g} GHz")


def operating_point(chain, target, hint=None):
    """(band, vtune, gain) for the target. With the other variant's point, two runs in its band give this
    variant's own gain, because the loads change the ring's gain as well as its frequency, and the band moves
    where the tuning window misses the target. The full search serves where no point is given."""
    if not hint:
        return choose_vtune(chain, choose_band(chain, target), target)
    band, first, gain = hint
    low, high = VTUNE_LIMITS
    found = chain.ring(band, first)
    second = min(max(first + (target - found) / gain, low), high)
    if abs(second - first) < 0.05:
        second = first + (0.1 if first < (low + high) / 2 else -0.1)
    gain = (chain.ring(band, second) - found) / (second - first)
    if gain <= 0:
        raise waves.MeasurementError(f"{chain.variant}: ring frequency does not rise with vtune at band {band}")
    vtune = first + (target - found) / gain
    if low <= vtune <= high:
        return band, vtune, gain
    step = 1 if vtune < low else -1
    if not 0 <= band + step <= 31:
        raise waves.MeasurementError(f"{chain.variant}: no band reaches {target / 1e9:.4g} GHz")
    print(f"{chain.variant}: band {band} asks {vtune:.3f} V, moving to band {band + step}", flush=True)
    return choose_vtune(chain, band + step, target)


def measure(chain, target, hint=None, attempts=3):
    """Figures at the band and vtune that put the forwarded clock within 1 % of twice the target. A miss moves
    vtune along the gain, which the final runs themselves correct once there are two."""
    band, vtune, gain = operating_point(chain, target, hint)
    runs = []
    for attempt in range(attempts):
        found = figures(chain.final(band, vtune), target)
        ring = found["fout_ghz"] * 1e9 / 2
        print(f"{chain.variant}: final run {attempt + 1}, {found['fout_ghz']:.4f} GHz at band {band}, "
              f"vtune {vtune:.4f} V", flush=True)
        if abs(ring / target - 1) <= TOLERANCE:
            return {"band": band, "vtune_v": vtune, **found}, (band, vtune, gain)
        if runs and vtune != runs[-1][0] and (ring - runs[-1][1]) / (vtune - runs[-1][0]) > 0:
            gain = (ring - runs[-1][1]) / (vtune - runs[-1][0])
        runs.append((vtune, ring))
        vtune += (target - ring) / gain
    raise waves.MeasurementError(f"{chain.variant}: forwarded clock not within 1% of {2 * target / 1e9:.4g} GHz "
                                 f"after {attempts} runs")


def bench(fout_ghz):
    target = fout_ghz * 1e9 / 2
    files = ngspice.signoff_files()
    corner = ngspice.corner()
    files[2].mkdir(parents=True, exist_ok=True)
    print(f"doubler loads at {corner['name']}, vcc {corner['vcc']} V, {corner['temp']} C, "
          f"forwarded clock {fout_ghz:.4g} GHz", flush=True)
    hint = None
    for variant in VARIANTS:
        found, hint = measure(Chain(files, variant), target, hint)
        for key, value in found.items():
            print(f"{variant}_{key} = {value:.4f}" if isinstance(value, float) else f"{variant}_{key} = {value}")


def main():
    parser = argparse.ArgumentParser(description="ring-driven doubler with regenerative and with dynamic loads")
    parser.add_argument("--fout", type=float, default=2 * RING_HZ / 1e9, help="forwarded clock in GHz")
    bench(parser.parse_args().fout)


if __name__ == "__main__":
    ngspice.entry("doubler loads", main)
