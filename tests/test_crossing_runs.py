# Crossing run tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import crossing_runs  # noqa: E402
from benches import doubler  # noqa: E402
from benches.lib import waves  # noqa: E402

CORNER = {"name": "nocorner", "vdd": 1.14, "vcc": 1.71, "temp": 125.0, "seed": ""}


def bowed_ring(band, vtune):
    """Ring with the period bowed 14 % below the straight line at band 16, and 30 %/V of gain. At mid vtune it
    gives 4.96, 3.79 and 2.72 GHz at bands 0, 16 and 28, as the ring did at ff, 125 C, 1.14 V and 1.71 V."""
    share = band / 31
    straight = (1 - share) / 4.96e9 + share / 2.46e9
    bow = 1 - 0.141 * band * (31 - band) / (16 * 15)
    return (1 + 0.3 * (vtune - 0.6)) / (straight * bow)


def test_nearest_band_interpolates_the_period():
    assert crossing_runs.nearest_band({0: 5.0e9, 16: 2.5e9}, 1 / 0.3e-9) == 8
    assert crossing_runs.nearest_band({16: 2.5e9, 0: 5.0e9}, 1 / 0.3e-9) == 8
    assert crossing_runs.nearest_band({0: 5.0e9, 16: 2.5e9}, 1 / 0.35e-9) == 12


def test_nearest_band_takes_the_two_nearest():
    measured = {0: 5.0e9, 16: 3.8e9, 28: 2.7e9}
    assert crossing_runs.nearest_band(measured, 3.2e9) == 22
    assert crossing_runs.nearest_band(dict(reversed(list(measured.items()))), 3.2e9) == 22


def test_nearest_band_stays_in_the_bank():
    assert crossing_runs.nearest_band({0: 5.0e9, 16: 2.5e9}, 1.0e9) == 31
    assert crossing_runs.nearest_band({0: 5.0e9, 16: 2.5e9}, 9.0e9) == 0


def test_nearest_band_of_a_rising_or_single_band_fails():
    with pytest.raises(waves.MeasurementError):
        crossing_runs.nearest_band({0: 2.5e9, 16: 5.0e9}, 3.2e9)
    with pytest.raises(waves.MeasurementError):
        crossing_runs.nearest_band({16: 3.2e9}, 3.2e9)
    with pytest.raises(waves.MeasurementError):
        crossing_runs.nearest_band({}, 3.2e9)


def test_choose_point_brings_vtune_into_the_window(monkeypatch):
    runs = []

    def measure_ring(files, points, stop=doubler.SEARCH_STOP):
        runs.extend(points)
        return [bowed_ring(band, vtune) for band, vtune in points]
    monkeypatch.setattr(doubler, "measure_ring", measure_ring)

    band, vtune, gain = crossing_runs.choose_point(None, CORNER, 3.2e9)
    print(f"crossing search: band {band} at {vtune:.3f} V")
    assert crossing_runs.WINDOW[0] <= vtune <= crossing_runs.WINDOW[1]
    assert bowed_ring(band, vtune) == pytest.approx(3.2e9, rel=0.01)
    assert gain > 0
    assert len(runs) <= 12


def test_choose_point_keeps_a_point_inside_the_window(monkeypatch):
    runs = []

    def measure_ring(files, points, stop=doubler.SEARCH_STOP):
        runs.extend(points)
        return [bowed_ring(band, vtune) * 3.2e9 / bowed_ring(4, 0.6) for band, vtune in points]
    monkeypatch.setattr(doubler, "measure_ring", measure_ring)
    expected = doubler.start_point(None, CORNER, 3.2e9)
    assert crossing_runs.WINDOW[0] <= expected[1] <= crossing_runs.WINDOW[1]
    runs.clear()
    assert crossing_runs.choose_point(None, CORNER, 3.2e9) == expected
    assert len(runs) == len(doubler.FIRST_BANDS) + 2


def test_choose_point_of_a_dead_ring_fails(monkeypatch):
    def measure_ring(files, points, stop=doubler.SEARCH_STOP):
        raise waves.MeasurementError("search: 0 ring cycles")
    monkeypatch.setattr(doubler, "measure_ring", measure_ring)
    with pytest.raises(waves.MeasurementError):
        crossing_runs.choose_point(None, CORNER, 3.2e9)
