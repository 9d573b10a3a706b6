# Synthetic bench records

import math
import re

import numpy

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$", re.M)


def write_table(path, columns):
    """Write {vector name: samples} as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = numpy.column_stack([numpy.asarray(columns[name], float) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        numpy.savetxt(handle, rows, fmt="%.10e", delimiter="  ")


def grid(stop, step, extra=()):
    """Uniform time points from 0 to stop, joined with the corners of piecewise-linear signals."""
    points = numpy.arange(0, stop + step / 2, step)
    extra = numpy.asarray(extra, float)
    return numpy.union1d(points, extra[(extra >= 0) & (extra <= stop)])


def corners(rises, widths, edge):
    """Corner times of the pulses that pulses() draws, to add to a time grid."""
    found = []
    for rise, width in zip(rises, numpy.broadcast_to(widths, len(rises))):
        fall = rise + width
        found += [rise - edge / 2, rise, rise + edge / 2, fall - edge / 2, fall, fall + edge / 2]
    return found


def pulses(time, rises, widths, edge, low=0.0, high=1.0):
    """Pulses with linear edges whose midpoints lie at each rise and at rise + width."""
    points, levels = [], []
    for rise, width in zip(rises, numpy.broadcast_to(widths, len(rises))):
        points += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        levels += [low, high, high, low]
    return numpy.interp(time, points, levels, left=low, right=low)


def figures(text):
    """{name: value} of the figure lines that a bench printed."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def behavioural_wave(deck, name, time, vdd, nodes=None):
    """Samples over time of the behavioural source name of a deck, v={...}, with {node: samples} for its v(node)."""
    expression = re.search(rf"^{name} \S+ \S+ v=\{{(.+)\}}$", deck, re.M)[1]
    names = {"vdd": vdd, "time": time, "pi": math.pi, "sin": numpy.sin, "tanh": numpy.tanh,
             "u": lambda value: numpy.where(value > 0, 1.0, 0.0)}
    for index, (node, samples) in enumerate((nodes or {}).items()):
        expression = expression.replace(f"v({node})", f"node_{index}")
        names[f"node_{index}"] = samples
    return eval(expression, {"__builtins__": {}}, names)
