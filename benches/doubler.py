# Doubler bench

import argparse
import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import ngspice, waves  # noqa: E402

RING_HZ = 3.2e9
TOLERANCE = 0.01
SEARCH_START = 0.5e-9
SEARCH_STOP = 1.9e-9  # 2 whole ring cycles or more after SEARCH_START from 2.15 GHz up
MIN_CYCLES = 2
SEARCH_STEP = 6e-12  # 50 steps a cycle at 3.2 GHz
FINAL_STEP = 3.125e-12  # 50 steps a cycle at 6.4 GHz
PERIODS = 16

# The doubler's and fwd_buffer's input couplings and bias references settle over about 2 ns after the ring starts,
# and the slow sample 6 of the 32 fF bank read 3.6 ps at 3 ns, 2.31 ps at 8 ns and 2.26 ps from 10 ns. Read two
# windows of PERIODS periods that end the run and fail when they disagree, and run once more to the later stop
# before failing.
FINAL_STOPS = (13.6e-9, 20e-9)
WINDOW_AGREEMENT = 0.05e-12
FIRST_BANDS = (0, 8, 16)

SEARCH_VTUNE = (0.45, 0.75)
# the loop's tuning window, inside which the band search leaves vtune
VTUNE_LIMITS = (0.3, 0.9)
BAND_MOVES = 4
KICK = "pulse(0 200u 20p 10p 10p 60p 1)"
RETRY_KICK = "pulse(0 150u 40p 10p 10p 60p 1)"
# Shunt every node with 1 Tohm on a retry. It brought back an operating point that ended in NaN, where more gmin
# and source steps did not.
RETRY_OPTIONS = "rshunt=1e12"

# The doubler shares ring_core's vcc, so i_ring_ma holds the ring, the doubler and tune_vi.
BLOCKS = ("ring", "bias", "fwd", "quad", "divider")

# serializer clocks at the serializer's inputs
SERIAL = ("ser_ip", "ser_in", "ser_qp", "ser_qn")

# Nets inside the extracted core carry their schematic path with / turned into _ (xstage_i/pair_tail).
TAILS = ("xring.xcore.xstage_i_pair_tail", "xring.xcore.xstage_i_latch_tail", "xring.xcore.xstage_q_pair_tail",
         "xring.xcore.xstage_q_latch_tail", "dbl_p", "dbl_n", "xring.xcore.xdoubler_latch_i",
         "xring.xcore.xdoubler_latch_q", "xloads.xfwd.tail1", "xloads.xfwd.tail2", "fwd_p", "fwd_n",
         "xloads.xfwd.reference", "xloads.xquad_i.tail", "xloads.xquad_q.tail")


def deck(header, netlist, band, vtune, stop, step, table, retry=False, klu=True):
    """Bias, ring core with its doubler, fwd_buffer with the link input, and the ring's other loads.

    Search and final runs must keep one device list in one order, because that keeps a mismatch sample the same
    sample across them.
    """
    bits = "\n".join(f"vb{bit} b{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(5))
    supplies = "\n".join(f"vvcc_{block} vcc_{block} 0 {{vcc}}" for block in BLOCKS)
    probes = " ".join(["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(fwd_p)", "v(fwd_n)"]
                      + [f"v(xloads.{node})" for node in SERIAL]
                      + [f"v({node})" for node in TAILS if node not in ("fwd_p", "fwd_n")]
                      + [f"i(vvcc_{block})" for block in BLOCKS])
    return f"""* Doubler chain
.include {header}
.include {netlist}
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

* the chip's next stages: forwarded clock, serializer buffers, divider
xloads vcc_fwd vcc_quad vcc_divider vcc_load vdd 0 ip in qp qn vbn dbl_p dbl_n fwd_p fwd_n ring_loads

.option method=trap{" klu" if klu else ""}{" " + RETRY_OPTIONS if retry else ""}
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


def ring_frequency(folder, name, start=SEARCH_START, stop=None):
    """Ring frequency over the whole cycles from start to stop (to the end of the run without it)."""
    table = waves.read_table(Path(folder) / f"{name}.txt")
    time = table["time"]
    signal = table["v(ip)"] - table["v(in)"]
    inside = (time >= start) & (time <= (time[-1] if stop is None else stop))
    cycles = len(waves.crossings(time[inside], signal[inside])) - 1
    if cycles < MIN_CYCLES:
        raise waves.MeasurementError(f"{name}: {cycles} ring cycles after {start:.3g} s, {MIN_CYCLES} needed")
    return waves.frequency(time, signal, start, cycles=cycles)


def simulate(files, band, vtune, stop, step, name):
    """Run one chain deck and return the name of its table.

    A run that stops on its operating point or time step with the KLU solver is run again with ngspice's own solver
    (as ring.simulate does), and once more with a shunt on every node, a finer step and a later, smaller kick. A third
    failure raises.
    """
    header, netlist, folder = files
    retry = f"{name}_retry"
    tries = [(deck(header, netlist, band, vtune, stop, step, f"{name}.txt"), name, "KLU"),
             (deck(header, netlist, band, vtune, stop, step, f"{name}.txt", klu=False), name, "the own solver"),
             (deck(header, netlist, band, vtune, stop, step / 2, f"{retry}.txt", retry=True, klu=False), retry,
              "the own solver, every node shunted, half the step and a later kick")]
    return tries[ngspice.run_tries(tries, folder)[0]][1]


def run_name(band, vtune):
    return f"search_b{band}_v{round(vtune * 10000)}"


def measure_ring(files, points, stop=SEARCH_STOP):
    """Ring frequency at each (band, vtune), one run after the other."""
    folder = files[2]
    found = []
    for band, vtune in points:
        name = simulate(files, band, vtune, stop, SEARCH_STEP, run_name(band, vtune))
        found.append(ring_frequency(folder, name))
    return found


def measure_window(files, band):
    """Ring frequency at both search levels of vtune. vtn holds about 10 pF of tail gates, so vtune cannot be
    stepped inside one short run."""
    return list(zip(SEARCH_VTUNE, measure_ring(files, [(band, vtune) for vtune in SEARCH_VTUNE])))


def choose_band(files, target):
    """Band nearest the target at mid vtune, from 1/f linear in the band code between two neighbours of
    FIRST_BANDS. The bank's steps shrink toward band 0, so one line through bands 0 and 16 put the slow corner's
    band three codes too fast. At the fast corner bands 0 to 4 run faster as the code rises, so the segment is
    taken from the slow end, the first whose frequency falls across it and brackets the target."""
    found = measure_ring(files, [(band, 0.6) for band in FIRST_BANDS])
    print(", ".join(f"band {band}: {frequency / 1e9:.4f} GHz" for band, frequency in zip(FIRST_BANDS, found))
          + " at vtune 0.6 V", flush=True)
    periods = [1 / frequency for frequency in found]
    falling = [index for index in range(len(periods) - 1) if periods[index] < periods[index + 1]]
    if not falling:
        raise waves.MeasurementError("ring frequency does not fall with band code")
    segment = next((index for index in reversed(falling) if periods[index] <= 1 / target <= periods[index + 1]),
                   falling[-1] if 1 / target > periods[falling[-1] + 1] else falling[0])
    low, high = FIRST_BANDS[segment], FIRST_BANDS[segment + 1]
    slope = (periods[segment + 1] - periods[segment]) / (high - low)
    return min(31, max(0, round(low + (1 / target - periods[segment]) / slope)))


def choose_vtune(files, band, target):
    """vtune for the target, interpolated between the search levels, moving one band when the limits miss it."""
    for _ in range(BAND_MOVES + 1):
        (first, low), (second, high) = measure_window(files, band)
        print(f"band {band}: {low / 1e9:.4f} GHz at {first:.4f} V, {high / 1e9:.4f} GHz at {second:.4f} V", flush=True)
        gain = (high - low) / (second - first)
        if gain <= 0:
            raise waves.MeasurementError(f"ring frequency does not rise with vtune at band {band}")
        vtune = first + (target - low) / gain
        if VTUNE_LIMITS[0] <= vtune <= VTUNE_LIMITS[1]:
            return band, vtune, gain
        step = 1 if vtune < VTUNE_LIMITS[0] else -1
        if not 0 <= band + step <= 31:
            raise waves.MeasurementError(f"no band reaches {target / 1e9:.4g} GHz (band {band} asks {vtune:.2f} V)")
        band += step
    raise waves.MeasurementError(f"no band within {BAND_MOVES} moves reaches {target / 1e9:.4g} GHz")


def final_run(files, band, vtune, stop):
    name = simulate(files, band, vtune, stop, FINAL_STEP, f"final_b{band}_v{round(vtune * 10000)}_t{round(stop * 1e9)}")
    return waves.read_table(Path(files[2]) / f"{name}.txt")


def start_point(files, corner, target):
    """(band, vtune, gain) for the target, from the bench's own short runs at these conditions."""
    band = choose_band(files, target)
    return choose_vtune(files, band, target)


def windows(table, target):
    """Edges of the forwarded clock in the two windows of PERIODS periods that end the run."""
    time = table["time"]
    output = table["v(fwd_p)"] - table["v(fwd_n)"]
    start = time[-1] - (2 * PERIODS + 1.5) / (2 * target)
    edges = waves.edges_after(time, output, start, 2 * PERIODS + 1)
    return edges[:PERIODS + 1], edges[PERIODS:]


def quadrature_error(table, first, last):
    """Mean phase of ser_q after ser_i less a quarter cycle, in degrees, over the serializer cycles in first..last."""
    time = table["time"]
    serial_i = table["v(xloads.ser_ip)"] - table["v(xloads.ser_in)"]
    serial_q = table["v(xloads.ser_qp)"] - table["v(xloads.ser_qn)"]
    rises_i = waves.crossings(time, serial_i)
    rises_q = waves.crossings(time, serial_q)
    rises_i = rises_i[(rises_i >= first) & (rises_i <= last)]
    if len(rises_i) < 3:
        raise waves.MeasurementError(f"{len(rises_i)} serializer cycles in the window, 3 needed")
    period = float(numpy.mean(numpy.diff(rises_i)))
    phases = []
    for rise in rises_i[:-1]:
        after = rises_q[rises_q > rise]
        if not len(after):
            raise waves.MeasurementError(f"no ser_q edge after the ser_i edge at {rise:.4g} s")
        phases.append(360 * ((after[0] - rise) % period) / period)
    phase = float(numpy.mean(phases))
    # ser_q leads or lags by a quarter cycle, whichever is nearer
    return phase - (90 if abs(phase - 90) <= abs(phase - 270) else 270), period


def figures(table, vcc, target):
    """Figures of the later window, with the earlier window's alternation for the settling check."""
    time = table["time"]
    output = table["v(fwd_p)"] - table["v(fwd_n)"]
    earlier, edges = windows(table, target)
    ring_edges = waves.crossings(time, table["v(ip)"] - table["v(in)"])
    inside = (time >= edges[0]) & (time <= edges[-1])
    swings = []
    for first, second in zip(edges[:-1], edges[1:]):
        cycle = (time >= first) & (time <= second)
        swings.append(output[cycle].max() - output[cycle].min())
    tails = {node: float(table[f"v({node})"][inside].min()) for node in TAILS}
    lowest = min(tails, key=tails.get)
    currents = {block: -float(numpy.mean(table[f"i(vvcc_{block})"][inside])) for block in BLOCKS}
    quadrature, serial_period = quadrature_error(table, edges[0], edges[-1])
    return {
        "fout_ghz": PERIODS / (edges[-1] - edges[0]) / 1e9,
        "alternation_ps": waves.alternation(edges) * 1e12,
        "alternation_earlier_ps": waves.alternation(earlier) * 1e12,
        "alternation_signed_ps": waves.signed_alternation(edges, ring_edges) * 1e12,
        "duty_pct": waves.duty(time, output, edges[0], PERIODS),
        "quadrature_deg": quadrature,
        "quadrature_ps": quadrature / 360 * serial_period * 1e12,
        "fwd_swing_min_v": min(swings),
        "tail_min_v": tails[lowest],
        "ring_swing_v": float(numpy.ptp((table["v(ip)"] - table["v(in)"])[inside]) / 2),
        "doubler_swing_v": float(numpy.ptp((table["v(dbl_p)"] - table["v(dbl_n)"])[inside]) / 2),
        **{f"i_{block}_ma": current * 1e3 for block, current in currents.items()},
        "power_chain_mw": sum(currents.values()) * vcc * 1e3,
    }, lowest


def settled_run(files, band, vtune, vcc, target):
    """Figures of the first final run whose two windows agree on the alternation; None when none does."""
    for stop in FINAL_STOPS:
        found, lowest = figures(final_run(files, band, vtune, stop), vcc, target)
        change = found["alternation_ps"] - found["alternation_earlier_ps"]
        print(f"run to {stop * 1e9:.1f} ns: alternation {found['alternation_earlier_ps']:.3f} then "
              f"{found['alternation_ps']:.3f} ps in the last two windows of {PERIODS} periods", flush=True)
        if abs(change) <= WINDOW_AGREEMENT * 1e12:
            return found, lowest
    raise waves.MeasurementError(f"alternation not settled: the last two windows differ by {change:.3f} ps in a "
                                 f"run to {FINAL_STOPS[-1] * 1e9:.0f} ns, {WINDOW_AGREEMENT * 1e12:.2f} ps allowed")


def bench(fout_ghz):
    target = fout_ghz * 1e9 / 2
    files = ngspice.signoff_files(merge_units=True)
    corner = ngspice.corner()
    files[2].mkdir(parents=True, exist_ok=True)
    print(f"doubler bench at {corner['name']}, vcc {corner['vcc']} V, {corner['temp']} C, ring to {target / 1e9:.4g} GHz",
          flush=True)

    # find the band and vtune
    band, vtune, gain = start_point(files, corner, target)
    print(f"band {band}, vtune {vtune:.4f} V, ring gain {gain / 1e6:.0f} MHz/V", flush=True)

    # run the chain, once more if the ring misses by over 1%
    for attempt in range(2):
        found, lowest = settled_run(files, band, vtune, corner["vcc"], target)
        error = found["fout_ghz"] * 1e9 / (2 * target) - 1
        print(f"final run {attempt + 1}: {found['fout_ghz']:.4f} GHz at vtune {vtune:.4f} V", flush=True)
        if abs(error) <= TOLERANCE:
            break
        vtune -= error * target / gain
    else:
        raise waves.MeasurementError(f"forwarded clock not within 1% of {2 * target / 1e9:.4g} GHz after two runs")

    print(f"lowest tail node {lowest}", flush=True)
    print(f"band = {band}")
    print(f"vtune_v = {vtune:.4f}")
    for key, value in found.items():
        print(f"{key} = {value:.4f}")


def offset_deck(header, pairs, units, seed):
    """Copies of one pair, each its own mismatch draw, driven 2 mV either side of balance."""
    rows = [f"* Pair offset, {units} units a side", f".include {header}", f".option seed={seed}",
            "vcc vcc 0 {vcc}", "vcm cm 0 {vcc-0.5}"]
    for pair in range(pairs):
        rows.append(f"vin{pair} inp{pair} cm dc 0")
        rows.append(f"esym{pair} inn{pair} cm inp{pair} cm -1")
        rows.append(f"vcp{pair} vcc cp{pair} 0")
        rows.append(f"vcn{pair} vcc cn{pair} 0")
        rows.append(f"itail{pair} e{pair} 0 1m")
        for unit in range(units):
            rows.append(f"xp{pair}_{unit} cp{pair} inp{pair} e{pair} 0 npn13G2 Nx=1")
            rows.append(f"xn{pair}_{unit} cn{pair} inn{pair} e{pair} 0 npn13G2 Nx=1")

    # print each pair's current difference 2 mV either side of zero
    rows += [".control", "set num_threads=1"]
    for side, volts in (("up", 0.001), ("down", -0.001)):
        rows += [f"alter vin{pair} dc={volts}" for pair in range(pairs)]
        rows.append("op")
        rows += [f"let {side}{pair} = i(vcp{pair}) - i(vcn{pair})" for pair in range(pairs)]
        rows += [f"print {side}{pair}" for pair in range(pairs)]
    rows += [".endc", ".end"]
    return "\n".join(rows) + "\n"


def offsets(folder, header, units, seeds, pairs):
    found = []
    for seed in seeds:
        name = f"offset_u{units}_s{seed}"
        log = ngspice.run(offset_deck(header, pairs, units, seed), folder, name)
        values = ngspice.values(log, [f"{side}{pair}" for pair in range(pairs) for side in ("up", "down")])
        for pair in range(pairs):
            up, down = values[f"up{pair}"], values[f"down{pair}"]
            found.append(-0.002 * (up + down) / (up - down))
    return numpy.array(found)


def offset_check(arguments):
    """Offset sigma of a pair of one and of 16 unit instances a side under the mismatch models."""
    header = Path(arguments.header or os.environ.get("SIGNOFF_HEADER", ""))
    if not header.is_file():
        raise SystemExit("offset: give a header with the mismatch models (--header FILE)")
    if "mismatch" not in header.read_text():
        raise SystemExit(f"offset: {header} holds no mismatch models")
    folder = Path(arguments.folder)
    for units in (1, 16):
        print(f"pairs of {units} units a side, seeds {arguments.seeds}", flush=True)
        found = offsets(folder, header.resolve(), units, arguments.seeds, arguments.pairs)
        print(f"offset_sigma_{units}_mv = {numpy.std(found, ddof=1) * 1e3:.3f}")
        print(f"offset_max_{units}_mv = {numpy.max(numpy.abs(found)) * 1e3:.3f}")


def main():
    parser = argparse.ArgumentParser(description="doubler chain at 6.4 GHz, or the doubler pair offset")
    parser.add_argument("mode", nargs="?", default="chain", choices=("chain", "offset"))
    parser.add_argument("--fout", type=float, default=2 * RING_HZ / 1e9, help="chain mode: forwarded clock in GHz")
    parser.add_argument("--header", help="offset mode: model header with the mismatch models")
    parser.add_argument("--folder", default="build/doubler_offset", help="offset mode: run folder")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4])
    parser.add_argument("--pairs", type=int, default=16, help="offset mode: pairs a seed")
    arguments = parser.parse_args()
    if arguments.mode == "offset":
        offset_check(arguments)
    else:
        bench(arguments.fout)


if __name__ == "__main__":
    ngspice.entry("doubler bench", main, niceness=5)
