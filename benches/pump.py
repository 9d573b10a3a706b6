# Pump bench

import math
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
MEASURE_CYCLES = 10
LOCK_STEP = 200e-12
MATCH_VTUNE = (0.3, 0.6, 0.9)
LOCK_VTUNE = 0.6
START_TOLERANCE = 0.01

FILTER_R1 = 10e3
FILTER_C1 = 40e-12
FILTER_C2 = 0.64e-12

RING_HZ = 3.2e9
FIRST_BANDS = (0, 31)
GAIN_VTUNE = (0.55, 0.65)
WORKERS = 6

# Kicks into the idle pump: 1 fC into the sink gate line, and a one-sided pulse's charge into the dummy
KICK_CODES = (0, 3, 7)
KICKS = (("xpump.vbn_cp", 100e-9, 1e-15), ("xpump.dummy", 400e-9, 10e-15))
KICK_WIDTH = 100e-12
KICK_STOP = 700e-9
KICK_DIES = 200e-9
KICK_WINDOW = 40e-9
KICK_FIRST = 30e-9
KICK_SETTLED = 0.02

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


def lock_deck(header, netlist, stop, code):
    """Buffer, detector, pump and filter with both clocks in phase, as in lock."""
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
{code_bits(code)}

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
.ic v(vtune)={LOCK_VTUNE} v(xfilter.zero)={LOCK_VTUNE}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vtune) v(up) v(dn) v(upb) v(dnb) i(vvdd_ref) i(vvdd_pfd) i(vvdd_pump) i(vsense)
tran 1p {stop:.6e} 0 {LOCK_STEP:.3e}
wrdata lock.txt v(vtune) v(up) v(dn) v(upb) v(dnb) i(vvdd_ref) i(vvdd_pfd) i(vvdd_pump) i(vsense)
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
    """(first swing, share of it left KICK_DIES after a kick at kick) of a node's move from its level before the kick.

    The level is the mean over the KICK_WINDOW before the kick, and the window before that must agree with it
    within KICK_SETTLED of the first swing, or the node was not settled. The swing left is the largest move over
    KICK_WINDOW from KICK_DIES on, and the first swing the largest within KICK_FIRST of the kick.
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
    first = float(numpy.max(numpy.abs(window(kick, kick + KICK_FIRST) - level)))
    if not first > 0:
        raise waves.MeasurementError(f"the kick at {kick:.4g} s did not move the node")
    if abs(level - earlier) > KICK_SETTLED * first:
        raise waves.MeasurementError(f"the node moved by {abs(level - earlier) * 1e3:.4f} mV between the two windows "
                                     f"before the kick at {kick:.4g} s, so it was not settled")
    left = float(numpy.max(numpy.abs(window(kick + KICK_DIES, kick + KICK_DIES + KICK_WINDOW) - level)))
    return first, left / first


def kick_figures(table):
    """{node: (first swing, share left)} of each kick of a kick run."""
    found = {}
    for node, time, _ in KICKS:
        name = f"v({node})"
        if name not in table:
            raise waves.MeasurementError(f"the kick record lacks {name}")
        found[node] = ringing(table["time"], table[name], time)
    return found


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


def lock_figures(table, vdd):
    """Ripple, drift, detector pulses and supply currents over the measured cycles."""
    time = table["time"]
    start = 1e-9 + SETTLE_CYCLES / REFERENCE_HZ
    stop = start + MEASURE_CYCLES / REFERENCE_HZ
    window = (time >= start) & (time <= stop)

    # Refuse a run that began away from its initial condition, which ngspice drops when the operating point fails
    vtune = table["v(vtune)"]
    if abs(vtune[0] - LOCK_VTUNE) > START_TOLERANCE:
        raise waves.MeasurementError(f"the lock run began at vtune = {vtune[0]:.3f} V, not at its initial "
                                     f"{LOCK_VTUNE} V, so its operating point failed")

    # remove the slow drift that an open loop leaves from residual charge
    slope, offset = numpy.polyfit(time[window], vtune[window], 1)
    ripple = vtune - (slope * time + offset)
    amplitude = waves.tone_amplitude(time, ripple, REFERENCE_HZ, start, MEASURE_CYCLES)

    up = pulse_width(time, table["v(up)"], vdd / 2, start)
    dn = pulse_width(time, table["v(dn)"], vdd / 2, start)
    currents = {name: -float(numpy.mean(table[f"i(vvdd_{name})"][window])) for name in ("ref", "pfd", "pump")}
    charge = cycle_charge(time, table["i(vsense)"], start, MEASURE_CYCLES)
    return {
        "net_charge": charge,
        "amplitude": amplitude,
        "ripple_pp": float(numpy.ptp(ripple[window])),
        "drift": slope,
        "vtune": float(numpy.mean(vtune[window])),
        "up_pulse": up,
        "dn_pulse": dn,
        **{f"i_{name}": current for name, current in currents.items()},
    }


def ring_gain(files):
    """Forwarded-clock gain in Hz/V at the band that puts 3.2 GHz nearest mid vtune."""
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
    points = [(band, vtune, (1.1 * expected, 0.9 * expected)) for vtune in GAIN_VTUNE]
    found = ring.run_points((header, netlist), folder, points, prefix="gain", workers=WORKERS)
    below, above = (found[(band, vtune)] for vtune in GAIN_VTUNE)
    gain = (above - below) / (GAIN_VTUNE[1] - GAIN_VTUNE[0])
    print(f"ring at band {band}: {below / 1e9:.4f} GHz at {GAIN_VTUNE[0]} V, {above / 1e9:.4f} GHz at {GAIN_VTUNE[1]} V",
          flush=True)
    if gain <= 0:
        raise waves.MeasurementError(f"ring frequency does not rise with vtune at band {band}")
    return band, 2 * gain, (below + above) / 2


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


def bench():
    files = ngspice.signoff_files(merge_units=True)
    corner = ngspice.corner()
    files[2].mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    print(f"pump bench at {corner['name']}, vdd {vdd} V, {corner['temp']} C", flush=True)

    # Find the band for 6.4 GHz and its tabled pump code
    if not ring.LEVEL.is_file():
        raise waves.MeasurementError(f"{ring.LEVEL} is missing, and the spur needs the ring's measured gain")
    band, gain, ring_hz = ring_gain(files)
    code = pump_table.code(RATIO_CODE, band)
    print(f"forwarded-clock gain {gain / 1e9:.4f} GHz/V at band {band}, ring {ring_hz / 1e9:.4f} GHz, "
          f"pump code {code} from the table", flush=True)

    # Hold up and dn on
    print("match run: up and dn held on at " + ", ".join(f"{vtune} V" for vtune in MATCH_VTUNE), flush=True)
    currents = pump_currents(files, code)
    mismatch = {vtune: 200 * (up - dn) / (up + dn) for vtune, (up, dn) in currents.items()}
    for vtune, (up, dn) in sorted(currents.items()):
        print(f"vtune {vtune} V: up {up:.2f} uA, dn {dn:.2f} uA, mismatch {mismatch[vtune]:+.3f}%", flush=True)

    # Run the locked detector, pump and filter beside one search trial with pump_en low, the kicks into the
    # idle pump and the charge points at the codes that bound the table
    linear_codes = linear_codes_at(corner["name"])
    stop = 1e-9 + (SETTLE_CYCLES + MEASURE_CYCLES) / REFERENCE_HZ + 0.2e-9
    print(f"lock run: {SETTLE_CYCLES} cycles to settle, {MEASURE_CYCLES} measured; trial run: {TRIAL_CYCLES} "
          f"reference cycles, div_out at {TRIAL_DIVIDER_HZ / 1e6:.0f} MHz, pump_en low; kick runs at codes "
          f"{', '.join(map(str, KICK_CODES))}; charge runs at codes {', '.join(map(str, linear_codes))}, "
          f"{len(linear_phases())} points of {POINT_CYCLES} cycles, the last {MEAN_CYCLES} averaged, in "
          f"{LINEAR_PARTS} decks a code", flush=True)
    jobs = [("lock", lock_deck(files[0], files[1], stop, code)),
            *((f"linearity_{value}_{part}", linearity_deck(files[0], files[1], value, vdd, part))
              for value in linear_codes for part in range(LINEAR_PARTS)),
            ("trial", trial_deck(files[0], files[1], TRIAL_CYCLES / REFERENCE_HZ + 1e-9, code)),
            *((f"kick_{value}", kick_deck(files[0], files[1], value)) for value in KICK_CODES)]
    ngspice.run_many(jobs, files[2], workers=WORKERS, minutes=40)
    found = lock_figures(waves.read_table(files[2] / "lock.txt"), vdd)
    print(f"lock run: vtune {found['vtune']:.4f} V, drift {found['drift'] * 1e-6 * 1e3:+.3f} mV/us, "
          f"ripple {found['ripple_pp'] * 1e3:.3f} mV peak to peak, net charge {found['net_charge'] * 1e15:+.3f} fC a cycle",
          flush=True)

    excursion = trial_excursion(waves.read_table(files[2] / "trial.txt"), vdd)

    # Estimate the spur from the net charge a cycle
    # A train of packets of charge Q each reference period has a fundamental of 2 Q fref,
    # which the filter turns into a tone of |Z(fref)| 2 Q fref on vtune.
    up, dn = currents[LOCK_VTUNE]
    reset = (found["up_pulse"] + found["dn_pulse"]) / 2
    estimate = filter_impedance(REFERENCE_HZ) * 2 * abs(found["net_charge"]) * REFERENCE_HZ
    spur = waves.fm_sideband_dbc(found["amplitude"], gain, REFERENCE_HZ)
    spur_estimate = waves.fm_sideband_dbc(estimate, gain, REFERENCE_HZ)

    # Ringing left after each kick, and the charge curve's straightness at each bounding code
    ringing_left = {}
    for value in KICK_CODES:
        for node, (first, share) in kick_figures(waves.read_table(files[2] / f"kick_{value}.txt")).items():
            ringing_left[(value, node)] = share
            print(f"kick at code {value} into {node}: first swing {first * 1e3:.4f} mV, {100 * share:.3f} % of it left "
                  f"after {KICK_DIES * 1e9:.0f} ns", flush=True)
    departures, excursions = {}, {}
    for value in linear_codes:
        icp = sum(pump_currents(files, value, f"match_{value}")[LOCK_VTUNE]) / 2 * 1e-6
        parts = [charge_points(waves.read_table(files[2] / f"linearity_{value}_{part}.txt"), vdd, part)
                 for part in range(LINEAR_PARTS)]
        points = sorted(point for found, _ in parts for point in found)
        excursions[value] = max(excursion for _, excursion in parts)
        departures[value], slope = departure(points, icp)
        near = [(phase, charge) for phase, charge in points if abs(phase) <= NEAR_PHASES[-1] * 1.5]
        near_gain = numpy.polyfit([phase for phase, _ in near], [charge for _, charge in near], 1)[0]
        for phase, charge in points:
            print(f"charge at code {value}: phase {phase * 1e12:8.2f} ps, {charge * 1e15:9.3f} fC, "
                  f"{charge / icp * 1e12:9.3f} ps x Icp", flush=True)
        print(f"charge at code {value}: Icp {icp * 1e6:.2f} uA, line {slope / icp:.4f} Icp, near lock {near_gain / icp:.4f} Icp, "
              f"departure {100 * departures[value]:.3f} % of Icp times the phase, dummy {1e3 * excursions[value]:.2f} mV "
              f"from vtune at most", flush=True)
        print(f"charge_departure_pct_code{value} = {100 * departures[value]:.4f}")
        print(f"dummy_excursion_mv_code{value} = {1e3 * excursions[value]:.3f}")
        print(f"near_gain_per_icp_code{value} = {near_gain / icp:.4f}")
    print(f"kick_ringing_pct = {100 * max(ringing_left.values()):.4f}")
    print(f"charge_departure_pct = {100 * max(departures.values()):.4f}")
    print(f"dummy_excursion_mv = {1e3 * max(excursions.values()):.3f}")

    print(f"pump_code = {code}")
    print(f"ring_band = {band}")
    print(f"kv_fwd_ghz_per_v = {gain / 1e9:.4f}")
    print(f"icp_ua = {(up + dn) / 2:.2f}")
    for vtune in MATCH_VTUNE:
        print(f"updn_mismatch_pct_{round(vtune * 10):02d} = {mismatch[vtune]:.3f}")
    print(f"updn_mismatch_pct = {max(mismatch.values(), key=abs):.3f}")
    print(f"reset_pulse_ps = {reset * 1e12:.1f}")
    print(f"reset_pulse_up_ps = {found['up_pulse'] * 1e12:.1f}")
    print(f"reset_pulse_dn_ps = {found['dn_pulse'] * 1e12:.1f}")
    print(f"ripple_mv = {found['amplitude'] * 1e3:.4f}")
    print(f"ripple_pp_mv = {found['ripple_pp'] * 1e3:.3f}")
    print(f"net_charge_fc = {found['net_charge'] * 1e15:.4f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"spur_estimate_dbc = {spur_estimate:.2f}")
    print(f"spur_estimate_error_db = {spur_estimate - spur:.2f}")
    print(f"search_excursion_mv = {excursion * 1e3:.4f}")
    print(f"i_pump_ua = {found['i_pump'] * 1e6:.1f}")
    print(f"i_pfd_ua = {found['i_pfd'] * 1e6:.1f}")
    print(f"i_ref_buffer_ua = {found['i_ref'] / 2 * 1e6:.1f}")


if __name__ == "__main__":
    ngspice.entry("pump bench", bench, niceness=5)
