# Loop model

import cmath
import math

import numpy

REFERENCE_HZ = 100e6
RATIOS = {0: 24, 1: 28, 2: 32}
BANDS = 32
FIT_BANDS = (0, 16, 31)
AIM_HZ = 5e6

# Detector gain in units of Icp at both ends of the near-lock charge fit
NEAR_LOCK_GAINS = (1.2, 1.4)

# Pump current in units: a base group of three and code groups of 1, 2 and 4, so adjacent codes are at most 1.33
# times apart
PUMP_UNIT_A = 12.5e-6
# the base group has 17 and seven-eighths source fingers, 7 to a unit, about 31.9 uA
PUMP_BASE_UNITS = 143 / 56
PUMP_CODES = range(8)


class ModelError(ValueError):
    pass


def pump_units(code):
    """Pump current of a code in units, Icp = unit x (PUMP_BASE_UNITS + code)."""
    if code not in PUMP_CODES:
        raise ModelError(f"pump code {code} is not 0 to 7")
    return PUMP_BASE_UNITS + code


def filter_impedance(s, r1, c1, c2):
    """Z(s) of R1 and C1 in series, with C2 across them."""
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def tune_lag(s, pole_hz):
    """H(s) = 1 / (1 + s / wp), the lag from vtune to the ring's tuning tails."""
    return 1 / (1 + s / (2 * math.pi * pole_hz))


def open_loop(s, loop):
    """G(s) = Kd Z(s) H(s) Kv / (N s) e^(-s / 2 fref), with Kd in A/rad and Kv in rad/s/V."""
    kd = loop["detector_gain"] / (2 * math.pi)
    kv = 2 * math.pi * loop["ring_gain_hz_per_v"]
    z = filter_impedance(s, loop["r1"], loop["c1"], loop["c2"])
    h = tune_lag(s, loop["tune_pole_hz"])
    return kd * z * h * kv / (loop["n"] * s) * cmath.exp(-s / (2 * loop["fref"]))


def crossover(loop, low=1e3, high=None):
    """Frequency where |G| falls through 1, by bisection on a log scale."""
    check(loop)
    high = high or loop["fref"] / 2

    def gain(frequency):
        return abs(open_loop(2j * math.pi * frequency, loop))

    if gain(low) <= 1 or gain(high) >= 1:
        raise ModelError(f"|G| does not cross 1 between {low:.3g} and {high:.3g} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain(middle) > 1:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    return math.sqrt(low * high)


def margin(loop):
    """(phase margin in degrees, crossover in Hz)."""
    fc = crossover(loop)
    phase = math.degrees(cmath.phase(open_loop(2j * math.pi * fc, loop)))

    # Bring the phase into (-360, 0] so that a lag past 180 degrees gives a negative margin
    while phase > 0:
        phase -= 360
    while phase <= -360:
        phase += 360
    return 180 + phase, fc


def closed_loop(s, loop):
    """T(s) = G(s) / (1 + G(s))."""
    gain = open_loop(s, loop)
    return gain / (1 + gain)


def closed_bandwidth(loop, low=1e3, high=None, steps=400):
    """Frequency where |T| first falls through 1 / sqrt(2), by a log scan and then bisection.

    The scan runs upwards from low because a type-2 loop peaks above 0 dB near its crossover, so |T| crosses
    the -3 dB level only once it has come down again.
    """
    check(loop)
    high = high or loop["fref"] / 2
    level = 1 / math.sqrt(2)

    def gain(frequency):
        return abs(closed_loop(2j * math.pi * frequency, loop))

    if gain(low) < level:
        raise ModelError(f"|T| is already under -3 dB at {low:.3g} Hz")
    grid = numpy.geomspace(low, high, steps)
    below = next((index for index, frequency in enumerate(grid) if gain(frequency) < level), None)
    if below is None:
        raise ModelError(f"|T| does not fall to -3 dB below {high:.3g} Hz")

    # Bisect the step that crosses
    low, high = grid[below - 1], grid[below]
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain(middle) >= level:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    return float(math.sqrt(low * high))


def at_detector_gain(loop, per_amp):
    """The loop with Kd set to per_amp times its pump current."""
    return dict(loop, detector_gain=per_amp * loop["icp_a"])


def check(loop):
    for name in ("detector_gain", "ring_gain_hz_per_v", "r1", "c1", "c2", "n", "fref", "tune_pole_hz"):
        value = loop.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise ModelError(f"loop value {name} = {value} is not a positive number")


def ring_hz(ring, band, vtune):
    """Ring frequency: the fitted bands linear in vtune between points, then the period quadratic in the band code.

    The period is not linear in the code, because a larger bank slows the edges as well as loading them, so a
    straight line from band 0 to band 31 read the middle bands 10 % slow at the fast corner.
    """
    points = numpy.asarray(ring["vtune"], float)
    if not points[0] <= vtune <= points[-1]:
        raise ModelError(f"vtune {vtune:.3f} V lies outside the fitted {points[0]:.3f} to {points[-1]:.3f} V")
    periods = [1 / numpy.interp(vtune, points, numpy.asarray(ring[f"band{code}"], float)) for code in FIT_BANDS]
    return float(1 / sum(weight * period for weight, period in zip(band_weights(band), periods)))


def band_weights(band):
    """Lagrange weights of the fitted bands at a band code."""
    weights = []
    for code in FIT_BANDS:
        weight = 1.0
        for other in FIT_BANDS:
            if other != code:
                weight *= (band - other) / (code - other)
        weights.append(weight)
    return weights


def search(ring, ratio, hold_vtune):
    """Band that the search keeps: the one nearest the target with vtune at the hold level."""
    target = RATIOS[ratio] * REFERENCE_HZ
    return min(range(BANDS), key=lambda band: abs(ring_hz(ring, band, hold_vtune) - target))


def lock_point(ring, ratio, band, step=1e-3):
    """(vtune, gain in Hz/V) where the band puts the ring on target, by bisection on the fitted ring."""
    target = RATIOS[ratio] * REFERENCE_HZ
    points = list(ring["vtune"])
    table = [ring_hz(ring, band, vtune) for vtune in points]
    if any(second <= first for first, second in zip(table[:-1], table[1:])):
        raise ModelError(f"band {band}: the ring frequency does not rise with vtune")
    if not table[0] <= target <= table[-1]:
        raise ModelError(f"band {band} cannot reach {target / 1e9:.4g} GHz between {points[0]} and {points[-1]:.3f} V")
    low, high = points[0], points[-1]
    for _ in range(60):
        middle = (low + high) / 2
        if ring_hz(ring, band, middle) < target:
            low = middle
        else:
            high = middle
    vtune = (low + high) / 2

    # Take the gain across a small step, kept inside the fitted span
    below, above = max(points[0], vtune - step), min(points[-1], vtune + step)
    gain = (ring_hz(ring, band, above) - ring_hz(ring, band, below)) / (above - below)
    return vtune, gain


def loop_values(fit, ratio, table, band=None):
    """The loop at a band, by default the one that search() keeps for a ratio, with the pump code that
    table(ratio, band) gives.

    fit holds the model bench's fits: vtune, band0, band16, band31 (Hz), tune_vtune, tune_pole_hz, icp_unit (A),
    detector_gain_per_amp, r1, c1, c2 and vdd; vtune[2] is the hold level. The pole of the tuning tails is taken at
    the lock vtune.
    """
    ring = {"vtune": fit["vtune"], **{f"band{code}": fit[f"band{code}"] for code in FIT_BANDS}}
    band = search(ring, ratio, fit["vtune"][2]) if band is None else band
    code = table(ratio, band)
    vtune, gain = lock_point(ring, ratio, band)
    pole = tune_pole(fit, vtune)
    icp = fit["icp_unit"] * pump_units(code)
    return {"n": RATIOS[ratio], "fref": REFERENCE_HZ, "ring_hz": RATIOS[ratio] * REFERENCE_HZ,
            "ring_gain_hz_per_v": gain, "tune_pole_hz": pole, "icp_a": icp, "detector_gain": fit["detector_gain_per_amp"] * icp,
            "r1": fit["r1"], "c1": fit["c1"], "c2": fit["c2"], "band": band, "code": code, "vtune": vtune,
            "vdd": fit["vdd"]}


def tune_pole(fit, vtune):
    """Pole from vtune to the tuning tails at vtune, linear between the fitted points and held beyond them."""
    points, poles = fit.get("tune_vtune"), fit.get("tune_pole_hz")
    if poles is None or points is None or not len(poles) == len(points) > 0:
        raise ModelError("the fit holds no tune_pole_hz at its tune_vtune points")
    poles = numpy.asarray(poles, float)
    if not numpy.all(numpy.isfinite(poles)) or numpy.any(poles <= 0):
        raise ModelError(f"tune_pole_hz {list(poles)} is not positive at every point")
    return float(numpy.interp(vtune, numpy.asarray(points, float), poles))
