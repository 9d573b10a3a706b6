# Loop bench tests

import math
import re

import numpy
import pytest

from benches import loop, ring
from benches.lib import waves
from synthetic import corners, figures, grid, pulses

CORNER = {"name": "typ", "vdd": 1.2, "vcc": 1.8, "temp": 25.0, "seed": ""}
SUFFIX = {"": 1.0, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def test_phase_errors_signs_and_nearest_edge():
    reference = numpy.array([10e-9, 20e-9, 30e-9])
    divided = numpy.array([10.1e-9, 19.95e-9, 30.3e-9])
    assert loop.phase_errors(reference, divided) == pytest.approx([0.1e-9, -0.05e-9, 0.3e-9], abs=1e-15)


def test_phase_errors_pick_the_nearer_neighbour_in_both_orders():
    reference = numpy.array([10e-9])
    assert loop.phase_errors(reference, numpy.array([9.8e-9, 10.1e-9])) == pytest.approx([0.1e-9], abs=1e-15)
    assert loop.phase_errors(reference, numpy.array([9.9e-9, 10.3e-9])) == pytest.approx([-0.1e-9], abs=1e-15)


def test_phase_errors_at_the_record_ends():
    reference = numpy.array([5e-9, 15e-9, 25e-9])
    divided = numpy.array([15.02e-9])
    assert loop.phase_errors(reference, divided) == pytest.approx([10.02e-9, 0.02e-9, -9.98e-9], abs=1e-15)


def test_phase_errors_without_a_divider_edge_fail():
    with pytest.raises(waves.MeasurementError):
        loop.phase_errors(numpy.array([10e-9, 20e-9]), numpy.array([]))


def test_phase_errors_without_a_reference_edge_fail():
    with pytest.raises(waves.MeasurementError):
        loop.phase_errors(numpy.array([]), numpy.array([10e-9, 20e-9]))


def test_pump_code_for_the_crossover():
    code, current = loop.pump_code(1.0e9)
    assert current == pytest.approx(2 * math.pi * 5e6 * 32 / (10e3 * 1.0e9))
    assert code == 1
    assert loop.pump_code(0.5e9)[0] == 3
    assert loop.pump_code(0.3e9)[0] == 6


def test_pump_code_limits():
    code, current = loop.pump_code(0.1e9)
    assert code == 7
    assert current == pytest.approx(2 * math.pi * 5e6 * 32 / (10e3 * 0.1e9))
    assert loop.pump_code(10e9)[0] == 0


def test_pump_code_of_zero_gain_fails():
    with pytest.raises(waves.MeasurementError):
        loop.pump_code(0.0)


def test_pump_code_of_a_negative_gain_fails():
    with pytest.raises(waves.MeasurementError):
        loop.pump_code(-1.0e9)


def test_current_crossover():
    assert loop.current_crossover(1.0e9, 1) == pytest.approx(100e-6 * 10e3 * 1.0e9 / (2 * math.pi * 32))
    assert loop.current_crossover(1.0e9, 3) == pytest.approx(2 * loop.current_crossover(1.0e9, 1))


def test_current_crossover_of_a_negative_gain_fails():
    with pytest.raises(waves.MeasurementError):
        loop.current_crossover(-1.0e9, 1)


def test_pump_code_and_crossover_agree():
    for gain in (0.4e9, 0.8e9, 1.6e9):
        code, current = loop.pump_code(gain)
        crossover = loop.current_crossover(gain, code)
        assert crossover == pytest.approx(loop.CROSSOVER_HZ * 50e-6 * (1 + code) / current)
        assert 0.75 * loop.CROSSOVER_HZ < crossover < 1.3 * loop.CROSSOVER_HZ


def spice_number(word, vdd):
    if word == "{vdd}":
        return vdd
    number, suffix = re.fullmatch(r"([-+0-9.eE]+?)([pnum]?)", word).groups()
    return float(number) * SUFFIX[suffix]


def pulse_wave(text, vdd, time):
    """Value of a SPICE pulse(v1 v2 td tr tf pw per) source."""
    words = text[text.index("(") + 1:text.index(")")].split()
    first, second, delay, rise, fall, width, period = (spice_number(word, vdd) for word in words)
    phase = numpy.mod(time - delay, period)
    points = [0, rise, rise + width, rise + width + fall, period]
    wave = numpy.interp(phase, points, [first, second, second, first, first])
    return numpy.where(time < delay, first, wave)


@pytest.mark.parametrize("starts_high", [False, True])
def test_reference_pulse_first_rise_and_duty(starts_high):
    vdd = 1.2
    time = numpy.arange(0, 40e-9, 1e-12)
    wave = pulse_wave(loop.reference_pulse(7e-9, starts_high), vdd, time)
    assert wave[0] == pytest.approx(vdd if starts_high else 0.0)
    rises = waves.crossings(time, wave, vdd / 2, rising=True)
    falls = waves.crossings(time, wave, vdd / 2, rising=False)
    assert rises[0] == pytest.approx(7.05e-9, abs=1e-13)
    assert numpy.diff(rises) == pytest.approx([10e-9] * (len(rises) - 1), abs=1e-13)
    high = falls[falls > rises[0]][0] - rises[0]
    assert high == pytest.approx(5e-9, abs=1e-13)


def chip_run(errors, ring_hz=3.2e9, vtune_step=2e-3, stop=108e-9, divided_rises=None):
    """Transistor-run table: reference edges at 5 + 10 k ns, div_out late by errors[k], ring at ring_hz."""
    reference = 5e-9 + 10e-9 * numpy.arange(11)
    reference = reference[reference < stop - 2.5e-9]
    if divided_rises is None:
        divided_rises = reference[:len(errors)] + numpy.asarray(errors)
    time = grid(stop, 2e-12, corners(reference, 5e-9, 50e-12) + corners(divided_rises, 5e-9, 50e-12))

    # Place ring edges 100 ps after each reference edge, well clear of div_out
    ring_wave = 0.3 * numpy.sin(2 * math.pi * ring_hz * (time - 5.1e-9))
    vtune = 0.6 + vtune_step * numpy.clip((time - reference[0] - 0.5e-9) / 2e-9, 0, 1)
    return {
        "time": time,
        "v(xchip.ref_buf)": pulses(time, reference, 5e-9, 50e-12, 0, 1.2),
        "v(div_out)": pulses(time, divided_rises, 5e-9, 50e-12, 0, 1.2),
        "v(xchip.ip)": 1.4 + ring_wave / 2,
        "v(xchip.in)": 1.4 - ring_wave / 2,
        "v(xchip.vtune)": vtune,
        "i(vvcc)": numpy.where(time < 20e-9, -40e-3, -10e-3),
        "i(vvdd)": numpy.full_like(time, -2e-3),
    }


def test_transistor_figures_in_lock(capsys):
    loop.transistor_figures(chip_run([20e-12] * 11), CORNER, 0.0)
    found = figures(capsys.readouterr().out)
    assert found["transistor_count_errors"] == 0
    assert found["transistor_right_sign"] == 1
    assert found["transistor_phase_error_ps"] == pytest.approx(20.0, abs=1e-3)
    assert found["power_mw"] == pytest.approx(10e-3 * 1.8 * 1e3 + 2e-3 * 1.2 * 1e3, abs=1e-3)


@pytest.mark.parametrize("last, worst", [([20e-12, -30e-12, 10e-12], 30.0), ([-30e-12, 10e-12, 45e-12], 45.0)])
def test_transistor_phase_error_is_the_worst_of_the_last_three(capsys, last, worst):
    errors = [60e-12] * 8 + last
    loop.transistor_figures(chip_run(errors), CORNER, 0.0)
    found = figures(capsys.readouterr().out)
    assert found["transistor_phase_error_ps"] == pytest.approx(worst, abs=1e-3)
    assert found["transistor_count_errors"] == 0


@pytest.mark.parametrize("error, step, right", [(20e-12, 2e-3, 1), (20e-12, -2e-3, 0), (-20e-12, -2e-3, 1),
                                                (-20e-12, 2e-3, 0)])
def test_transistor_sign_of_the_correction(capsys, error, step, right):
    loop.transistor_figures(chip_run([error] * 11, vtune_step=step), CORNER, 0.0)
    assert figures(capsys.readouterr().out)["transistor_right_sign"] == right


def test_transistor_count_errors_of_a_wrong_ratio(capsys):
    loop.transistor_figures(chip_run([20e-12] * 11, ring_hz=3.1e9), CORNER, 0.0)
    assert figures(capsys.readouterr().out)["transistor_count_errors"] == 10


def test_transistor_count_errors_of_one_extra_cycle(capsys):
    # Let div_out follow the ring with one period of 33 cycles
    cycle = 1 / 3.2e9
    counts = numpy.cumsum([0, 32, 32, 33, 32, 32, 32, 32, 32, 32, 32])
    rises = 5.02e-9 + counts * cycle
    loop.transistor_figures(chip_run([], divided_rises=rises, stop=rises[-1] + 3e-9), CORNER, 0.0)
    assert figures(capsys.readouterr().out)["transistor_count_errors"] == 1


def test_transistor_run_too_short_fails():
    with pytest.raises(waves.MeasurementError):
        loop.transistor_figures(chip_run([20e-12] * 5, stop=50e-9), CORNER, 0.0)


def test_transistor_run_without_div_out_fails():
    table = chip_run([20e-12] * 11)
    table["v(div_out)"] = numpy.zeros_like(table["time"])
    with pytest.raises(waves.MeasurementError):
        loop.transistor_figures(table, CORNER, 0.0)
    del table["v(div_out)"]
    with pytest.raises(KeyError):
        loop.transistor_figures(table, CORNER, 0.0)


def ring_model(scale=1.0, slope=0.25):
    """Ring with 1/f linear in the band code, 3.6 to 2.4 GHz at 0.6 V, and a gain of slope * f per volt."""
    def frequency(code, vtune):
        base = 1 / (1 / 3.6e9 + code * (1 / 2.4e9 - 1 / 3.6e9) / 31)
        return scale * base * (1 + slope * (vtune - 0.6))

    def run_points(files, folder, points, prefix="ring", workers=1):
        return {(code, vtune): frequency(code, vtune) for code, vtune in points}
    return frequency, run_points


@pytest.mark.parametrize("scale, band", [(1.0, 8), (0.993, 7)])
def test_operating_point_takes_the_nearer_band(monkeypatch, scale, band):
    frequency, run_points = ring_model(scale)
    monkeypatch.setattr(ring, "run_points", run_points)
    found, vtune, slope = loop.choose_operating_point(("header", "netlist"), "folder")
    assert found == band
    assert frequency(band, vtune) == pytest.approx(3.2e9, rel=1e-9)
    assert slope == pytest.approx(0.25 * frequency(band, 0.6), rel=1e-9)


def test_operating_point_with_a_falling_gain_fails(monkeypatch):
    monkeypatch.setattr(ring, "run_points", ring_model(slope=-0.25)[1])
    with pytest.raises(waves.MeasurementError):
        loop.choose_operating_point(("header", "netlist"), "folder")


def test_operating_point_out_of_reach_fails(monkeypatch):
    monkeypatch.setattr(ring, "run_points", ring_model(scale=0.8)[1])
    with pytest.raises(waves.MeasurementError):
        loop.choose_operating_point(("header", "netlist"), "folder")


@pytest.mark.parametrize("scale", [1.0, 0.993, 1.2, 1.02])
def test_operating_point_in_three_rounds(monkeypatch, scale):
    """The end bands, three bands around the prediction, and the gain runs: no band is run twice."""
    frequency, run_points = ring_model(scale)
    rounds = []

    def counted(files, folder, points, prefix="ring", workers=1):
        rounds.append(list(points))
        return run_points(files, folder, points, prefix, workers)
    monkeypatch.setattr(ring, "run_points", counted)
    band, _, _ = loop.choose_operating_point(("header", "netlist"), "folder")
    assert len(rounds) == 3
    assert rounds[0] == [(0, 0.6), (31, 0.6)]
    searched = [code for points in rounds[:2] for code, _ in points]
    assert len(searched) == len(set(searched))
    best = min(range(32), key=lambda code: abs(frequency(code, 0.6) - 3.2e9))
    assert band == best


def test_operating_point_of_a_ring_out_of_order_fails(monkeypatch):
    frequency, _ = ring_model()

    def shuffled(files, folder, points, prefix="ring", workers=1):
        swapped = {7: 24, 8: 23, 9: 0}
        return {(code, vtune): frequency(swapped.get(code, code), vtune) for code, vtune in points}
    monkeypatch.setattr(ring, "run_points", shuffled)
    with pytest.raises(waves.MeasurementError, match="does not fall"):
        loop.choose_operating_point(("header", "netlist"), "folder")


def test_operating_point_search_that_never_brackets_fails(monkeypatch):
    """Bands 0 to 29 just above the target and a steep fall to band 30 keep the prediction low, and the search stops."""
    def steep(files, folder, points, prefix="ring", workers=1):
        return {(code, vtune): 3.2e9 * (1.001 + 0.0001 * (29 - code) if code < 30 else 0.5) for code, vtune in points}
    monkeypatch.setattr(ring, "run_points", steep)
    with pytest.raises(waves.MeasurementError, match="did not bracket"):
        loop.choose_operating_point(("header", "netlist"), "folder")
