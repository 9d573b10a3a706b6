# Waveform measurements

import math
from pathlib import Path

import numpy


class MeasurementError(ValueError):
    pass


def read_table(path):
    """{vector name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise MeasurementError(f"{path} has no header line")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if not rows or any(len(row) != len(names) for row in rows):
        raise MeasurementError(f"{path}: {len(rows)} rows, not all of {len(names)} columns")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def crossings(time, signal, level=0.0, rising=True):
    """Interpolated times where signal crosses level in the given direction."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float) - level
    if len(time) != len(signal) or len(time) < 2:
        raise MeasurementError("time and signal differ in length or are too short")
    below, above = signal[:-1] < 0, signal[1:] >= 0
    if not rising:
        below, above = signal[:-1] >= 0, signal[1:] < 0
    index = numpy.nonzero(below & above)[0]
    share = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def edges_after(time, signal, start, count, level=0.0, rising=True):
    """The first count crossings after start; fewer raises."""
    found = crossings(time, signal, level, rising)
    found = found[found >= start]
    if len(found) < count:
        raise MeasurementError(f"{len(found)} edges after {start:.4g} s, {count} needed")
    return found[:count]


def frequency(time, signal, start, cycles=10, level=0.0):
    """Mean frequency over the given number of whole cycles after start."""
    found = edges_after(time, signal, start, cycles + 1, level)
    return cycles / (found[-1] - found[0])


def alternation(edges):
    """Peak absolute difference of adjacent periods."""
    periods = numpy.diff(numpy.asarray(edges, float))
    if len(periods) < 2:
        raise MeasurementError("two periods at least are needed")
    return float(numpy.max(numpy.abs(numpy.diff(periods))))


def signed_alternation(edges, ring_edges):
    """Mean length of the periods that start in the first half of a ring cycle less that of the others.

    ring_edges are the ring's rising crossings, so the sign stays with the ring phase and not with the window.
    """
    edges, ring_edges = numpy.asarray(edges, float), numpy.asarray(ring_edges, float)
    periods = numpy.diff(edges)
    if len(periods) < 2 or len(ring_edges) < 2:
        raise MeasurementError("two periods and two ring edges at least are needed")
    ring_period = float(numpy.median(numpy.diff(ring_edges)))
    first, second = [], []
    for start, period in zip(edges[:-1], periods):
        before = ring_edges[ring_edges <= start]
        if not len(before):
            raise MeasurementError(f"no ring edge before the period at {start:.4g} s")
        phase = (start - before[-1]) % ring_period
        (first if phase < ring_period / 2 else second).append(period)
    if not first or not second:
        raise MeasurementError("every period starts in the same half of the ring cycle")
    return float(numpy.mean(first) - numpy.mean(second))


def duty(time, signal, start, cycles, level=0.0):
    """High-time share of each cycle after start, in percent; returns the one farthest from 50."""
    rises = edges_after(time, signal, start, cycles + 1, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling edges in the cycle at {first:.4g} s")
        shares.append(100 * (inside[0] - first) / (second - first))
    return max(shares, key=lambda share: abs(share - 50))


def tone_amplitude(time, signal, frequency_hz, start, cycles):
    """Amplitude of the component at frequency_hz over whole cycles from start (trapezoid Fourier integral)."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    stop = start + cycles / frequency_hz
    if time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise MeasurementError(f"the record {time[0]:.4g} to {time[-1]:.4g} s does not hold {start:.4g} to {stop:.4g} s")
    grid = numpy.linspace(start, stop, 64 * cycles + 1)
    sampled = numpy.interp(grid, time, signal)
    phase = 2 * math.pi * frequency_hz * grid
    span = stop - start
    cosine = 2 / span * numpy.trapezoid(sampled * numpy.cos(phase), grid)
    sine = 2 / span * numpy.trapezoid(sampled * numpy.sin(phase), grid)
    return float(math.hypot(cosine, sine))


def fm_sideband_dbc(amplitude_v, gain_hz_per_v, offset_hz):
    """Narrow-band FM: a tone of amplitude A on the tuning line gives sidebands at 20 log10(K A / (2 fm))."""
    if amplitude_v <= 0 or gain_hz_per_v <= 0 or offset_hz <= 0:
        raise MeasurementError("amplitude, gain and offset must be positive")
    return 20 * math.log10(gain_hz_per_v * amplitude_v / (2 * offset_hz))


def band_overlap(bands, low, high):
    """Worst overlap of adjacent codes, in percent of the faster band's lowest frequency.

    bands is [(fmin, fmax)] by code, where a higher code is slower. A pair counts when its
    boundary lies in low..high. A gap is negative.
    """
    if len(bands) < 2:
        raise MeasurementError("two bands at least are needed")
    worst = None
    for faster, slower in zip(bands[:-1], bands[1:]):
        if faster[0] > faster[1] or slower[0] > slower[1] or slower[0] <= 0 or not all(map(math.isfinite, faster + slower)):
            raise MeasurementError(f"band {faster} or {slower} is not a range")
        if slower[1] >= low and faster[0] <= high:
            share = 100 * (slower[1] - faster[0]) / faster[0]
            worst = share if worst is None else min(worst, share)
    if worst is None:
        raise MeasurementError(f"no pair of adjacent bands lies in {low:.4g} to {high:.4g}")
    return worst
