# Filter bench tests

import math

import numpy
import pytest

from benches import filter as filter_bench
from benches.lib import waves
from benches.lib.loop_filter import fit_filter


def impedance(frequency, r1, c1, c2):
    s = 2j * math.pi * numpy.asarray(frequency)
    return 1 / (s * c2 + s * c1 / (1 + s * r1 * c1))


def test_zero_and_pole_of_the_nominal_filter():
    assert filter_bench.zero_hz(10e3, 48e-12) == pytest.approx(331.573e3, rel=1e-5)
    assert filter_bench.pole_hz(10e3, 48e-12, 0.64e-12) == pytest.approx(25.20e6, rel=1e-3)
    assert filter_bench.zero_error_pct(10e3, 48e-12) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("r1, c1, expected", [(10e3, 12e-12, 300.0), (10e3, 96e-12, -50.0), (12.5e3, 48e-12, -20.0)])
def test_zero_error_follows_r1_c1(r1, c1, expected):
    assert filter_bench.zero_error_pct(r1, c1) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("r1, c1", [(0.0, 40e-12), (10e3, -1e-12), (float("nan"), 40e-12)])
def test_zero_error_refuses_a_broken_fit(r1, c1):
    with pytest.raises(waves.MeasurementError):
        filter_bench.zero_error_pct(r1, c1)


def test_quartered_c1_is_read_from_the_impedance():
    frequency = numpy.logspace(4, 8, 41)
    r1, c1, c2, _ = fit_filter(frequency, impedance(frequency, 10e3, 12e-12, 0.75e-12))
    assert filter_bench.zero_error_pct(r1, c1) == pytest.approx(300.0, rel=1e-4)
    assert c2 == pytest.approx(0.75e-12, rel=1e-4)
