# Closed-loop bench

import concurrent.futures
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model as model_bench  # noqa: E402
from benches import ring  # noqa: E402
from benches.lib import ngspice, waves  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model import pump_table  # noqa: E402
from model import run as model_run  # noqa: E402

REFERENCE_HZ = 100e6
RATIO_CODE = 2
MODULUS = 32
TARGET_HZ = MODULUS * REFERENCE_HZ
FIT_WORKERS = model_bench.WORKERS

# The fits run at the niceness of the benches off the loop's path, so that the lock point, the start run and the
# transistor run keep whole cores while sign-off runs eight benches at once
FIT_NICENESS = 5

# Settling run
# The reference passes its buffer, so the detector sees div_out about 140 ps earlier than its source puts it, and
# the run starts with div_out about 200 ps late there
PHASE_ERROR = 340e-12
SMALL_STEP = 20e-12
SETTLE_CYCLES = 60
SECOND_CYCLES = 100
WINDOW_CYCLES = 10
LOCK_AGREE = 0.5e-12
STEP_FLOOR = 5e-12

# Breakpoints hold the time step over the detector's inputs, out to div_out's start in the first cycles and after
# the step, and out to the fitted lock phase elsewhere
WIDE_CYCLES = 40

# Lock point of the transistor ring
WARM_STOP = 100e-9
LOCK_CYCLES = 40
RING_WINDOW = 12
RING_AGREE = 1e-4
LOCK_TOLERANCE = 2e-4
LOCK_RUNS = 6
FIRST_OFFSETS = (-0.04, 0.0, 0.04)

# Nodes of the ring deck that its sources drive, and loads that only the ring deck has
SOURCE_NODES = {"time", "vcc", "vdd", "vtune", "b0", "b1", "b2", "b3", "b4"}

# Nodes that start from the operating point. tune_vi's follow vtune, and started at the warm run's levels 40 mV away
# they moved the ring by 0.04 % in 4 ns. The bias's levels made the chip's operating point fail in its xq1_1, and
# without them the ring held its frequency within 0.002 % in 5 ns.
OWN_START = ("xring.xtune.", "xbias.")
OWN_START_NODES = {"xring.vtn", "vbn", "icp_ref"}
RING_DECK_ONLY = ("xloads.xclock_load_", "xloads.xconv.", "xloads.clk")

# The dividers' latches start from the chip deck's operating point. Held at the means of their swings, they made its
# operating point fail at typical with the shunt and the bias guess, and without them it converged in 2.6 minutes
# (hand runs of the transistor deck). Starting the ring deck's quieter nodes only, those that swing by less than
# 30 mV, let the ring drift by 0.04 % in a lock run.
DIVIDER_PARTS = ("xdiv1.", "xdiv2.", "xdummy.", "xfollow_", "xbalance_", "half_", "quarter_", "dummy_", "master_",
                 "follow_", "balance_")

# Transistor run
TRANSISTOR_CYCLES = 10
TRANSISTOR_LATE = 0.2e-9

# The transistor run places its reference itself: it runs to PLACE_AFTER and on to div_out's next rising edge, and
# puts the reference's first rise TRANSISTOR_LATE before the edge one div_out period after that one, at the lock
# runs' frequency. So one operating point serves the whole run, and the ring runs at least 14 ns before the
# reference, which holds two windows of RING_WINDOW cycles for its start frequency.
PLACE_AFTER = 5e-9

# Delay of the reference, pump_en's rise and the clamps' release before the control script places them, far beyond
# the run's end
PARKED = 1.0
START_AGREE = 3e-4
POWER_AGREE = 0.01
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
# AC-coupled, and a starting guess for the bias's outputs lets it converge. The guess is their level in the warm
# ring run at the same corner: with 0.8 and 0.7 V, each about 60 mV off at typical, the operating point failed there
# after four minutes, and with the warm run's levels it converged. BIAS_GUESS stands for that .nodeset line.
BIAS_GUESS = "bias guess"
GUESS_NODES = ("vbn", "icp_ref")

# The whole chip's operating point moves with small changes of the netlist. The transistor run tries these in
# order until its operating point converges.
START_OPTIONS = ((SHUNT, BIAS_GUESS), (BIAS_GUESS,), (SHUNT,))

SEVERITY = re.compile(r"\b(FATAL|ERROR|%Fatal|%Error)\b:?\s*")
ERROR_LINE = re.compile(r"^error (\d+) ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", re.M)
START_LINE = re.compile(r"^start_hz = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", re.M)


def deck(header, netlist, band, pump_code, vtune, vdd, div_period, starts_high=True, maxstep=MAX_STEP,
         options=START_OPTIONS[0], levels=None, guess=None):
    """Whole transistor deck of the chip with its bench loads, locked controls and vtune held at vtune until the pump
    is enabled; levels, when given, are {node: V} of the ring deck that start the chip's bias and couplings, and
    guess the .nodeset line that stands for BIAS_GUESS in options.

    The reference holds the level that div_out holds at DC (starts_high) until the control script has found
    div_out's first rising edge after PLACE_AFTER, and then starts so that its first rise comes TRANSISTOR_LATE
    before div_out's edge div_period later (placement_lines). pump_en rises PUMP_LEAD before that rise, as after a
    band search. It is high at DC and for the first 100 ps, because with it low the operating point of the bias
    failed at typical.
    """
    period = 1 / REFERENCE_HZ
    bits = {f"b{bit}": (band >> bit) & 1 for bit in range(5)}
    bits |= {"m0": RATIO_CODE & 1, "m1": RATIO_CODE >> 1 & 1}
    bits |= {f"c{bit}": (pump_code >> bit) & 1 for bit in range(3)}
    controls = "\n".join(f"v{name} {name}_src 0 {{vdd*{level}}}\nr{name} {name}_src {name} 1k" for name, level in bits.items())
    starts = ic_lines(chip_levels(levels or {}))
    options = option_lines(options, guess)
    limit = PLACE_AFTER + 2 * div_period + (TRANSISTOR_CYCLES + 1) * period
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

* reference from 50 ohm with 100 ps edges, parked at its DC level until the control script places it
vref ref_src 0 {reference_pulse(PARKED, starts_high, vdd)}
rref ref_src ref_in 50

* static controls
* en comes straight from the supply, because through 1 kohm the bias's operating point failed at typical
ven en 0 {{vdd}}
vhold hold 0 0
vpump_off pump_en_mid 0 pwl(0 {{vdd}} 100p {{vdd}} 200p 0)
vpump_on pump_en_src pump_en_mid pulse(0 {{vdd}} {PARKED:g} 100p 100p 1 2)
rpump_en pump_en_src pump_en 1k
{controls}

xchip vcc vdd 0 ref_in en hold pump_en b0 b1 b2 b3 b4 m0 m1 c0 c1 c2 fwd_p fwd_n ser_ip ser_in ser_qp ser_qn div_out win gurix

* next stages
xlink vcc 0 fwd_p fwd_n link_input
xserial_i vcc 0 ser_ip ser_in serial_input
xserial_q vcc 0 ser_qp ser_qn serial_input
xcounter vdd 0 div_out logic_input
xwindow vdd 0 win logic_input

* Hold vtune and the C1 node at the lock level until the pump is enabled, because the pump is not idle at the
* operating point and drained vtune by 30 mV in the first nanosecond.
vlock lock_level 0 {vtune:.6f}
vrelease release 0 pulse(1 0 {PARKED:g} 10p 10p 1 2)
sclamp xchip.vtune lock_level release 0 clamp
sclamp_zero xchip.xfilter.zero lock_level release 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e15

* Start in lock, with every node of the ring, its bias and its loads at the levels of the warm ring run
.ic v(xchip.vtune)={vtune:.6f} v(xchip.xfilter.zero)={vtune:.6f}
{starts}{chr(10).join(options)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xchip.ref_buf) v(div_out) v(xchip.vtune) v(xchip.xfilter.zero) v(xchip.ip) v(xchip.in) i(vvcc) i(vvdd)
stop when time > {PLACE_AFTER:.6e}
tran 1p {limit:.6e} 0 {maxstep:.3e}
delete all
{placement_lines(vdd, div_period, starts_high)}
wrdata loop.txt v(xchip.ref_buf) v(div_out) v(xchip.vtune) v(xchip.xfilter.zero) v(xchip.ip) v(xchip.in) i(vvcc) i(vvdd)
.endc
"""


def placement_lines(vdd, div_period, starts_high):
    """Control lines that run on to div_out's next rising edge, place the reference, pump_en and the clamps' release
    from it, and run the transistor run's TRANSISTOR_CYCLES; the log gets first_edge and reference_rise."""
    period = 1 / REFERENCE_HZ
    middle = vdd / 2
    rise_to_delay = period / 2 if starts_high else 0.0
    return f"""* Run on to div_out's next rising edge, through a fall first when it is high
let n = length(time) - 1
if v(div_out)[n] > {middle:.4f}
  stop when v(div_out) < {middle:.4f}
  resume
  delete all
end
stop when v(div_out) > {middle:.4f}
resume
delete all
let n = length(time) - 1
let first_edge = time[n-1] + ({middle:.4f} - v(div_out)[n-1]) * (time[n] - time[n-1]) / (v(div_out)[n] - v(div_out)[n-1])
* Place the reference's first rise TRANSISTOR_LATE and the buffer's delay before div_out's next edge
let reference_rise = first_edge + {div_period:.9e} - {TRANSISTOR_LATE + BUFFER_DELAY + 50e-12:.6e}
let reference_delay = reference_rise - {rise_to_delay:.6e}
let pump_on = reference_rise + 50e-12 - {PUMP_LEAD:.6e}
let run_stop = reference_rise + {(TRANSISTOR_CYCLES + 0.6) * period:.6e}
alter @vref[pulse] = [ {" ".join(reference_words("$&reference_delay", starts_high, vdd))} ]
alter @vpump_on[pulse] = [ 0 {vdd:.4f} $&pump_on 100p 100p 1 2 ]
alter @vrelease[pulse] = [ 1 0 $&pump_on 10p 10p 1 2 ]
print first_edge reference_rise
stop when time > $&run_stop
resume
delete all"""


def option_lines(options, guess):
    """The deck's lines of options, with guess for BIAS_GUESS."""
    if BIAS_GUESS in options and not guess:
        raise waves.MeasurementError("the options ask for the bias guess, and no warm run gave one")
    return [guess if line == BIAS_GUESS else line for line in options]


def guess_line(table):
    """.nodeset line of the bias's outputs at their mean levels in a warm ring run's table."""
    found = []
    for node in GUESS_NODES:
        values = table.get(f"v({node})", table.get(node))
        if values is None or not numpy.all(numpy.isfinite(values)):
            raise waves.MeasurementError(f"the warm ring run wrote no level of {node}")
        found.append(f"v(xchip.{node})={float(numpy.mean(values)):.4f}")
    return ".nodeset " + " ".join(found)


def chip_levels(levels):
    """{chip node: V} of {ring deck node: V}. The ring deck's bias, ring and buffers sit in the chip under xchip, and
    its link and serializer inputs at the top as in the chip deck; its dividers start from the chip deck's operating
    point."""
    found = {}
    for node, value in levels.items():
        if node.startswith(RING_DECK_ONLY):
            continue
        if node.startswith("xloads."):
            inner = node[len("xloads."):]
            if inner.startswith(DIVIDER_PARTS):
                continue
            elif inner.startswith(("xfwd.", "xquad_i.", "xquad_q.")):
                found[f"xchip.{inner}"] = value
            elif inner.startswith(("xlink.", "xserial_i.", "xserial_q.", "ser_")):
                found[inner] = value
            else:
                raise waves.MeasurementError(f"no chip node for {node} of the ring deck")
        elif node in ("fwd_p", "fwd_n"):
            found[node] = value
        else:
            found[f"xchip.{node}"] = value
    return found


def ic_lines(levels):
    """.ic lines of {node: V}, twenty nodes a line."""
    items = [f"v({node})={value:.6f}" for node, value in sorted(levels.items())]
    return "".join(".ic " + " ".join(items[start:start + 20]) + "\n" for start in range(0, len(items), 20))


def reference_words(delay, starts_high, vdd):
    """Words v1 v2 td tr tf pw per of the reference's pulse source, with 100 ps edges and high for half a period less
    an edge: its first rise comes at delay, and half a period later when it starts high. delay is a word, so that
    a control script can give a variable.

    The detector is idle at DC only while its inputs sit at one level, so the
    reference starts at the level that div_out holds at DC.
    """
    period = 1 / REFERENCE_HZ
    high, low = (f"{vdd:.4f}", "0") if starts_high else ("0", f"{vdd:.4f}")
    return [high, low, delay, "100p", "100p", f"{period / 2 - 100e-12:.6e}", f"{period:.6e}"]


def reference_pulse(first_rise, starts_high, vdd):
    """The reference's pulse source, first rising at first_rise."""
    delay = first_rise - (0.5 / REFERENCE_HZ if starts_high else 0.0)
    return "pulse(" + " ".join(reference_words(f"{delay:.6e}", starts_high, vdd)) + ")"


def reference_pwl(first_rise, cycles):
    """The reference of reference_pulse, starting high, as a PWL of its corners over cycles periods.

    In a run of 160 cycles the pulse source let the reference buffer's crossing move by up to 2 ps from one cycle
    to the next after about 1 us, and a PWL sets every corner as a breakpoint.
    """
    period = 1 / REFERENCE_HZ
    points = ["0 {vdd}"]
    for cycle in range(cycles):
        fall = first_rise - period / 2 + cycle * period
        for time, level in ((fall, "{vdd}"), (fall + 100e-12, "0"), (fall + period / 2, "0"), (fall + period / 2 + 100e-12, "{vdd}")):
            points.append(f"{time:.9e} {level}")
    return "pwl(" + " ".join(points) + ")"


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


# Lock point of the transistor ring

def ring_windows(table, cycles=RING_WINDOW):
    """(frequency of the last window, frequency of the window before it, start of the last window) over whole
    cycles of the I phases."""
    rises = waves.crossings(table["time"], table["v(ip)"] - table["v(in)"])
    if len(rises) < 2 * cycles + 1:
        raise waves.MeasurementError(f"{len(rises)} ring edges, {2 * cycles + 1} needed for two windows")
    last, before = rises[-(cycles + 1):], rises[-(2 * cycles + 1):-cycles]
    return cycles / (last[-1] - last[0]), cycles / (before[-1] - before[0]), float(last[0])


def settled_frequency(table, name):
    """Frequency of the last window, which must agree with the window before it within RING_AGREE."""
    last, before, _ = ring_windows(table)
    if abs(last / before - 1) > RING_AGREE:
        raise waves.MeasurementError(f"{name}: the ring moves from {before / 1e9:.6f} to {last / 1e9:.6f} GHz "
                                     f"between its last two windows")
    return last


def ring_deck(files, band, vtune, name, levels=None, stop=None):
    """A ring deck of the ring bench at band and vtune, started from levels {node: V} when given. With stop, the
    deck runs to stop and writes every node over its last ring period only."""
    cycles = (stop - ring.SETTLE) * 0.95 * TARGET_HZ if stop else LOCK_CYCLES
    text = ring.deck(files, band, vtune, name, (1.05 * TARGET_HZ, 0.95 * TARGET_HZ), cycles=cycles)
    if stop:
        text = re.sub(r"^\.tran (\S+) (\S+)$", lambda match: f".tran {match[1]} {match[2]} {float(match[2]) - 1 / TARGET_HZ:.6e}",
                      text, count=1, flags=re.M)
        text = re.sub(r"^wrdata .*$", f"wrdata {name}.txt all", text, count=1, flags=re.M)

    # The KLU solver cannot set an initial condition on a node whose matrix element it has not made
    if levels:
        text = text.replace(ring.KLU, "").replace(".tran ", ic_lines(levels) + ".tran ", 1)
    return text


def warm_levels(table):
    """{node: mean over the record} of every node of a warm run that no source drives."""
    found = {}
    for name, values in table.items():
        node = name[2:-1] if name.startswith("v(") else name
        if (node in SOURCE_NODES | OWN_START_NODES or node.startswith(OWN_START) or "#" in node or "branch" in node
                or name.startswith("i(")):
            continue
        found[node] = float(numpy.mean(values))
    if not any(node.startswith("xring.") for node in found) or not any(node.startswith("xloads.") for node in found):
        raise waves.MeasurementError("the warm ring run wrote no node of the ring or of its loads")
    return found


def next_vtune(runs, vdd):
    """vtune on the secant through the two runs nearest the target, {vtune: Hz}, inside 0 V to vdd."""
    (low, low_hz), (high, high_hz) = sorted(sorted(runs.items(), key=lambda run: abs(run[1] - TARGET_HZ))[:2])
    if not high_hz > low_hz:
        raise waves.MeasurementError(f"the ring runs {low_hz / 1e9:.6f} GHz at {low:.4f} V and {high_hz / 1e9:.6f} GHz "
                                     f"at {high:.4f} V, not faster at the higher vtune")
    vtune = low + (TARGET_HZ - low_hz) * (high - low) / (high_hz - low_hz)
    if not 0 <= vtune <= vdd:
        raise waves.MeasurementError(f"the band reaches {TARGET_HZ / 1e9:.2f} GHz only at {vtune:.3f} V, outside 0 V "
                                     f"to vdd")
    return round(vtune, 5)


def local_gain(runs, vtune):
    """dHz/dV at vtune of a line through two runs, or a parabola through three or more, {vtune: Hz}."""
    points = numpy.array(sorted(runs))
    if len(points) < 2:
        raise waves.MeasurementError("one ring run gives no gain")
    fit = numpy.polyfit(points, [runs[point] for point in points], min(2, len(points) - 1))
    gain = float(numpy.polyval(numpy.polyder(fit), vtune))
    if not gain > 0:
        raise waves.MeasurementError(f"the ring's gain at {vtune:.4f} V is {gain:.3g} Hz/V")
    return gain


def ring_lock(files, folder, band, vdd):
    """Lock point of the transistor ring at band: {vtune, hz, gain, levels, guess, runs}.

    After the operating point the ring slows by 0.3 % over about 100 ns while its bias and loads settle. A warm run
    at the hold level settles them, and every lock run and the chip deck start from its levels. Three lock runs
    about the hold level come next, side by side, and then runs along the secant through the two nearest the
    target, until one lands within LOCK_TOLERANCE.
    """
    folder = Path(folder)
    hold = round(vdd / 2, 4)
    warm = ring.point_name("warm", band, hold)
    print(f"loop: warm ring run at band {band}, {hold:.3f} V, {WARM_STOP * 1e9:.0f} ns", flush=True)
    ring.simulate(ring_deck(files, band, hold, warm, stop=WARM_STOP), folder, warm)
    table = waves.read_table(folder / f"{warm}.txt")
    levels, guess = warm_levels(table), guess_line(table)
    print(f"loop: {len(levels)} nodes of the warm ring run start the runs after it, and it guesses the chip's bias "
          f"({guess})", flush=True)

    runs = {}

    def run(vtune):
        name = ring.point_name("lock", band, vtune)
        ring.simulate(ring_deck(files, band, vtune, name, levels=levels), folder, name)
        runs[vtune] = settled_frequency(waves.read_table(folder / f"{name}.txt"), name)
        print(f"loop: ring at band {band}, {vtune:.5f} V: {runs[vtune] / 1e9:.6f} GHz, "
              f"{100 * (runs[vtune] / TARGET_HZ - 1):+.4f} %", flush=True)

    def near(vtune):
        return abs(runs[vtune] / TARGET_HZ - 1) <= LOCK_TOLERANCE

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(FIRST_OFFSETS)) as pool:
        list(pool.map(run, [round(hold + offset, 5) for offset in FIRST_OFFSETS]))
    for _ in range(LOCK_RUNS - len(FIRST_OFFSETS)):
        if any(near(point) for point in runs):
            break
        vtune = next_vtune(runs, vdd)
        if vtune in runs:
            break
        run(vtune)
    vtune = min(runs, key=lambda point: abs(runs[point] - TARGET_HZ))
    if not near(vtune):
        raise waves.MeasurementError(f"no ring run within {100 * LOCK_TOLERANCE:.2f} % of {TARGET_HZ / 1e9:.1f} GHz in "
                                     f"{len(runs)} runs; nearest {runs[vtune] / 1e9:.6f} GHz at {vtune:.5f} V")
    return {"vtune": vtune, "hz": runs[vtune], "gain": local_gain(runs, vtune), "levels": levels, "guess": guess,
            "runs": runs}


def ring_at(lock, vtune):
    """Transistor ring frequency at vtune near the lock point, along its measured gain."""
    return lock["hz"] + lock["gain"] * (vtune - lock["vtune"])


def fitted_ring(found):
    """The model's ring from its fit, as loop.ring_hz takes it."""
    return {"vtune": found["vtune"], **{f"band{code}": found[f"band{code}"] for code in loop_model.FIT_BANDS}}


# Settling run

def settling_windows(edge, buffer_delay, lock_phase):
    """Windows of breakpoints over the detector's inputs in each cycle of the settling run: from before the
    reference's source edge to past div_out's, which lies up to PHASE_ERROR late in the first cycles and after the
    step, and about lock_phase elsewhere."""
    windows = []
    for cycle in range(SETTLE_CYCLES + SECOND_CYCLES + 1):
        source = edge + cycle / REFERENCE_HZ
        wide = cycle < WIDE_CYCLES or SETTLE_CYCLES <= cycle < SETTLE_CYCLES + WIDE_CYCLES // 2
        last = source + PHASE_ERROR if wide else source + buffer_delay + max(0.0, lock_phase + SMALL_STEP)
        windows.append((source - model_bench.GRID_BEFORE, max(last, source + buffer_delay) + model_bench.GRID_AFTER))
    return windows


def settling_deck(header, netlist, lock_vtune, slope, code, edge, stop, tune, buffer_delay, lock_phase):
    """Transistor reference buffer, detector, pump, filter and tune_vi around a ring and divider fitted at this corner,
    with the bias held at its operating point as in the charge fit.

    vtune and the C1 node start at the lock level and div_out PHASE_ERROR late, and div_out steps SMALL_STEP later
    half a cycle after reference edge SETTLE_CYCLES. tune gives the tails' pole at each of its vtune points, as the
    fit holds them, and the bias's levels.
    """
    points, poles = tune["tune_vtune"], tune["tune_pole_hz"]
    table = [(-10.0, poles[0]), *zip(points, poles), (10.0, poles[-1])]
    pole = ", ".join(f"{vtune:.4f}, {value:.6e}" for vtune, value in table)
    bits = {f"c{bit}": (code >> bit) & 1 for bit in range(3)}
    levels = "\n".join(f"v{name} {name}_src 0 {{vdd*{level}}}\nr{name} {name}_src {name} 1k" for name, level in bits.items())
    step_time = edge + (SETTLE_CYCLES - 0.5) / REFERENCE_HZ
    release = edge - PUMP_LEAD
    late = f"{SMALL_STEP * REFERENCE_HZ:.6e}*u(time-{step_time:.6e})-v(excess)"
    return f"""* Gurix settling run, behavioural ring and dividers
.include {header}
.include {netlist}
.include {ROOT}/benches/loads.spice

* supplies
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}

* the bias held at its operating point, as in the charge fit
{model_bench.bias_lines(tune["bias"])}

* reference and detector on transistors
vref ref_src 0 {reference_pwl(edge - 50e-12, SETTLE_CYCLES + SECOND_CYCLES + 1)}
rref ref_src ref_in 50
xref vdd 0 ref_in ref_buf ref_buffer
vpump_en pump_en_src 0 pwl(0 {{vdd}} 100p {{vdd}} 200p 0 {release:.6e} 0 {release + 100e-12:.6e} {{vdd}})
rpump_en pump_en_src pump_en 1k
xpfd vdd 0 ref_buf div_out pump_en up upb dn dnb pfd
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
{model_bench.divider_lines(edge + PHASE_ERROR, late)}
{model_bench.edge_grid(settling_windows(edge, buffer_delay, lock_phase))}

* Hold vtune and the C1 node at the lock level until the pump is enabled a nanosecond before the first reference
* edge, as in the transistor run, because the detector left at its operating point pumped vtune up by 64 mV
vlock lock_level 0 {lock_vtune:.6f}
vrelease release 0 pwl(0 1 {release:.6e} 1 {release + 10e-12:.6e} 0)
sclamp vtune lock_level release 0 clamp
sclamp_zero xfilter.zero lock_level release 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e15

* Hold the fitted ring at the lock level and its excess phase at zero until then too, because at the fast corner
* the operating point came from gmin stepping, which left the tails 0.27 V off their initial condition
sclamp_tails tails lock_level release 0 clamp
sclamp_excess excess 0 release 0 clamp

* Start in lock, with div_out late
* The truncation error is held tight, as in the charge fit, so that steps stay short at the edges.
.ic v(vtune)={lock_vtune:.6f} v(xfilter.zero)={lock_vtune:.6f} v(tails)={lock_vtune:.6f} v(excess)=0
.options rshunt=1e12 trtol=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_buf) v(div_out) v(vtune) v(xfilter.zero)
tran 1p {stop:.6e} 0 200p
wrdata settle.txt v(ref_buf) v(div_out) v(vtune) v(xfilter.zero)
.endc
"""


def settled_phase(errors, end, name):
    """Mean phase error of the window of WINDOW_CYCLES that ends before cycle end, which must agree with the
    window before it within LOCK_AGREE."""
    errors = numpy.asarray(errors, float)
    if end > len(errors) or end < 2 * WINDOW_CYCLES:
        raise waves.MeasurementError(f"{name}: {len(errors)} cycles hold no two windows before cycle {end}")
    last = float(numpy.mean(errors[end - WINDOW_CYCLES:end]))
    before = float(numpy.mean(errors[end - 2 * WINDOW_CYCLES:end - WINDOW_CYCLES]))
    if not abs(last - before) <= LOCK_AGREE:
        raise waves.MeasurementError(f"{name}: the phase error moves from {before * 1e12:.3f} to {last * 1e12:.3f} ps "
                                     f"between its last two windows of {WINDOW_CYCLES} cycles")
    return last


def settling_run(files, folder, lock, code, vdd, settle):
    """Settle from div_out PHASE_ERROR late with vtune at the lock level, then from a SMALL_STEP step, with a ring
    and dividers fitted at the corner; gives the run's table, its phase errors at the detector and the reference
    edges. settle holds the fit's reference buffer delay, tune_vi's poles and the coarse lock phase (model.fit's
    on_settle), which places the breakpoint windows."""
    header, netlist = files
    buffer_delay = settle["ref_delay"]
    edge = 7e-9 + buffer_delay
    cycles = SETTLE_CYCLES + SECOND_CYCLES
    stop = edge + (cycles - 0.5) / REFERENCE_HZ
    print(f"loop: settling run, {cycles} reference cycles, behavioural ring and dividers", flush=True)
    ngspice.run(settling_deck(header, netlist, lock["vtune"], lock["gain"], code, edge, stop, settle, buffer_delay,
                              settle["lock_phase"]), folder, "settle", minutes=40)
    table = waves.read_table(Path(folder) / "settle.txt")
    reference = waves.crossings(table["time"], table["v(ref_buf)"], vdd / 2)
    divided = waves.crossings(table["time"], table["v(div_out)"], vdd / 2)
    if len(reference) < cycles:
        raise waves.MeasurementError(f"settling run holds {len(reference)} reference edges, {cycles} needed")
    return table, phase_errors(reference, divided)[:cycles], reference


# Model runs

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


def model_start(output):
    """The ring frequency that the model printed at its first comparison."""
    found = START_LINE.findall(output)
    if len(found) != 1 or not float(found[0]) > 0:
        raise waves.MeasurementError(f"model printed {len(found)} start_hz lines, one positive expected")
    return float(found[0])


def model_step(params, folder, name, band, code, start, cycles, scale):
    """(phase errors, start frequency) of the SV model in loop-step mode from start, (vtune, vzero, phase)."""
    vtune, vzero, phase = start
    arguments = [f"+band={band}", f"+ratio={RATIO_CODE}", f"+code={code}", f"+vtune={vtune:.6f}",
                 f"+vzero={vzero:.6f}", f"+phase={phase:.6e}", f"+cycles={cycles}", f"+scale={scale:.9f}"]
    print(f"loop: model step {name}: {' '.join(arguments)}", flush=True)
    try:
        output = model_run.run(params, arguments, STEP_SIMULATOR, Path(folder) / STEP_SIMULATOR)
    except model_run.ModelError as error:
        raise waves.MeasurementError(f"model step {name}: {error}") from None
    (Path(folder) / f"model_{name}.log").write_text(output)
    return model_errors(output, cycles), model_start(output)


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


def start_gap(measured_hz, model_hz):
    """Gap between the model's start frequency and the transistor ring's, as a share of the transistor ring's."""
    if not measured_hz > 0 or not model_hz > 0:
        raise waves.MeasurementError(f"start frequencies {measured_hz:.6g} and {model_hz:.6g} Hz")
    return model_hz / measured_hz - 1


def lock_gap(model, settled, name):
    """Model's lock phase less the settling run's, each the mean of its last window."""
    return settled_phase(model, len(model), f"model {name}") - settled_phase(settled, len(settled), name)


def state_at(table, time, names):
    """Values of the named columns at a time, interpolated."""
    return [float(numpy.interp(time, table["time"], table[name])) for name in names]


def compare(figures, missing, name, transistors, step, run_model):
    """Score one comparison into figures, or its reason into missing when the model run refuses the start; gives
    the model's record, or None."""
    try:
        model = run_model()
    except waves.MeasurementError as error:
        missing[name] = refusal(error)
        return None
    figures[name] = disagreement(transistors, model, step)
    return model


def refusal(error):
    """One line for a model run that refused its start state: the assertion's own message, without the
    simulator's severity prefix and its log, which stays in the run folder."""
    lines = str(error).splitlines()
    found = [line for line in lines if "model:" in line]
    return SEVERITY.sub("", (found or lines or ["no reason given"])[0]).strip()


# Transistor run

# The pump's holder made the whole chip's operating point fail at the slow corner with every option of
# START_OPTIONS, while the same deck converged with the pump's own nodes started at their idle levels. Those levels
# come from the model bench's DC run of the bias into the idle pump, at the run's code and vtune; a node within
# PUMP_RAIL_MARGIN of a rail is a logic level and is left to the operating point.
PUMP_RAIL_MARGIN = 0.05


def pump_levels(log, vdd):
    """{xpump.node: V} of the pump's own nodes in an operating point's printout, logic levels left out."""
    found = {}
    for name, value in re.findall(r"^xpump\.([a-z0-9_]+)\s*=\s*(\S+)\s*$", log, re.M):
        try:
            level = float(value)
        except ValueError:
            raise waves.MeasurementError(f"the idle pump's node {name} reads {value!r}") from None
        if not numpy.isfinite(level):
            raise waves.MeasurementError(f"the idle pump's node {name} is not finite")
        if PUMP_RAIL_MARGIN < level < vdd - PUMP_RAIL_MARGIN:
            found[f"xpump.{name}"] = level
    if "xpump.dummy" not in found or "xpump.vbn_cp" not in found:
        raise waves.MeasurementError("the idle pump's operating point gave no level of its dummy or vbn_cp")
    return found


def idle_pump_levels(files, folder, code, vtune, vdd):
    """{xpump.node: V} of the idle pump at code and vtune, from its own DC run."""
    header, netlist = files
    return pump_levels(ngspice.run(model_bench.bias_deck(header, netlist, code, vtune), folder, "pump_levels"), vdd)


def transistor_run(files, folder, band, code, lock, vdd):
    """The whole chip on transistors for TRANSISTOR_CYCLES reference cycles from the lock point, with the reference
    placed TRANSISTOR_LATE before a div_out edge by the run itself (placement_lines); gives the run's table.

    The reference holds div_out's level at DC, because the detector is idle at DC only while its inputs sit at one
    level; a run whose div_out starts at the other level runs again with the reference at that level. Options that
    find no operating point move on to the next of START_OPTIONS. The reference buffer's delay is taken as
    BUFFER_DELAY, about its fitted value, because its fit is not done when this run starts.
    """
    header, netlist = files
    div_period = MODULUS / lock["hz"]
    pump = idle_pump_levels(files, folder, code, lock["vtune"], vdd)
    levels = dict(lock["levels"], **pump)
    print(f"loop: {len(pump)} nodes of the idle pump start the transistor run", flush=True)
    print(f"loop: transistor run of {TRANSISTOR_CYCLES} cycles, placing its reference at div_out's edges", flush=True)
    starts_high = True
    for attempt in range(2):
        tries = [(deck(header, netlist, band, code, lock["vtune"], vdd, div_period, starts_high=starts_high,
                       options=options, levels=levels, guess=lock.get("guess")), "transistors",
                  ", ".join(option_lines(options, lock.get("guess")))) for options in START_OPTIONS]
        _, log = ngspice.run_tries(tries, folder, minutes=55)
        table = waves.read_table(Path(folder) / "loop.txt")
        if (table["v(div_out)"][0] > vdd / 2) == starts_high:
            break
        print(f"loop: div_out starts {'low' if starts_high else 'high'} at the operating point; run again with the "
              f"reference {'low' if starts_high else 'high'}", flush=True)
        starts_high = not starts_high
    else:
        raise waves.MeasurementError("div_out changes its DC level with the reference level")
    placed = ngspice.values(log, ["first_edge", "reference_rise"])
    print(f"loop: div_out rose at {placed['first_edge'] * 1e9:.3f} ns; reference first rises at "
          f"{placed['reference_rise'] * 1e9:.3f} ns", flush=True)
    return table


def start_frequency(table, first_reference):
    """Ring frequency of the transistor run in the window before its first reference edge, which must agree with
    the window before it."""
    early = {name: values[table["time"] <= first_reference] for name, values in
             (("time", table["time"]), ("v(ip)", table["v(xchip.ip)"]), ("v(in)", table["v(xchip.in)"]))}
    return settled_frequency(early, "transistor run before its first reference edge")


def settled_power(table, corner, reference):
    """Power from both supplies from the last reference edge but one to the end of the run, which must agree with
    the reference cycle before it within POWER_AGREE."""
    time = table["time"]
    if len(reference) < 3:
        raise waves.MeasurementError(f"{len(reference)} reference edges hold no two windows of power")

    def power(window):
        return (-numpy.mean(table["i(vvcc)"][window]) * corner["vcc"]
                - numpy.mean(table["i(vvdd)"][window]) * corner["vdd"])

    last = power(time >= reference[-2])
    before = power((time >= reference[-3]) & (time < reference[-2]))
    if not abs(last / before - 1) <= POWER_AGREE:
        raise waves.MeasurementError(f"power moves from {1e3 * before:.3f} to {1e3 * last:.3f} mW between the last two "
                                     "windows of the transistor run")
    return last


def transistor_figures(table, corner):
    """Counts, sign of the correction, phase error, start frequency and power of the transistor run; gives its phase
    errors and its start frequency."""
    time, vdd = table["time"], corner["vdd"]
    reference = waves.crossings(time, table["v(xchip.ref_buf)"], vdd / 2)
    divided = waves.crossings(time, table["v(div_out)"], vdd / 2)
    ring_edges = waves.crossings(time, table["v(xchip.ip)"] - table["v(xchip.in)"], 0)

    # Count the periods that start after the first reference edge. The period that ends just after it is the
    # TSPC divider's start from power-up.
    counts = [int(numpy.sum((ring_edges > first) & (ring_edges <= second)))
              for first, second in zip(divided[:-1], divided[1:]) if first > reference[0]]
    if len(counts) < TRANSISTOR_CYCLES:
        raise waves.MeasurementError(f"{len(counts)} div_out periods in the transistor run, {TRANSISTOR_CYCLES} needed")
    counts = counts[:TRANSISTOR_CYCLES]
    errors = phase_errors(reference, divided)[:TRANSISTOR_CYCLES]
    vtune = table["v(xchip.vtune)"]
    before = numpy.interp(reference[0] - 0.5e-9, time, vtune)
    after = numpy.interp(reference[0] + 5e-9, time, vtune)
    started = start_frequency(table, reference[0])

    # A late div_out must raise vtune, and an early one lower it
    right_sign = numpy.sign(after - before) == numpy.sign(errors[0])
    print(f"loop: ring {started / 1e9:.6f} GHz before the first reference edge; div_out periods "
          f"{', '.join(str(count) for count in counts)} ring cycles; phase errors "
          f"{', '.join(f'{1e12 * value:.0f}' for value in errors)} ps; first vtune step {1e3 * (after - before):+.2f} mV "
          f"({'up' if after > before else 'down'})", flush=True)
    power = settled_power(table, corner, reference)
    print(f"transistor_count_errors = {sum(count != MODULUS for count in counts)}")
    print(f"transistor_right_sign = {int(right_sign)}")
    print(f"transistor_phase_error_ps = {1e12 * numpy.max(numpy.abs(errors[-3:])):.3f}")
    print(f"transistor_start_ghz = {started / 1e9:.6f}")
    print(f"power_mw = {1e3 * power:.3f}")
    return errors, started


def main():
    header, netlist, folder = ngspice.signoff_files(merge_units=True)
    corner = ngspice.corner()
    files = (header, netlist)
    vdd = corner["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    print(f"loop bench at corner {corner['name']}: its own fits, the ring's lock point, settling run, transistor run "
          "and the model beside them", flush=True)

    # The settling run starts as soon as the lock point and the parts of the fit that it needs are known, beside
    # the transistor run
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as chain, \
            concurrent.futures.ThreadPoolExecutor(max_workers=1) as settler:
        jobs = {}

        # Find the ring's lock point and run the chip as soon as the band is known, beside the rest of the fits
        def on_band(band, code, hold):
            jobs["band"] = band, code
            jobs["lock"] = chain.submit(ring_lock, files, folder, band, vdd)
            jobs["chip"] = chain.submit(lambda: transistor_run(files, folder, band, code, jobs["lock"].result(), vdd))

        def on_settle(settle):
            _, code = jobs["band"]
            jobs["settle"] = settler.submit(lambda: settling_run(files, folder, jobs["lock"].result(), code, vdd, settle))

        found = model_bench.fit(files, folder, corner, workers=FIT_WORKERS, on_band=on_band, on_settle=on_settle,
                                niceness=FIT_NICENESS)
        model_bench.report_fit(found)
        params = folder / "gurix_params.svh"
        params.write_text(model_bench.params_text(found, corner["name"]))
        loop = loop_model.loop_values(found, RATIO_CODE, pump_table.code)
        band, code = loop["band"], loop["code"]
        if (band, code) != jobs["band"]:
            raise waves.MeasurementError(f"the whole fit keeps band {band} and code {code}, the runs at the hold level "
                                         f"band {jobs['band'][0]} and code {jobs['band'][1]}")
        lock = jobs["lock"].result()
        ring_model = fitted_ring(found)
        print(f"loop: band {band}, pump code {code}; transistor ring at {lock['hz'] / 1e9:.6f} GHz at "
              f"{lock['vtune']:.5f} V with {lock['gain'] / 1e6:.1f} MHz/V; the fit puts the lock at {loop['vtune']:.4f} V",
              flush=True)
        print(f"band = {band}")
        print(f"pump_code = {code}")
        print(f"lock_vtune_v = {lock['vtune']:.4f}")
        print(f"ring_gain_mhz_per_v = {lock['gain'] / 1e6:.2f}")
        print(f"fit_lock_vtune_v = {loop['vtune']:.4f}")

        # Settling run beside the transistor run, and the model from its start and from its small step
        settle_table, settle_errors, reference = jobs["settle"].result()
        settle_scale = TARGET_HZ / loop_model.ring_hz(ring_model, band, lock["vtune"])
        figures, missing, records = {}, {}, {}
        start = (*state_at(settle_table, reference[0], ("v(vtune)", "v(xfilter.zero)")), settle_errors[0])
        records["settle"] = compare(figures, missing, "settle", settle_errors[:SETTLE_CYCLES], settle_errors[0],
                                    lambda: model_step(params, folder, "settle", band, code, start, SETTLE_CYCLES,
                                                       settle_scale)[0])
        stepped = (*state_at(settle_table, reference[SETTLE_CYCLES], ("v(vtune)", "v(xfilter.zero)")),
                   settle_errors[SETTLE_CYCLES])
        after_step = settle_errors[SETTLE_CYCLES:]
        records["small_step"] = compare(figures, missing, "small_step", after_step, SMALL_STEP,
                                        lambda: model_step(params, folder, "small_step", band, code, stepped,
                                                           SECOND_CYCLES, settle_scale)[0])
        table = jobs["chip"].result()

    # Settling figures, from settled windows before the step and at the end
    print(f"loop: settling phase errors {', '.join(f'{1e12 * value:.0f}' for value in settle_errors[:4])} ... "
          f"{', '.join(f'{1e12 * value:.2f}' for value in settle_errors[-3:])} ps", flush=True)

    # A settling run whose last windows disagree gives no lock figure, and the rows that read it fail as not measured
    try:
        locked = settled_phase(settle_errors, len(settle_errors), "settling run")
        gap = lock_gap(records["small_step"], after_step, "small step") if records["small_step"] is not None else None
    except waves.MeasurementError as error:
        missing["lock"] = str(error)
    else:
        print(f"loop: settling run at {settle_errors[SETTLE_CYCLES - 1] * 1e12:.3f} ps before its step and "
              f"{locked * 1e12:.3f} ps in its last window", flush=True)
        print(f"lock_error_ps = {1e12 * numpy.max(numpy.abs(settle_errors[-WINDOW_CYCLES:])):.3f}")
        print(f"lock_phase_ps = {1e12 * locked:.3f}")
        window = settle_table["time"] >= reference[len(settle_errors) - WINDOW_CYCLES]
        print(f"settle_vtune_v = {float(numpy.mean(settle_table['v(vtune)'][window])):.4f}")
        if gap is not None:
            print(f"lock_gap_ps = {1e12 * gap:.3f}")

    # Transistor figures and the model from the same start, at the transistor ring's measured frequency
    transistor_errors, started = transistor_figures(table, corner)
    reference_edges = waves.crossings(table["time"], table["v(xchip.ref_buf)"], vdd / 2)
    state = state_at(table, reference_edges[0], ("v(xchip.vtune)", "v(xchip.xfilter.zero)"))
    measured = ring_at(lock, state[0])
    scale = measured / loop_model.ring_hz(ring_model, band, state[0])
    starts = {}

    def transistor_model():
        errors, starts["model"] = model_step(params, folder, "transistors", band, code, (*state, transistor_errors[0]),
                                             TRANSISTOR_CYCLES, scale)
        return errors

    compare(figures, missing, "transistors", transistor_errors, transistor_errors[0], transistor_model)
    if "model" in starts:
        gap = start_gap(started, starts["model"])
        print(f"loop: start frequency {started / 1e9:.6f} GHz in the transistor run, {measured / 1e9:.6f} GHz from the "
              f"ring runs, {starts['model'] / 1e9:.6f} GHz in the model", flush=True)
        print(f"model_start_ghz = {starts['model'] / 1e9:.6f}")
        print(f"start_gap_pct = {100 * gap:.4f}")
        if abs(gap) > START_AGREE:
            missing["start"] = (f"the model starts {100 * gap:+.4f} % off the transistor ring, more than "
                                f"{100 * START_AGREE:.2f} %")
    for name, value in figures.items():
        print(f"model_error_{name}_pct = {value:.3f}")

    # A comparison that the model refuses leaves model_error_pct unprinted, so its row fails as not measured
    for name, reason in missing.items():
        print(f"loop: no model comparison for {name}: {reason}", flush=True)
    if not missing:
        print(f"model_error_pct = {worst_disagreement(figures):.3f}")


if __name__ == "__main__":
    ngspice.entry("loop", main)
