# Ring bench

import concurrent.futures
import csv
import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import ngspice, waves  # noqa: E402

CODES = range(32)
# Codes 8, 16 and 24, read from the quadratic through the measured codes, lay within 0.1 % of their own runs in the
# ENDS runs at every corner, and the overlap within 0.04 %, so they are not run. Measured codes 0, 8, 16, 24 and 31
# gave up to 0.16 % and 0.15 % (fast corner).
MEASURED_CODES = (0, 4, 12, 20, 31)
WINDOW = (0.3, 0.9)
STALL_CODES = (0, 31)
OUTPUT_RANGE = (4.8e9, 6.4e9)
CYCLES = 10
BAND_CYCLES = 6
SETTLE = 0.6e-9
MIN_SWING = 0.1
DIVIDER_OUTPUTS = (("half", "v(xloads.half_p)", "v(xloads.half_n)", 2),
                   ("quarter", "v(xloads.quarter_p)", "v(xloads.quarter_n)", 4),
                   ("clk", "v(xloads.clk)", None, 4))
DIVIDER_TOLERANCE = 0.05
DIVIDER_CYCLES = 12  # three periods of the second cml_div2, read after its start-up
# Rail run length at the slowest expected frequency: a start-up of up to 8 cycles and DIVIDER_CYCLES. Every rail
# run of the ENDS runs divided from its first cycle after SETTLE.
RAIL_CYCLES = 20
END_RANGE = ((7.0e9, 3.0e9), (2.9e9, 0.85e9))

# Band 0 and band 31 at both ends of the window at each corner's own conditions (corner, temp, vdd, vcc), from
# `signoff sim signoff/gurix.toml ring` timed from END_RANGE alone on the code of 60e6155 (55.7 fF bank unit,
# 52-unit latch tail) with ring_core extracted. These time every run of a recorded corner (END_SPAN about the end runs), and conditions with none
# recorded take the whole spread of END_RANGE for their end runs. Record them again when the ring changes, because
# a run timed from a stale record can end before it holds its cycles.
ENDS = {
    ("typ", 25.0, 1.2, 1.8): {(0, 0.3): 3.536e9, (0, 0.9): 4.047e9, (31, 0.3): 1.246e9, (31, 0.9): 1.647e9},
    ("slow", 125.0, 1.14, 1.71): {(0, 0.3): 2.975e9, (0, 0.9): 3.297e9, (31, 0.3): 0.972e9, (31, 0.9): 1.237e9},
    ("fast", -40.0, 1.26, 1.89): {(0, 0.3): 4.271e9, (0, 0.9): 5.081e9, (31, 0.3): 1.733e9, (31, 0.9): 2.468e9},
}
END_SPAN = (1.1, 0.9)
# Rail runs against the end of the window on their own side: vtune at 0 V, then at vdd
RAIL_SPAN = ((1.02, 0.85), (1.15, 0.98))

# Period of band 16 against the straight line in the period from band 0 to band 31, 0.861 to 0.879 over both ends
# of the window at the three corners (the ENDS runs)
MIDDLE_BOW = 0.87
# The bow leans toward band 0. Its shape in the code, code (31 - code) / (code + BOW_LEAN), put every band of the
# ENDS runs within 1.6 % at 0.3, 0.6 and 0.9 V, where the symmetric parabola was 4.9 % off.
BOW_LEAN = 15
HOLD_HZ = 3.2e9
# Held band against its frequency at vdd / 2 from the band table, with room for the drift to the other ends
HOLD_SPAN = (1.1, 0.88)
TEMPERATURE_ENDS = (-40.0, 125.0)
SUPPLY_ENDS = {"vdd": (1.14, 1.26), "vcc": (1.71, 1.89)}
# GURIX_WORKERS lowers the pool on a shared machine, as in the model bench.
WORKERS = int(os.environ.get("GURIX_WORKERS", "3"))
LEVEL = ROOT / "spice" / "ring.spice"
# Shunt every node on a retry. Band 31 at 0.6 V at ss with bcs passives reached its operating point only with
# the shunt, and band 0 at vdd at the slow corner only without it.
RETRY_SHUNT = ".options rshunt=1e12\n"
# The KLU solver ran a ring fit deck in half the time of ngspice's own solver, with the frequency the same to 5e-5.
# It lost the operating point or a time step in a chip deck and a pump deck that the own solver runs, so a ring deck
# that stops with KLU runs again with the own solver, and then with the shunt as well.
KLU = ".options klu\n"

DECK = """\
* ring band {code} at vtune {vtune} V
.include {header}
.include {netlist}
.include {level}
.include {root}/benches/loads.spice
{conditions}.options method=trap
{solver}* starting guess for the bias, which the operating point of the extracted core needs at some bands
.nodeset v(vbn)=0.8 v(icp_ref)=0.7

* supplies and controls
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vtune vtune 0 {vtune}
{bits}

* bias, with the pump's reference diode on icp_ref
xbias vcc vdd 0 vdd vbn icp_ref bias
xicp_diode icp_ref vdd pump_reference

* ring
xring vcc vdd 0 vdd vtune b0 b1 b2 b3 b4 vbn ip in qp qn dbl_p dbl_n ring

* the chip's next stages: forwarded clock, serializer buffers, divider
xloads vcc vcc vcc vcc vdd 0 ip in qp qn vbn dbl_p dbl_n fwd_p fwd_n ring_loads

* kick the ring off its balanced point, then let go
ikick vcc ip pwl(0 0 10p 200u 100p 200u 150p 0)
.tran {step} {stop}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ip) v(in){saved} v(xloads.half_p) v(xloads.half_n) v(xloads.quarter_p) v(xloads.quarter_n) v(xloads.clk)
.endc
.end
"""


def timing(fastest_hz, slowest_hz, cycles=11.5):
    """Step and length of a run: 50 steps a cycle at the fastest, start-up and the cycles at the slowest frequency."""
    return 1 / (50 * fastest_hz), SETTLE + cycles / slowest_hz


def deck(files, code, vtune, name, expected_hz, cycles=11.5, conditions=None, saved=()):
    """Ring deck; conditions, when given, is {"temp", "vdd", "vcc"} in place of the corner's own, and saved names
    more vectors to write."""
    header, netlist = files
    bits = "\n".join(f"vb{bit} b{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(5))
    step, stop = timing(*expected_hz, cycles)
    moved = ""
    if conditions:
        moved = f".temp {conditions['temp']:g}\n.param vdd={conditions['vdd']:g} vcc={conditions['vcc']:g}\n"
    return DECK.format(code=code, vtune=vtune, header=header, netlist=netlist, level=LEVEL, root=ROOT, bits=bits,
                       step=f"{step:.4g}", stop=f"{stop:.4g}", name=name, conditions=moved, solver=KLU,
                       saved="".join(f" {vector}" for vector in saved))


def ring_frequency(folder, name, cycles=CYCLES):
    """Ring frequency over the last whole cycles, after start-up, from the I phases."""
    table = waves.read_table(Path(folder) / f"{name}.txt")
    time, difference = table["time"], table["v(ip)"] - table["v(in)"]
    rises = waves.crossings(time, difference)
    rises = rises[rises >= SETTLE]
    if len(rises) < cycles + 1:
        raise waves.MeasurementError(f"{name}: {len(rises)} rising edges after {SETTLE:.3g} s, {cycles + 1} needed")
    last = rises[-(cycles + 1):]
    periods = numpy.diff(last)
    if numpy.ptp(periods) > 0.02 * periods.mean():
        raise waves.MeasurementError(f"{name}: periods still move by {100 * numpy.ptp(periods) / periods.mean():.1f}%")
    if time[-1] - last[-1] > 1.5 * periods.mean():
        raise waves.MeasurementError(f"{name}: no edge in the last {1e12 * (time[-1] - last[-1]):.0f} ps, the ring stopped")

    # Take the smallest swing of the measured cycles, so a dying ring is not counted
    swing = min(numpy.ptp(difference[(time >= first) & (time <= second)]) for first, second in zip(last[:-1], last[1:])) / 2
    if swing < MIN_SWING:
        raise waves.MeasurementError(f"{name}: differential swing {swing:.3f} V is below {MIN_SWING} V")
    return cycles / (last[-1] - last[0])


def division_errors(folder, name, vdd):
    """What is wrong with the divider that the ring drives, as messages; none when it divides.

    Over the ring's last DIVIDER_CYCLES cycles, the first cml_div2 must give rising edges 2 ring periods apart, and
    the second cml_div2 and cml2cmos 4 ring periods apart, each within DIVIDER_TOLERANCE. cml2cmos is read at vdd / 2.
    At the slow corner, in band 31 with vtune at 0 V, the second cml_div2 toggled out of step for the first 14 ring
    cycles of a hand run, so these runs are longer than the ring's frequency runs.
    """
    table = waves.read_table(Path(folder) / f"{name}.txt")
    missing = [column for column in ("v(ip)", "v(in)", *(node for output in DIVIDER_OUTPUTS for node in output[1:3] if node))
               if column not in table]
    if missing:
        raise waves.MeasurementError(f"{name}: no {', '.join(missing)} in the run")
    time = table["time"]
    rises = waves.crossings(time, table["v(ip)"] - table["v(in)"])
    rises = rises[rises >= SETTLE][-(DIVIDER_CYCLES + 1):]
    if len(rises) < DIVIDER_CYCLES + 1:
        return [f"{name}: the ring gave {len(rises)} rising edges after {SETTLE:.3g} s, {DIVIDER_CYCLES + 1} needed"]
    period = (rises[-1] - rises[0]) / DIVIDER_CYCLES
    found = []
    for label, positive, negative, ratio in DIVIDER_OUTPUTS:
        signal = table[positive] - (table[negative] if negative else vdd / 2)
        edges = waves.crossings(time, signal)
        edges = edges[(edges >= rises[0]) & (edges <= rises[-1])]
        if len(edges) < 2:
            found.append(f"{name}: {label} has {len(edges)} rising edges in the last {DIVIDER_CYCLES} ring cycles")
            continue
        spacing = numpy.diff(edges) / period
        worst = spacing[numpy.argmax(numpy.abs(spacing - ratio))]
        if abs(worst - ratio) > DIVIDER_TOLERANCE * ratio:
            found.append(f"{name}: {label} edges {worst:.3f} ring periods apart, {ratio} expected")
    return found


def point_name(prefix, code, vtune):
    return f"{prefix}_{code:02d}_{round(1000 * vtune):04d}"


def simulate(text, folder, name):
    """Run one ring deck; when its operating point or a time step fails, run it again with ngspice's own solver, and
    then with every node shunted as well."""
    own = text.replace(KLU, "", 1)
    tries = [(text, name, "KLU"), (own, name, "the own solver"),
             (own.replace(".nodeset", RETRY_SHUNT + ".nodeset", 1), name, "the own solver and every node shunted")]
    return ngspice.run_tries(tries[1:] if own == text else tries, folder)[1]


def run_jobs(jobs, folder, workers):
    """Run [(name, deck)] of ring decks in a pool of at most workers ngspice processes."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for future in [pool.submit(simulate, text, folder, name) for name, text in jobs]:
            future.result()


def run_points(files, folder, points, prefix="ring", workers=WORKERS, cycles=CYCLES):
    """Ring frequency at each (code, vtune) in a bounded pool; {(code, vtune): Hz}.

    A point may carry a third item, the (fastest, slowest) frequency expected, which sets the run's step and
    length. Without it the run is timed for the whole spread of the corners.
    """
    points = [point if len(point) == 3 else (*point, spread(point[0])) for point in points]
    jobs = band_jobs(files, points, prefix, cycles)
    run_jobs(jobs, folder, workers)
    return {(code, vtune): ring_frequency(folder, name, cycles) for (code, vtune, _), (name, _) in zip(points, jobs)}


def band_jobs(files, points, prefix="ring", cycles=CYCLES):
    """[(name, deck)] of ring runs at each (code, vtune, (fastest, slowest))."""
    return [(point_name(prefix, code, vtune), deck(files, code, vtune, point_name(prefix, code, vtune), expected, cycles + 1.5))
            for code, vtune, expected in points]


def spread(code):
    """(fastest, slowest) frequency that any corner can give at a band code."""
    return tuple(between((END_RANGE[0][side], END_RANGE[1][side]), code, CODES) for side in (0, 1))


def between(ends, code, codes):
    """Frequency of a code between the end codes, with 1/f taken as linear in the code."""
    first, last = codes[0], codes[-1]
    share = (code - first) / (last - first)
    return 1 / ((1 - share) / ends[0] + share / ends[1])


def recorded_ends(corner):
    """ENDS of the corner's own conditions, or None."""
    if corner is None:
        return None
    return ENDS.get((corner["name"], corner["temp"], corner["vdd"], corner["vcc"]))


def end_points(corner=None):
    """The end codes at both ends of the window, timed about the corner's recorded frequencies, or for the whole
    spread of the corners where none is recorded."""
    recorded = recorded_ends(corner)
    points = []
    for code in (CODES[0], CODES[-1]):
        for vtune in WINDOW:
            if recorded:
                frequency = recorded[(code, vtune)]
                points.append((code, vtune, (END_SPAN[0] * frequency, END_SPAN[1] * frequency)))
            else:
                points.append((code, vtune, END_RANGE[code == CODES[-1]]))
    return points


def bowed(ends, code):
    """Frequency of a code from the end codes, with the period bowed below the straight line by MIDDLE_BOW at the
    middle code, and more toward the first code."""
    first, last = CODES[0], CODES[-1]
    middle = (first + last + 1) // 2

    def lean(at):
        return (at - first) * (last - at) / (at - first + BOW_LEAN)

    return between(ends, code, CODES) / (1 - (1 - MIDDLE_BOW) * lean(code) / lean(middle))


def middle_points(ends):
    """The other measured codes, timed from the end codes with the period bowed in the code."""
    points = []
    for code in MEASURED_CODES[1:-1]:
        for vtune in WINDOW:
            expected = bowed((ends[(CODES[0], vtune)], ends[(CODES[-1], vtune)]), code)
            points.append((code, vtune, (1.05 * expected, 0.9 * expected)))
    return points


def rail_points(ends, vdd):
    """The end codes with vtune at the rails. The ring slows towards 0 V and speeds up towards vdd, so each run is
    timed from its own side of the window."""
    points = []
    for code in STALL_CODES:
        low, high = ends[(code, WINDOW[0])], ends[(code, WINDOW[1])]
        points.append((code, 0.0, (RAIL_SPAN[0][0] * low, RAIL_SPAN[0][1] * low)))
        points.append((code, vdd, (RAIL_SPAN[1][0] * high, RAIL_SPAN[1][1] * high)))
    return points


def measure(files, folder, vdd, workers=WORKERS, corner=None):
    """Ring frequency at the measured codes, {(code, vtune): Hz}, and the stalls and division errors at the rails.

    Where the corner's end frequencies are recorded, they time every run, and all runs share one pool. Elsewhere
    the end runs come first and time the others. The rail runs are the longest, so they start first.
    """
    recorded = recorded_ends(corner)
    ends_points = end_points(corner)
    if recorded:
        rails, middle = rail_points(recorded, vdd), middle_points(recorded)
        jobs = (band_jobs(files, rails, "rail", RAIL_CYCLES - 1.5) + band_jobs(files, ends_points, cycles=BAND_CYCLES)
                + band_jobs(files, middle, cycles=BAND_CYCLES))
        run_jobs(jobs, folder, workers)
        ends = {(code, vtune): ring_frequency(folder, point_name("ring", code, vtune), BAND_CYCLES)
                for code, vtune, _ in ends_points}
    else:
        ends = run_points(files, folder, ends_points, workers=workers, cycles=BAND_CYCLES)
        rails, middle = rail_points(ends, vdd), middle_points(ends)
        jobs = band_jobs(files, rails, "rail", RAIL_CYCLES - 1.5) + band_jobs(files, middle, cycles=BAND_CYCLES)
        run_jobs(jobs, folder, workers)
    measured = dict(ends)
    measured.update({(code, vtune): ring_frequency(folder, point_name("ring", code, vtune), BAND_CYCLES)
                     for code, vtune, _ in middle})
    stalled, division = rail_results(folder, rails, vdd)
    return measured, stalled, division


def band_table(measured, codes=CODES, window=WINDOW):
    """[(code, Hz at the low end of the window, Hz at the high end)] for every code.

    Codes between the measured ones are read from a quadratic in the period through the three nearest measured
    codes. The bank is binary with every part scaled by its weight, so its capacitance is linear in the code and
    the period is a smooth function of it.
    """
    rows = {}
    for vtune in window:
        known = sorted(code for code, level in measured if level == vtune)
        if len(known) < 3:
            raise waves.MeasurementError(f"{len(known)} measured codes at vtune {vtune} V, 3 needed")
        periods = {code: 1 / measured[(code, vtune)] for code in known}
        if not all(numpy.isfinite(value) and value > 0 for value in periods.values()):
            raise waves.MeasurementError(f"a measured frequency at vtune {vtune} V is not finite and positive")
        for code in codes:
            if code in periods:
                rows.setdefault(code, []).append(1 / periods[code])
                continue
            if not known[0] < code < known[-1]:
                raise waves.MeasurementError(f"code {code} lies outside the measured codes {known[0]} to {known[-1]}")
            nearest = sorted(sorted(known, key=lambda other: (abs(other - code), other))[:3])
            fit = numpy.polyfit(nearest, [periods[other] for other in nearest], 2)
            rows.setdefault(code, []).append(1 / numpy.polyval(fit, code))
    return [(code, *rows[code]) for code in codes]


def choose_band(table, target_hz, vtune=0.6, window=WINDOW):
    """Code whose frequency at vtune, interpolated across the window, lies nearest the target."""
    if not table:
        raise waves.MeasurementError("empty band table")

    def at(row):
        _, low, high = row
        return low + (high - low) * (vtune - window[0]) / (window[1] - window[0])

    if not all(numpy.isfinite(value) for _, low, high in table for value in (low, high)):
        raise waves.MeasurementError("the band table holds a frequency that is not finite")
    return min(table, key=lambda row: abs(at(row) - target_hz))[0]


def gain(low_hz, high_hz, window=WINDOW):
    """Ring gain across the window, in Hz/V and in % of the mean frequency per volt."""
    span = window[1] - window[0]
    hz_per_v = (high_hz - low_hz) / span
    return hz_per_v, 100 * hz_per_v / ((high_hz + low_hz) / 2)


def rail_results(folder, points, vdd):
    """(code, vtune) rail runs that do not oscillate, and {name: division errors} of every rail run.

    These runs hold the lowest and the highest ring frequency of the corner, so they also check the divider. A run
    whose ring does not oscillate gives the divider nothing to divide, and counts as a division error too.
    """
    failed, division = [], {}
    for code, vtune, _ in points:
        name = point_name("rail", code, vtune)
        try:
            ring_frequency(folder, name)
        except waves.MeasurementError as error:
            print(f"stall: {error}", flush=True)
            failed.append((code, vtune))
            division[name] = [f"{name}: the ring does not oscillate, so the divider has nothing to divide"]
            continue
        division[name] = division_errors(folder, name, vdd)
    return failed, division


def moved_conditions(corner):
    """Conditions at the other end of temperature and supply from the corner; both ends from the typical corner."""
    low = {"vdd": SUPPLY_ENDS["vdd"][0], "vcc": SUPPLY_ENDS["vcc"][0]}
    high = {"vdd": SUPPLY_ENDS["vdd"][1], "vcc": SUPPLY_ENDS["vcc"][1]}
    cold = {"temp": TEMPERATURE_ENDS[0], **high}
    hot = {"temp": TEMPERATURE_ENDS[1], **low}
    if corner["temp"] <= TEMPERATURE_ENDS[0]:
        return [hot]
    if corner["temp"] >= TEMPERATURE_ENDS[1]:
        return [cold]
    return [cold, hot]


def drift_figures(row, reference_hz, moved_hz, vdd, window=WINDOW):
    """Drift of a held band against the fine range left, for the move that leaves the least margin.

    row is (code, Hz at the low end of the window, Hz at the high end) at the corner, and reference_hz the band's
    frequency at vdd / 2, where the band was chosen. The loop then pulls the ring to HOLD_HZ. A move that slows the
    ring is met by raising vtune toward the top of the window, one that speeds it up by lowering it.
    """
    _, low, high = row
    gain = (high - low) / (window[1] - window[0])
    if not gain > 0 or not reference_hz > 0 or not moved_hz:
        raise waves.MeasurementError("the held band needs a rising tuning curve, a reference and a moved run")
    lock = vdd / 2 + (HOLD_HZ - reference_hz) / gain
    worst = None
    for frequency in moved_hz:
        drift = frequency - reference_hz
        room = gain * ((window[1] - lock) if drift < 0 else (lock - window[0]))
        found = {"hold_drift_pct": 100 * drift / HOLD_HZ, "hold_room_pct": 100 * room / HOLD_HZ,
                 "hold_margin_pct": 100 * (room - abs(drift)) / HOLD_HZ}
        if worst is None or found["hold_margin_pct"] < worst["hold_margin_pct"]:
            worst = found
    worst["hold_lock_vtune_v"] = lock
    return worst


def hold_drift(files, folder, table, corner, workers=WORKERS):
    """Figures of the band chosen at vdd / 2 at the corner, held while temperature and supply move to their other ends."""
    vdd = corner["vdd"]
    band = choose_band(table, HOLD_HZ, vtune=vdd / 2)
    row = table[[code for code, _, _ in table].index(band)]
    _, low, high = row
    held = low + (high - low) * (vdd / 2 - WINDOW[0]) / (WINDOW[1] - WINDOW[0])
    expected = (HOLD_SPAN[0] * held, HOLD_SPAN[1] * held)
    moves = moved_conditions(corner)
    jobs = [(point_name("hold", band, vdd / 2), deck(files, band, vdd / 2, point_name("hold", band, vdd / 2), expected,
                                                     BAND_CYCLES + 1.5))]
    for index, conditions in enumerate(moves):
        name = point_name(f"hold{index + 1}", band, vdd / 2)
        print(f"held band {band}: moving to {conditions['temp']:g} C, vdd {conditions['vdd']:g} V, "
              f"vcc {conditions['vcc']:g} V", flush=True)
        jobs.append((name, deck(files, band, vdd / 2, name, expected, BAND_CYCLES + 1.5, conditions)))
    run_jobs(jobs, folder, workers)
    found = [ring_frequency(folder, name, BAND_CYCLES) for name, _ in jobs]
    for (name, _), frequency in zip(jobs, found):
        print(f"{name}: {frequency / 1e9:.4f} GHz", flush=True)
    return band, drift_figures(row, found[0], found[1:], vdd)


def write_csv(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", f"ring_hz_at_{WINDOW[0]}v", f"ring_hz_at_{WINDOW[1]}v"])
        for code, low, high in table:
            writer.writerow([code, f"{low:.6e}", f"{high:.6e}"])


def read_csv(path):
    """Band table written by write_csv, for the loop and doubler benches."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2 or rows[0][0] != "code":
        raise waves.MeasurementError(f"{path} is not a band table")
    table = [(int(code), float(low), float(high)) for code, low, high in rows[1:]]
    if not all(numpy.isfinite(value) for _, low, high in table for value in (low, high)):
        raise waves.MeasurementError(f"{path} holds a frequency that is not finite")
    return table


def main():
    header, netlist, folder = ngspice.signoff_files(merge_units=True)
    files = (header, netlist)
    corner = ngspice.corner()
    count = 2 * len(MEASURED_CODES) + 2 * len(STALL_CODES)
    print(f"ring bench at corner {corner['name']}: {count} band and rail runs, {WORKERS} at a time", flush=True)

    # measure the band codes at both ends of the window, and the end codes with vtune at the rails
    measured, stalled, division = measure(files, folder, corner["vdd"], corner=corner)
    table = band_table(measured)
    for code, low, high in table:
        mark = "" if (code, WINDOW[0]) in measured else " (interpolated)"
        print(f"band {code:2d}: {low / 1e9:.4f} {high / 1e9:.4f} GHz{mark}", flush=True)
    write_csv(Path(folder) / "ring_bands.csv", table)

    # range and overlap on the doubled clock
    doubled = [(2 * low, 2 * high) for _, low, high in table]
    print(f"fout_low_ghz = {min(low for low, _ in doubled) / 1e9:.4f}")
    print(f"fout_high_ghz = {max(high for _, high in doubled) / 1e9:.4f}")
    print(f"overlap_min_pct = {waves.band_overlap(doubled, *OUTPUT_RANGE):.3f}")

    # ring gain at the end bands
    gains = []
    for code in (CODES[0], CODES[-1]):
        _, low, high = table[code]
        hz_per_v, pct_per_v = gain(low, high)
        gains.append(pct_per_v)
        print(f"kvco_band{code}_mhz_per_v = {hz_per_v / 1e6:.2f}")
        print(f"gain_band{code}_pct_per_v = {pct_per_v:.3f}")
    print(f"gain_min_pct_per_v = {min(gains):.3f}")

    # oscillation with vtune at the rails, and the divider as the ring drives it at the lowest and highest frequency
    print(f"stall_runs = {len(stalled)}")
    for error in (error for errors in division.values() for error in errors):
        print(f"division: {error}", flush=True)
    print(f"division_runs = {len(division)}")
    print(f"division_errors = {sum(1 for errors in division.values() if errors)}")

    # drift of a held band over temperature and supply
    band, drift = hold_drift(files, folder, table, corner)
    print(f"hold_band = {band}")
    for key, value in drift.items():
        print(f"{key} = {value:.4f}")


if __name__ == "__main__":
    ngspice.entry("ring bench", main, niceness=5)
