# Jitter budget

import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.lib import ngspice, waves  # noqa: E402
from model import loop as loop_model  # noqa: E402

BAND_HZ = (1e4, 5e7)
GRID_POINTS = 241
REFERENCE_DBC = -150.0
DOUBLER_GAIN = 2.0
SOURCES = ("ring", "tune_vi", "pump", "r1", "divider", "ref_buffer", "reference", "doubler")

KICKS = 24
KICK_WIDTH = 4e-12
KICK_CHARGE = 0.6e-15  # about 1 % of the node charge, 0.4 pF at 0.14 V
SETTLE_S = 1.0e-9
SETTLE_AFTER_KICK = 0.5
RING_TOLERANCE = 0.1
STEPS_PER_CYCLE = 200
NOISE_SWEEP = "dec 10 1e3 2e10"
FLAT_HZ = 1e8
EDGE_BAND_HZ = 2e10
RING_LEVEL = ROOT / "spice" / "ring.spice"
LOADS = ROOT / "benches" / "loads.spice"

TYPICAL_LOOP = {"n": 32, "fref": 100e6, "ring_hz": 3.2e9, "ring_gain_hz_per_v": 6.3e8, "code": 5, "icp_a": 100e-6,
                "detector_gain": 1.5 * 100e-6, "r1": 10e3, "c1": 48e-12, "c2": 0.64e-12, "band": 8, "vtune": 0.6,
                "vdd": 1.2, "tune_pole_hz": 29e6}
# Band 25 puts the ring at 3.2 GHz at the slow corner (3.53 GHz at band 20, 2.84 GHz at band 31, vtune 0.6 V)
SLOW_LOOP = dict(TYPICAL_LOOP, ring_gain_hz_per_v=5.1e8, code=7, icp_a=125e-6, detector_gain=1.5 * 125e-6, band=25,
                 tune_pole_hz=25e6)


# Loop and spectra

def offset_grid(points=GRID_POINTS, band=BAND_HZ):
    return numpy.logspace(math.log10(band[0]), math.log10(band[1]), points)


def filter_impedance(loop, s):
    """R1 in series with C1, the pair shunted by C2."""
    series = loop["r1"] + 1 / (s * loop["c1"])
    shunt = 1 / (s * loop["c2"])
    return series * shunt / (series + shunt)


def open_loop(loop, frequency):
    """G(s) = Kd Z(s) H(s) Kv / (N s) with the detector's half-cycle sampling delay and the tails' lag H, Kv in Hz/V."""
    s = 2j * math.pi * numpy.asarray(frequency, float)
    delay = numpy.exp(-s / (2 * loop["fref"]))
    lag = 1 / (1 + s / (2 * math.pi * loop["tune_pole_hz"]))
    return (loop["detector_gain"] * filter_impedance(loop, s) * lag * loop["ring_gain_hz_per_v"] / (loop["n"] * s)
            * delay)


def shaping(loop, frequency):
    """Power transfers to the ring's phase: reference side (gain N, low-pass) and ring side (high-pass)."""
    gain = open_loop(loop, frequency)
    reference_side = numpy.abs(loop["n"] * gain / (1 + gain)) ** 2
    ring_side = numpy.abs(1 / (1 + gain)) ** 2
    return reference_side, ring_side


def dbc(phase_psd):
    """Single-sideband dBc/Hz from a one-sided phase PSD in rad^2/Hz."""
    return 10 * numpy.log10(numpy.asarray(phase_psd, float) / 2)


def phase_psd(dbc_per_hz):
    return 2 * 10 ** (numpy.asarray(dbc_per_hz, float) / 10)


def rms_jitter(frequency, dbc_per_hz, carrier_hz, band=BAND_HZ):
    """rms jitter in s of a phase noise spectrum, integrated over band on a log-log interpolation."""
    frequency = numpy.asarray(frequency, float)
    level = numpy.asarray(dbc_per_hz, float)
    if frequency.shape != level.shape or len(frequency) < 2 or not numpy.all(numpy.diff(frequency) > 0):
        raise waves.MeasurementError("spectrum needs a rising frequency grid and one level a point")
    if frequency[0] > band[0] * 1.0001 or frequency[-1] < band[1] * 0.9999:
        raise waves.MeasurementError(f"spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not the band")
    if not numpy.all(numpy.isfinite(level)):
        raise waves.MeasurementError("spectrum holds a level that is not finite")

    # Integrate each interval as a power law, which is exact for the 1/f^k slopes of phase noise
    fine = numpy.logspace(math.log10(band[0]), math.log10(band[1]), 2001)
    power = phase_psd(numpy.interp(numpy.log10(fine), numpy.log10(frequency), level))
    start, stop, low, high = fine[:-1], fine[1:], power[:-1], power[1:]
    slope = numpy.log(high / low) / numpy.log(stop / start)
    flat = numpy.isclose(slope, -1)
    area = numpy.where(flat, low * start * numpy.log(stop / start),
                       low * start / numpy.where(flat, 1, slope + 1) * ((stop / start) ** (slope + 1) - 1))
    return math.sqrt(area.sum()) / (2 * math.pi * carrier_hz)


def hajimiri_dbc(offset_hz, gamma_rms, noise_a2_per_hz, charge_max):
    """Hajimiri's 1/f^2 phase noise of a white current into a node of maximum charge charge_max."""
    offset = 2 * math.pi * numpy.asarray(offset_hz, float)
    return 10 * numpy.log10(gamma_rms ** 2 * noise_a2_per_hz / (2 * charge_max ** 2 * offset ** 2))


def ring_phase_dbc(offset_hz, phase, sensitivity, white, flicker):
    """Free-running ring phase noise in dBc/Hz from kicks and .noise at the same points of the cycle.

    sensitivity is the phase shift per charge (rad/C) at each phase (in cycles), white the current noise (A^2/Hz)
    at the ring frequency and flicker the excess over white at each offset (rows of points, columns of offsets).
    Each of the four ring nodes adds its white term. The two nodes of a stage share their tail, so their flicker
    adds in amplitude before the two stages add in power.
    """
    weight = cycle_weights(phase)
    sensitivity = numpy.asarray(sensitivity, float)
    white_term = numpy.sum(weight * sensitivity ** 2 * numpy.asarray(white, float))
    flicker = numpy.clip(numpy.asarray(flicker, float), 0, None)
    mean = numpy.sum((weight * sensitivity)[:, None] * numpy.sqrt(flicker), axis=0)
    offset = 2 * math.pi * numpy.asarray(offset_hz, float)
    return dbc((4 * white_term + 8 * mean ** 2) / offset ** 2)


def cycle_weights(phase):
    """Trapezoid weights of unevenly spaced points on one cycle, adding up to 1."""
    phase = numpy.asarray(phase, float) % 1
    order = numpy.argsort(phase)
    ordered = phase[order]
    gaps = numpy.diff(numpy.concatenate([ordered, [ordered[0] + 1]]))
    share = (gaps + numpy.roll(gaps, 1)) / 2
    weight = numpy.empty_like(share)
    weight[order] = share
    return weight


def edge_phase_psd(sigma_s, edge_hz, carrier_hz, count):
    """Flat phase PSD at carrier_hz of white edge jitter sigma_s sampled at edge_hz."""
    return numpy.full(count, (2 * math.pi * carrier_hz) ** 2 * 2 * sigma_s ** 2 / edge_hz)


def assemble(loop, frequency, raw):
    """Spectra at the forwarded clock and rms jitter of each source from the measured quantities in raw."""
    reference_side, ring_side = shaping(loop, frequency)
    ring_hz = loop["n"] * loop["fref"]
    forwarded_hz = DOUBLER_GAIN * ring_hz
    gain = loop["ring_gain_hz_per_v"]
    psd = {}

    # Shape the ring-side sources
    psd["ring"] = phase_psd(raw["ring_dbc"]) * ring_side
    psd["tune_vi"] = (gain / frequency) ** 2 * raw["tune_v2"] * ring_side
    psd["r1"] = (gain / frequency) ** 2 * raw["filter_v2"] * ring_side

    # Refer the reference-side sources to the detector input
    detector_rad = loop["detector_gain"] / (2 * math.pi)
    at_detector = {
        "pump": raw["pump_a2"] * raw["pump_duty"] / detector_rad ** 2,
        "divider": edge_phase_psd(raw["divider_sigma_s"], loop["fref"], loop["fref"], len(frequency)),
        "ref_buffer": edge_phase_psd(raw["ref_buffer_sigma_s"], loop["fref"], loop["fref"], len(frequency)),
        "reference": phase_psd(numpy.full(len(frequency), REFERENCE_DBC)),
    }
    for name, value in at_detector.items():
        psd[name] = value * reference_side

    # Double, then add the doubler's own edges
    psd = {name: value * DOUBLER_GAIN ** 2 for name, value in psd.items()}
    psd["doubler"] = edge_phase_psd(raw["doubler_sigma_s"], forwarded_hz, forwarded_hz, len(frequency))

    spectra = {name: dbc(psd[name]) for name in SOURCES}
    sources = {name: 1e12 * rms_jitter(frequency, spectra[name], forwarded_hz) for name in SOURCES}
    total = dbc(sum(psd.values()))
    return {"total_ps": 1e12 * rms_jitter(frequency, total, forwarded_hz), "sources": sources,
            "frequency_hz": frequency, "spectra": spectra, "total_dbc": total, "forwarded_hz": forwarded_hz}


# Ring impulse sensitivity

def kick_plan(loop, offset):
    """Kick times and stop time of one run, one kick a cycle and each 1/24 cycle later in its cycle."""
    period = 1 / loop["ring_hz"]
    count = KICKS // 2
    spacing = period * (1 + 1 / KICKS)
    start = SETTLE_S + 2 * period + offset * period / 2
    times = start + spacing * numpy.arange(count)
    return times, start + spacing * count + 1.5 * period


def kick_deck(files, loop, name, times, charge, stop):
    header, netlist = files
    period = 1 / loop["ring_hz"]
    step = period / STEPS_PER_CYCLE
    rise = KICK_WIDTH / 4
    current = charge / (KICK_WIDTH - rise)
    corners = []
    for kick in times:
        corners += [kick, 0, kick + rise, current, kick + KICK_WIDTH - rise, current, kick + KICK_WIDTH, 0]
    points = " ".join(f"{value:.6e}" for value in [0, 0] + corners)
    bits = "\n".join(f"vb{bit} b{bit} 0 {'{vdd}' if loop['band'] >> bit & 1 else 0}" for bit in range(5))
    return f"""* ring kicks {name}
.include {header}
.include {netlist}
.include {RING_LEVEL}
.include {LOADS}
.options method=trap

* supplies and controls
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vtune vtune 0 {loop['vtune']}
{bits}

* bias with the pump reference diode
xbias vcc vdd 0 vdd vbn icp_ref bias
xicp_diode icp_ref vdd pump_reference

* ring and its chip loads
xring vcc vdd 0 vdd vtune b0 b1 b2 b3 b4 vbn ip in qp qn dbl_p dbl_n ring
xloads vcc vcc vcc vcc vdd 0 ip in qp qn vbn dbl_p dbl_n fwd_p fwd_n ring_loads

* start-up kick, then the small kicks into ip
istart vcc ip pwl(0 0 10p 200u 100p 200u 150p 0)
ikick 0 ip pwl({points})

.tran {step:.4g} {stop:.4g}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ip) v(in) v(qp) v(qn) v(vbn) v(xring.vtn) v(xloads.half_p) v(xloads.half_n) v(xloads.quarter_p) v(xloads.quarter_n) v(xloads.xconv.ap) v(fwd_p) v(fwd_n)
.endc
.end
"""


def edge_fit(table, times, period, start):
    """Time shift of each kick from the zero crossings of both phase pairs.

    Every crossing is fitted as its own offset plus a cubic drift in the cycle count plus the sum of the shifts
    of the kicks before it. Crossings closer than SETTLE_AFTER_KICK of a cycle after a kick are left out.
    """
    time = table["time"]
    crossings = []
    for kind, (positive, negative) in enumerate((("v(ip)", "v(in)"), ("v(qp)", "v(qn)"))):
        difference = table[positive] - table[negative]
        for rising in (True, False):
            found = waves.crossings(time, difference, rising=rising)
            crossings += [(2 * kind + (not rising), edge) for edge in found[found >= start]]
    if len(crossings) < 8 + 2 * len(times):
        raise waves.MeasurementError(f"{len(crossings)} ring crossings after {start:.3g} s, the ring does not run")
    kinds = numpy.array([kind for kind, _ in crossings])
    edges = numpy.array([edge for _, edge in crossings])

    # Count whole cycles along each kind of crossing with the measured period, which may differ from the loop's
    measured = float(numpy.median(numpy.diff(numpy.sort(edges[kinds == 0]))))
    cycles = numpy.zeros(len(edges))
    for kind in range(4):
        chosen = numpy.nonzero(kinds == kind)[0]
        chosen = chosen[numpy.argsort(edges[chosen])]
        cycles[chosen] = numpy.concatenate([[0], numpy.cumsum(numpy.round(numpy.diff(edges[chosen]) / measured))])

    keep = numpy.ones(len(edges), bool)
    for kick in times:
        keep &= ~((edges >= kick) & (edges < kick + KICK_WIDTH + SETTLE_AFTER_KICK * measured))
    kinds, edges, cycles = kinds[keep], edges[keep], cycles[keep]
    scale = cycles.max()
    columns = [(kinds == kind).astype(float) for kind in range(4)]
    columns += [cycles / scale, (cycles / scale) ** 2, (cycles / scale) ** 3]
    columns += [(edges > kick).astype(float) for kick in times]
    matrix = numpy.column_stack(columns)
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, (edges - start) / measured, rcond=None)
    if rank < matrix.shape[1]:
        raise waves.MeasurementError("the kick fit is singular, too few settled crossings between kicks")
    solution *= measured
    residual = edges - start - matrix @ solution
    shifts = solution[7:]

    # Place each kick on the cycle from the ip rising crossing before it
    fitted_period = solution[4] / scale
    phases = []
    for kick in times:
        rising = edges[(kinds == 0) & (edges < kick)]
        if not len(rising):
            raise waves.MeasurementError("no ip rising crossing before the first kick")
        phases.append(((kick + KICK_WIDTH / 2 - rising[-1]) / fitted_period) % 1)
    return numpy.array(phases), shifts, fitted_period, float(numpy.std(residual))


def node_charge(table, times, charge):
    """Node capacitance from the step that each kick leaves in v(ip), and the node's maximum charge."""
    time, voltage = table["time"], table["v(ip)"]
    steps = []
    for kick in times:
        before = numpy.interp([kick - 2e-12, kick], time, voltage)
        after = numpy.interp(kick + KICK_WIDTH, time, voltage)
        expected = before[1] + (before[1] - before[0]) / 2e-12 * KICK_WIDTH
        steps.append(after - expected)
    step = float(numpy.median(steps))
    if step <= 0:
        raise waves.MeasurementError(f"kicks into ip left a step of {step:.3g} V, not a rise")
    capacitance = charge / step
    window = time >= times[0]
    amplitude = numpy.ptp(voltage[window]) / 2
    return capacitance, capacitance * amplitude


def bias_points(table, times):
    """Node voltages just before each kick: the ring's state at that point of the cycle."""
    names = ("v(ip)", "v(in)", "v(qp)", "v(qn)", "v(vbn)", "v(xring.vtn)")
    return [{name: float(numpy.interp(kick - 1e-12, table["time"], table[name])) for name in names} for kick in times]


def slope_at(table, positive, negative, level, start, count=2):
    """Mean magnitude of the slope at the rising crossings of positive - negative (or - level) after start."""
    time = table["time"]
    signal = table[positive] - (table[negative] if negative else level)
    found = waves.crossings(time, signal)
    found = found[found >= start]
    if len(found) < count:
        raise waves.MeasurementError(f"{positive}: {len(found)} rising crossings after {start:.3g} s")
    derivative = numpy.gradient(signal, time)
    return float(numpy.mean(numpy.abs(numpy.interp(found, time, derivative))))


# Noise decks

def schematic_includes(netlist, cells):
    """.include lines of the schematic cells that the netlist does not define itself.

    The benches hold ring_core extracted, and its flat netlist has no ring_stage, cap_bank or doubler to hold at
    one point alone. Their schematics serve the noise decks, because the extraction adds only capacitance, and a
    capacitor puts no noise current into a held node.
    """
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}
    lines = []
    for cell in cells:
        if cell.lower() in defined:
            continue
        path = ROOT / "spice" / f"{cell}.spice"
        if not path.is_file():
            raise waves.MeasurementError(f"{path} is missing, and the noise decks need the {cell} schematic")
        lines.append(f".include {path}")
    return "\n".join(lines)


def stage_noise_deck(files, loop, name, points, levels):
    """One ring stage and its bank held at each point, with the short-circuit noise current into ip."""
    header, netlist = files
    children = schematic_includes(netlist, ("ring_stage", "cap_bank"))
    lines = []
    for index, point in enumerate(points):
        lines += [f"alter vinp dc={point['v(qp)']:.6f}", f"alter vinn dc={point['v(qn)']:.6f}",
                  f"alter voutp dc={point['v(in)']:.6f}", f"alter voutn dc={point['v(ip)']:.6f}",
                  f"noise v(probe) vinp {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                  f"wrdata {name}_{index:02d}.txt onoise_spectrum"]
    script = "\n".join(lines)
    bits = " ".join("{vdd}" if loop["band"] >> bit & 1 else "0" for bit in range(5))
    return f"""* ring stage noise {name}
.include {header}
.include {netlist}
{children}

* supplies and bias
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vbn vbn 0 {levels['vbn']:.6f}
vtn vtn 0 {levels['vtn']:.6f}

* inputs and outputs held at the point, ip through a probe
vinp inp 0 dc 0 ac 1
vinn inn 0 0
voutp outp 0 0
voutn held 0 0
vsense held outn 0
hprobe probe 0 vsense 1

* the stage that drives in and ip, with its bank at the band
xstage vcc 0 inp inn outp outn vbn vtn ring_stage
xbank 0 outp outn {bits} cap_bank
.options itl1=500
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{script}
.endc
.end
"""


def pump_code(loop):
    """Code bits c0, c1, c2 of the loop's pump code."""
    code = loop.get("code")
    if code not in loop_model.PUMP_CODES:
        raise waves.MeasurementError(f"pump code {code} is not 0 to 7")
    return [(code >> bit) & 1 for bit in range(3)]


def loop_decks(files, loop):
    """Decks of the pump, filter, tuning converter and detector reset at the locked point."""
    header, netlist = files
    bits = "\n".join(f"vc{bit} c{bit} 0 {'{vdd}' if on else 0}" for bit, on in enumerate(pump_code(loop)))
    common = f""".include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vcc vcc 0 {{vcc}}
ven en 0 {{vdd}}
{bits}
xbias vcc vdd 0 en vbn icp_ref bias
"""
    period = 1 / loop["fref"]
    clock = f"pulse(0 {{vdd}} 1n 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})"
    reset = f"""* detector reset in lock
{common}
* reference and divider clocks from 50 ohm, both through a reference buffer
vref ref_src 0 {clock}
rref ref_src ref_in 50
vdiv div_src 0 {clock}
rdiv div_src div_in 50
xref_buffer vdd 0 ref_in ref ref_buffer
xdiv_buffer vdd 0 div_in div ref_buffer
xpfd vdd 0 ref div vdd up upb dn dnb pfd
xpump vdd 0 up upb dn dnb c0 c1 c2 icp_ref vtune charge_pump
vtune vtune 0 {loop['vtune']}
.tran 5p {2e-9 + period:.4g}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata reset.txt v(up) v(dn) v(ref_in) v(ref)
.endc
.end
"""
    pump = f"""* pump noise with both switches on
{common}
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
xpump vdd 0 up upb dn dnb c0 c1 c2 icp_ref out charge_pump
vtune held 0 dc {loop['vtune']} ac 1
vsense held out 0
hprobe probe 0 vsense 1
.options itl1=500
.control
set num_threads=1
noise v(probe) vtune dec 10 1e3 1e8
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata pump_noise.txt onoise_spectrum
.endc
.end
"""
    filter_deck = f"""* filter noise at vtune with the pump idle
{common}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vhold hold 0 0
xpump vdd 0 up upb dn dnb c0 c1 c2 icp_ref vtune charge_pump
xfilter vdd 0 vtune hold loop_filter
xtune vcc vdd 0 vdd vtune vbn vtn tune_vi
xtails tails vtn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=36
vtails tails 0 {{vcc - 0.9}}

* Set the locked level through 1 Tohm, because the idle pump leaves vtune without a DC path
vset set 0 dc {loop['vtune']} ac 1
rset set vtune 1e12 noisy=0
.options itl1=500
.control
set num_threads=1
noise v(vtune) vset dec 10 1e3 1e8
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata filter_noise.txt onoise_spectrum
.endc
.end
"""
    tune = f"""* tuning converter noise into the ring tails
{common}
vtune vtune 0 dc {loop['vtune']} ac 1
xtune vcc vdd 0 vdd vtune vbn vtn tune_vi

* ring tune tails of both stages on vtn, drains through a probe
xtails drain vtn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=36
vdrain held 0 {{vcc - 0.9}}
vsense held drain 0
hprobe probe 0 vsense 1

* the same tails on a quiet gate, whose own noise is taken off
xquiet quiet_drain quiet_gate 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=36
vquiet_drain quiet_held 0 {{vcc - 0.9}}
vquiet_sense quiet_held quiet_drain 0
hquiet quiet_probe 0 vquiet_sense 1
vquiet_gate quiet_gate 0 0
.options itl1=500
.control
set num_threads=1
op
let gate = v(vtn)
alter vquiet_gate dc = $&gate
noise v(probe) vtune dec 10 1e3 1e8
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata tune_noise.txt onoise_spectrum inoise_spectrum
noise v(quiet_probe) vtune dec 10 1e3 1e8
setplot noise3
wrdata tune_quiet.txt onoise_spectrum
.endc
.end
"""
    return {"reset": reset, "pump_noise": pump, "filter_noise": filter_deck, "tune_noise": tune}


def edge_decks(files, loop, levels):
    """Decks of the edge noise of the divider, the reference buffer and the doubler with fwd_buffer."""
    header, netlist = files
    common = f""".include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vcc vcc 0 {{vcc}}
vbn vbn 0 {levels['vbn']:.6f}
"""
    divider = f"""* divider edge noise at the switching points
{common}
* both divide-by-2 stages with their clocks at the crossing, as the ring's divider chain
vclk clk_mid 0 dc {levels['cm']:.6f} ac 1
xdiv1 vcc 0 clk_mid clk_mid vbn half_p half_n master_p master_n cml_div2
xdiv2 vcc 0 clk_mid clk_mid vbn quarter_p quarter_n cml_div2_light
xconv vdd 0 clk_mid clk_mid clk cml2cmos
xload1 vdd 0 clk logic_input
xload2 vdd 0 clk logic_input
.include {LOADS}
.options itl1=500
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(half_p, half_n) vclk dec 10 1e3 {EDGE_BAND_HZ:.3g}
print noise2.onoise_total
noise v(quarter_p, quarter_n) vclk dec 10 1e3 {EDGE_BAND_HZ:.3g}
print noise4.onoise_total
noise v(xconv.ap) vclk dec 10 1e3 {EDGE_BAND_HZ:.3g}
print noise6.onoise_total
op
print v(half_p) v(half_n) v(clk)
.endc
.end
"""
    period = 1 / loop["fref"]
    clock = f"pulse(0 {{vdd}} 1n 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})"
    reference = f"""* reference buffer edge noise
{common}
vref ref_src 0 dc 0 {clock}
rref ref_src ref_in 50
xref vdd 0 ref_in ref ref_buffer
xpfd vdd 0 ref div vdd up upb dn dnb pfd
vdiv div 0 0
.options itl1=500
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 1.6n
wrdata ref_edge.txt v(ref)
dc vref 0 {loop['vdd']} 1m
wrdata ref_transfer.txt v(ref)
.endc
.end
"""
    doubler = f"""* doubler and fwd_buffer edge noise at the balanced point
{common}
{schematic_includes(netlist, ("doubler",))}
vphase phase 0 dc {levels['cm']:.6f} ac 1
xdoubler vcc 0 phase phase phase phase vbn dbl_p dbl_n doubler
xfwd vcc 0 dbl_p dbl_n vbn fwd_p fwd_n fwd_buffer
xlink vcc 0 fwd_p fwd_n link_input
.include {LOADS}
.options itl1=500
.control
set num_threads=1
noise v(fwd_p, fwd_n) vphase dec 10 1e3 {EDGE_BAND_HZ:.3g}
print noise2.onoise_total
op
print v(dbl_p) v(dbl_n) v(fwd_p) v(fwd_n)
.endc
.end
"""
    return {"divider_edges": divider, "ref_edges": reference, "doubler_edges": doubler}


def reference_noise_deck(files, level):
    header, netlist = files
    return f"""* reference buffer noise short of its threshold
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vin ref_in 0 dc {level:.6f} ac 1
xref vdd 0 ref_in ref ref_buffer
xpfd vdd 0 ref div vdd up upb dn dnb pfd
vdiv div 0 0
.options itl1=500
.control
set num_threads=1
noise v(ref) vin dec 10 1e3 {EDGE_BAND_HZ:.3g}
print noise2.onoise_total
.endc
.end
"""


# Readers

def read_spectrum(path, column="onoise_spectrum"):
    """(frequency, A^2/Hz or V^2/Hz) of a noise spectrum that wrdata wrote; ngspice gives the root."""
    table = waves.read_table(path)
    if "frequency" not in table or column not in table:
        raise waves.MeasurementError(f"{path} holds no {column} over frequency")
    frequency, density = table["frequency"], table[column]
    if numpy.any(density <= 0):
        raise waves.MeasurementError(f"{path}: {column} is not positive, a device gives negative noise")
    return frequency, density ** 2


def on_grid(frequency, density, grid):
    if grid[0] < frequency[0] or grid[-1] > frequency[-1]:
        raise waves.MeasurementError(f"noise sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses the grid")
    return 10 ** numpy.interp(numpy.log10(grid), numpy.log10(frequency), numpy.log10(density))


def integrated(log, name):
    """The integrated noise that a 'print noiseN.onoise_total' line gives."""
    found = ngspice.values(log.replace(f"{name}.onoise_total", "onoise_total_" + name), [f"onoise_total_{name}"])
    value = found[f"onoise_total_{name}"]
    if not value > 0:
        raise waves.MeasurementError(f"{name}: integrated noise {value} is not positive")
    return value


def pulse_duty(table, vdd, fref):
    """Mean width of the up and dn pulses in the last half reference cycle, times fref."""
    time = table["time"]
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = waves.crossings(time, table[name], vdd / 2)
        falls = waves.crossings(time, table[name], vdd / 2, rising=False)
        rises = rises[rises > time[-1] - 0.5 / fref]
        if not len(rises):
            raise waves.MeasurementError(f"{name}: no detector pulse in the last cycle")
        after = falls[falls > rises[0]]
        if not len(after):
            raise waves.MeasurementError(f"{name}: the detector pulse does not end")
        widths.append(after[0] - rises[0])
    width = float(numpy.mean(widths))
    if not 0 < width < 0.5 / fref:
        raise waves.MeasurementError(f"detector pulse of {width * 1e12:.0f} ps")
    return width * fref, width


# Budget

def budget(header, netlist, folder, loop, workers=2):
    """Jitter budget at the corner of header and netlist, for the loop in loop (see TYPICAL_LOOP)."""
    missing = [key for key in TYPICAL_LOOP if key not in loop]
    if missing:
        raise waves.MeasurementError(f"loop lacks {', '.join(missing)}")
    files = (header, netlist)
    folder = Path(folder)
    started = time.monotonic()

    # Kick the ring in two runs, half a cycle apart, so that 24 kicks cover the cycle
    plans = [kick_plan(loop, offset) for offset in (0, 1)]
    jobs = [(f"kicks_{index}", kick_deck(files, loop, f"kicks_{index}", times, KICK_CHARGE, stop))
            for index, (times, stop) in enumerate(plans)]
    print(f"jitter: {KICKS} kicks into the ring in {len(jobs)} runs", flush=True)
    ngspice.run_many(jobs, folder, workers=workers)
    ring = kick_results(folder, loop, plans)
    print(f"jitter: ring at {ring['ring_hz'] / 1e9:.3f} GHz, node {1e15 * ring['capacitance_f']:.0f} fF, "
          f"kick {100 * KICK_CHARGE / ring['charge_max_c']:.2f} % of q_max, "
          f"fit residual {1e15 * ring['residual_s']:.1f} fs", flush=True)

    # Hold one stage at each kick's point for its noise, and run the loop and edge decks beside it
    points, levels = ring["points"], ring["levels"]
    half = len(points) // 2
    jobs = [(f"stage_{part}", stage_noise_deck(files, loop, f"stage_{part}", chunk, levels))
            for part, chunk in enumerate((points[:half], points[half:]))]
    jobs += list({**loop_decks(files, loop), **edge_decks(files, loop, levels)}.items())
    print(f"jitter: noise at {len(points)} points of the cycle, at the locked point and at the edges", flush=True)
    logs = dict(zip([name for name, _ in jobs], ngspice.run_many(jobs, folder, workers=workers)))

    # Take the reference buffer's noise just short of its Schmitt jump
    level = reference_level(folder, loop)
    logs["ref_noise"] = ngspice.run(reference_noise_deck(files, level), folder, "ref_noise")

    result = analyse(folder, loop, ring, logs)
    result["wall_s"] = time.monotonic() - started
    result["run"] = {"header": str(header), "netlist": str(netlist), "loop": loop,
                     "finished": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
    write_json(result, folder / "jitter.json")
    return result


def write_json(result, path):
    """The budget as JSON, arrays as lists, for the plot script."""
    def plain(value):
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        if isinstance(value, (numpy.ndarray, list, tuple)):
            return [plain(item) for item in value]
        if isinstance(value, (numpy.floating, numpy.integer)):
            return value.item()
        return value
    Path(path).write_text(json.dumps(plain(result), indent=1))


def kick_results(folder, loop, plans):
    """Impulse sensitivity, node charge, bias points and levels from the two kick runs."""
    period = 1 / loop["ring_hz"]
    tables = [waves.read_table(Path(folder) / f"kicks_{index}.txt") for index in range(len(plans))]
    phases, shifts, points, capacitances, charges, residuals, periods = [], [], [], [], [], [], []
    for table, (times, _) in zip(tables, plans):
        phase, shift, fitted, residual = edge_fit(table, times, period, SETTLE_S)
        capacitance, charge_max = node_charge(table, times, KICK_CHARGE)
        phases.append(phase)
        shifts.append(shift)
        points += bias_points(table, times)
        capacitances.append(capacitance)
        charges.append(charge_max)
        residuals.append(residual)
        periods.append(fitted)
    ring_period = float(numpy.mean(periods))
    check_ring(1 / ring_period, loop)
    shifts = numpy.concatenate(shifts)
    sensitivity = -2 * math.pi * shifts / ring_period / KICK_CHARGE
    charge_max = float(numpy.mean(charges))

    # Read the bias levels and the edge slopes
    table = tables[0]
    after = table["time"] >= SETTLE_S
    levels = {"vbn": float(numpy.mean(table["v(vbn)"][after])), "vtn": float(numpy.mean(table["v(xring.vtn)"][after])),
              "cm": float(numpy.mean((table["v(ip)"] + table["v(in)"])[after]) / 2),
              "converter": float(numpy.mean(table["v(xloads.xconv.ap)"][after]))}
    slopes = {"half": slope_at(table, "v(xloads.half_p)", "v(xloads.half_n)", 0, SETTLE_S),
              "quarter": slope_at(table, "v(xloads.quarter_p)", "v(xloads.quarter_n)", 0, SETTLE_S),
              "converter": slope_at(table, "v(xloads.xconv.ap)", None, levels["converter"], SETTLE_S),
              "forwarded": slope_at(table, "v(fwd_p)", "v(fwd_n)", 0, SETTLE_S)}
    return {"phase": numpy.concatenate(phases), "sensitivity": sensitivity, "ring_hz": 1 / ring_period,
            "charge_max_c": charge_max, "capacitance_f": float(numpy.mean(capacitances)),
            "residual_s": max(residuals), "points": points, "levels": levels, "slopes": slopes}


def check_ring(ring_hz, loop):
    """Refuse a ring that runs far from the loop's frequency, whose noise would belong to another band."""
    if abs(ring_hz / loop["ring_hz"] - 1) > RING_TOLERANCE:
        raise waves.MeasurementError(f"the ring runs at {ring_hz / 1e9:.3f} GHz at band {loop['band']} and "
                                     f"vtune {loop['vtune']} V, not at the loop's {loop['ring_hz'] / 1e9:.3f} GHz")


def reference_level(folder, loop):
    """Input level 10 mV short of the reference buffer's rising threshold in its DC sweep.

    The Schmitt trigger jumps at its threshold and has no DC point with its output at mid-rail, so its noise is
    taken where its output still sits at the low rail.
    """
    transfer = waves.read_table(Path(folder) / "ref_transfer.txt")
    if "v-sweep" not in transfer or "v(ref)" not in transfer:
        raise waves.MeasurementError("ref_transfer.txt holds no DC sweep of the reference buffer")
    sweep, output = transfer["v-sweep"], transfer["v(ref)"]
    high = numpy.nonzero(output > loop["vdd"] / 2)[0]
    if not len(high) or high[0] == 0:
        raise waves.MeasurementError("the reference buffer does not switch in its DC sweep")
    return float(sweep[high[0]] - 0.01)


def analyse(folder, loop, ring, logs):
    """Spectra and jitter from the runs in folder."""
    folder = Path(folder)
    frequency = offset_grid()
    slopes = ring["slopes"]

    # Build the ring's phase noise
    white, flicker = [], []
    half = len(ring["points"]) // 2
    for index in range(len(ring["points"])):
        part, local = divmod(index, half)
        source, density = read_spectrum(folder / f"stage_{part}_{local:02d}.txt")
        flat = on_grid(source, density, numpy.array([FLAT_HZ]))[0]
        white.append(on_grid(source, density, numpy.array([ring["ring_hz"]]))[0])
        flicker.append(numpy.clip(on_grid(source, density, frequency) - flat, 0, None))
    raw = {"ring_dbc": ring_phase_dbc(frequency, ring["phase"], ring["sensitivity"], numpy.array(white),
                                      numpy.array(flicker))}

    # Read the pump, filter and tuning converter
    duty, width = pulse_duty(waves.read_table(folder / "reset.txt"), loop["vdd"], loop["fref"])
    raw["pump_duty"] = duty
    raw["pump_a2"] = on_grid(*read_spectrum(folder / "pump_noise.txt"), frequency)
    raw["filter_v2"] = on_grid(*read_spectrum(folder / "filter_noise.txt"), frequency)
    tune_frequency, tune_out = read_spectrum(folder / "tune_noise.txt")
    _, tune_in = read_spectrum(folder / "tune_noise.txt", "inoise_spectrum")
    _, quiet = read_spectrum(folder / "tune_quiet.txt")
    if numpy.any(quiet >= tune_out):
        raise waves.MeasurementError("the ring tails alone are noisier than with tune_vi on their gates")
    raw["tune_v2"] = on_grid(tune_frequency, (tune_out - quiet) * tune_in / tune_out, frequency)

    # Read the edge noise
    log = logs["divider_edges"]
    divider_parts = {"half": integrated(log, "noise2") / slopes["half"],
                     "quarter": integrated(log, "noise4") / slopes["quarter"],
                     "converter": integrated(log, "noise6") / slopes["converter"]}
    raw["divider_sigma_s"] = math.sqrt(sum(part ** 2 for part in divider_parts.values()))
    raw["doubler_sigma_s"] = integrated(logs["doubler_edges"], "noise2") / slopes["forwarded"]
    edge = waves.read_table(folder / "ref_edge.txt")
    output_slope = slope_at(edge, "v(ref)", None, loop["vdd"] / 2, 0, count=1)
    raw["ref_buffer_sigma_s"] = integrated(logs["ref_noise"], "noise2") / output_slope

    result = assemble(loop, frequency, raw)
    result.update({"isf_phase": ring["phase"], "isf": ring["sensitivity"] * ring["charge_max_c"],
                   "charge_max_c": ring["charge_max_c"], "ring_hz": ring["ring_hz"], "pump_pulse_s": width,
                   "estimate": True, "edge_sigma_s": {"divider": raw["divider_sigma_s"],
                                                      "ref_buffer": raw["ref_buffer_sigma_s"],
                                                      "doubler": raw["doubler_sigma_s"], **divider_parts}})
    return result


def plot(result, path):
    """Phase noise by source at the forwarded clock into a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    frequency = result["frequency_hz"]
    for name, level in result["spectra"].items():
        axes.semilogx(frequency, level, label=f"{name} {result['sources'][name]:.2f} ps")
    if "total_dbc" in result:
        axes.semilogx(frequency, result["total_dbc"], "k", linewidth=2, label=f"total {result['total_ps']:.2f} ps")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    run = result.get("run", {})
    axes.set_title(f"Estimated phase noise at {result['forwarded_hz'] / 1e9:.1f} GHz, {run.get('label', 'schematic')}",
                   fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    header, netlist, folder = ngspice.signoff_files()
    corner = ngspice.corner()
    loop = dict(SLOW_LOOP if corner["name"] == "slow" else TYPICAL_LOOP, vdd=corner["vdd"])
    print(f"jitter budget at corner {corner['name']}, band {loop['band']}, vtune {loop['vtune']} V", flush=True)
    result = budget(header, netlist, folder, loop, workers=int(os.environ.get("JITTER_WORKERS", "2")))
    print(f"jitter_ps = {result['total_ps']:.4f}")
    for name, value in result["sources"].items():
        print(f"jitter_{name}_ps = {value:.4f}")
    print(f"jitter_wall_s = {result['wall_s']:.1f}")
    result["run"]["label"] = f"schematic, {corner['name']} corner, {result['run']['finished']}"
    write_json(result, Path(folder) / "jitter.json")
    plot(result, Path(folder) / "phase_noise.png")


if __name__ == "__main__":
    ngspice.entry("jitter budget", main)
