# Waveform measurement tests

import math

import numpy
import pytest

from benches.lib import waves


def square(periods, highs, step=1e-13):
    """A clean clock with the given periods and high times, sampled finely."""
    edges = numpy.concatenate([[0], numpy.cumsum(periods)])
    time = numpy.arange(0, edges[-1], step)
    signal = -numpy.ones_like(time)
    for start, high in zip(edges[:-1], highs):
        signal[(time >= start) & (time < start + high)] = 1
    return time, signal


def test_frequency_of_a_sine():
    time = numpy.linspace(0, 20e-9, 200001)
    signal = numpy.sin(2 * math.pi * 3.2e9 * time)
    assert waves.frequency(time, signal, 1e-9, cycles=40) == pytest.approx(3.2e9, rel=1e-5)


def test_crossing_direction():
    time = numpy.linspace(0, 1e-9, 1001)
    signal = numpy.sin(2 * math.pi * 1e9 * time)
    rising = waves.crossings(time, signal, rising=True)
    falling = waves.crossings(time, signal, rising=False)
    assert falling[0] == pytest.approx(0.5e-9, abs=1e-13)
    assert all(abs(edge - 0.5e-9) > 0.4e-9 for edge in rising)


def test_alternation_of_alternating_periods():
    edges = numpy.cumsum([150e-12, 160e-12] * 10)
    assert waves.alternation(edges) == pytest.approx(10e-12, rel=1e-9)
    assert waves.alternation(numpy.cumsum([156e-12] * 10)) == pytest.approx(0, abs=1e-18)


def test_duty_and_swapped_edge():
    time, signal = square([200e-12] * 20, [80e-12] * 20)
    assert waves.duty(time, signal, 10e-12, 10) == pytest.approx(40, abs=0.1)
    assert waves.duty(time, -signal, 10e-12, 10) == pytest.approx(60, abs=0.1)


def test_duty_picks_the_worst_in_both_orders():
    highs = [100e-12] * 10 + [90e-12] + [104e-12] * 9
    time, signal = square([200e-12] * 20, highs)
    assert waves.duty(time, signal, 0, 18) == pytest.approx(45, abs=0.1)
    time, signal = square([200e-12] * 20, highs[::-1])
    assert waves.duty(time, signal, 0, 18) == pytest.approx(45, abs=0.1)


def test_tone_amplitude():
    time = numpy.linspace(0, 50e-9, 50001)
    signal = 0.6 + 2e-3 * numpy.cos(2 * math.pi * 100e6 * time + 0.3) + 1e-3 * numpy.sin(2 * math.pi * 200e6 * time)
    assert waves.tone_amplitude(time, signal, 100e6, 10e-9, 4) == pytest.approx(2e-3, rel=1e-3)


def test_sideband():
    # 1 mV at 100 MHz on 1.15 GHz/V
    assert waves.fm_sideband_dbc(1e-3, 1.15e9, 100e6) == pytest.approx(20 * math.log10(5.75e-3), abs=1e-9)
    with pytest.raises(waves.MeasurementError):
        waves.fm_sideband_dbc(-1e-3, 1.15e9, 100e6)


def test_band_overlap_in_both_orders():
    bands = [(6.3e9, 6.9e9), (6.0e9, 6.6e9), (5.5e9, 6.2e9)]
    assert waves.band_overlap(bands, 4.8e9, 6.4e9) == pytest.approx(100 * (6.2e9 - 6.0e9) / 6.0e9)
    bands = [(6.3e9, 6.9e9), (6.0e9, 6.45e9), (5.5e9, 6.3e9)]
    assert waves.band_overlap(bands, 4.8e9, 6.4e9) == pytest.approx(100 * (6.45e9 - 6.3e9) / 6.3e9)


def test_band_gap_is_negative():
    assert waves.band_overlap([(6.0e9, 6.5e9), (5.5e9, 5.9e9)], 4.8e9, 6.4e9) < 0


def test_band_outside_the_range_is_not_counted():
    bands = [(7.0e9, 7.5e9), (6.3e9, 6.9e9), (6.0e9, 7.0e9)]
    assert waves.band_overlap(bands, 4.8e9, 6.4e9) == pytest.approx(100 * (7.0e9 - 6.3e9) / 6.3e9)


def test_too_few_edges_fail():
    time = numpy.linspace(0, 1e-9, 101)
    with pytest.raises(waves.MeasurementError):
        waves.frequency(time, numpy.sin(2 * math.pi * 2e9 * time), 0, cycles=10)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(waves.MeasurementError):
        waves.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(out)\n0 1\n1e-12 x\n")
    with pytest.raises(waves.MeasurementError):
        waves.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(out)\n0 1\n1e-12\n")
    with pytest.raises(waves.MeasurementError):
        waves.read_table(short)


def test_table_reads_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(out) \n 0.0 1.0\n 1e-12 -1.0\n")
    table = waves.read_table(good)
    assert list(table) == ["time", "v(out)"]
    assert table["v(out)"][1] == -1.0
