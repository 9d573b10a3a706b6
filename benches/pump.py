# Pump bench

import concurrent.futures
import math
import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ring  # noqa: E402
from benches.lib import ngspice, waves  # noqa: E402
from model import pump_table  # noqa: E402

REFERENCE_HZ = 100e6
RATIO_CODE = 2
SETTLE_CYCLES = 6
WINDOW_CYCLES = 8
MEASURE_CYCLES = 2 * WINDOW_CYCLES
LOCK_STEP = 200e-12
MATCH_VTUNE = (0.3, 0.6, 0.9)
LOCK_VTUNES = (0.3, 0.6, 0.9)
LOCK_VTUNE = 0.6
START_TOLERANCE = 0.01

# The two measured windows of a lock run must agree in net charge a cycle within the larger of these
WINDOW_CHARGE_TOLERANCE = 0.05e-15
WINDOW_SHARE_TOLERANCE = 0.05

FILTER_R1 = 10e3
FILTER_C1 = 48e-12
FILTER_C2 = 0.64e-12

RING_HZ = 3.2e9
FIRST_BANDS = (0, 31)
GAIN_SPAN = 0.05
# GURIX_WORKERS lowers the pool on a shared machine, as in the model bench.
WORKERS = int(os.environ.get("GURIX_WORKERS", "6"))

# Kicks into the idle pump: 1 fC into the sink gate line, and a one-sided pulse's charge into the dummy
KICK_CODES = (0, 3, 7)
KICKS = (("xpump.vbn_cp", 100e-9, 1e-15), ("xpump.dummy", 400e-9, 10e-15))
KICK_WIDTH = 100e-12
KICK_STOP = 700e-9
KICK_DIES = 200e-9
KICK_WINDOW = 40e-9
KICK_FIRST = 30e-9
KICK_SETTLED = 0.02

# ngspice falls back to a transient start when an operating point fails, and drops the deck's .ic on the way
FALLBACK = "Transient op started"
SHUNTED = ".options rshunt=1e12 trtol=1"
UNSHUNTED = ".options trtol=1"

# Replica loop broken at the replica sink's gate for an .ac, with the idle pump's output held
REPLICA_VTUNES = (0.3, 0.57, 0.9)
REPLICA_CODES = (0, 7)
REPLICA_SINK = "xmrsn"
SINK_GATE = "vbn_cp"
BREAK_NODE = "vbn_break"
BREAK_INDUCTANCE = 1e3
BREAK_CAPACITANCE = 1.0
AC_SWEEP = "dec 20 1 10g"

# Dummy holder against the held vtune, idle pump
HOLDER_CODES = (0, 7)
HOLDER_SWEEP = (0.3, 0.9, 0.025)

# Code changes in lock: settle, a window for vtune's trend, then the step and the cycles after it
STEP_TREND_CYCLES = 8
STEP_CYCLE = SETTLE_CYCLES + STEP_TREND_CYCLES
STEP_READ_CYCLES = 5
STEP_AFTER_CYCLES = 10
STEP_DELAY = 1e-9
CODE_EDGE = 100e-12
CODE_RESISTANCE = 1e3
MIDDLE_STEP = (3, 4)

# Charge a cycle against phase error, each point held POINT_CYCLES and the last MEAN_CYCLES averaged
NEAR_PHASES = tuple(step * 2e-12 for step in range(-10, 11))
FAR_PHASES = (-1200e-12, -200e-12, 200e-12, 1200e-12)
POINT_CYCLES = 9
MEAN_CYCLES = 8
LINEAR_PARTS = 3
LINEAR_WARM_CYCLES = 4
LINEAR_FIRST_EDGE = 5e-9
LINEAR_EDGE = 100e-12
LINEAR_STEP = 200e-12

# Each charge run takes about 6 CPU-minutes, so only code 7, whose curve departs most, is run, at every corner. The
# tabled codes' curves are measured into the filter at every corner by the model and loop benches' charge fits.
LINEAR_EVERY_CORNER = (7,)
NEAR_GAIN_CODE = 7

# One band-search trial: 8 cycles of wait and 64 counted, with the divider off target
TRIAL_CYCLES = 8 + 64
TRIAL_DIVIDER_HZ = 92e6
TRIAL_STEP = 20e-12
TRIAL_VBN_MIN = 0.5


def code_bits(code):
    """Sources for the pump-code inputs c0 to c2."""
    if not 0 <= code <= 7:
        raise ValueError(f"pump code {code} is not 0 to 7")
    return "\n".join(f"vc{bit} c{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(3))


def stepped_code_bits(before, after, time):
    """Code inputs driven through CODE_RESISTANCE, moving from before to after with CODE_EDGE edges at time."""
    for code in (before, after):
        if not 0 <= code <= 7:
            raise ValueError(f"pump code {code} is not 0 to 7")
    lines = []
    for bit in range(3):
        old, new = (before >> bit) & 1, (after >> bit) & 1
        lines.append(f"vc{bit} c{bit}_src 0 pwl(0 {{vdd*{old}}} {time:.6e} {{vdd*{old}}} "
                     f"{time + CODE_EDGE:.6e} {{vdd*{new}}})")
        lines.append(f"rc{bit} c{bit}_src c{bit} {CODE_RESISTANCE:g}")
    return "\n".join(lines)


def match_deck(header, netlist, code):
    """One pump at a code with up, then dn, held on, output forced to each vtune.

    One pump and one bias carry both currents, so that under mismatch the figure is the pump's own match and not
    the difference between two bias cells.
    """
    points = " ".join(f"{vtune}" for vtune in MATCH_VTUNE)
    return f"""* Pump up and dn currents
.include {header}
.include {netlist}

vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
ven en 0 {{vdd}}
{code_bits(code)}

* up held on while side is 1, dn held on while side is 0
vside side 0 1
bup up 0 v={{vdd}}*v(side)
bupb upb 0 v={{vdd}}*(1-v(side))
bdn dn 0 v={{vdd}}*(1-v(side))
bdnb dnb 0 v={{vdd}}*v(side)
xbias vcc vdd 0 en vbn icp_ref bias
xpump vdd 0 up upb dn dnb c0 c1 c2 icp_ref out charge_pump
vout out 0 {LOCK_VTUNE}

* starting guess for the bias, whose operating point failed at ss and -40 C without it
.options rshunt=1e12
.nodeset v(vbn)=0.8 v(icp_ref)=0.7
.control
set num_threads=1
foreach vtune {points}
  echo "match at $vtune"
  alter vout dc=$vtune
  alter vside dc=1
  op
  let up_ua = i(vout) * 1e6
  print up_ua
  alter vside dc=0
  op
  let dn_ua = -i(vout) * 1e6
  print dn_ua
end
.endc
.end
"""


def start_tries(deck, name):
    """[(deck, name, label)]: a deck with an .ic as written, without the node shunts, and both again without the
    bias guess.

    A redrawn pump's lock decks found their operating point at 0.3 V only with the shunts, and at 0.6 and 0.9 V
    only without them, and at the fast corner only without the guess and with 1 Gohm shunts, so a deck that falls
    back to a transient start runs once more the next way.
    """
    if SHUNTED not in deck:
        raise ValueError(f"{name} has no '{SHUNTED}' line")
    plain = ngspice.without_guess(deck)
    return [(deck, name, "every node shunted"), (deck.replace(SHUNTED, UNSHUNTED), name, "no node shunted"),
            (plain.replace(SHUNTED, UNSHUNTED), name, "no node shunted and no bias guess"),
            (ngspice.plain_start(deck), name, ngspice.PLAIN_START_LABEL)]


def run_started(tries, folder, minutes=40):
    """Run [(deck, name, label)] in order until one finds its operating point; its log.

    A try moves on when ngspice fell back to a transient start or failed on its operating point or time step
    (ngspice.NO_START). The last try's log is returned whatever its start, and the record's check of its initial
    vtune then refuses it.
    """
    for index, (deck, name, label) in enumerate(tries):
        last = index == len(tries) - 1
        try:
            log = ngspice.run(deck, folder, name, minutes)
        except ngspice.SimulationError as error:
            if last or not ngspice.NO_START.search(str(error)):
                raise
            log = FALLBACK
        if last or FALLBACK not in log:
            return log
        print(f"{name}: no operating point with {label}, run again with {tries[index + 1][2]}", flush=True)


def run_pool(jobs, folder, workers=WORKERS, minutes=40):
    """Run [(name, tries)] in a pool of at most workers ngspice processes, each job's tries in turn; logs in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(run_started, tries, folder, minutes) for _, tries in jobs]
        return [future.result() for future in futures]


def pump_currents(files, code, name="match"):
    """{vtune: (up, dn)} in uA from the DC run."""
    header, netlist, folder = files
    log = ngspice.run(match_deck(header, netlist, code), folder, name)
    found = {}
    for block in log.split("match at ")[1:]:
        vtune = float(block.split()[0])
        values = ngspice.values(block, ("up_ua", "dn_ua"))
        found[vtune] = (values["up_ua"], values["dn_ua"])
    if sorted(found) != sorted(MATCH_VTUNE):
        raise waves.MeasurementError(f"match run gave points {sorted(found)}, not {list(MATCH_VTUNE)}")
    for vtune, (up, dn) in found.items():
        if up <= 0 or dn <= 0:
            raise waves.MeasurementError(f"pump current of the wrong sign at {vtune} V: up {up:.1f} uA, dn {dn:.1f} uA")
    return found


def lock_deck(header, netlist, stop, code, vtune=LOCK_VTUNE, record="lock", bits=None):
    """Buffer, detector, pump and filter with both clocks in phase, as in lock, started at vtune; bits, when given,
    drive the code inputs in place of code."""
    period = 1 / REFERENCE_HZ
    clock = f"pulse(0 {{vdd}} 1n 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})"
    return f"""* Pump in lock
.include {header}
.include {netlist}

* supplies
vvdd vdd 0 {{vdd}}
vvdd_ref vdd_ref 0 {{vdd}}
vvdd_pfd vdd_pfd 0 {{vdd}}
vvdd_pump vdd_pump 0 {{vdd}}
vvcc vcc 0 {{vcc}}

* controls
ven en_src 0 {{vdd}}
ren en_src en 1k
vhold hold 0 0
{bits or code_bits(code)}

* reference and divider clocks from 50 ohm
* The divider clock passes an identical buffer so that both detector inputs
* arrive together, which is the locked state.
vref ref_src 0 {clock}
rref ref_src ref_in 50
vdiv div_src 0 {clock}
rdiv div_src div_in 50
xref_buffer vdd_ref 0 ref_in ref ref_buffer
xdiv_buffer vdd_ref 0 div_in div ref_buffer

* detector, pump and filter
xbias vcc vdd 0 en vbn icp_ref bias
xpfd vdd_pfd 0 ref div en up upb dn dnb pfd
xpump vdd_pump 0 up upb dn dnb c0 c1 c2 icp_ref pump_out charge_pump
vsense pump_out vtune 0
xfilter vdd 0 vtune hold loop_filter

* tuning input as the next stage
xtune vcc vdd 0 en vtune vbn vtn tune_vi

* Shunt every node with 1e12 ohm and give the bias a starting guess, because the operating
* point failed with NaN in a bias HBT at the fast corner and at ss and -40 C. Hold the
* truncation error tight, as in the charge run, so that steps stay short at the edges.
.options rshunt=1e12 trtol=1
.nodeset v(vbn)=0.8 v(icp_ref)=0.7
.ic v(vtune)={vtune} v(xfilter.zero)={vtune}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vtune) v(up) v(dn) v(upb) v(dnb) i(vvdd_ref) i(vvdd_pfd) i(vvdd_pump) i(vsense)
tran 1p {stop:.6e} 0 {LOCK_STEP:.3e}
wrdata {record}.txt v(vtune) v(up) v(dn) v(upb) v(dnb) i(vvdd_ref) i(vvdd_pfd) i(vvdd_pump) i(vsense)
.endc
.end
"""


def search_state(header, netlist, code, divided, title):
    """Bias, buffer, detector, pump and filter as in a band search: hold high, pump_en low, div_out from divided."""
    period = 1 / REFERENCE_HZ
    reference = f"pulse(0 {{vdd}} 1n 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})"
    return f"""* {title}
.include {header}
.include {netlist}

* supplies
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}

* controls from the logic, through its output resistance
ven en_src 0 {{vdd}}
ren en_src en 1k
vhold hold_src 0 {{vdd}}
rhold hold_src hold 1k
vpump_en pump_en_src 0 0
rpump_en pump_en_src pump_en 1k
{code_bits(code)}

* reference through its buffer, and div_out, both from 50 ohm
vref ref_src 0 {reference}
rref ref_src ref_in 50
xref_buffer vdd 0 ref_in ref ref_buffer
vdiv div_src 0 {divided}
rdiv div_src div_out 50

* detector, pump and filter
xbias vcc vdd 0 en vbn icp_ref bias
xpfd vdd 0 ref div_out pump_en up upb dn dnb pfd
xpump vdd 0 up upb dn dnb c0 c1 c2 icp_ref vtune charge_pump
xfilter vdd 0 vtune hold loop_filter

* tuning input as the next stage
xtune vcc vdd 0 en vtune vbn vtn tune_vi
"""


def trial_deck(header, netlist, stop, code):
    """One band-search trial with div_out off target."""
    divider = 1 / TRIAL_DIVIDER_HZ
    divided = f"pulse(0 {{vdd}} 1.3n 100p 100p {divider / 2 - 100e-12:.6e} {divider:.6e})"
    return search_state(header, netlist, code, divided, "Pump through a search trial") + f"""
.options rshunt=1e12
.nodeset v(vbn)=0.8 v(icp_ref)=0.7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vtune) v(up) v(dn) v(vbn)
tran {TRIAL_STEP:.3e} {stop:.6e} 0 100p
wrdata trial.txt v(vtune) v(up) v(dn) v(vbn)
.endc
.end
"""


def trial_excursion(table, vdd):
    """Largest move of vtune from its starting hold level, in V; a detector pulse during the trial fails."""
    time, vtune = table["time"], table["v(vtune)"]
    if len(time) < 2 or time[-1] < TRIAL_CYCLES / REFERENCE_HZ:
        raise waves.MeasurementError(f"the trial run ends at {time[-1] if len(time) else 0:.4g} s, "
                                     f"short of {TRIAL_CYCLES} reference cycles")
    for name in ("v(up)", "v(dn)"):
        if numpy.max(table[name]) > vdd / 2:
            raise waves.MeasurementError(f"{name} rose during the trial, with pump_en low")

    # Refuse a quiet vtune from a pump whose bias never started
    if numpy.min(table["v(vbn)"]) < TRIAL_VBN_MIN:
        raise waves.MeasurementError(f"vbn fell to {numpy.min(table['v(vbn)']):.3f} V in the trial, so the bias was not running")
    return float(numpy.max(numpy.abs(vtune - vtune[0])))


def kick_deck(header, netlist, code):
    """The idle pump in the search state, with div_out on the reference, kicked once in each local loop."""
    period = 1 / REFERENCE_HZ
    divided = f"pulse(0 {{vdd}} 1n 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})"
    kicks = []
    for index, (node, time, charge) in enumerate(KICKS):
        level = charge / KICK_WIDTH
        kicks.append(f"ikick{index} 0 {node} pwl(0 0 {time:.6e} 0 {time + 1e-12:.6e} {level:.6e} "
                     f"{time + KICK_WIDTH:.6e} {level:.6e} {time + KICK_WIDTH + 1e-12:.6e} 0)")
    saved = " ".join(f"v({node})" for node, _, _ in KICKS)
    return search_state(header, netlist, code, divided, "Kicks into the idle pump") + f"""
* kicks
{chr(10).join(kicks)}

.options rshunt=1e12
.nodeset v(vbn)=0.8 v(icp_ref)=0.7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved} v(vtune)
tran 0.2n {KICK_STOP:.6e} 0 1n
wrdata kick_{code}.txt {saved} v(vtune)
.endc
.end
"""


def ringing(time, signal, kick):
    """(first swing, share of it left KICK_DIES after a kick at kick, second swing as a share of the first) of a
    node's move from its level before the kick.

    The level is the mean over the KICK_WINDOW before the kick, and the window before that must agree with it
    within KICK_SETTLED of the first swing, or the node was not settled. The swing left is the largest move over
    KICK_WINDOW from KICK_DIES on, and the first swing the largest within KICK_FIRST of the kick. The second swing
    is the largest move against the first's sign from the first's peak to the end of that last window, and is zero
    when the node never crosses its level.
    """
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    if len(time) < 2 or time[0] > kick - 2 * KICK_WINDOW or time[-1] < kick + KICK_DIES + KICK_WINDOW:
        raise waves.MeasurementError(f"the kick record does not hold {kick - 2 * KICK_WINDOW:.4g} to "
                                     f"{kick + KICK_DIES + KICK_WINDOW:.4g} s")

    def window(start, stop):
        inside = (time >= start) & (time <= stop)
        if numpy.count_nonzero(inside) < 4:
            raise waves.MeasurementError(f"fewer than 4 points from {start:.4g} to {stop:.4g} s")
        return signal[inside]

    level = float(numpy.mean(window(kick - KICK_WINDOW, kick)))
    earlier = float(numpy.mean(window(kick - 2 * KICK_WINDOW, kick - KICK_WINDOW)))
    moves = window(kick, kick + KICK_FIRST) - level
    peak = int(numpy.argmax(numpy.abs(moves)))
    first = float(abs(moves[peak]))
    if not first > 0:
        raise waves.MeasurementError(f"the kick at {kick:.4g} s did not move the node")
    if abs(level - earlier) > KICK_SETTLED * first:
        raise waves.MeasurementError(f"the node moved by {abs(level - earlier) * 1e3:.4f} mV between the two windows "
                                     f"before the kick at {kick:.4g} s, so it was not settled")
    left = float(numpy.max(numpy.abs(window(kick + KICK_DIES, kick + KICK_DIES + KICK_WINDOW) - level)))

    # Take the opposite swing from the first's peak on
    peak_time = time[(time >= kick) & (time <= kick + KICK_FIRST)][peak]
    later = (time > peak_time) & (time <= kick + KICK_DIES + KICK_WINDOW)
    opposite = -numpy.sign(moves[peak]) * (signal[later] - level)
    second = max(0.0, float(numpy.max(opposite))) if numpy.any(later) else 0.0
    return first, left / first, second / first


def kick_figures(table):
    """{node: (first swing, share left, second swing's share)} of each kick of a kick run."""
    found = {}
    for node, time, _ in KICKS:
        name = f"v({node})"
        if name not in table:
            raise waves.MeasurementError(f"the kick record lacks {name}")
        found[node] = ringing(table["time"], table[name], time)
    return found


def idle_pump(header, netlist, code, title):
    """Bias and the idle pump (up and dn low, upb and dnb high) at a code, its output held by the source vtune."""
    return f"""* {title}
.include {header}
.include {netlist}

* supplies and controls
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
ven en 0 {{vdd}}
{code_bits(code)}

* detector outputs at rest
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}

* bias and pump, output held
xbias vcc vdd 0 en vbn icp_ref bias
xpump vdd 0 up upb dn dnb c0 c1 c2 icp_ref vtune charge_pump
vtune vtune 0 {LOCK_VTUNE}

.options rshunt=1e12
.nodeset v(vbn)=0.8 v(icp_ref)=0.7
"""


def break_replica(text):
    """The netlist with the replica sink's gate inside .subckt charge_pump moved from SINK_GATE to BREAK_NODE.

    Exactly one REPLICA_SINK line whose gate is SINK_GATE must be found there, or the loop cannot be broken.
    """
    if BREAK_NODE in text.lower().split():
        raise waves.MeasurementError(f"the netlist already holds a node {BREAK_NODE}")
    lines = text.split("\n")
    inside, found = False, []
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", "charge_pump"]:
            if inside:
                raise waves.MeasurementError(".subckt charge_pump opens twice without .ends")
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words[:1] == [REPLICA_SINK]:
            found.append(index)
    if inside:
        raise waves.MeasurementError(".subckt charge_pump has no .ends")
    if len(found) != 1:
        raise waves.MeasurementError(f"{len(found)} {REPLICA_SINK} lines inside .subckt charge_pump, one expected")
    words = lines[found[0]].split()
    if len(words) < 6 or words[2].lower() != SINK_GATE:
        raise waves.MeasurementError(f"the {REPLICA_SINK} line has no gate on {SINK_GATE}: {lines[found[0]].strip()}")
    words[2] = BREAK_NODE
    lines[found[0]] = " ".join(words)
    return "\n".join(lines)


def replica_deck(header, netlist, code):
    """The idle pump at a code with its replica loop broken, an .ac at each REPLICA_VTUNES; netlist is the broken
    copy that break_replica gives.

    The inductor closes the loop for the operating point and opens it for the sweep, and the capacitor carries the
    test signal onto the sink's gate.
    """
    sweeps = []
    for vtune in REPLICA_VTUNES:
        sweeps.append(f"alter vtune dc={vtune}\nac {AC_SWEEP}\n"
                      f"wrdata replica_{code}_{round(1000 * vtune):04d}.txt real(v(xpump.{SINK_GATE})) "
                      f"imag(v(xpump.{SINK_GATE})) real(v(xpump.{BREAK_NODE})) imag(v(xpump.{BREAK_NODE}))")
    return idle_pump(header, netlist, code, "Replica loop broken at the sink gate") + f"""
* loop break
lbreak xpump.{SINK_GATE} xpump.{BREAK_NODE} {BREAK_INDUCTANCE:g}
cbreak xpump.{BREAK_NODE} inject {BREAK_CAPACITANCE:g}
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(sweeps)}
.endc
.end
"""


def return_ratio(table):
    """(frequency, T) of a broken-loop record, T = -v(vbn_cp) / v(break node)."""
    names = [f"{part}(v(xpump.{node}))" for node in (SINK_GATE, BREAK_NODE) for part in ("real", "imag")]
    missing = [name for name in names if name not in table]
    if missing or "frequency" not in table:
        raise waves.MeasurementError(f"the broken-loop record lacks {', '.join(missing) or 'frequency'}")
    returned = table[names[0]] + 1j * table[names[1]]
    injected = table[names[2]] + 1j * table[names[3]]
    if numpy.any(injected == 0):
        raise waves.MeasurementError("the test signal is zero at the break")
    return numpy.asarray(table["frequency"], float), -returned / injected


def crossover_margin(frequency, ratio):
    """(phase margin in degrees, crossover in Hz) of a return ratio T: 180 degrees plus the phase of T where |T| falls
    through 1 above the frequency of its largest gain, the lowest margin where it falls more than once.

    At its largest gain T must be above 1 and within 90 degrees of zero, as a loop with negative feedback is. The gain
    is not read at the sweep's low end, because there the break's inductor loads the sink gate line and closes the
    loop again.
    """
    frequency, ratio = numpy.asarray(frequency, float), numpy.asarray(ratio, complex)
    if len(frequency) < 2 or len(frequency) != len(ratio) or numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise waves.MeasurementError("the sweep is too short or its frequencies do not rise")
    if not numpy.all(numpy.isfinite(ratio)):
        raise waves.MeasurementError("the return ratio is not finite")
    magnitude = numpy.abs(ratio)
    peak = int(numpy.argmax(magnitude))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(ratio)))
    phase -= 360 * round(phase[peak] / 360)
    if not magnitude[peak] > 1:
        raise waves.MeasurementError(f"the loop gain is at most {magnitude[peak]:.3g}, not above 1")
    if abs(phase[peak]) >= 90:
        raise waves.MeasurementError(f"the return ratio's phase is {phase[peak]:.1f} degrees at its largest gain "
                                     f"({frequency[peak]:.3g} Hz), so the loop's feedback is not negative")
    falls = [index for index in numpy.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0] if index >= peak]
    if not falls:
        raise waves.MeasurementError(f"the loop gain does not fall through 1 below {frequency[-1]:.3g} Hz")
    found = []
    for index in falls:
        low, high = numpy.log(magnitude[index]), numpy.log(magnitude[index + 1])
        share = low / (low - high)
        crossing = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
        found.append((180 + phase[index] + share * (phase[index + 1] - phase[index]), crossing))
    margin, crossing = min(found)
    return float(margin), float(crossing)


def holder_deck(header, netlist, code):
    """The idle pump at a code with the held vtune swept over HOLDER_SWEEP."""
    low, high, step = HOLDER_SWEEP
    return idle_pump(header, netlist, code, "Dummy holder over the window") + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vtune {low} {high} {step}
wrdata holder_{code}.txt v(xpump.dummy) v(vtune)
.endc
.end
"""


def holder_offset(table):
    """(largest |v(dummy) - vtune| in V, the vtune where it lies) over a holder sweep that spans HOLDER_SWEEP."""
    vtune, dummy = table["v(vtune)"], table["v(xpump.dummy)"]
    low, high, step = HOLDER_SWEEP
    if len(vtune) < 2 or vtune.min() > low + 1e-3 or vtune.max() < high - 1e-3 or numpy.max(numpy.diff(vtune)) > 1.5 * step:
        raise waves.MeasurementError(f"the holder sweep does not cover {low} to {high} V in steps of {step * 1e3:.0f} mV")
    offsets = numpy.abs(dummy - vtune)
    worst = int(numpy.argmax(offsets))
    return float(offsets[worst]), float(vtune[worst])


def step_time():
    """Time at which the code inputs start to move, STEP_DELAY after the reference edge of cycle STEP_CYCLE."""
    return 1e-9 + STEP_CYCLE / REFERENCE_HZ + STEP_DELAY


def cycle_start(cycle):
    """Start of reference cycle cycle's charge window, 0.3 of a period before its reference edge."""
    return 1e-9 + (cycle - 0.3) / REFERENCE_HZ


def code_step_deck(header, netlist, before, after):
    """The lock deck at LOCK_VTUNE with the code inputs stepped from before to after."""
    stop = cycle_start(STEP_CYCLE + STEP_AFTER_CYCLES) + 0.2e-9
    bits = stepped_code_bits(before, after, step_time())
    return lock_deck(header, netlist, stop, after, LOCK_VTUNE, f"code_step_{before}_{after}", bits)


def code_step_figures(table):
    """(vtune's largest departure from its pre-step trend over STEP_READ_CYCLES after the step, in V with its sign;
    the extra charge over those cycles beyond the mean charge a cycle of the cycles after them, in C)."""
    time, vtune = table["time"], table["v(vtune)"]
    check_start(vtune, LOCK_VTUNE, "code-step run")

    # Fit the trend over whole cycles before the step
    start = 1e-9 + SETTLE_CYCLES / REFERENCE_HZ
    trend = (time >= start) & (time <= start + STEP_TREND_CYCLES / REFERENCE_HZ)
    after = (time >= step_time()) & (time <= step_time() + STEP_READ_CYCLES / REFERENCE_HZ)
    if numpy.count_nonzero(trend) < 4 or numpy.count_nonzero(after) < 4:
        raise waves.MeasurementError("the code-step record does not hold the trend window and the cycles after the step")
    slope, offset = numpy.polyfit(time[trend], vtune[trend], 1)
    departures = vtune[after] - (slope * time[after] + offset)
    move = float(departures[numpy.argmax(numpy.abs(departures))])

    # Compare the cycles after the step with those that follow
    charges = [cycle_charge(time, table["i(vsense)"], cycle_start(cycle), 1)
               for cycle in range(STEP_CYCLE, STEP_CYCLE + STEP_AFTER_CYCLES)]
    base = float(numpy.mean(charges[STEP_READ_CYCLES:]))
    extra = float(sum(charges[:STEP_READ_CYCLES]) - STEP_READ_CYCLES * base)
    return move, extra


def table_step(ratio=2):
    """(code before, code after) across the largest step between adjacent groups of the table's ratio, in rising band
    order; a ratio with one code steps from it to the next code up (from 6 to 7 when it is 7)."""
    codes = [value for _, value in pump_table.TABLE[ratio]]
    pairs = [(first, second) for first, second in zip(codes, codes[1:]) if first != second]
    if not pairs:
        return (codes[0], codes[0] + 1) if codes[0] < 7 else (6, 7)
    return max(pairs, key=lambda pair: max(map(pump_table.current, pair)) / min(map(pump_table.current, pair)))


def lock_phase(charge, near_gain, icp):
    """Detector phase that nulls a net charge a cycle, with near_gain the detector's gain near lock in Icp units."""
    if not near_gain > 0 or not icp > 0:
        raise waves.MeasurementError(f"near-lock gain {near_gain:.3g} Icp and Icp {icp:.3g} A must be positive")
    return charge / (near_gain * icp)


def largest(values):
    """Highest of {key: value}, as (key, value)."""
    if not values:
        raise waves.MeasurementError("no values to take the worst of")
    return max(values.items(), key=lambda item: item[1])


def farthest(values):
    """Value of {key: value} farthest from zero, sign kept, as (key, value)."""
    if not values:
        raise waves.MeasurementError("no values to take the worst of")
    return max(values.items(), key=lambda item: abs(item[1]))


def linear_phases(part=None):
    """The charge points from zero outwards, alternating in sign, so that each point follows a history near it; with
    part, every LINEAR_PARTS-th of them from that one, which one deck of the charge run holds."""
    phases = sorted(NEAR_PHASES + FAR_PHASES, key=lambda phase: (abs(phase), phase))
    return phases if part is None else phases[part::LINEAR_PARTS]


def linear_schedule(part):
    """Phase of div_out at each reference cycle of one part: warm-up cycles at zero, then each point held
    POINT_CYCLES."""
    return [0.0] * LINEAR_WARM_CYCLES + [phase for phase in linear_phases(part) for _ in range(POINT_CYCLES)]


def linearity_deck(header, netlist, code, vdd, part):
    """Buffers, detector and pump into vtune held at vdd / 2, div_out stepped through one part of the charge points.

    The points are split over LINEAR_PARTS decks that run side by side, because one deck of every point took about
    12 minutes on a loaded machine and ended the sign-off run's rows.
    """
    schedule = linear_schedule(part)
    rises = [LINEAR_FIRST_EDGE + cycle / REFERENCE_HZ for cycle in range(len(schedule))]
    stop = rises[-1] + 0.8 / REFERENCE_HZ
    reference = ngspice.pulse_pwl(rises, LINEAR_EDGE)
    divided = ngspice.pulse_pwl([rise + phase for rise, phase in zip(rises, schedule)], LINEAR_EDGE)
    return f"""* Pump charge against phase error
.include {header}
.include {netlist}

* supplies and bias
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
ven en_src 0 {{vdd}}
ren en_src en 1k
xbias vcc vdd 0 en vbn icp_ref bias
{code_bits(code)}

* reference and div_out from 50 ohm, each through a reference buffer
vref ref_src 0 {reference}
rref ref_src ref_in 50
xref_buffer vdd 0 ref_in ref ref_buffer
vdiv div_src 0 {divided}
rdiv div_src div_in 50
xdiv_buffer vdd 0 div_in div ref_buffer

* detector and pump into vtune held at the hold level through a sense source
* The output is held, as in the match run, because into the filter a pulse of
* 1.2 ns at code 7 would take vtune past the rails through R1 and measure the
* filter's range rather than the pump.
vpump_en pump_en 0 {{vdd}}
xpfd vdd 0 ref div pump_en up upb dn dnb pfd
xpump vdd 0 up upb dn dnb c0 c1 c2 icp_ref pump_out charge_pump
vsense pump_out vtune 0
vtune vtune 0 {vdd / 2:.4f}

* Hold the truncation error tight, so that steps stay short at the edges and
* grow in the quiet part of each cycle. With the default tolerance, steps of
* 20 ps set the gain near lock 30 % low and steps of 200 ps left it unknown.
.options rshunt=1e12 trtol=1
.nodeset v(vbn)=0.8 v(icp_ref)=0.7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(div) v(vtune) v(xpump.dummy) i(vsense)
tran 1p {stop:.6e} 0 {LINEAR_STEP:.3e}
wrdata linearity_{code}_{part}.txt v(ref) v(div) v(vtune) v(xpump.dummy) i(vsense)
.endc
.end
"""


def charge_points(table, vdd, part):
    """[(phase error at the detector, mean charge a cycle into vtune)] of one part's charge points, and the largest
    move of the dummy from vtune after the warm-up cycles."""
    time, current = table["time"], table["i(vsense)"]
    reference = waves.crossings(time, table["v(ref)"], vdd / 2)
    divided = waves.crossings(time, table["v(div)"], vdd / 2)
    schedule = linear_schedule(part)
    if len(reference) != len(schedule) or len(divided) != len(schedule):
        raise waves.MeasurementError(f"{len(reference)} reference and {len(divided)} div_out edges, "
                                     f"{len(schedule)} expected")
    if numpy.any(reference[1:] - reference[:-1] <= 0.5 / REFERENCE_HZ):
        raise waves.MeasurementError("reference edges closer than half a period")
    period = 1 / REFERENCE_HZ
    points = []
    for first in range(LINEAR_WARM_CYCLES, len(schedule), POINT_CYCLES):
        cycles = range(first + POINT_CYCLES - MEAN_CYCLES, first + POINT_CYCLES)
        charges = [cycle_charge(time, current, reference[cycle] - 0.3 * period, 1) for cycle in cycles]
        phases = [divided[cycle] - reference[cycle] for cycle in cycles]
        points.append((float(numpy.mean(phases)), float(numpy.mean(charges))))
    after = time >= reference[LINEAR_WARM_CYCLES] - 0.3 * period
    excursion = float(numpy.max(numpy.abs(table["v(xpump.dummy)"][after] - table["v(vtune)"][after])))
    return sorted(points), excursion


def departure(points, icp, far=min(abs(phase) for phase in FAR_PHASES)):
    """Largest departure of a far charge point from the least-squares line through every point, as a share of
    Icp times its phase; far points lie at least far from zero phase."""
    if not icp > 0:
        raise waves.MeasurementError(f"pump current {icp:.3g} A is not positive")
    phases = numpy.array([phase for phase, _ in points], float)
    charges = numpy.array([charge for _, charge in points], float)
    outer = numpy.abs(phases) >= far * (1 - 1e-3)
    if len(points) < 4 or numpy.count_nonzero(outer & (phases > 0)) < 1 or numpy.count_nonzero(outer & (phases < 0)) < 1:
        raise waves.MeasurementError(f"{len(points)} charge points, with none beyond {far * 1e12:.0f} ps on one side")
    if not numpy.all(numpy.isfinite(phases)) or not numpy.all(numpy.isfinite(charges)):
        raise waves.MeasurementError("a charge point is not finite")
    slope, offset = numpy.polyfit(phases, charges, 1)
    if not slope > 0:
        raise waves.MeasurementError(f"charge falls with phase error ({slope:.3g} A)")
    shares = numpy.abs(charges - (slope * phases + offset))[outer] / (icp * numpy.abs(phases[outer]))
    return float(numpy.max(shares)), float(slope)


def cycle_charge(time, current, start, cycles):
    """Mean charge a reference cycle of current over whole cycles from start, by the trapezoid rule."""
    time, current = numpy.asarray(time, float), numpy.asarray(current, float)
    stop = start + cycles / REFERENCE_HZ
    if len(time) < 2 or time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise waves.MeasurementError(f"the record does not hold {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, time, current)], current[inside], [numpy.interp(stop, time, current)]))
    return float(numpy.trapezoid(values, points)) / cycles


def pulse_width(time, signal, level, start):
    """Mean high time of the pulses that start after start."""
    rises = waves.crossings(time, signal, level, rising=True)
    falls = waves.crossings(time, signal, level, rising=False)
    widths = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    if len(widths) < MEASURE_CYCLES - 1:
        raise waves.MeasurementError(f"{len(widths)} detector pulses after {start:.4g} s, {MEASURE_CYCLES - 1} needed")
    return float(numpy.mean(widths))


def window_charges(time, current, start):
    """Net charge a cycle in each of the two consecutive WINDOW_CYCLES windows from start."""
    first = cycle_charge(time, current, start, WINDOW_CYCLES)
    second = cycle_charge(time, current, start + WINDOW_CYCLES / REFERENCE_HZ, WINDOW_CYCLES)
    return first, second


def agreed_charge(first, second):
    """Mean of two windows' charge a cycle; windows that differ by more than the larger of WINDOW_CHARGE_TOLERANCE
    and WINDOW_SHARE_TOLERANCE of the larger charge have not settled, and fail."""
    tolerance = max(WINDOW_CHARGE_TOLERANCE, WINDOW_SHARE_TOLERANCE * max(abs(first), abs(second)))
    if not abs(first - second) <= tolerance:
        raise waves.MeasurementError(f"the two windows hold {first * 1e15:+.4f} and {second * 1e15:+.4f} fC a cycle, "
                                     f"more than {tolerance * 1e15:.4f} fC apart, so the run had not settled")
    return (first + second) / 2


def check_start(vtune, level, label="lock run"):
    """Refuse a run that began away from its initial condition, which ngspice drops when the operating point fails."""
    if abs(vtune[0] - level) > START_TOLERANCE:
        raise waves.MeasurementError(f"the {label} began at vtune = {vtune[0]:.3f} V, not at its initial "
                                     f"{level} V, so its operating point failed")


def drift_line(time, signal, start, cycles):
    """(slope, offset) of the line through the means of whole reference cycles from start, so that a ripple at the
    reference frequency leaves no slope, whatever its phase to the window."""
    period = 1 / REFERENCE_HZ
    centres = start + (numpy.arange(cycles) + 0.5) * period
    means = [cycle_charge(time, signal, start + cycle * period, 1) * REFERENCE_HZ for cycle in range(cycles)]
    slope, offset = numpy.polyfit(centres, means, 1)
    return float(slope), float(offset)


def lock_figures(table, vdd, level=LOCK_VTUNE):
    """Ripple, drift, detector pulses, supply currents and net charge over the measured cycles of a run started at
    vtune = level."""
    time = table["time"]
    start = 1e-9 + SETTLE_CYCLES / REFERENCE_HZ
    stop = start + MEASURE_CYCLES / REFERENCE_HZ
    window = (time >= start) & (time <= stop)
    vtune = table["v(vtune)"]
    check_start(vtune, level)

    # remove the slow drift that an open loop leaves from residual charge
    slope, offset = drift_line(time, vtune, start, MEASURE_CYCLES)
    ripple = vtune - (slope * time + offset)
    amplitude = waves.tone_amplitude(time, ripple, REFERENCE_HZ, start, MEASURE_CYCLES)

    up = pulse_width(time, table["v(up)"], vdd / 2, start)
    dn = pulse_width(time, table["v(dn)"], vdd / 2, start)
    currents = {name: -float(numpy.mean(table[f"i(vvdd_{name})"][window])) for name in ("ref", "pfd", "pump")}
    windows = window_charges(time, table["i(vsense)"], start)
    return {
        "net_charge": agreed_charge(*windows),
        "windows": windows,
        "amplitude": amplitude,
        "ripple_pp": float(numpy.ptp(ripple[window])),
        "drift": slope,
        "vtune": float(numpy.mean(vtune[window])),
        "up_pulse": up,
        "dn_pulse": dn,
        **{f"i_{name}": current for name, current in currents.items()},
    }


def gain_points(band, expected, vtunes=LOCK_VTUNES):
    """Ring runs (band, vtune, (fastest, slowest)) GAIN_SPAN either side of each vtune, timed for a ring of expected Hz
    at LOCK_VTUNE that may run 80 % of it per volt faster or slower away from there."""
    points = []
    for vtune in sorted({round(level + side * GAIN_SPAN, 4) for level in vtunes for side in (-1, 1)}):
        away = vtune - LOCK_VTUNE
        points.append((band, vtune, ((1.1 + 0.8 * max(away, 0)) * expected, (0.9 + 0.8 * min(away, 0)) * expected)))
    return points


def gains_from(found, band, vtunes=LOCK_VTUNES):
    """{vtune: forwarded-clock gain in Hz/V} from the ring frequencies {(band, vtune): Hz} GAIN_SPAN either side."""
    gains = {}
    for level in vtunes:
        below, above = (found[(band, round(level + side * GAIN_SPAN, 4))] for side in (-1, 1))
        print(f"ring at band {band}: {below / 1e9:.4f} GHz at {level - GAIN_SPAN:.2f} V, {above / 1e9:.4f} GHz at "
              f"{level + GAIN_SPAN:.2f} V", flush=True)
        if not above > below:
            raise waves.MeasurementError(f"ring frequency does not rise with vtune at band {band} about {level} V")
        gains[level] = 2 * (above - below) / (2 * GAIN_SPAN)
    return gains


def ring_gain(files):
    """(band, {vtune: forwarded-clock gain in Hz/V}, ring Hz at LOCK_VTUNE) at the band that puts 3.2 GHz nearest
    mid vtune."""
    header, netlist, folder = files
    low, high = FIRST_BANDS
    ends = ring.run_points((header, netlist), folder, [(low, LOCK_VTUNE), (high, LOCK_VTUNE)], workers=WORKERS)
    fast, slow = ends[(low, LOCK_VTUNE)], ends[(high, LOCK_VTUNE)]
    print(f"ring at {LOCK_VTUNE} V: band {low} {fast / 1e9:.4f} GHz, band {high} {slow / 1e9:.4f} GHz", flush=True)
    if not fast > slow:
        raise waves.MeasurementError("ring frequency does not fall with band code")

    # take the band nearest 3.2 GHz from the end bands, with the period bowed in the code as the ring bench finds
    band = min(range(low, high + 1), key=lambda code: abs(ring.bowed((fast, slow), code) - RING_HZ))
    expected = ring.bowed((fast, slow), band)
    found = ring.run_points((header, netlist), folder, gain_points(band, expected), prefix="gain", workers=WORKERS)
    gains = gains_from(found, band)
    middle = [found[(band, round(LOCK_VTUNE + side * GAIN_SPAN, 4))] for side in (-1, 1)]
    return band, gains, sum(middle) / 2


def linear_codes_at(corner_name):
    """Codes of the charge runs at a corner."""
    return sorted(LINEAR_EVERY_CORNER)


def top_code():
    """Highest pump code that the table gives."""
    return max(value for groups in pump_table.TABLE.values() for _, value in groups)


def filter_impedance(frequency):
    """Nominal filter impedance seen by the pump."""
    s = 2j * math.pi * frequency
    branch = FILTER_R1 + 1 / (s * FILTER_C1)
    return abs(branch / (1 + s * FILTER_C2 * branch))


def spur_pair(found, gain):
    """(simulated spur, estimated spur) in dBc of one lock run with the forwarded-clock gain where it was read.

    A train of packets of charge Q each reference period has a fundamental of 2 Q fref, which the filter turns into a
    tone of |Z(fref)| 2 Q fref on vtune.
    """
    estimate = filter_impedance(REFERENCE_HZ) * 2 * abs(found["net_charge"]) * REFERENCE_HZ
    return (waves.fm_sideband_dbc(found["amplitude"], gain, REFERENCE_HZ),
            waves.fm_sideband_dbc(estimate, gain, REFERENCE_HZ))


def level_name(vtune):
    """Figure suffix of a vtune level, 0.3 V as 03."""
    return f"{round(vtune * 10):02d}"


def pool_jobs(files, broken, code, vdd, linear_codes, steps):
    """[(name, tries)] of every transient, .ac and .dc run of a corner, the longest first; the decks with an .ic
    carry a second try (start_tries)."""
    header, netlist, _ = files
    lock_stop = 1e-9 + (SETTLE_CYCLES + MEASURE_CYCLES) / REFERENCE_HZ + 0.2e-9
    charge = [(f"linearity_{value}_{part}", linearity_deck(header, netlist, value, vdd, part))
              for value in linear_codes for part in range(LINEAR_PARTS)]
    started = [*((f"lock_{level_name(vtune)}", lock_deck(header, netlist, lock_stop, code, vtune, f"lock_{level_name(vtune)}"))
                 for vtune in LOCK_VTUNES),
               *((f"code_step_{before}_{after}", code_step_deck(header, netlist, before, after)) for before, after in steps)]
    rest = [("trial", trial_deck(header, netlist, TRIAL_CYCLES / REFERENCE_HZ + 1e-9, code)),
            *((f"kick_{value}", kick_deck(header, netlist, value)) for value in KICK_CODES),
            *((f"replica_{value}", replica_deck(header, broken, value)) for value in REPLICA_CODES),
            *((f"holder_{value}", holder_deck(header, netlist, value)) for value in HOLDER_CODES)]
    return ([(name, [(deck, name, "")]) for name, deck in charge] + [(name, start_tries(deck, name)) for name, deck in started]
            + [(name, [(deck, name, "")]) for name, deck in rest])


def bench():
    files = ngspice.signoff_files(merge_units=True)
    corner = ngspice.corner()
    folder = files[2]
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    print(f"pump bench at {corner['name']}, vdd {vdd} V, {corner['temp']} C, {WORKERS} workers", flush=True)

    # Find the band for 6.4 GHz, its tabled pump code and the ring's gain about each lock level
    if not ring.LEVEL.is_file():
        raise waves.MeasurementError(f"{ring.LEVEL} is missing, and the spur needs the ring's measured gain")
    band, gains, ring_hz = ring_gain(files)
    code = pump_table.code(RATIO_CODE, band)
    print(f"band {band}, ring {ring_hz / 1e9:.4f} GHz at {LOCK_VTUNE} V, pump code {code} from the table; "
          f"forwarded-clock gain " + ", ".join(f"{gains[vtune] / 1e9:.4f} GHz/V at {vtune} V" for vtune in LOCK_VTUNES),
          flush=True)

    # Hold up and dn on
    print("match run: up and dn held on at " + ", ".join(f"{vtune} V" for vtune in MATCH_VTUNE), flush=True)
    matches = {code: pump_currents(files, code)}
    currents = matches[code]
    mismatch = {vtune: 200 * (up - dn) / (up + dn) for vtune, (up, dn) in currents.items()}
    icps = {vtune: (up + dn) / 2 * 1e-6 for vtune, (up, dn) in currents.items()}
    for vtune, (up, dn) in sorted(currents.items()):
        print(f"vtune {vtune} V: up {up:.2f} uA, dn {dn:.2f} uA, Icp {icps[vtune] * 1e6:.2f} uA, mismatch "
              f"{mismatch[vtune]:+.3f}%", flush=True)

    # Break the replica loop in a copy of the netlist
    broken = (folder / "replica_break.spice").resolve()
    broken.write_text(f"* {Path(files[1]).name} with {REPLICA_SINK}'s gate moved to {BREAK_NODE}\n"
                      + break_replica(Path(files[1]).read_text()))

    # Run every deck of the corner in one pool
    linear_codes = linear_codes_at(corner["name"])
    if NEAR_GAIN_CODE not in linear_codes:
        raise waves.MeasurementError(f"no charge run at code {NEAR_GAIN_CODE}, which gives the near-lock gain")
    steps = sorted({MIDDLE_STEP, table_step(RATIO_CODE)})
    print(f"lock runs at {', '.join(f'{vtune} V' for vtune in LOCK_VTUNES)}: {SETTLE_CYCLES} cycles to settle, two "
          f"windows of {WINDOW_CYCLES}; code steps {', '.join(f'{before} to {after}' for before, after in steps)}; trial "
          f"run: {TRIAL_CYCLES} reference cycles, div_out at {TRIAL_DIVIDER_HZ / 1e6:.0f} MHz, pump_en low; kick runs at "
          f"codes {', '.join(map(str, KICK_CODES))}; charge runs at codes {', '.join(map(str, linear_codes))}, "
          f"{len(linear_phases())} points of {POINT_CYCLES} cycles, the last {MEAN_CYCLES} averaged, in "
          f"{LINEAR_PARTS} decks a code; replica .ac and holder .dc at codes "
          f"{', '.join(map(str, sorted(set(REPLICA_CODES) | set(HOLDER_CODES))))}", flush=True)
    run_pool(pool_jobs(files, broken, code, vdd, linear_codes, steps), folder)

    # Ringing left after each kick, and its second swing
    ringing_left, second_swings = {}, {}
    for value in KICK_CODES:
        for node, (first, share, second) in kick_figures(waves.read_table(folder / f"kick_{value}.txt")).items():
            ringing_left[(value, node)], second_swings[(value, node)] = share, second
            print(f"kick at code {value} into {node}: first swing {first * 1e3:.4f} mV, {100 * share:.3f} % of it left "
                  f"after {KICK_DIES * 1e9:.0f} ns, second swing {100 * second:.2f} % of it", flush=True)

    # Charge curve's straightness at each code, and the gain near lock
    departures, excursions, near_gains = {}, {}, {}
    for value in linear_codes:
        if value not in matches:
            matches[value] = pump_currents(files, value, f"match_{value}")
        icp = sum(matches[value][LOCK_VTUNE]) / 2 * 1e-6
        parts = [charge_points(waves.read_table(folder / f"linearity_{value}_{part}.txt"), vdd, part)
                 for part in range(LINEAR_PARTS)]
        points = sorted(point for found, _ in parts for point in found)
        excursions[value] = max(excursion for _, excursion in parts)
        departures[value], slope = departure(points, icp)
        near = [(phase, charge) for phase, charge in points if abs(phase) <= NEAR_PHASES[-1] * 1.5]
        near_gains[value] = numpy.polyfit([phase for phase, _ in near], [charge for _, charge in near], 1)[0] / icp
        for phase, charge in points:
            print(f"charge at code {value}: phase {phase * 1e12:8.2f} ps, {charge * 1e15:9.3f} fC, "
                  f"{charge / icp * 1e12:9.3f} ps x Icp", flush=True)
        print(f"charge at code {value}: Icp {icp * 1e6:.2f} uA, line {slope / icp:.4f} Icp, near lock "
              f"{near_gains[value]:.4f} Icp, departure {100 * departures[value]:.3f} % of Icp times the phase, dummy "
              f"{1e3 * excursions[value]:.2f} mV from vtune at most", flush=True)
        print(f"charge_departure_pct_code{value} = {100 * departures[value]:.4f}")
        print(f"dummy_excursion_mv_code{value} = {1e3 * excursions[value]:.3f}")
        print(f"near_gain_per_icp_code{value} = {near_gains[value]:.4f}")
    near_gain = near_gains[NEAR_GAIN_CODE]

    # Read each lock run, its spur at the gain where it lies and its lock phase
    locks, spurs, estimates, errors = {}, {}, {}, {}
    for vtune in LOCK_VTUNES:
        found = locks[vtune] = lock_figures(waves.read_table(folder / f"lock_{level_name(vtune)}.txt"), vdd, vtune)
        spurs[vtune], estimates[vtune] = spur_pair(found, gains[vtune])
        errors[vtune] = estimates[vtune] - spurs[vtune]
        phase = lock_phase(found["net_charge"], near_gain, icps[vtune])
        first, second = found["windows"]
        print(f"lock run at {vtune} V: vtune {found['vtune']:.4f} V, drift {found['drift'] * 1e-6 * 1e3:+.3f} mV/us, "
              f"ripple {found['ripple_pp'] * 1e3:.3f} mV peak to peak, net charge {found['net_charge'] * 1e15:+.4f} fC a "
              f"cycle (windows {first * 1e15:+.4f} and {second * 1e15:+.4f}), lock phase {phase * 1e12:+.2f} ps at "
              f"{near_gain:.4f} Icp of {icps[vtune] * 1e6:.2f} uA, spur {spurs[vtune]:.2f} dBc at "
              f"{gains[vtune] / 1e9:.4f} GHz/V, estimate {estimates[vtune]:.2f} dBc", flush=True)
        print(f"net_charge_fc_{level_name(vtune)} = {found['net_charge'] * 1e15:.4f}")
        print(f"lock_phase_ps_{level_name(vtune)} = {phase * 1e12:.3f}")
        print(f"spur_dbc_{level_name(vtune)} = {spurs[vtune]:.2f}")
        print(f"kv_fwd_ghz_per_v_{level_name(vtune)} = {gains[vtune] / 1e9:.4f}")
    found = locks[LOCK_VTUNE]
    excursion = trial_excursion(waves.read_table(folder / "trial.txt"), vdd)

    # Loop margin of the replica, broken at its sink's gate
    margins = {}
    for value in REPLICA_CODES:
        for vtune in REPLICA_VTUNES:
            table = waves.read_table(folder / f"replica_{value}_{round(1000 * vtune):04d}.txt")
            margins[(value, vtune)], crossing = crossover_margin(*return_ratio(table))
            print(f"replica loop at code {value}, vtune {vtune} V: margin {margins[(value, vtune)]:.2f} deg at "
                  f"{crossing / 1e6:.3f} MHz", flush=True)

    # Dummy holder over the window
    offsets = {}
    for value in HOLDER_CODES:
        offsets[value], where = holder_offset(waves.read_table(folder / f"holder_{value}.txt"))
        print(f"holder at code {value}: dummy {offsets[value] * 1e3:.3f} mV from vtune at most, at {where:.3f} V",
              flush=True)
        print(f"holder_offset_mv_code{value} = {offsets[value] * 1e3:.3f}")

    # Code steps in lock
    moves, shifts = {}, {}
    for before, after in steps:
        if after not in matches:
            matches[after] = pump_currents(files, after, f"match_{after}")
        icp = sum(matches[after][LOCK_VTUNE]) / 2 * 1e-6
        moves[(before, after)], extra = code_step_figures(waves.read_table(folder / f"code_step_{before}_{after}.txt"))
        shifts[(before, after)] = lock_phase(extra, near_gain, icp)
        print(f"code step {before} to {after}: vtune moves {moves[(before, after)] * 1e3:+.3f} mV from its trend, "
              f"extra charge {extra * 1e15:+.3f} fC over {STEP_READ_CYCLES} cycles, {shifts[(before, after)] * 1e12:+.2f} "
              f"ps at {near_gain:.4f} Icp of {icp * 1e6:.2f} uA", flush=True)

    up, dn = currents[LOCK_VTUNE]
    reset = (found["up_pulse"] + found["dn_pulse"]) / 2
    icp_window = {vtune: 100 * (icps[vtune] / icps[LOCK_VTUNE] - 1) for vtune in MATCH_VTUNE}
    print(f"kick_ringing_pct = {100 * max(ringing_left.values()):.4f}")
    print(f"kick_second_swing_pct = {100 * largest(second_swings)[1]:.3f}")
    print(f"charge_departure_pct = {100 * max(departures.values()):.4f}")
    print(f"dummy_excursion_mv = {1e3 * max(excursions.values()):.3f}")
    print(f"replica_margin_deg = {min(margins.values()):.2f}")
    print(f"holder_offset_mv = {1e3 * largest(offsets)[1]:.3f}")
    print(f"code_step_mv = {1e3 * max(abs(move) for move in moves.values()):.3f}")
    print(f"code_step_phase_ps = {1e12 * max(abs(shift) for shift in shifts.values()):.3f}")

    print(f"pump_code = {code}")
    print(f"ring_band = {band}")
    print(f"kv_fwd_ghz_per_v = {gains[LOCK_VTUNE] / 1e9:.4f}")
    print(f"icp_ua = {(up + dn) / 2:.2f}")
    for vtune in MATCH_VTUNE:
        print(f"icp_ua_{level_name(vtune)} = {icps[vtune] * 1e6:.2f}")
    print(f"icp_window_pct = {abs(farthest(icp_window)[1]):.3f}")
    for vtune in MATCH_VTUNE:
        print(f"updn_mismatch_pct_{level_name(vtune)} = {mismatch[vtune]:.3f}")
    print(f"updn_mismatch_pct = {max(mismatch.values(), key=abs):.3f}")
    print(f"reset_pulse_ps = {reset * 1e12:.1f}")
    print(f"reset_pulse_up_ps = {found['up_pulse'] * 1e12:.1f}")
    print(f"reset_pulse_dn_ps = {found['dn_pulse'] * 1e12:.1f}")
    print(f"ripple_mv = {found['amplitude'] * 1e3:.4f}")
    print(f"ripple_pp_mv = {found['ripple_pp'] * 1e3:.3f}")
    print(f"net_charge_fc = {found['net_charge'] * 1e15:.4f}")
    # Hold the estimate where the spur is worst
    # Where the net charge nearly cancels, the tone comes from the shape of the up and dn pulses, which a count of
    # the net charge leaves out: the earlier pump at 0.3 V and typical carried 0.06 fC, read -64.7 dBc and was
    # estimated at -73.7 dBc.
    worst_level, spur = largest(spurs)
    for vtune in LOCK_VTUNES:
        print(f"spur_estimate_error_db_{level_name(vtune)} = {errors[vtune]:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"spur_estimate_dbc = {estimates[worst_level]:.2f}")
    print(f"spur_estimate_error_db = {errors[worst_level]:.2f}")
    print(f"search_excursion_mv = {excursion * 1e3:.4f}")
    print(f"i_pump_ua = {found['i_pump'] * 1e6:.1f}")
    print(f"i_pfd_ua = {found['i_pfd'] * 1e6:.1f}")
    print(f"i_ref_buffer_ua = {found['i_ref'] / 2 * 1e6:.1f}")


if __name__ == "__main__":
    ngspice.entry("pump bench", bench, niceness=5)
