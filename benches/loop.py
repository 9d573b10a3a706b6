# Closed-loop bench

import concurrent.futures
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model as model_bench  # noqa: E402
from benches.lib import ngspice, waves  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model import run as model_run  # noqa: E402

REFERENCE_HZ = 100e6
RATIO_CODE = 2
MODULUS = 32
PHASE_ERROR = 300e-12
SMALL_STEP = 20e-12
SETTLE_CYCLES = 100
SECOND_CYCLES = 60
FIRST_EDGE_STOP = 18e-9
TRANSISTOR_CYCLES = 6
TRANSISTOR_LATE = 0.9e-9
STEP_FLOOR = 5e-12
BUFFER_DELAY = 130e-12
PUMP_LEAD = 1e-9

# 50 steps a ring cycle at 3.2 GHz, as the ring fits take them
MAX_STEP = 1 / (50 * MODULUS * REFERENCE_HZ)

# Loop steps run in Icarus, because the Verilator build printed errors of exactly 0 and 1 ns in
# loop-step mode where Icarus follows the transistors.
STEP_SIMULATOR = "icarus"

# The TSPC divider and detector hold dynamic nodes that leave the operating point
# singular. A 1e12 ohm shunt on every node, far below the devices' own leakage,
# lets it converge.
SHUNT = ".options rshunt=1e12"

# The whole chip's operating point failed in a bias HBT at typical once fwd_buffer's second stage was
# AC-coupled, and a starting guess for the bias lets it converge.
BIAS_GUESS = ".nodeset v(xchip.vbn)=0.8 v(xchip.icp_ref)=0.7"

# The whole chip's operating point moves with small changes of the netlist: at typical on the extracted core it
# failed with both lines and converged without either one of them. The start run tries these in order, and the
# transistor run keeps the one that converged, because the TSPC divider's state at the operating point depends
# on the deck.
START_OPTIONS = ((SHUNT, BIAS_GUESS), (BIAS_GUESS,), (SHUNT,))

SEVERITY = re.compile(r"\b(FATAL|ERROR|%Fatal|%Error)\b:?\s*")
ERROR_LINE = re.compile(r"^error (\d+) ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", re.M)


def deck(header, netlist, band, pump_code, vtune, ref_delay, stop, reference_on=True, starts_high=True, maxstep=MAX_STEP,
         options=START_OPTIONS[0]):
    """Whole transistor deck of the chip with its bench loads, locked controls and vtune starting at vtune.

    pump_en rises PUMP_LEAD before the reference's first rising edge, as after a band search. While the reference
    is held, div_out's edges would otherwise pump vtune down. It is high at DC and for the first 100 ps, because
    with it low the operating point of the bias failed at typical. With the reference held, pump_en stays low, so
    that the run follows the transistor run's own deck up to the reference's first edge.
    """
    pump_enable = "pwl(0 {vdd} 100p {vdd} 200p 0)"
    if reference_on:
        pump_on = ref_delay + 50e-12 - PUMP_LEAD
        pump_enable = f"pwl(0 {{vdd}} 100p {{vdd}} 200p 0 {pump_on:.6e} 0 {pump_on + 100e-12:.6e} {{vdd}})"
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
* en comes straight from the supply, because through 1 kohm the bias's operating point failed at typical
ven en 0 {{vdd}}
vhold hold 0 0
vpump_en pump_en_src 0 {pump_enable}
rpump_en pump_en_src pump_en 1k
{levels}

xchip vcc vdd 0 ref_in en hold pump_en b0 b1 b2 b3 b4 m0 m1 c0 c1 c2 fwd_p fwd_n ser_ip ser_in ser_qp ser_qn div_out win gurix

* next stages
xlink vcc 0 fwd_p fwd_n link_input
xserial_i vcc 0 ser_ip ser_in serial_input
xserial_q vcc 0 ser_qp ser_qn serial_input
xcounter vdd 0 div_out logic_input
xwindow vdd 0 win logic_input

* Start at the lock vtune that the model finds
.ic v(xchip.vtune)={vtune:.4f} v(xchip.xfilter.zero)={vtune:.4f}
{chr(10).join(options)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xchip.ref_buf) v(div_out) v(xchip.vtune) v(xchip.xfilter.zero) v(xchip.ip) v(xchip.in) i(vvcc) i(vvdd)
tran 1p {stop:.6e} 0 {maxstep:.3e}
wrdata loop.txt v(xchip.ref_buf) v(div_out) v(xchip.vtune) v(xchip.xfilter.zero) v(xchip.ip) v(xchip.in) i(vvcc) i(vvdd)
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


def settling_deck(header, netlist, lock_vtune, slope, code, edge, stop, tune):
    """Transistor bias, reference buffer, detector, pump and filter around a ring and divider fitted at this corner.

    div_out starts PHASE_ERROR late with vtune at the hold level, and steps SMALL_STEP later half a cycle after
    reference edge SETTLE_CYCLES. tune gives the tails' pole at each of its vtune points, as the fit holds them.
    """
    hold_level = ngspice.corner()["vdd"] / 2
    points, poles = tune["tune_vtune"], tune["tune_pole_hz"]
    table = [(-10.0, poles[0]), *zip(points, poles), (10.0, poles[-1])]
    pole = ", ".join(f"{vtune:.4f}, {value:.6e}" for vtune, value in table)
    bits = {f"c{bit}": (code >> bit) & 1 for bit in range(3)}
    levels = "\n".join(f"v{name} {name}_src 0 {{vdd*{level}}}\nr{name} {name}_src {name} 1k" for name, level in bits.items())
    step_time = edge + (SETTLE_CYCLES - 0.5) / REFERENCE_HZ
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
xtune vcc vdd 0 vdd vtune vbn vtn tune_vi

* tuning tails, which follow vtune through their fitted pole
* The pole is held beyond the fitted points, because pwl() extrapolates.
btails 0 tails i={{1n*2*pi*pwl(v(vtune), {pole})*(v(vtune)-v(tails))}}
ctails tails 0 1n
rtails tails 0 1e12

* ring and dividers fitted at this corner
* Only the excess phase of div_out is integrated, in reference cycles, so the
* state stays small and the step control keeps its precision.
bexcess 0 excess i={{1n*{slope / MODULUS:.6e}*(v(tails)-{lock_vtune:.6f})}}
cexcess excess 0 1n
rexcess excess 0 1e12
bdivider div_src 0 v={{vdd/2*(1+tanh(40*sin(2*pi*({REFERENCE_HZ:.6e}*(time-{edge + PHASE_ERROR:.6e}-{SMALL_STEP:.3e}*u(time-{step_time:.6e}))+v(excess)))))}}
rdivider div_src div_out 200
xcounter vdd 0 div_out logic_input

* Start as the band search leaves the filter, at its hold level
.ic v(vtune)={hold_level:.4f} v(xfilter.zero)={hold_level:.4f} v(tails)={hold_level:.4f} v(excess)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_buf) v(div_out) v(vtune) v(xfilter.zero)
tran 1p {stop:.6e} 0 20p
wrdata settle.txt v(ref_buf) v(div_out) v(vtune) v(xfilter.zero)
.endc
"""


def model_errors(output, cycles):
    """[seconds] of the model's 'error K SECONDS' lines, K = 1 to cycles in order; anything else fails."""
    found = [(int(index), float(value)) for index, value in ERROR_LINE.findall(output)]
    if [index for index, _ in found] != list(range(1, cycles + 1)):
        raise waves.MeasurementError(f"model printed error lines {[index for index, _ in found][:12]}, "
                                     f"1 to {cycles} expected")
    values = numpy.array([value for _, value in found])
    if not numpy.all(numpy.isfinite(values)):
        raise waves.MeasurementError("model printed an error that is not finite")
    return values


def model_step(params, folder, name, band, code, vtune, vzero, phase, cycles):
    """Phase errors of the SV model in loop-step mode from the given state."""
    arguments = [f"+band={band}", f"+ratio={RATIO_CODE}", f"+code={code}", f"+vtune={vtune:.6f}",
                  f"+vzero={vzero:.6f}", f"+phase={phase:.6e}", f"+cycles={cycles}"]
    print(f"loop: model step {name}: {' '.join(arguments)}", flush=True)
    try:
        output = model_run.run(params, arguments, STEP_SIMULATOR, Path(folder) / STEP_SIMULATOR)
    except model_run.ModelError as error:
        raise waves.MeasurementError(f"model step {name}: {error}") from None
    (Path(folder) / f"model_{name}.log").write_text(output)
    return model_errors(output, cycles)


def disagreement(transistors, model, step):
    """Largest gap between the two phase-error records, cycle by cycle, in percent of the step."""
    transistors, model = numpy.asarray(transistors, float), numpy.asarray(model, float)
    if len(transistors) != len(model) or len(model) == 0:
        raise waves.MeasurementError(f"{len(transistors)} transistor cycles against {len(model)} model cycles")
    if not abs(step) >= STEP_FLOOR:
        raise waves.MeasurementError(f"a step of {step * 1e12:.2f} ps is too small to score against")
    return float(100 * numpy.max(numpy.abs(transistors - model)) / abs(step))


def worst_disagreement(figures):
    """The largest of {name: percent}."""
    if not figures:
        raise waves.MeasurementError("no comparison with the model")
    return max(figures.values())


def state_at(table, time, names):
    """Values of the named columns at a time, interpolated."""
    return [float(numpy.interp(time, table["time"], table[name])) for name in names]


def main():
    header, netlist, folder = ngspice.signoff_files(merge_units=True)
    corner = ngspice.corner()
    files = (header, netlist)
    vdd = corner["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    print(f"loop bench at corner {corner['name']}: fits, settling run, transistor run and the model beside them", flush=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        jobs = {}

        # Start the chip's runs once the ring is fitted inside the tuning window, beside the rest of the fits
        def on_band(band, code, hold):
            jobs["band"] = band, code

        def on_window(ring_window):
            band, code = jobs["band"]
            jobs["vtune"] = loop_model.lock_point(ring_window, RATIO_CODE, band)[0]
            jobs["transistors"] = pool.submit(chip_runs, files, folder, band, code, jobs["vtune"], vdd)

        found, _ = model_bench.shared_fit(files, folder, corner, workers=max(1, model_bench.WORKERS - 1),
                                          on_band=on_band, on_window=on_window)
        model_bench.report_fit(found)
        params = folder / "gurix_params.svh"
        params.write_text(model_bench.params_text(found, corner["name"]))
        loop = loop_model.loop_values(found, RATIO_CODE, model_bench.pump_table.code)
        band, code, lock_vtune, slope = loop["band"], loop["code"], loop["vtune"], loop["ring_gain_hz_per_v"]
        if (band, code) != jobs["band"] or abs(lock_vtune - jobs["vtune"]) > 1e-6:
            raise waves.MeasurementError(f"the whole fit puts the lock at band {band}, {lock_vtune:.4f} V, and the "
                                         f"fit inside the window at band {jobs['band'][0]}, {jobs['vtune']:.4f} V")
        print(f"loop: band {band}, pump code {code}, lock vtune {lock_vtune:.4f} V, gain {slope / 1e6:.1f} MHz/V", flush=True)
        print(f"band = {band}")
        print(f"pump_code = {code}")
        print(f"lock_vtune_v = {lock_vtune:.4f}")
        print(f"ring_gain_mhz_per_v = {slope / 1e6:.2f}")

        # Settling run beside the transistor run
        settle_table, settle_errors, reference = settling_run(files, folder, lock_vtune, slope, code, found["ref_delay"], vdd,
                                                              found)

        # Model from the settling run's start and from its small step
        figures, missing = {}, {}
        start = state_at(settle_table, reference[0], ("v(vtune)", "v(xfilter.zero)"))
        compare(figures, missing, "settle", settle_errors[:SETTLE_CYCLES], settle_errors[0],
                lambda: model_step(params, folder, "settle", band, code, *start, settle_errors[0], SETTLE_CYCLES))
        stepped = state_at(settle_table, reference[SETTLE_CYCLES], ("v(vtune)", "v(xfilter.zero)"))
        compare(figures, missing, "small_step", settle_errors[SETTLE_CYCLES:SETTLE_CYCLES + SECOND_CYCLES], SMALL_STEP,
                lambda: model_step(params, folder, "small_step", band, code, *stepped, settle_errors[SETTLE_CYCLES],
                                   SECOND_CYCLES))
        table = jobs["transistors"].result()

    # Settling figures
    print(f"loop: settling phase errors {', '.join(f'{1e12 * value:.0f}' for value in settle_errors[:4])} ... "
          f"{', '.join(f'{1e12 * value:.1f}' for value in settle_errors[-3:])} ps", flush=True)
    print(f"lock_error_ps = {1e12 * numpy.max(numpy.abs(settle_errors[-10:])):.3f}")
    print(f"settle_vtune_v = {float(numpy.mean(settle_table['v(vtune)'][settle_table['time'] >= reference[-10]])):.4f}")

    # Transistor figures and the model from the same start
    transistor_errors = transistor_figures(table, corner)
    reference_edges = waves.crossings(table["time"], table["v(xchip.ref_buf)"], vdd / 2)
    start = state_at(table, reference_edges[0], ("v(xchip.vtune)", "v(xchip.xfilter.zero)"))
    cycles = len(transistor_errors)
    compare(figures, missing, "transistors", transistor_errors, transistor_errors[0],
            lambda: model_step(params, folder, "transistors", band, code, *start, transistor_errors[0], cycles))
    for name, value in figures.items():
        print(f"model_error_{name}_pct = {value:.3f}")

    # A comparison that the model refuses leaves model_error_pct unprinted, so its row fails as not measured
    for name, reason in missing.items():
        print(f"loop: no model comparison for {name}: {reason}", flush=True)
    if not missing:
        print(f"model_error_pct = {worst_disagreement(figures):.3f}")


def compare(figures, missing, name, transistors, step, run_model):
    """Score one comparison into figures, or its reason into missing when the model run refuses the start."""
    try:
        model = run_model()
    except waves.MeasurementError as error:
        missing[name] = refusal(error)
        return
    figures[name] = disagreement(transistors, model, step)


def refusal(error):
    """One line for a model run that refused its start state: the assertion's own message, without the
    simulator's severity prefix and its log, which stays in the run folder."""
    lines = str(error).splitlines()
    found = [line for line in lines if "model:" in line]
    return SEVERITY.sub("", (found or lines or ["no reason given"])[0]).strip()


def settling_run(files, folder, lock_vtune, slope, code, buffer_delay, vdd, tune):
    """Settle from vtune released at the hold level and a 300 ps phase error, then from a 20 ps step, with a ring
    and dividers fitted at the corner; gives the run's table, its phase errors at the detector and the reference
    edges.

    Both detector inputs sit high at DC, where the detector is idle.
    """
    header, netlist = files
    edge = 7e-9
    cycles = SETTLE_CYCLES + SECOND_CYCLES
    stop = edge + (cycles - 0.5) / REFERENCE_HZ
    print(f"loop: settling run, {cycles} reference cycles, behavioural ring and dividers", flush=True)
    ngspice.run(settling_deck(header, netlist, lock_vtune, slope, code, edge + buffer_delay, stop, tune),
                folder, "settle", minutes=40)
    table = waves.read_table(folder / "settle.txt")
    reference = waves.crossings(table["time"], table["v(ref_buf)"], vdd / 2)
    divided = waves.crossings(table["time"], table["v(div_out)"], vdd / 2)
    if len(reference) < cycles:
        raise waves.MeasurementError(f"settling run holds {len(reference)} reference edges, {cycles} needed")
    return table, phase_errors(reference, divided), reference


def find_first_edge(files, folder, band, code, vtune, vdd):
    """(reference level at DC, time of the first usable div_out edge) of the chip with the reference held."""
    header, netlist = files
    print("loop: transistor run, finding the first div_out edge", flush=True)
    starts_high, options = True, START_OPTIONS[0]
    for attempt in range(2):
        options = start_run(header, netlist, band, code, vtune, starts_high, folder, options)
        table = waves.read_table(folder / "loop.txt")
        if (table["v(div_out)"][0] > vdd / 2) == starts_high:
            break
        starts_high = not starts_high
    else:
        raise waves.MeasurementError("div_out changes its DC level with the reference level")
    first = waves.crossings(table["time"], table["v(div_out)"], vdd / 2)

    # The reference must fall half a period before its first rising edge, which comes TRANSISTOR_LATE early
    earliest = 0.5 / REFERENCE_HZ + TRANSISTOR_LATE + 0.5e-9
    first = first[first > earliest]
    if len(first) == 0:
        raise waves.MeasurementError(f"div_out never rose between {earliest * 1e9:.2f} and {FIRST_EDGE_STOP * 1e9:.0f} ns")
    return starts_high, float(first[0]), options


def start_run(header, netlist, band, code, vtune, starts_high, folder, first_options):
    """Run the chip with the reference held, from first_options on through START_OPTIONS until the operating point
    converges; gives the options that converged."""
    tried = START_OPTIONS[START_OPTIONS.index(first_options):]
    tries = [(deck(header, netlist, band, code, vtune, 0, FIRST_EDGE_STOP, reference_on=False, starts_high=starts_high,
                   options=options), "start", ", ".join(options)) for options in tried]
    return tried[ngspice.run_tries(tries, folder)[0]]


def chip_runs(files, folder, band, code, vtune, vdd):
    """The start run and then the transistor run, both from vtune.

    The TSPC divider's state at the operating point depends on the deck, so the start run is the transistor
    run's own deck with the reference held. Found at the hold level instead, the first edge at typical came
    1.6 ns later in the transistor run than in the start run.
    """
    return transistor_run(files, folder, band, code, vtune, vdd, *find_first_edge(files, folder, band, code, vtune, vdd))


def transistor_run(files, folder, band, code, vtune, vdd, starts_high, first, options=START_OPTIONS[0]):
    """The whole chip on transistors for TRANSISTOR_CYCLES reference cycles from vtune, with the reference placed
    about TRANSISTOR_LATE before the first usable div_out edge; gives the run's table.

    The reference buffer's delay is taken as BUFFER_DELAY, because its fit is not done when this run starts. The
    comparison reads the phase error that the run gives.
    """
    header, netlist = files
    ref_delay = first - TRANSISTOR_LATE - BUFFER_DELAY - 50e-12
    stop = ref_delay + (TRANSISTOR_CYCLES + 0.5) / REFERENCE_HZ
    print(f"loop: first div_out edge {first * 1e9:.3f} ns; transistor run of {TRANSISTOR_CYCLES} cycles", flush=True)
    ngspice.run(deck(header, netlist, band, code, vtune, ref_delay, stop, starts_high=starts_high, options=options),
                folder, "transistors", minutes=55)
    return waves.read_table(folder / "loop.txt")


def transistor_figures(table, corner):
    """Count, sign of the correction, phase error and power of the transistor run; gives its phase errors."""
    time, vdd = table["time"], corner["vdd"]
    reference = waves.crossings(time, table["v(xchip.ref_buf)"], vdd / 2)
    divided = waves.crossings(time, table["v(div_out)"], vdd / 2)
    ring_edges = waves.crossings(time, table["v(xchip.ip)"] - table["v(xchip.in)"], 0)

    # Count the periods that start after the first reference edge. The period that ends just after it is the
    # TSPC divider's start from power-up, because div_out comes about 0.9 ns late.
    counts = [int(numpy.sum((ring_edges > first) & (ring_edges <= second)))
              for first, second in zip(divided[:-1], divided[1:]) if first > reference[0]]
    if len(counts) < TRANSISTOR_CYCLES - 1:
        raise waves.MeasurementError(f"{len(counts)} div_out periods in the transistor run")
    errors = phase_errors(reference, divided)
    vtune = table["v(xchip.vtune)"]
    before = numpy.interp(reference[0] - 1e-9, time, vtune)
    after = numpy.interp(reference[0] + 5e-9, time, vtune)

    # A late div_out must raise vtune, and an early one lower it
    right_sign = numpy.sign(after - before) == numpy.sign(errors[0])
    print(f"loop: div_out periods hold {sorted(set(counts))} ring cycles; phase errors "
          f"{', '.join(f'{1e12 * value:.0f}' for value in errors)} ps, first vtune step {1e3 * (after - before):.2f} mV",
          flush=True)
    window = time >= reference[-2]
    power = -numpy.mean(table["i(vvcc)"][window]) * corner["vcc"] - numpy.mean(table["i(vvdd)"][window]) * vdd
    print(f"transistor_count_errors = {sum(count != MODULUS for count in counts)}")
    print(f"transistor_right_sign = {int(right_sign)}")
    print(f"transistor_phase_error_ps = {1e12 * numpy.max(numpy.abs(errors[-3:])):.3f}")
    print(f"power_mw = {1e3 * power:.3f}")
    return errors


if __name__ == "__main__":
    ngspice.entry("loop", main)
