# Model bench

import concurrent.futures
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import divider, ring  # noqa: E402
from benches.lib import ngspice, waves  # noqa: E402
from benches.lib.loop_filter import filter_deck, fit_filter  # noqa: E402
from model import jitter  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model import pump_table  # noqa: E402
from model import run as model_run  # noqa: E402

REFERENCE_HZ = 100e6
FIT_RATIO = 2
AIM_HZ = loop_model.AIM_HZ

# Charge points: a coarse pass out to 1.2 ns each side, then 4 ps apart within 20 ps of the coarse pass's lock.
# Each deck sweeps outwards from its first point, because at the slow corner the charge took five cycles to settle
# after a jump of 100 ps and more.
COARSE_DECKS = ((0.0, 20e-12, 50e-12), (-20e-12, -50e-12), (100e-12, 200e-12), (-100e-12, -200e-12), (1200e-12,),
                (-1200e-12,))
FINE_STEP = 4e-12
NEAR_LOCK = 20e-12

# The charge decks and the settling run hold the bias at its operating point: a source sinks the current that the
# bias sinks from the pump's icp_ref at this corner, and another holds vbn, both from a DC run of the bias into an
# idle pump (bias_deck), as the divider bench's unit tail stands in for the bias too. Its fifty HBT instances took
# 30 % of a charge deck's time, and without them the charge of each point of a fine deck at typical moved by
# 0.001 fC or less (hand runs).

# The fine points of each side in three decks, so that the six decks run side by side in one round of WORKERS. The
# coarse decks that hold the points within NEAR_DECKS of zero phase bracket the lock at every corner, and the fine
# pass starts as soon as they are read, beside the far decks.
FINE_RUNS = 3
NEAR_DECKS = 2

# The filter, the pump's dummy and its replica loop carry charge from one cycle into the next, so each point is held
# for POINT_CYCLES and read as the mean of the last MEAN_CYCLES, and each deck starts with cycles at its first point.
# The dummy lags vtune's pulses by some millivolts and settles over about five cycles: at the slow corner 15 % of a
# step in the charge came over those cycles, so five cycles pass before the mean.
POINT_CYCLES = 13
MEAN_CYCLES = 8
WARM_CYCLES = 2

# The first edges come a quarter period in, where div_out's sine is at its low peak, so that both detector inputs
# sit low at DC
FIRST_EDGE = 2.5e-9

# div_out reaches the detector unbuffered, so its source runs about a reference buffer's delay late, which puts the
# source phases about the phase at the detector
BUFFER_DELAY = 110e-12

# Two halves of a point's cycles may differ by this much, or by CHARGE_AGREE_SHARE of the point's charge. At some
# points 50 to 100 ps late the detector's input crossing moved by up to 5 ps from cycle to cycle, and the charge with
# it by up to 4 %.
CHARGE_AGREE = 0.05e-15
CHARGE_AGREE_SHARE = 0.05

# div_out comes from a behavioural divider in the charge fit and the settling run alike. A slope of 32 in the
# tanh gives a 20-80 % edge of about 75 ps into the detector and logic input, as the TSPC divider's output has.
DIVIDER_SLOPE = 32
DIVIDER_SOURCE = 200

# With no breakpoint near them, the steps at the detector's inputs grew to 100 ps and more, and the crossings read
# from them moved by up to 5 ps from one cycle to the next. A source with a corner every GRID_STEP from GRID_BEFORE
# ahead of each input's source edge to GRID_AFTER past it holds the time step over the detector's and pump's
# switching. Corners 10 ps apart within 60 ps of the edges alone left the slow corner's crossings moving by 4 ps.
GRID_STEP = 20e-12
GRID_BEFORE = 100e-12
GRID_AFTER = 250e-12

FIT_BANDS = loop_model.FIT_BANDS
END_BANDS = (FIT_BANDS[0], FIT_BANDS[-1])
MIDDLE_BAND = FIT_BANDS[1]

JITTER_CORNERS = ("slow",)

# Six ngspice runs at a time hold the fine pass's six decks side by side. With four at a time the fine pass ran in
# two rounds, and the loop and model benches took longer (clean-clone run of 053e642). GURIX_WORKERS lowers that on
# a shared machine.
WORKERS = int(os.environ.get("GURIX_WORKERS", "6"))

# Expected (fastest, slowest) ring frequency of the fitted bands from 0 V to vdd over every corner, and the
# span from 0 V to vdd about the frequency at the hold level (0.85 to 1.25 in the fits of every corner)
RAIL_RANGE = {0: (7.5e9, 2.4e9), 16: (5.5e9, 1.4e9), 31: (4.0e9, 0.8e9)}
RAIL_SPAN = (1.3, 0.8)
SPAN_MARGIN = 0.03
WINDOW = (0.3, 0.9)

# The ring settles to 0.1 % within four cycles of its kick, so six periods after that do for a fit
RING_CYCLES = 6
RING_SPREAD = 0.01

SIMULATOR = "verilator"

TUNE_FREQUENCIES = "dec 40 10k 1g"


def vtune_points(vdd):
    """Ring and pump fit points, from 0 V to vdd, with the hold level in the middle."""
    return (0.0, 0.3, round(vdd / 2, 4), 0.9, vdd)


def code_lines(code):
    return "\n".join(f"vc{bit} c{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(3))


def ring_frequency(table, name):
    """Ring frequency over its last RING_CYCLES periods after ring.SETTLE, from the I phases."""
    rises = waves.crossings(table["time"], table["v(ip)"] - table["v(in)"])
    rises = rises[rises >= ring.SETTLE]
    if len(rises) < RING_CYCLES + 1:
        raise waves.MeasurementError(f"{name}: {len(rises)} rising edges after {ring.SETTLE:.3g} s, {RING_CYCLES + 1} needed")
    periods = numpy.diff(rises[-(RING_CYCLES + 1):])
    if numpy.ptp(periods) > RING_SPREAD * periods.mean():
        raise waves.MeasurementError(f"{name}: periods still move by {100 * numpy.ptp(periods) / periods.mean():.1f} %")
    if table["time"][-1] - rises[-1] > 1.5 * periods.mean():
        raise waves.MeasurementError(f"{name}: no edge in the last {1e12 * (table['time'][-1] - rises[-1]):.0f} ps, the ring stopped")
    return float(1 / periods.mean())


def divider_lines(first_rise, late):
    """div_out from a behavioural divider at the reference frequency, first rising at first_rise and late by the
    expression late, in reference cycles, with the detector and the logic counter as its loads."""
    return f"""bdivider div_src 0 v={{vdd/2*(1+tanh({DIVIDER_SLOPE}*sin(2*pi*({REFERENCE_HZ:.6e}*(time-{first_rise:.9e})-({late})))))}}
rdivider div_src div_out {DIVIDER_SOURCE}
xcounter vdd 0 div_out logic_input"""


def edge_grid(windows):
    """A source with a corner every GRID_STEP across each (start, stop) window, which sets a breakpoint at each
    corner; windows that overlap are merged."""
    merged = []
    for start, stop in sorted(windows):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    points = []
    for start, stop in merged:
        corners = int(numpy.ceil((stop - start) / GRID_STEP - 1e-9))
        points += [(start + index * GRID_STEP, 1e-6 * (index % 2)) for index in range(corners + 1)]
    text = " ".join(f"{time:.9e} {value:g}" for time, value in points)
    return f"vgrid grid 0 pwl(0 0 {text})\nrgrid grid 0 1g"


def around(times, before=GRID_BEFORE, after=GRID_AFTER):
    """(start, stop) windows about each time."""
    return [(time - before, time + after) for time in times]


def fine_decks(lock_source):
    """Decks of source phases FINE_STEP apart within NEAR_LOCK of lock_source, on a grid of that step: each side of
    the middle in FINE_RUNS runs of steps outwards, the middle itself with the first."""
    middle = round(lock_source / FINE_STEP) * FINE_STEP
    steps = round(NEAR_LOCK / FINE_STEP)
    decks = []
    for sign in (1, -1):
        side = numpy.arange(0 if sign > 0 else 1, steps + 1)
        for run in numpy.array_split(side, FINE_RUNS):
            decks.append([middle + sign * int(step) * FINE_STEP for step in run])
    return decks


def charge_schedule(points):
    """Source phase of div_out at each reference cycle: warm-up cycles at the first point, then each point."""
    return [points[0]] * WARM_CYCLES + [phase for phase in points for _ in range(POINT_CYCLES)]


def late_pwl(schedule):
    """PWL of div_out's lateness in reference cycles, which moves to each cycle's phase over 1 ns at the middle of
    div_out's high half, far from every edge."""
    period = 1 / REFERENCE_HZ
    points = [(0.0, schedule[0])]
    for cycle, (before, after) in enumerate(zip(schedule[:-1], schedule[1:]), start=1):
        if after != before:
            middle = FIRST_EDGE + (cycle - 0.75) * period
            points += [(middle - 0.5e-9, before), (middle + 0.5e-9, after)]
    return "pwl(" + " ".join(f"{time:.9e} {phase * REFERENCE_HZ:.9e}" for time, phase in points) + ")"


def bias_deck(header, netlist, code, vtune=None):
    """The bias into an idle pump at code with its output held at vtune (vdd / 2 when None), at its operating
    point: the current that the bias sinks from icp_ref, vbn, and every node's level."""
    held = "{vdd/2}" if vtune is None else f"{vtune:.6f}"
    return f"""* bias at its operating point
.include {header}
.include {netlist}

vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
ven en 0 {{vdd}}
{code_lines(code)}
von on 0 {{vdd}}
voff off 0 0
xbias vcc vdd 0 en vbn icp_bias bias
vsense icp_ref icp_bias 0
xpump vdd 0 off on off on c0 c1 c2 icp_ref out charge_pump
vout out 0 {held}
.nodeset v(vbn)=0.8 v(icp_ref)=0.7

.control
set num_threads=1
op
let icp_ref_a = i(vsense)
let vbn_v = v(vbn)
print icp_ref_a vbn_v
print all
.endc
.end
"""


def bias_levels(log):
    """{icp_ref: A, vbn: V} of a bias run's log; a current or level out of reach fails."""
    found = ngspice.values(log, ["icp_ref_a", "vbn_v"])
    levels = {"icp_ref": found["icp_ref_a"], "vbn": found["vbn_v"]}
    if not (1e-6 < levels["icp_ref"] < 1e-3 and 0.2 < levels["vbn"] < 1.5):
        raise waves.MeasurementError(f"the bias sinks {levels['icp_ref'] * 1e6:.2f} uA with vbn at "
                                     f"{levels['vbn']:.3f} V, outside its working range")
    return levels


def bias_lines(levels):
    """Sources that hold the bias at its operating point levels, in place of the bias cell."""
    return f"ibias icp_ref 0 {levels['icp_ref']:.6e}\nvbias_vbn vbn 0 {levels['vbn']:.6f}"


def charge_deck(header, netlist, code, vdd, points, name, bias):
    """Buffer, detector and pump into the filter from vdd / 2, div_out stepped through points, with the bias held at
    its levels bias (bias_levels)."""
    schedule = charge_schedule(points)
    rises = [FIRST_EDGE + cycle / REFERENCE_HZ for cycle in range(len(schedule))]
    stop = rises[-1] + 0.7 / REFERENCE_HZ
    return f"""* detector and pump charge per cycle
.include {header}
.include {netlist}
.include {ROOT}/benches/loads.spice

* supplies, and the bias at its operating point
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
ven en_src 0 {{vdd}}
ren en_src en 1k
{bias_lines(bias)}
{code_lines(code)}

* reference from 50 ohm
vref ref_src 0 {ngspice.pulse_pwl(rises, 100e-12)}
rref ref_src ref_in 50
xref vdd 0 ref_in ref_buf ref_buffer

* div_out from the divider of the settling run, late by the schedule
vlate late 0 {late_pwl(schedule)}
{divider_lines(FIRST_EDGE + BUFFER_DELAY, "v(late)")}
{edge_grid(around(rises, after=BUFFER_DELAY + GRID_AFTER) + around([rise + BUFFER_DELAY + phase for rise, phase in zip(rises, schedule)]))}

* detector and pump into the loop filter and tune_vi, from the hold level
* The pump works into the filter as in the chip, because against a source that held vtune its replica loop
* rang from one cycle into the next. vtune is a 0 V sense source, and the filter moves by 8 mV at most.
xpfd vdd 0 ref_buf div_out vdd up upb dn dnb pfd
xpump vdd 0 up upb dn dnb c0 c1 c2 icp_ref vtune charge_pump
vtune vtune filter_in 0
vhold hold 0 0
xfilter vdd 0 filter_in hold loop_filter
xtune vcc vdd 0 en filter_in vbn vtn tune_vi
.ic v(filter_in)={vdd / 2:.4f} v(xfilter.zero)={vdd / 2:.4f}

* The detector's dynamic nodes leave the operating point singular, and a 1e12 ohm shunt on
* every node, far below the devices' own leakage, lets it converge. The truncation error is
* held tight, as in the pump bench's charge run, so that steps stay short at the edges.
.options rshunt=1e12 trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_buf) v(div_out) i(vtune)
tran 1p {stop:.6e} 0 200p
wrdata {name}.txt v(ref_buf) v(div_out) i(vtune)
.endc
.end
"""


def cycle_charge(time, current, start, stop):
    """Charge of current from start to stop, by the trapezoid rule."""
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    return float(numpy.trapezoid(numpy.interp(grid, time, current), grid))


def charge_curve(table, vdd, points):
    """[(source phase, phase error at the detector, charge into vtune)] a point, each the mean of its last
    MEAN_CYCLES cycles; a point whose two halves disagree fails."""
    time, current = table["time"], table["i(vtune)"]
    reference = waves.crossings(time, table["v(ref_buf)"], vdd / 2)
    divided = waves.crossings(time, table["v(div_out)"], vdd / 2)
    schedule = charge_schedule(points)
    if len(reference) != len(schedule) or len(divided) != len(schedule):
        raise waves.MeasurementError(f"{len(reference)} reference and {len(divided)} div_out edges, "
                                     f"{len(schedule)} expected")
    period = 1 / REFERENCE_HZ
    found = []
    for index, source in enumerate(points):
        last = WARM_CYCLES + (index + 1) * POINT_CYCLES
        cycles = range(last - MEAN_CYCLES, last)
        charges = [cycle_charge(time, current, reference[cycle] - 0.3 * period, reference[cycle] + 0.7 * period)
                   for cycle in cycles]
        half = MEAN_CYCLES // 2
        first, second = numpy.mean(charges[:half]), numpy.mean(charges[half:])
        if abs(first - second) > max(CHARGE_AGREE, CHARGE_AGREE_SHARE * abs(numpy.mean(charges))):
            raise waves.MeasurementError(f"charge at {source * 1e12:.0f} ps moves from {first * 1e15:.4f} to "
                                         f"{second * 1e15:.4f} fC between the halves of its cycles")
        phases = [divided[cycle] - reference[cycle] for cycle in cycles]
        found.append((source, float(numpy.mean(phases)), float(numpy.mean(charges))))
    return found


def merged_curve(coarse, fine):
    """[(phase, charge)] in rising phase: the fine points, and the coarse points whose source phase lies more than
    half a fine step beyond theirs, so that a coarse point on the fine grid's end is not read twice."""
    sources = [source for source, _, _ in fine]
    low, high = min(sources) - FINE_STEP / 2, max(sources) + FINE_STEP / 2
    kept = [(phase, charge) for source, phase, charge in coarse if source < low or source > high]
    curve = sorted(kept + [(phase, charge) for _, phase, charge in fine])
    if any(second - first <= 0.1e-12 for (first, _), (second, _) in zip(curve[:-1], curve[1:])):
        raise waves.MeasurementError("two charge points lie within 0.1 ps of each other")
    return curve


def source_of(curve, phase):
    """Source phase that puts div_out phase late at the detector, by the coarse points' mean offset."""
    offset = numpy.mean([source - measured for source, measured, _ in curve])
    return phase + float(offset)


def lock_phase(curve):
    """Phase error at which the charge per cycle crosses zero, rising."""
    for (first, below), (second, above) in zip(curve[:-1], curve[1:]):
        if below <= 0 < above:
            return first + (second - first) * -below / (above - below)
    raise waves.MeasurementError("the charge per cycle never crosses zero from below")


def detector_gain(curve, near=NEAR_LOCK):
    """Kd in A: least-squares slope of charge per cycle against phase error within near of the lock phase."""
    lock = lock_phase(curve)
    points = [(phase, charge) for phase, charge in curve if abs(phase - lock) <= near]
    phases = numpy.array([phase for phase, _ in points])
    if len(points) < 3 or phases.min() > lock or phases.max() < lock:
        raise waves.MeasurementError(f"{len(points)} charge points within {near * 1e12:.0f} ps of the lock phase "
                                     f"{lock * 1e12:.1f} ps, three across it needed")
    slope = numpy.polyfit(phases, [charge for _, charge in points], 1)[0]
    if not slope > 0:
        raise waves.MeasurementError(f"detector gain {slope:.3g} A is not positive")
    return float(slope)


def charge_fit(files, folder, code, vdd, submit, bias, on_lock=None):
    """[(phase, charge)] of the detector and pump at code, with the bias held at its levels bias: the coarse decks,
    then the fine decks about their lock, which start once the NEAR_DECKS decks read a crossing. on_lock(phase),
    when given, gets the coarse lock phase."""
    header, netlist = files

    def run(points, name):
        ngspice.run(charge_deck(header, netlist, code, vdd, points, name, bias), folder, name)
        return charge_curve(waves.read_table(Path(folder) / f"{name}.txt"), vdd, points)

    jobs = [submit(run, list(points), f"charge_coarse_{part}") for part, points in enumerate(COARSE_DECKS)]
    near = sorted(point for job in jobs[:NEAR_DECKS] for point in job.result())
    try:
        lock = lock_phase([(phase, charge) for _, phase, charge in near])
    except waves.MeasurementError:
        near = sorted(point for job in jobs for point in job.result())
        lock = lock_phase([(phase, charge) for _, phase, charge in near])
    print(f"model fit: coarse charge points cross zero at {lock * 1e12:.2f} ps, fine points "
          f"{FINE_STEP * 1e12:g} ps apart about it", flush=True)
    if on_lock:
        on_lock(lock)
    fine_jobs = [submit(run, points, f"charge_fine_{part}")
                 for part, points in enumerate(fine_decks(source_of(near, lock)))]
    coarse = sorted(point for job in jobs for point in job.result())
    fine = sorted(point for job in fine_jobs for point in job.result())
    return merged_curve(coarse, fine)


def currents_deck(header, netlist, code, points):
    """Two pumps at the code, one with up held on and one with dn held on, output forced to each vtune."""
    values = " ".join(f"{vtune:.4f}" for vtune in points)
    return f"""* pump current against vtune
.include {header}
.include {netlist}

vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
ven en 0 {{vdd}}
{code_lines(code)}
von on 0 {{vdd}}
voff off 0 0

* up held on
xbias_up vcc vdd 0 en vbn_up icp_up bias
xpump_up vdd 0 on off off on c0 c1 c2 icp_up out_up charge_pump
vout_up out_up 0 0

* dn held on
xbias_dn vcc vdd 0 en vbn_dn icp_dn bias
xpump_dn vdd 0 off on on off c0 c1 c2 icp_dn out_dn charge_pump
vout_dn out_dn 0 0

* Give both biases a starting guess, because the operating point failed in a bias HBT at slow.
.nodeset v(vbn_up)=0.8 v(icp_up)=0.7 v(vbn_dn)=0.8 v(icp_dn)=0.7

.control
set num_threads=1
foreach vtune {values}
  alter vout_up dc=$vtune
  alter vout_dn dc=$vtune
  op
  let up_a = i(vout_up)
  let dn_a = -i(vout_dn)
  echo "pump at $vtune"
  print up_a dn_a
end
.endc
.end
"""


def pump_currents(log, points):
    """[(up, dn)] in A at each vtune point of the DC run."""
    found = {}
    for block in log.split("pump at ")[1:]:
        values = ngspice.values(block, ("up_a", "dn_a"))
        found[round(float(block.split()[0]), 4)] = (values["up_a"], values["dn_a"])
    wanted = [round(vtune, 4) for vtune in points]
    if sorted(found) != sorted(wanted):
        raise waves.MeasurementError(f"pump run gave points {sorted(found)}, not {wanted}")
    return [found[vtune] for vtune in wanted]


def tune_deck(header, netlist, points):
    """tune_vi driving the ring core's vtn port, with the core's supply current read at each vtune point by .ac."""
    sweeps = []
    for index, vtune in enumerate(points):
        sweeps.append(f"""alter vtune dc={vtune:.4f}
ac {TUNE_FREQUENCIES}
let tail_re = real(i(vcore))
let tail_im = imag(i(vcore))
wrdata tune_{index}.txt tail_re tail_im""")
    body = "\n".join(sweeps)
    return f"""* vtune to the ring core's tuning tails
.include {header}
.include {netlist}
.include {ROOT}/benches/loads.spice

vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
vtune vtune 0 dc 0 ac 1
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

* bias, with the pump's reference diode on icp_ref
xbias vcc vdd 0 vdd vbn icp_ref bias
xicp_diode icp_ref vdd pump_reference

* tune_vi into the core and its next stages
* The core alone draws from vcore, so its current follows the tuning tails.
xtune vcc vdd 0 vdd vtune vbn vtn tune_vi
vcore vcc core_vcc 0
xcore core_vcc 0 vbn vtn b0 b1 b2 b3 b4 ip in qp qn dbl_p dbl_n ring_core
xloads vcc vcc vcc vcc vdd 0 ip in qp qn vbn dbl_p dbl_n fwd_p fwd_n ring_loads
.nodeset v(vbn)=0.8 v(icp_ref)=0.7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


def tune_pole(frequency, current, at=AIM_HZ):
    """(pole, -3 dB frequency, lag in degrees at the aim) of the response from vtune to the tuning tails.

    The pole is the first-order lag with the measured phase at the aim crossover, pole = at / tan(lag), because
    the converter's response is not a single pole and the loop's margin depends on its phase there.
    """
    frequency, current = numpy.asarray(frequency, float), numpy.asarray(current, complex)
    if len(frequency) < 10 or len(current) != len(frequency):
        raise waves.MeasurementError(f"tune run holds {len(frequency)} frequencies and {len(current)} currents")
    if not numpy.all(numpy.isfinite(frequency)) or not numpy.all(numpy.isfinite(current)):
        raise waves.MeasurementError("tune run holds a value that is not finite")
    if numpy.any(numpy.diff(frequency) <= 0) or not frequency[0] <= at / 100 or not frequency[-1] >= 10 * at:
        raise waves.MeasurementError(f"tune run spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not "
                                     f"{at / 100:.3g} to {10 * at:.3g} Hz in rising order")

    # A rising vtune must raise the tail current
    if not current[0].real > 0:
        raise waves.MeasurementError(f"tail current moves by {current[0].real:.3g} A/V at {frequency[0]:.3g} Hz, "
                                     "not up with vtune")
    ratio = current / current[0]
    phase = numpy.unwrap(numpy.angle(ratio))
    lag = -float(numpy.degrees(numpy.interp(math.log(at), numpy.log(frequency), phase)))
    if not 0 < lag < 60:
        raise waves.MeasurementError(f"the tails lag vtune by {lag:.1f} degrees at {at / 1e6:g} MHz")
    pole = at / math.tan(math.radians(lag))

    # Take the -3 dB frequency on a log scale
    below = numpy.nonzero(numpy.abs(ratio) < 2 ** -0.5)[0]
    if not len(below):
        raise waves.MeasurementError(f"the tail current stays within 3 dB up to {frequency[-1]:.3g} Hz")
    index = below[0]
    low, high = numpy.log(numpy.abs(ratio[index - 1])), numpy.log(numpy.abs(ratio[index]))
    share = (math.log(2 ** -0.5) - low) / (high - low)
    bandwidth = float(numpy.exp(numpy.log(frequency[index - 1]) + share * numpy.log(frequency[index] / frequency[index - 1])))
    return float(pole), bandwidth, lag


def tune_poles(folder, points):
    """[(pole, -3 dB frequency, lag)] of the tune run at each vtune point."""
    found = []
    for index, vtune in enumerate(points):
        table = waves.read_table(Path(folder) / f"tune_{index}.txt")
        try:
            found.append(tune_pole(table["frequency"], table["tail_re"] + 1j * table["tail_im"]))
        except KeyError as error:
            raise waves.MeasurementError(f"tune_{index}.txt lacks {error}") from None
        except waves.MeasurementError as error:
            raise waves.MeasurementError(f"tune run at {vtune:.3f} V: {error}") from None
    return found


def divider_deck(header, netlist, vdd, temp, frequency):
    """The feedback divider at N = 32 from ring-like drivers, with its internal stages written out."""
    unit_current = divider.UNIT_CURRENT * (temp + 273.15) / 298.15
    step = 1 / (divider.STEPS_PER_CYCLE * frequency)
    drivers = divider.DRIVER.format(phase="i", base="si", positive="ip", negative="in") + \
        divider.DRIVER.format(phase="q", base="sq", positive="qp", negative="qn")
    state = 5
    initial = " ".join(f"v(xdivider.xtspc.q{bit})={vdd * (state >> bit & 1):.3f}" for bit in range(3))
    stop = 2.2 * 32 / frequency
    return f"""* divider delay
.include {header}
.include {netlist}
.include {divider.LEVEL}
.include {divider.LOADS}
.options method=trap

vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}

* vbn from a unit tail diode at the bias block's PTAT current
iunit vcc vbn {unit_current:.4g}
xunit vbn vbn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u
xvbn_wire vbn 0 cparasitic c=1p

* ring-like quadrature drivers
vsi si 0 sin({{vcc-0.5}} 0.3 {frequency:.6g} 0 0 0)
vsib sib 0 sin({{vcc-0.5}} 0.3 {frequency:.6g} 0 0 180)
vsq sq 0 sin({{vcc-0.5}} 0.3 {frequency:.6g} 0 0 270)
vsqb sqb 0 sin({{vcc-0.5}} 0.3 {frequency:.6g} 0 0 90)
{drivers}
vm0 m0 0 0
vm1 m1 0 {{vdd}}

* divider with the detector and logic counter as loads
xdivider vcc vdd 0 ip in qp qn vbn m0 m1 div_out win divider
xcounter vdd 0 div_out logic_input
xwindow vdd 0 win logic_input
xdetector_p detector div_out vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xdetector_n detector div_out 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u

.ic {initial}
.control
set num_threads=1
tran {step:.4g} {stop:.4g} 0 {step:.4g}
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(ip) v(in) v(xdivider.half_p) v(xdivider.half_n) v(xdivider.quarter_p) v(xdivider.quarter_n) v(xdivider.clk) v(div_out)
.endc
.end
"""


def chain_delay(time, stages):
    """Delay from the ring edge that starts the last output edge, stage by stage back along the chain.

    stages is [signal of the ring, of each divider stage, ..., of the output], each crossing zero. From the output's
    last rising edge, each step goes back to the latest crossing of the stage before, either way, so no stage may
    take longer than half of its input period.
    """
    rises = waves.crossings(time, stages[-1])
    if len(rises) == 0:
        raise waves.MeasurementError("the divider output has no rising edge")
    start = edge = float(rises[-1])
    for signal in reversed(stages[:-1]):
        both = numpy.concatenate((waves.crossings(time, signal), waves.crossings(time, signal, rising=False)))
        earlier = both[both <= edge]
        if len(earlier) == 0:
            raise waves.MeasurementError("a divider stage has no edge before its output")
        edge = float(earlier.max())
    return start - edge


def divider_delay(table, vdd):
    time = table["time"]
    stages = [table["v(ip)"] - table["v(in)"], table["v(xdivider.half_p)"] - table["v(xdivider.half_n)"],
              table["v(xdivider.quarter_p)"] - table["v(xdivider.quarter_n)"], table["v(xdivider.clk)"] - vdd / 2,
              table["v(div_out)"] - vdd / 2]
    return chain_delay(time, stages)


def reference_deck(header, netlist, vdd):
    half = vdd / 2
    return f"""* reference buffer delay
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
.control
set num_threads=1
run
.endc
.end
"""


def fit(files, folder, corner, workers=WORKERS, on_band=None, on_window=None, on_settle=None, niceness=0):
    """Measure every block at this corner; the model's parameters as a dict.

    on_band(band, code, hold), when given, is called as soon as the runs at the hold level set the band for N = 32,
    and on_window(ring) as soon as the ring is fitted inside the tuning window, with ring as loop.ring_hz takes it.
    on_settle(found) is called as soon as the reference buffer's delay, tune_vi's poles and the coarse charge pass's
    lock are known, with {ref_delay, tune_vtune, tune_pole_hz, lock_phase, bias}. The fit's ngspice runs take niceness
    above the bench's own.
    """
    header, netlist = files
    folder = Path(folder)
    vdd = corner["vdd"]
    points = vtune_points(vdd)
    hold = points[2]
    found = {"vdd": vdd, "vtune": list(points)}

    def ring_job(band, vtune, expected):
        name = ring.point_name("fit", band, vtune)
        ring.simulate(ring.deck(files, band, vtune, name, expected, cycles=RING_CYCLES + 1.5), folder, name)
        return ring_frequency(waves.read_table(folder / f"{name}.txt"), name)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        def submit(function, *args):
            return pool.submit(ngspice.niced, niceness, function, *args)

        # Start with the hold level, which sets the bands and the pump code
        print(f"model fit: ring at bands {FIT_BANDS} at {hold:.3f} V, bands {END_BANDS} at "
              f"{', '.join(f'{vtune:.3f}' for vtune in points)} V", flush=True)
        rings = {(band, hold): submit(ring_job, band, hold, RAIL_RANGE[band]) for band in FIT_BANDS}
        delays = submit(ngspice.run, divider_deck(header, netlist, vdd, corner["temp"], 3.2e9), folder, "divider")
        ring_at_hold = {band: rings[(band, hold)].result() for band in FIT_BANDS}
        at_hold = {"vtune": [hold - 0.01, hold + 0.01], **{f"band{code}": [ring_at_hold[code]] * 2 for code in FIT_BANDS}}
        band = loop_model.search(at_hold, FIT_RATIO, hold)
        code = pump_table.code(FIT_RATIO, band)
        print(f"model fit: ring {', '.join(f'{ring_at_hold[code] / 1e9:.4f}' for code in FIT_BANDS)} GHz at {hold} V, "
              f"band {band} for N = {loop_model.RATIOS[FIT_RATIO]}, pump code {code}", flush=True)
        found["hold_band"] = band
        if on_band:
            on_band(band, code, hold)

        # Detector and pump, the end bands inside the tuning window, then the rest
        def ring_at(vtune):
            return {(band, vtune): submit(ring_job, band, vtune, expected_span(ring_at_hold[band], vtune, hold))
                    for band in END_BANDS}

        window = [vtune for vtune in points if WINDOW[0] <= vtune <= WINDOW[1]]
        # The charge fit waits on its coarse decks before it starts the fine ones, so it runs beside the pool
        side = concurrent.futures.ThreadPoolExecutor(max_workers=1)
        coarse_lock = concurrent.futures.Future()
        bias = bias_levels(submit(ngspice.run, bias_deck(header, netlist, code), folder, "bias").result())
        found["bias"] = bias
        print(f"model fit: the bias sinks {bias['icp_ref'] * 1e6:.3f} uA from icp_ref with vbn at {bias['vbn']:.4f} V, "
              "and holds those levels in the charge decks", flush=True)
        charge = side.submit(charge_fit, files, folder, code, vdd, submit, bias, coarse_lock.set_result)
        for vtune in window:
            if (0, vtune) not in rings:
                rings |= ring_at(vtune)
        currents = submit(ngspice.run, currents_deck(header, netlist, code, points), folder, "currents")
        impedance = submit(ngspice.run, filter_deck(header, netlist, vdd), folder, "filter")
        reference = submit(ngspice.run, reference_deck(header, netlist, vdd), folder, "reference")
        tune = submit(ngspice.run, tune_deck(header, netlist, window), folder, "tune")
        for vtune in points:
            if (0, vtune) not in rings:
                rings |= ring_at(vtune)
        if on_settle:
            # A charge pass that fails before its lock leaves coarse_lock unset, and its error stops the fit here
            concurrent.futures.wait([coarse_lock, charge], return_when=concurrent.futures.FIRST_COMPLETED)
            if not coarse_lock.done():
                charge.result()
            tune.result()
            on_settle({"ref_delay": ngspice.values(reference.result(), ["delay"])["delay"], "tune_vtune": list(window),
                       "tune_pole_hz": [pole for pole, _, _ in tune_poles(folder, window)],
                       "lock_phase": coarse_lock.result(), "bias": bias})
        bow = middle_bow(ring_at_hold)
        if on_window:
            on_window(ring_window(window, {band: [rings[(band, vtune)].result() for vtune in window]
                                           for band in END_BANDS}, bow))

        frequencies = {key: job.result() for key, job in rings.items()}
        ends = {f"band{band}": [frequencies[(band, vtune)] for vtune in points] for band in END_BANDS}
        found |= ends | middle_band(ends, bow)
        found["middle_bow"] = bow
        delays.result()
        found["div_delay"] = divider_delay(waves.read_table(folder / "divider.txt"), vdd)
        found["ref_delay"] = ngspice.values(reference.result(), ["delay"])["delay"]
        pairs = pump_currents(currents.result(), points)
        impedance.result()
        curve = charge.result()
        side.shutdown()
        tune.result()

    # Pump, normalised at the hold level
    found["code"] = code
    up_hold, dn_hold = pairs[2]
    icp = (up_hold + dn_hold) / 2
    found["icp_unit"] = icp / loop_model.pump_units(code)
    found["up_share"] = [up / up_hold for up, _ in pairs]
    found["dn_share"] = [dn / dn_hold for _, dn in pairs]
    found["phase"] = [phase for phase, _ in curve]
    found["charge_per_amp"] = [charge / icp for _, charge in curve]
    found["detector_gain_per_amp"] = detector_gain(curve) / icp

    # Filter as built
    table = waves.read_table(folder / "filter.txt")
    found["r1"], found["c1"], found["c2"], found["leak"] = fit_filter(table["frequency"], table["z_re"] + 1j * table["z_im"])

    # Lag from vtune to the tuning tails
    poles = tune_poles(folder, window)
    found["tune_vtune"] = list(window)
    found["tune_pole_hz"] = [pole for pole, _, _ in poles]
    found["tune_bandwidth_hz"] = [bandwidth for _, bandwidth, _ in poles]
    found["tune_lag_deg"] = [lag for _, _, lag in poles]
    return found


def ring_window(window, ends, bow):
    """The ring inside the tuning window as loop.ring_hz takes it, from the end bands' {band: [Hz]} at window."""
    ends = {f"band{band}": list(values) for band, values in ends.items()}
    return {"vtune": list(window), **ends, **middle_band(ends, bow)}


def expected_span(hold_hz, vtune, hold):
    """(fastest, slowest) ring frequency at vtune from the frequency at the hold level. The ring speeds up with
    vtune, so a point below the hold level runs no faster than the hold level and one above it no slower, and
    each run is only as long and as finely stepped as its side of the span needs."""
    if vtune < hold:
        return (1 + SPAN_MARGIN) * hold_hz, RAIL_SPAN[1] * hold_hz
    return RAIL_SPAN[0] * hold_hz, (1 - SPAN_MARGIN) * hold_hz


def middle_bow(at_hold):
    """Period of the middle band at the hold level over the period on the straight line between the end bands."""
    first, last = END_BANDS
    share = (MIDDLE_BAND - first) / (last - first)
    line = (1 - share) / at_hold[first] + share / at_hold[last]
    return (1 / at_hold[MIDDLE_BAND]) / line


def middle_band(ends, bow):
    """The middle band at every fitted vtune, from the end bands and the bow measured at the hold level.

    The ring is run in the middle band at the hold level alone, which keeps the fit to eleven runs. The bow moved
    by 1.4 % from 0.3 to 0.9 V at the fast corner (ring bench), against 12.5 % for the bow itself.
    """
    first, last = END_BANDS
    share = (MIDDLE_BAND - first) / (last - first)
    return {f"band{MIDDLE_BAND}": [1 / (bow * ((1 - share) / fast + share / slow))
                                   for fast, slow in zip(ends[f"band{first}"], ends[f"band{last}"])]}


def report_fit(found):
    print(f"ref_delay_ps = {found['ref_delay'] * 1e12:.2f}")
    print(f"div_delay_ps = {found['div_delay'] * 1e12:.2f}")
    print(f"r1_kohm = {found['r1'] / 1e3:.4f}")
    print(f"c1_pf = {found['c1'] * 1e12:.4f}")
    print(f"c2_pf = {found['c2'] * 1e12:.4f}")
    print(f"icp_unit_ua = {found['icp_unit'] * 1e6:.3f}")
    print(f"detector_gain_per_icp = {found['detector_gain_per_amp']:.4f}")
    print(f"middle_bow = {found['middle_bow']:.4f}")
    print(f"tune_pole_min_mhz = {min(found['tune_pole_hz']) / 1e6:.3f}")
    print(f"tune_bandwidth_min_mhz = {min(found['tune_bandwidth_hz']) / 1e6:.3f}")
    for index, vtune in enumerate(found["vtune"]):
        bands = ", ".join(f"band {code} {found[f'band{code}'][index] / 1e9:.4f} GHz" for code in FIT_BANDS)
        print(f"model fit: vtune {vtune:.3f} V: {bands}, up {found['up_share'][index]:.4f}, "
              f"dn {found['dn_share'][index]:.4f} of the hold level", flush=True)

    for vtune, lag, pole, bandwidth in zip(found["tune_vtune"], found["tune_lag_deg"], found["tune_pole_hz"],
                                           found["tune_bandwidth_hz"]):
        print(f"model fit: vtune {vtune:.3f} V: tails lag {lag:.2f} deg at {AIM_HZ / 1e6:g} MHz, pole {pole / 1e6:.2f} MHz, "
              f"-3 dB at {bandwidth / 1e6:.2f} MHz", flush=True)
    for phase, charge in zip(found["phase"], found["charge_per_amp"]):
        print(f"model fit: phase {phase * 1e12:8.2f} ps: charge {charge * 1e12:9.3f} ps x Icp", flush=True)


def sv_real(value):
    return f"{value:.9e}"


def sv_table(name, values):
    """A function of an index that returns one entry of a table of reals."""
    lines = [f"function automatic real {name}(input int i);", "  case (i)"]
    lines += [f"    {index}: {name} = {sv_real(value)};" for index, value in enumerate(values)]
    lines += [f"    default: {name} = {sv_real(values[-1])};", "  endcase", "endfunction"]
    return lines


def params_text(found, corner_name):
    """gurix_params.svh from the fits."""
    lines = [f"// Loop model parameters, written by benches/model.py at corner {corner_name}",
             f"localparam real VDD = {sv_real(found['vdd'])};",
             f"localparam real REF_DELAY = {sv_real(found['ref_delay'])};",
             f"localparam real DIV_DELAY = {sv_real(found['div_delay'])};",
             f"localparam real R1 = {sv_real(found['r1'])};",
             f"localparam real C1 = {sv_real(found['c1'])};",
             f"localparam real C2 = {sv_real(found['c2'])};",
             f"localparam real ICP_UNIT = {sv_real(found['icp_unit'])};",
             f"localparam int VTUNE_POINTS = {len(found['vtune'])};",
             f"localparam int PHASE_POINTS = {len(found['phase'])};",
             f"localparam int TUNE_POINTS = {len(found['tune_vtune'])};"]
    lines += sv_table("vtune_point", found["vtune"])
    for code in FIT_BANDS:
        lines += sv_table(f"ring_hz_band{code}", found[f"band{code}"])
    lines += sv_table("tune_point", found["tune_vtune"])
    lines += sv_table("tune_pole_hz", found["tune_pole_hz"])
    lines += sv_table("up_share", found["up_share"])
    lines += sv_table("dn_share", found["dn_share"])
    lines += sv_table("phase_point", found["phase"])
    lines += sv_table("charge_per_amp", found["charge_per_amp"])
    return "\n".join(lines) + "\n"


def margins(found, bands):
    """{ratio: figures} at the band that the model's search kept for each ratio in bands and its tabled pump code.

    figures holds the loop values, pm_deg and crossover_hz at the measured detector gain, closed_bw_hz, and
    pm_kd12_deg and pm_kd14_deg with Kd at 1.2 and 1.4 Icp.
    """
    result = {}
    for ratio in sorted(bands):
        values = loop_model.loop_values(found, ratio, pump_table.code, bands[ratio])
        degrees, crossover = loop_model.margin(values)
        near = [loop_model.margin(loop_model.at_detector_gain(values, gain))[0] for gain in loop_model.NEAR_LOCK_GAINS]
        result[ratio] = {"loop": values, "pm_deg": degrees, "crossover_hz": crossover,
                         "closed_bw_hz": loop_model.closed_bandwidth(values), "pm_kd12_deg": near[0],
                         "pm_kd14_deg": near[1]}
        n = values["n"]
        print(f"model: N = {n}: band {values['band']}, code {values['code']}, lock vtune {values['vtune']:.3f} V, "
              f"gain {values['ring_gain_hz_per_v'] / 1e6:.1f} MHz/V, Kd {values['detector_gain'] * 1e6:.1f} uA", flush=True)
        print(f"pm_n{n}_deg = {degrees:.3f}")
        print(f"pm_kd12_n{n}_deg = {near[0]:.3f}")
        print(f"pm_kd14_n{n}_deg = {near[1]:.3f}")
        print(f"crossover_n{n}_mhz = {crossover / 1e6:.4f}")
        print(f"closed_bw_n{n}_mhz = {result[ratio]['closed_bw_hz'] / 1e6:.4f}")
        print(f"band_n{n} = {values['band']}")
        print(f"pump_code_n{n} = {values['code']}")
        print(f"ring_gain_n{n}_mhz_per_v = {values['ring_gain_hz_per_v'] / 1e6:.3f}")
        print(f"lock_vtune_n{n}_v = {values['vtune']:.4f}")
    return result


def crossover_span(loops):
    """(lowest, highest) crossover in Hz over every ratio, with Kd at its measured value."""
    if not loops:
        raise waves.MeasurementError("no ratio has a crossover")
    crossovers = [figures["crossover_hz"] for figures in loops.values()]
    return min(crossovers), max(crossovers)


def worst_margins(loops):
    """(pm_min_deg, pm_kd_min_deg): the worst margin over every ratio with Kd at its measured value, and the
    worst with Kd at its measured value, 1.2 Icp or 1.4 Icp."""
    if not loops:
        raise waves.MeasurementError("no ratio has a phase margin")
    at_measured = min(figures["pm_deg"] for figures in loops.values())
    return at_measured, min(min(figures["pm_deg"], figures["pm_kd12_deg"], figures["pm_kd14_deg"])
                            for figures in loops.values())


def cold_start(output):
    """{coldstart_us, band, pump_code, vtune_final} from the model's output; a missing or doubled figure fails."""
    found = {}
    for name, kind in (("coldstart_us", float), ("band", int), ("pump_code", int), ("vtune_final", float)):
        values = re.findall(rf"^{name} = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", output, re.M)
        if len(values) != 1:
            raise waves.MeasurementError(f"model printed {len(values)} {name} lines, one expected")
        found[name] = kind(float(values[0])) if kind is int else float(values[0])
    if not found["coldstart_us"] > 0:
        raise waves.MeasurementError(f"cold start of {found['coldstart_us']} us")
    if not 0 <= found["band"] < loop_model.BANDS:
        raise waves.MeasurementError(f"model kept band {found['band']}")
    return found


def cold_starts(params, folder):
    """({ratio: cold start figures}, [messages]) of the SV model from reset to lock at every ratio."""
    found, failures = {}, []
    for ratio in loop_model.RATIOS:
        n = loop_model.RATIOS[ratio]
        print(f"model: cold start at N = {n} in {SIMULATOR}", flush=True)
        try:
            output = model_run.run(params, [f"+ratio={ratio}"], SIMULATOR, Path(folder) / SIMULATOR)
        except model_run.ModelError as error:
            failures.append(f"cold start at N = {n}: {str(error).splitlines()[0]}")
            print(f"model: {failures[-1]}", flush=True)
            continue
        (Path(folder) / f"coldstart_{ratio}.log").write_text(output)
        found[ratio] = cold_start(output)
        print(f"coldstart_n{n}_us = {found[ratio]['coldstart_us']:.4f}")
        print(f"coldstart_vtune_n{n}_v = {found[ratio]['vtune_final']:.4f}")

        # The logic's copy of the table must give the code that the margin uses
        expected = pump_table.code(ratio, found[ratio]["band"])
        if found[ratio]["pump_code"] != expected:
            raise waves.MeasurementError(f"the logic set pump code {found[ratio]['pump_code']} at band "
                                         f"{found[ratio]['band']}, the table gives {expected}")
    return found, failures


def main():
    header, netlist, folder = ngspice.signoff_files(merge_units=True)
    corner = ngspice.corner()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"model bench at corner {corner['name']}: block fits, {WORKERS} ngspice runs at a time", flush=True)

    # Fit every block and write the model's parameters
    found = fit((header, netlist), folder, corner)
    report_fit(found)
    params = folder / "gurix_params.svh"
    params.write_text(params_text(found, corner["name"]))
    (folder / "fit.json").write_text(json.dumps(found, indent=1))

    # Cold start of the SV model at each ratio
    starts, failures = cold_starts(params, folder)
    if not failures:
        print(f"coldstart_us = {max(start['coldstart_us'] for start in starts.values()):.4f}")
    found["bands"] = {ratio: start["band"] for ratio, start in starts.items()}
    (folder / "fit.json").write_text(json.dumps(found, indent=1))

    # Phase margin of each ratio that locked, at the band that the search kept and its tabled code
    loops = margins(found, found["bands"])
    if not failures:
        at_measured, over_kd = worst_margins(loops)
        print(f"pm_min_deg = {at_measured:.3f}")
        print(f"pm_kd_min_deg = {over_kd:.3f}")
        lowest, highest = crossover_span(loops)
        print(f"crossover_min_mhz = {lowest / 1e6:.4f}")
        print(f"crossover_max_mhz = {highest / 1e6:.4f}")

    # Jitter budget at 6.4 GHz, at the slow corner where the specification states it
    if corner["name"] not in JITTER_CORNERS:
        print(f"model bench: no jitter budget at {corner['name']}, which is run at {', '.join(JITTER_CORNERS)} only",
              flush=True)
    elif 2 in loops:
        loop = {key: value for key, value in loops[2]["loop"].items() if key in jitter.TYPICAL_LOOP}
        result = jitter.budget(header, netlist, folder / "jitter", loop, WORKERS)
        for name, value in result["sources"].items():
            print(f"jitter_{name}_ps = {value:.4f}")
        print(f"jitter_ps = {result['total_ps']:.4f}")
    if failures:
        raise waves.MeasurementError("; ".join(failures))


if __name__ == "__main__":
    ngspice.entry("model bench", main, niceness=5)
