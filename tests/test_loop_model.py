# Loop model tests

import math

import pytest

from model import loop


def textbook(b, fc=5e6, fref=1e15, n=32, pole=1e18):
    """A type-2 loop whose zero and pole lie a factor b below and above fc, with |G(j 2 pi fc)| = 1."""
    r1 = 10e3
    c1 = 1 / (2 * math.pi * (fc / b) * r1)
    c2 = c1 / (b * b - 1)
    values = {"detector_gain": 1.0, "ring_gain_hz_per_v": 1e9, "r1": r1, "c1": c1, "c2": c2, "n": n, "fref": fref,
              "tune_pole_hz": pole}
    values["detector_gain"] = 1 / abs(loop.open_loop(2j * math.pi * fc, values))
    return values


@pytest.mark.parametrize("b", [3.0, 5.0, 8.0])
def test_textbook_type_two_margin(b):
    degrees, crossover = loop.margin(textbook(b))
    assert crossover == pytest.approx(5e6, rel=1e-6)
    assert degrees == pytest.approx(math.degrees(math.atan(b) - math.atan(1 / b)), abs=1e-3)


def test_sampling_delay_costs_half_a_reference_period():
    degrees, crossover = loop.margin(textbook(5.0, fref=100e6))
    lag = math.degrees(2 * math.pi * 5e6 / (2 * 100e6))
    assert crossover == pytest.approx(5e6, rel=1e-6)
    assert degrees == pytest.approx(math.degrees(math.atan(5) - math.atan(0.2)) - lag, abs=1e-3)
    assert lag == pytest.approx(9.0)


@pytest.mark.parametrize("pole", [25e6, 50e6])
def test_tune_pole_costs_its_lag_at_the_crossover(pole):
    degrees, crossover = loop.margin(textbook(5.0, pole=pole))
    lag = math.degrees(math.atan(5e6 / pole))
    assert crossover == pytest.approx(5e6, rel=1e-6)
    assert degrees == pytest.approx(math.degrees(math.atan(5) - math.atan(0.2)) - lag, abs=1e-3)


def test_tune_pole_at_the_lock_vtune():
    fit = {"tune_vtune": [0.3, 0.6, 0.9], "tune_pole_hz": [20e6, 30e6, 36e6]}
    assert loop.tune_pole(fit, 0.45) == pytest.approx(25e6)
    assert loop.tune_pole(fit, 0.8) == pytest.approx(34e6)
    assert loop.tune_pole(fit, 0.1) == pytest.approx(20e6)
    assert loop.tune_pole(fit, 1.1) == pytest.approx(36e6)


@pytest.mark.parametrize("fit", [{}, {"tune_vtune": [0.3, 0.6], "tune_pole_hz": [20e6]},
                                 {"tune_vtune": [0.3, 0.6], "tune_pole_hz": [20e6, -30e6]},
                                 {"tune_vtune": [0.3, 0.6], "tune_pole_hz": [20e6, float("nan")]}])
def test_missing_or_bad_tune_pole_fails(fit):
    with pytest.raises(loop.ModelError):
        loop.tune_pole(fit, 0.6)


def second_order(zeta, fn=2e6):
    """A type-2 loop with T(s) = wn^2 (1 + 2 zeta s / wn) / (s^2 + 2 zeta wn s + wn^2), C2 and every lag negligible."""
    wn = 2 * math.pi * fn
    r1 = 10e3
    c1 = 2 * zeta / (wn * r1)
    values = {"ring_gain_hz_per_v": 1e9, "r1": r1, "c1": c1, "c2": c1 * 1e-9, "n": 32, "fref": 1e15,
              "tune_pole_hz": 1e18}
    values["detector_gain"] = wn ** 2 * values["n"] * c1 / values["ring_gain_hz_per_v"]
    return values


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0, 2.0])
def test_closed_bandwidth_of_a_second_order_loop(zeta):
    fn = 2e6
    expected = fn * math.sqrt(2 * zeta ** 2 + 1 + math.sqrt((2 * zeta ** 2 + 1) ** 2 + 1))
    assert loop.closed_bandwidth(second_order(zeta, fn)) == pytest.approx(expected, rel=1e-6)


def test_closed_bandwidth_of_a_first_order_loop_is_its_crossover():
    values = textbook(1e4)
    assert loop.closed_bandwidth(values) == pytest.approx(5e6, rel=1e-3)


def test_closed_bandwidth_lies_above_the_crossover_of_a_type_two_loop():
    values = textbook(5.0, fref=100e6, pole=30e6)
    bandwidth = loop.closed_bandwidth(values)
    assert 1.2 * loop.crossover(values) < bandwidth < 2.5 * loop.crossover(values)


def test_closed_bandwidth_outside_the_scan_fails():
    values = second_order(0.707)
    with pytest.raises(loop.ModelError):
        loop.closed_bandwidth(values, high=1e6)
    with pytest.raises(loop.ModelError):
        loop.closed_bandwidth(values, low=20e6)


@pytest.mark.parametrize("name, value", [("detector_gain", 0.0), ("c1", float("nan")), ("fref", None)])
def test_closed_bandwidth_of_bad_loop_values_fails(name, value):
    values = second_order(0.707)
    values[name] = value
    with pytest.raises(loop.ModelError):
        loop.closed_bandwidth(values)


def test_detector_gain_in_units_of_icp():
    values = dict(textbook(5.0), icp_a=200e-6)
    moved = loop.at_detector_gain(values, 1.4)
    assert moved["detector_gain"] == pytest.approx(280e-6)
    assert values["detector_gain"] != moved["detector_gain"]
    assert {key: value for key, value in moved.items() if key != "detector_gain"} == \
        {key: value for key, value in values.items() if key != "detector_gain"}


def test_twice_the_detector_gain_moves_the_crossover_up():
    values = textbook(5.0)
    values["detector_gain"] *= 2
    degrees, crossover = loop.margin(values)
    assert crossover > 1.5 * 5e6
    assert degrees < math.degrees(math.atan(5) - math.atan(0.2)) - 1


def test_crossover_scales_with_one_over_n():
    low = loop.crossover(textbook(5.0, n=24))
    values = textbook(5.0, n=24)
    values["n"] = 48
    assert loop.crossover(values) < 0.7 * low


@pytest.mark.parametrize("name, value", [("detector_gain", 0.0), ("r1", -1.0), ("c2", float("nan")), ("n", None),
                                         ("tune_pole_hz", 0.0)])
def test_bad_loop_values_fail(name, value):
    values = textbook(5.0)
    values[name] = value
    with pytest.raises(loop.ModelError):
        loop.margin(values)


def test_a_loop_with_no_crossing_fails():
    values = textbook(5.0)
    values["detector_gain"] *= 1e-9
    with pytest.raises(loop.ModelError):
        loop.margin(values)


RING = {"vtune": [0.0, 0.3, 0.6, 0.9, 1.2],
        "band0": [3.6e9, 3.75e9, 3.9e9, 4.05e9, 4.15e9],
        "band16": [2.9e9, 3.0e9, 3.1e9, 3.2e9, 3.3e9],
        "band31": [2.2e9, 2.3e9, 2.4e9, 2.5e9, 2.55e9]}


def test_ring_fitted_bands_and_band_interpolation():
    assert loop.ring_hz(RING, 0, 0.6) == pytest.approx(3.9e9)
    assert loop.ring_hz(RING, 16, 0.45) == pytest.approx(3.05e9)
    assert loop.ring_hz(RING, 31, 0.45) == pytest.approx(2.35e9)
    periods = (1 / 3.9e9, 1 / 3.1e9, 1 / 2.4e9)
    expected = (periods[0] * (8 - 16) * (8 - 31) / (16 * 31) + periods[1] * 8 * (8 - 31) / (16 * -15)
                + periods[2] * 8 * (8 - 16) / (31 * 15))
    assert 1 / loop.ring_hz(RING, 8, 0.6) == pytest.approx(expected)


def test_ring_of_a_period_linear_in_the_band_stays_linear():
    middle = {**RING, "band16": [1 / (1 / fast + 16 / 31 * (1 / slow - 1 / fast))
                                 for fast, slow in zip(RING["band0"], RING["band31"])]}
    assert 1 / loop.ring_hz(middle, 15.5, 0.6) == pytest.approx((1 / 3.9e9 + 1 / 2.4e9) / 2)
    assert 1 / loop.ring_hz(middle, 24, 0.6) == pytest.approx(1 / 3.9e9 + 24 / 31 * (1 / 2.4e9 - 1 / 3.9e9))


def test_ring_outside_the_fit_fails():
    with pytest.raises(loop.ModelError):
        loop.ring_hz(RING, 0, 1.3)


def test_search_keeps_the_nearest_band():
    band = loop.search(RING, 2, 0.6)
    frequencies = [loop.ring_hz(RING, code, 0.6) for code in range(32)]
    assert band == min(range(32), key=lambda code: abs(frequencies[code] - 3.2e9))
    assert loop.search(RING, 0, 0.6) == 31


def test_lock_point_on_target():
    band = loop.search(RING, 2, 0.6)
    vtune, gain = loop.lock_point(RING, 2, band)
    assert loop.ring_hz(RING, band, vtune) == pytest.approx(3.2e9, rel=1e-9)
    assert gain > 0


def test_lock_point_out_of_reach_fails():
    with pytest.raises(loop.ModelError):
        loop.lock_point(RING, 2, 0)


def test_lock_point_of_a_falling_ring_fails():
    falling = {"vtune": RING["vtune"], **{name: RING[name][::-1] for name in ("band0", "band16", "band31")}}
    with pytest.raises(loop.ModelError):
        loop.lock_point(falling, 2, 16)
