# Closed-loop bench

import concurrent.futures
import math
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ring  # noqa: E402
from benches.lib import ngspice, waves  # noqa: E402

REFERENCE_HZ = 100e6
RATIO_CODE = 2
MODULUS = 32
PHASE_ERROR = 300e-12
SETTLE_CYCLES = 100
SEARCH_ROUNDS = 4
HOLD_RELEASE = 1e-9
FIRST_EDGE_STOP = 16e-9
TRANSISTOR_CYCLES = 10
TRANSISTOR_LEAD = 100e-12

# The TSPC divider and detector hold dynamic nodes that leave the operating point
# singular. A 1e12 ohm shunt on every node, far below the devices' own leakage,
# lets it converge.
SHUNT = ".options rshunt=1e12"
FILTER_R1 = 10e3
CROSSOVER_HZ = 5e6


def deck(header, netlist, band, pump_code, ref_delay, stop, reference_on=True, starts_high=True, maxstep=5e-12):
    """Whole transistor deck of the chip with its bench loads."""
    hold_level = ngspice.corner()["vdd"] / 2
    bits = {f"b{bit}": (band >> bit) & 1 for bit in range(5)}
    bits |= {"m0": RATIO_CODE & 1, "m1": RATIO_CODE >> 1 & 1}
    bits |= {f"c{bit}": (pump_code >> bit) & 1 for bit in range(3)}
    levels = "\n".join(f"v{name} {name}_src 0 {{vdd*{level}}}\nr{name} {name}_src {name} 1k" for name, level in bits.items())
    reference = f"vref ref_src 0 {{vdd*{int(starts_high)}}}"
    if reference_on:
        reference = "vref ref_src 0 " + reference_pulse(ref_delay, starts_high)
    return f"""* Gurix closed loop
.include {header}
.include {netlist}
.include {ROOT}/spice/ring.spice
.include {ROOT}/spice/divider.spice
.include {ROOT}/spice/gurix.spice
.include {ROOT}/benches/loads.spice

* supplies
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}

* reference from 50 ohm
{reference}
rref ref_src ref_in 50

* static controls
ven en_src 0 {{vdd}}
ren en_src en 1k
vhold hold 0 pwl(0 {{vdd}} {HOLD_RELEASE:.3e} {{vdd}} {HOLD_RELEASE + 100e-12:.3e} 0)
{levels}

xchip vcc vdd 0 ref_in en hold vdd b0 b1 b2 b3 b4 m0 m1 c0 c1 c2 fwd_p fwd_n ser_ip ser_in ser_qp ser_qn div_out win gurix

* next stages
xlink vcc 0 fwd_p fwd_n link_input
xserial_i vcc 0 ser_ip ser_in serial_input
xserial_q vcc 0 ser_qp ser_qn serial_input
xcounter vdd 0 div_out logic_input

* The hold level, as a first guess for the operating point
.ic v(xchip.vtune)={hold_level:.4f} v(xchip.xfilter.zero)={hold_level:.4f}
{SHUNT}
.control
set wr_singlescale
set wr_vecnames
save v(xchip.ref_buf) v(div_out) v(xchip.vtune) v(xchip.ip) v(xchip.in) i(vvcc) i(vvdd)
tran 1p {stop:.6e} 0 {maxstep:.3e}
wrdata loop.txt v(xchip.ref_buf) v(div_out) v(xchip.vtune) v(xchip.ip) v(xchip.in) i(vvcc) i(vvdd)
.endc
"""


def reference_pulse(first_rise, starts_high):
    """Reference from the 50 ohm source with 100 ps edges, first rising at first_rise.

    The detector is idle at DC only while its inputs sit at one level, so the
    reference starts at the level that div_out holds at DC.
    """
    period = 1 / REFERENCE_HZ
    width = period / 2 - 100e-12
    if starts_high:
        return f"pulse({{vdd}} 0 {first_rise - period / 2:.6e} 100p 100p {width:.6e} {period:.6e})"
    return f"pulse(0 {{vdd}} {first_rise:.6e} 100p 100p {width:.6e} {period:.6e})"


def pump_code(ring_gain_hz_per_v):
    """Pump code that puts the crossover at CROSSOVER_HZ with R1: Icp = 2 pi fc N / (R1 Kvco)."""
    if not ring_gain_hz_per_v > 0:
        raise waves.MeasurementError(f"ring gain {ring_gain_hz_per_v:.3g} Hz/V is not positive")
    current = 2 * math.pi * CROSSOVER_HZ * MODULUS / (FILTER_R1 * ring_gain_hz_per_v)
    return min(7, max(0, round(current / 50e-6 - 1))), current


def choose_operating_point(files, folder):
    """Band for N = 32 at vtune 0.6 V, then the vtune that puts the ring on target.

    1/f is close to linear in the band code, so the end bands predict the band, and three runs around the
    prediction, side by side, usually bracket the target between adjacent bands; a miss predicts again inside
    the narrower bracket.
    """
    target = MODULUS * REFERENCE_HZ
    measured = {}

    def at(code, vtune=0.6):
        return measured[(code, vtune)]

    def measure(codes):
        points = [(code, 0.6) for code in sorted(set(codes)) if 0 <= code <= 31 and (code, 0.6) not in measured]
        print(f"loop: bands {', '.join(str(code) for code, _ in points)} at 0.6 V", flush=True)
        measured.update(ring.run_points(files, folder, points, prefix="search", workers=len(points)))

    measure([0, 31])
    for search_round in range(SEARCH_ROUNDS + 1):
        codes = sorted(code for code, _ in measured)
        faster = [code for code in codes if at(code) >= target]
        slower = [code for code in codes if at(code) < target]
        if faster and slower and max(faster) > min(slower):
            raise waves.MeasurementError("ring frequency does not fall with the band code at 0.6 V")
        if not faster or not slower or min(slower) == max(faster) + 1:
            break
        if search_round == SEARCH_ROUNDS:
            raise waves.MeasurementError(f"band search did not bracket {target / 1e9:.3g} GHz in {SEARCH_ROUNDS} rounds")
        low, high = max(faster), min(slower)
        share = (1 / target - 1 / at(low)) / (1 / at(high) - 1 / at(low))
        predicted = min(high - 1, max(low + 1, round(low + share * (high - low))))
        measure([predicted - 1, predicted, predicted + 1])
    candidates = ([max(faster)] if faster else []) + ([min(slower)] if slower else [])
    band = min(candidates, key=lambda code: abs(at(code) - target))
    measured.update(ring.run_points(files, folder, [(band, 0.5), (band, 0.7)], prefix="gain", workers=2))
    slope = (measured[(band, 0.7)] - measured[(band, 0.5)]) / 0.2
    if slope <= 0:
        raise waves.MeasurementError(f"band {band}: ring gain {slope:.3g} Hz/V is not positive")
    vtune = 0.6 + (target - at(band)) / slope
    if not 0.3 <= vtune <= 0.9:
        raise waves.MeasurementError(f"band {band} needs vtune {vtune:.3f} V, outside 0.3 to 0.9 V")
    return band, vtune, slope


def phase_errors(reference, divided):
    """Time from each reference edge to the nearest div_out edge (positive: div_out late)."""
    if len(divided) == 0 or len(reference) == 0:
        raise waves.MeasurementError("no div_out edge" if len(divided) == 0 else "no reference edge")
    nearest = numpy.searchsorted(divided, reference)
    errors = []
    for edge, index in zip(reference, nearest):
        neighbours = [divided[place] for place in (index - 1, index) if 0 <= place < len(divided)]
        errors.append(min((other - edge for other in neighbours), key=abs))
    return numpy.array(errors)


def settling_deck(header, netlist, lock_vtune, slope, code, edge, stop):
    """Transistor bias, reference buffer, detector, pump and filter around a ring and divider fitted at this corner."""
    hold_level = ngspice.corner()["vdd"] / 2
    bits = {f"c{bit}": (code >> bit) & 1 for bit in range(3)}
    levels = "\n".join(f"v{name} {name}_src 0 {{vdd*{level}}}\nr{name} {name}_src {name} 1k" for name, level in bits.items())
    return f"""* Gurix settling run, behavioural ring and dividers
.include {header}
.include {netlist}
.include {ROOT}/benches/loads.spice

* supplies
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}

* bias, reference and detector on transistors
xbias vcc vdd 0 vdd vbn icp_ref bias
vref ref_src 0 {reference_pulse(edge - 50e-12, True)}
rref ref_src ref_in 50
xref vdd 0 ref_in ref_buf ref_buffer
xpfd vdd 0 ref_buf div_out vdd up upb dn dnb pfd
{levels}
xpump vdd 0 up upb dn dnb c0 c1 c2 icp_ref vtune charge_pump
vhold hold 0 0
xfilter vdd 0 vtune hold loop_filter

* ring and dividers fitted at this corner
* Only the excess phase of div_out is integrated, in reference cycles, so the
* state stays small and the step control keeps its precision.
bexcess 0 excess i={{1n*{slope / MODULUS:.6e}*(v(vtune)-{lock_vtune:.6f})*u(time-{HOLD_RELEASE:.3e})}}
cexcess excess 0 1n
rexcess excess 0 1e12
bdivider div_src 0 v={{vdd/2*(1+tanh(40*sin(2*pi*({REFERENCE_HZ:.6e}*(time-{edge + PHASE_ERROR:.6e})+v(excess)))))}}
rdivider div_src div_out 200
xcounter vdd 0 div_out logic_input

* Start as the band search leaves the filter, at its hold level
.ic v(vtune)={hold_level:.4f} v(xfilter.zero)={hold_level:.4f}
.control
set wr_singlescale
set wr_vecnames
save v(ref_buf) v(div_out) v(vtune)
tran 1p {stop:.6e} 0 20p
wrdata settle.txt v(ref_buf) v(div_out) v(vtune)
.endc
"""


def main():
    header, netlist, folder = ngspice.signoff_files()
    corner = ngspice.corner()
    files = (header, netlist)
    vdd = corner["vdd"]

    # Choose band, vtune and pump code at this corner
    band, lock_vtune, slope = choose_operating_point(files, folder)
    code, current = pump_code(slope)
    print(f"loop: band {band}, ring on target at vtune {lock_vtune:.3f} V, gain {slope / 1e6:.1f} MHz/V, pump code {code}", flush=True)
    print(f"band = {band}")
    print(f"ring_gain_mhz_per_v = {slope / 1e6:.2f}")
    print(f"pump_code = {code}")
    print(f"crossover_mhz = {current_crossover(slope, code) / 1e6:.3f}")
    buffer_delay = reference_delay(header, netlist, folder)

    # The settling run and the transistor run are independent, so they run side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        settling = pool.submit(settling_run, files, folder, lock_vtune, slope, code, buffer_delay, vdd)
        table, ref_delay = transistor_run(files, folder, band, code, buffer_delay, vdd)
        errors, settled_vtune = settling.result()
    print(f"loop: settling phase errors {', '.join(f'{1e12 * value:.0f}' for value in errors[:4])} ... "
          f"{', '.join(f'{1e12 * value:.1f}' for value in errors[-3:])} ps", flush=True)
    print(f"lock_error_ps = {1e12 * numpy.max(numpy.abs(errors[-10:])):.3f}")
    print(f"settle_vtune_v = {settled_vtune:.4f}")
    transistor_figures(table, corner, ref_delay)


def settling_run(files, folder, lock_vtune, slope, code, buffer_delay, vdd):
    """Settle from vtune released at the hold level and a 300 ps phase error, with a ring and dividers fitted at
    the corner; gives the phase errors at the detector and the mean vtune over the last ten reference cycles.

    Both detector inputs sit high at DC, where the detector is idle.
    """
    header, netlist = files
    edge = 7e-9
    stop = edge + SETTLE_CYCLES / REFERENCE_HZ
    print(f"loop: settling run, {SETTLE_CYCLES} reference cycles, behavioural ring and dividers", flush=True)
    ngspice.run(settling_deck(header, netlist, lock_vtune, slope, code, edge + buffer_delay, stop),
                folder, "settle", minutes=30)
    table = waves.read_table(folder / "settle.txt")
    reference = waves.crossings(table["time"], table["v(ref_buf)"], vdd / 2)
    divided = waves.crossings(table["time"], table["v(div_out)"], vdd / 2)
    errors = phase_errors(reference, divided)
    settled_vtune = float(numpy.mean(table["v(vtune)"][table["time"] >= reference[-10]]))
    return errors, settled_vtune


def transistor_run(files, folder, band, code, buffer_delay, vdd):
    """The whole chip on transistors for TRANSISTOR_CYCLES reference cycles, the reference placed just after the
    first usable div_out edge; gives the run's table and the reference delay."""
    header, netlist = files

    # Find the first div_out edge of the transistor chip, the reference held at div_out's DC level
    print("loop: transistor run, finding the first div_out edge", flush=True)
    starts_high = True
    for attempt in range(2):
        ngspice.run(deck(header, netlist, band, code, 0, FIRST_EDGE_STOP, reference_on=False, starts_high=starts_high),
                    folder, "start", minutes=20)
        table = waves.read_table(folder / "loop.txt")
        if (table["v(div_out)"][0] > vdd / 2) == starts_high:
            break
        starts_high = not starts_high
    else:
        raise waves.MeasurementError("div_out changes its DC level with the reference level")
    first = waves.crossings(table["time"], table["v(div_out)"], vdd / 2)
    # The reference must fall half a period before its first rising edge
    earliest = 0.5 / REFERENCE_HZ + TRANSISTOR_LEAD + buffer_delay + 100e-12
    first = first[first > earliest]
    if len(first) == 0:
        raise waves.MeasurementError(f"div_out never rose between {earliest * 1e9:.2f} and {FIRST_EDGE_STOP * 1e9:.0f} ns")
    ref_delay = first[0] - TRANSISTOR_LEAD - buffer_delay - 50e-12
    stop = ref_delay + (TRANSISTOR_CYCLES + 0.5) / REFERENCE_HZ
    print(f"loop: first div_out edge {first[0] * 1e9:.3f} ns; transistor run of {TRANSISTOR_CYCLES} cycles", flush=True)
    ngspice.run(deck(header, netlist, band, code, ref_delay, stop, starts_high=starts_high), folder, "transistors", minutes=55)
    return waves.read_table(folder / "loop.txt"), ref_delay


def transistor_figures(table, corner, ref_delay):
    """Count, sign of the correction, phase error and power of the transistor run started in lock."""
    time, vdd = table["time"], corner["vdd"]
    reference = waves.crossings(time, table["v(xchip.ref_buf)"], vdd / 2)
    divided = waves.crossings(time, table["v(div_out)"], vdd / 2)
    ring_edges = waves.crossings(time, table["v(xchip.ip)"] - table["v(xchip.in)"], 0)
    counts = [int(numpy.sum((ring_edges > first) & (ring_edges <= second))) for first, second in zip(divided[:-1], divided[1:])]
    if len(counts) < TRANSISTOR_CYCLES - 1:
        raise waves.MeasurementError(f"{len(counts)} div_out periods in the transistor run")
    errors = phase_errors(reference, divided)
    vtune = table["v(xchip.vtune)"]
    before = numpy.interp(reference[0] - 1e-9, time, vtune)
    after = numpy.interp(reference[0] + 5e-9, time, vtune)

    # A late div_out must raise vtune, and an early one lower it
    right_sign = numpy.sign(after - before) == numpy.sign(errors[0])
    print(f"loop: div_out periods hold {sorted(set(counts))} ring cycles; first error {1e12 * errors[0]:.1f} ps, "
          f"vtune step {1e3 * (after - before):.2f} mV", flush=True)
    window = time >= reference[-2]
    power = -numpy.mean(table["i(vvcc)"][window]) * corner["vcc"] - numpy.mean(table["i(vvdd)"][window]) * vdd
    print(f"transistor_count_errors = {sum(count != MODULUS for count in counts)}")
    print(f"transistor_right_sign = {int(right_sign)}")
    print(f"transistor_phase_error_ps = {1e12 * numpy.max(numpy.abs(errors[-3:])):.3f}")
    print(f"power_mw = {1e3 * power:.3f}")


def current_crossover(slope, code):
    """Crossover from the measured ring gain and the pump current, taking the filter as R1 at fc."""
    if not slope > 0:
        raise waves.MeasurementError(f"ring gain {slope:.3g} Hz/V is not positive")
    return 50e-6 * (1 + code) * FILTER_R1 * slope / (2 * math.pi * MODULUS)


def reference_delay(header, netlist, folder):
    """Delay of ref_buffer from the 50 ohm source's 50 % point to its output, with the detector as load."""
    half = ngspice.corner()["vdd"] / 2
    text = f"""* reference buffer delay
.include {header}
.include {netlist}
vvdd vdd 0 {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} 1n 100p 100p 4.9n 10n)
rref ref_src ref_in 50
xref vdd 0 ref_in ref_buf ref_buffer
xpfd vdd 0 ref_buf div vdd up upb dn dnb pfd
vdiv div 0 0
.tran 1p 12n
.meas tran delay trig v(ref_src) val={half:.4f} rise=1 targ v(ref_buf) val={half:.4f} rise=1
"""
    log = ngspice.run(text, folder, "reference_delay")
    return ngspice.values(log, ["delay"])["delay"]


if __name__ == "__main__":
    ngspice.entry("loop", main)
