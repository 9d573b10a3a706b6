# Pump bench

import math
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ring  # noqa: E402
from benches.lib import ngspice, waves  # noqa: E402

REFERENCE_HZ = 100e6
PUMP_CODE = 3
SETTLE_CYCLES = 10
MEASURE_CYCLES = 10
LOCK_STEP = 3e-12
MATCH_VTUNE = (0.3, 0.6, 0.9)
LOCK_VTUNE = 0.6

FILTER_R1 = 10e3
FILTER_C1 = 16e-12
FILTER_C2 = 0.64e-12

RING_HZ = 3.2e9
FIRST_BANDS = (0, 31)
GAIN_VTUNE = (0.55, 0.65)
FALLBACK_GAIN = 1.15e9
WORKERS = 2

CODE_BITS = "\n".join(f"vc{bit} c{bit} 0 {{vdd*{(PUMP_CODE >> bit) & 1}}}" for bit in range(3))


def match_deck(header, netlist):
    """Two pumps at the lock code, one with up held on and one with dn held on, output forced to each vtune."""
    points = " ".join(f"{vtune}" for vtune in MATCH_VTUNE)
    return f"""* Pump up and dn currents
.include {header}
.include {netlist}

vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
ven en 0 {{vdd}}
{CODE_BITS}

* up held on
vup_on up_on 0 {{vdd}}
vdn_off dn_off 0 0
xbias_up vcc vdd 0 en vbn_up icp_up bias
xpump_up vdd 0 up_on dn_off dn_off up_on c0 c1 c2 icp_up out_up charge_pump
vout_up out_up 0 {LOCK_VTUNE}

* dn held on
xbias_dn vcc vdd 0 en vbn_dn icp_dn bias
xpump_dn vdd 0 dn_off up_on up_on dn_off c0 c1 c2 icp_dn out_dn charge_pump
vout_dn out_dn 0 {LOCK_VTUNE}

.control
set num_threads=1
foreach vtune {points}
  alter vout_up dc=$vtune
  alter vout_dn dc=$vtune
  op
  let up_ua = i(vout_up) * 1e6
  let dn_ua = -i(vout_dn) * 1e6
  echo "match at $vtune"
  print up_ua dn_ua
end
.endc
.end
"""


def pump_currents(files):
    """{vtune: (up, dn)} in uA from the DC run."""
    header, netlist, folder = files
    log = ngspice.run(match_deck(header, netlist), folder, "match")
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


def lock_deck(header, netlist, stop):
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
{CODE_BITS}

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
xpump vdd_pump 0 up upb dn dnb c0 c1 c2 icp_ref vtune charge_pump
xfilter vdd 0 vtune hold loop_filter

* tuning input as the next stage
xtune vcc vdd 0 en vtune vbn vtn tune_vi

.ic v(vtune)={LOCK_VTUNE} v(xfilter.zero)={LOCK_VTUNE}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vtune) v(up) v(dn) v(upb) v(dnb) i(vvdd_ref) i(vvdd_pfd) i(vvdd_pump)
tran 1p {stop:.6e} 0 {LOCK_STEP:.3e}
wrdata lock.txt v(vtune) v(up) v(dn) v(upb) v(dnb) i(vvdd_ref) i(vvdd_pfd) i(vvdd_pump)
.endc
.end
"""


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

    # remove the slow drift that an open loop leaves from residual charge
    vtune = table["v(vtune)"]
    slope, offset = numpy.polyfit(time[window], vtune[window], 1)
    ripple = vtune - (slope * time + offset)
    amplitude = waves.tone_amplitude(time, ripple, REFERENCE_HZ, start, MEASURE_CYCLES)

    up = pulse_width(time, table["v(up)"], vdd / 2, start)
    dn = pulse_width(time, table["v(dn)"], vdd / 2, start)
    currents = {name: -float(numpy.mean(table[f"i(vvdd_{name})"][window])) for name in ("ref", "pfd", "pump")}
    return {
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

    # interpolate the band from 1/f, which is close to linear in the bank code
    slope = (1 / slow - 1 / fast) / (high - low)
    band = min(high, max(low, round(low + (1 / RING_HZ - 1 / fast) / slope)))
    expected = ring.between((fast, slow), band, range(low, high + 1))
    points = [(band, vtune, (1.1 * expected, 0.9 * expected)) for vtune in GAIN_VTUNE]
    found = ring.run_points((header, netlist), folder, points, prefix="gain", workers=WORKERS)
    below, above = (found[(band, vtune)] for vtune in GAIN_VTUNE)
    gain = (above - below) / (GAIN_VTUNE[1] - GAIN_VTUNE[0])
    print(f"ring at band {band}: {below / 1e9:.4f} GHz at {GAIN_VTUNE[0]} V, {above / 1e9:.4f} GHz at {GAIN_VTUNE[1]} V",
          flush=True)
    if gain <= 0:
        raise waves.MeasurementError(f"ring frequency does not rise with vtune at band {band}")
    return band, 2 * gain, (below + above) / 2


def filter_impedance(frequency):
    """Nominal filter impedance seen by the pump."""
    s = 2j * math.pi * frequency
    branch = FILTER_R1 + 1 / (s * FILTER_C1)
    return abs(branch / (1 + s * FILTER_C2 * branch))


def bench():
    files = ngspice.signoff_files()
    corner = ngspice.corner()
    files[2].mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    print(f"pump bench at {corner['name']}, vdd {vdd} V, {corner['temp']} C, pump code {PUMP_CODE}", flush=True)

    # pump currents with up and dn held on
    print("match run: up and dn held on at " + ", ".join(f"{vtune} V" for vtune in MATCH_VTUNE), flush=True)
    currents = pump_currents(files)
    mismatch = {vtune: 200 * (up - dn) / (up + dn) for vtune, (up, dn) in currents.items()}
    for vtune, (up, dn) in sorted(currents.items()):
        print(f"vtune {vtune} V: up {up:.2f} uA, dn {dn:.2f} uA, mismatch {mismatch[vtune]:+.3f}%", flush=True)

    # locked detector, pump and filter
    stop = 1e-9 + (SETTLE_CYCLES + MEASURE_CYCLES) / REFERENCE_HZ + 0.2e-9
    print(f"lock run: {SETTLE_CYCLES} cycles to settle, {MEASURE_CYCLES} measured", flush=True)
    ngspice.run(lock_deck(files[0], files[1], stop), files[2], "lock", minutes=25)
    found = lock_figures(waves.read_table(files[2] / "lock.txt"), vdd)
    print(f"lock run: vtune {found['vtune']:.4f} V, drift {found['drift'] * 1e-6 * 1e3:+.3f} mV/us, "
          f"ripple {found['ripple_pp'] * 1e3:.3f} mV peak to peak", flush=True)

    # forwarded-clock gain from the ring
    if ring.LEVEL.is_file():
        band, gain, ring_hz = ring_gain(files)
        print(f"forwarded-clock gain {gain / 1e9:.4f} GHz/V at band {band}, ring {ring_hz / 1e9:.4f} GHz", flush=True)
    else:
        band, gain = None, FALLBACK_GAIN
        print(f"no spice/ring.spice: forwarded-clock gain taken as {gain / 1e9:.2f} GHz/V", flush=True)

    # hand estimate: the mismatch current flows for the reset pulse each cycle,
    # the pulse train's fundamental is 2 dI tau fref, the filter turns it into
    # A = |Z(fref)| 2 dI tau fref on vtune, and the sideband is
    # 20 log10(Kv_fwd A / (2 fref))
    up, dn = currents[LOCK_VTUNE]
    reset = (found["up_pulse"] + found["dn_pulse"]) / 2
    estimate = filter_impedance(REFERENCE_HZ) * 2 * abs(up - dn) * 1e-6 * reset * REFERENCE_HZ

    print(f"pump_code = {PUMP_CODE}")
    if band is not None:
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

    # net charge a cycle from the drift, with the nominal filter capacitance
    print(f"net_charge_fc = {found['drift'] * (FILTER_C1 + FILTER_C2) / REFERENCE_HZ * 1e15:.3f}")
    print(f"spur_dbc = {waves.fm_sideband_dbc(found['amplitude'], gain, REFERENCE_HZ):.2f}")
    print(f"spur_estimate_dbc = {waves.fm_sideband_dbc(estimate, gain, REFERENCE_HZ):.2f}")
    print(f"i_pump_ua = {found['i_pump'] * 1e6:.1f}")
    print(f"i_pfd_ua = {found['i_pfd'] * 1e6:.1f}")
    print(f"i_ref_buffer_ua = {found['i_ref'] / 2 * 1e6:.1f}")


if __name__ == "__main__":
    ngspice.entry("pump bench", bench)
