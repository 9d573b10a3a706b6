# Loop bench tests

import math
import re

import numpy
import pytest

from benches import loop
from benches.lib import ngspice, waves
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
    loop.transistor_figures(chip_run([20e-12] * 11), CORNER)
    found = figures(capsys.readouterr().out)
    assert found["transistor_count_errors"] == 0
    assert found["transistor_right_sign"] == 1
    assert found["transistor_phase_error_ps"] == pytest.approx(20.0, abs=1e-3)
    assert found["power_mw"] == pytest.approx(10e-3 * 1.8 * 1e3 + 2e-3 * 1.2 * 1e3, abs=1e-3)


@pytest.mark.parametrize("last, worst", [([20e-12, -30e-12, 10e-12], 30.0), ([-30e-12, 10e-12, 45e-12], 45.0)])
def test_transistor_phase_error_is_the_worst_of_the_last_three(capsys, last, worst):
    errors = [60e-12] * 8 + last
    loop.transistor_figures(chip_run(errors), CORNER)
    found = figures(capsys.readouterr().out)
    assert found["transistor_phase_error_ps"] == pytest.approx(worst, abs=1e-3)
    assert found["transistor_count_errors"] == 0


@pytest.mark.parametrize("error, step, right", [(20e-12, 2e-3, 1), (20e-12, -2e-3, 0), (-20e-12, -2e-3, 1),
                                                (-20e-12, 2e-3, 0)])
def test_transistor_sign_of_the_correction(capsys, error, step, right):
    loop.transistor_figures(chip_run([error] * 11, vtune_step=step), CORNER)
    assert figures(capsys.readouterr().out)["transistor_right_sign"] == right


def test_transistor_count_errors_of_a_wrong_ratio(capsys):
    loop.transistor_figures(chip_run([20e-12] * 11, ring_hz=3.1e9), CORNER)
    assert figures(capsys.readouterr().out)["transistor_count_errors"] == 10


def test_transistor_count_errors_of_one_extra_cycle(capsys):
    # Let div_out follow the ring with one period of 33 cycles
    cycle = 1 / 3.2e9
    counts = numpy.cumsum([0, 32, 32, 33, 32, 32, 32, 32, 32, 32, 32])
    rises = 5.02e-9 + counts * cycle
    loop.transistor_figures(chip_run([], divided_rises=rises, stop=rises[-1] + 3e-9), CORNER)
    assert figures(capsys.readouterr().out)["transistor_count_errors"] == 1


def test_transistor_run_too_short_fails():
    with pytest.raises(waves.MeasurementError):
        loop.transistor_figures(chip_run([20e-12] * 5, stop=50e-9), CORNER)


def test_transistor_run_without_div_out_fails():
    table = chip_run([20e-12] * 11)
    table["v(div_out)"] = numpy.zeros_like(table["time"])
    with pytest.raises(waves.MeasurementError):
        loop.transistor_figures(table, CORNER)
    del table["v(div_out)"]
    with pytest.raises(KeyError):
        loop.transistor_figures(table, CORNER)

def error_lines(values):
    return "".join(f"error {index} {value:.6e}\n" for index, value in enumerate(values, 1))


def test_model_errors_in_order():
    output = "model: start\n" + error_lines([1e-9, 0.6e-9, 0.2e-9]) + "vtune_final = 0.6\n"
    assert loop.model_errors(output, 3) == pytest.approx([1e-9, 0.6e-9, 0.2e-9])


@pytest.mark.parametrize("output", [
    error_lines([1e-9, 0.6e-9]),
    error_lines([1e-9, 0.6e-9, 0.2e-9, 0.1e-9]),
    "error 1 1e-9\nerror 3 0.2e-9\nerror 2 0.6e-9\n",
    "error 1 1e-9\nerror 2 nan\nerror 3 0.2e-9\n",
    "error 1 1e-9\nerror 2 0.6e-9 ps\nerror 3 0.2e-9\n",
    "",
])
def test_garbled_model_output_fails(output):
    with pytest.raises(waves.MeasurementError):
        loop.model_errors(output, 3)


def test_disagreement_pairs_cycle_by_cycle():
    transistors = [1e-9, 0.5e-9, 0.1e-9]
    model = [1e-9, 0.45e-9, 0.12e-9]
    assert loop.disagreement(transistors, model, 1e-9) == pytest.approx(5.0)
    assert loop.disagreement(transistors, model, -1e-9) == pytest.approx(5.0)


def test_disagreement_of_unequal_lengths_fails():
    with pytest.raises(waves.MeasurementError):
        loop.disagreement([1e-9, 0.5e-9], [1e-9], 1e-9)


def test_disagreement_of_a_step_too_small_fails():
    with pytest.raises(waves.MeasurementError):
        loop.disagreement([1e-12], [1e-12], 1e-12)


@pytest.mark.parametrize("figures, worst", [({"transistors": 12.0, "settle": 4.0, "small_step": 7.0}, 12.0),
                                            ({"transistors": 4.0, "settle": 7.0, "small_step": 12.0}, 12.0),
                                            ({"transistors": 7.0, "settle": 12.0, "small_step": 4.0}, 12.0)])
def test_worst_disagreement_in_every_order(figures, worst):
    assert loop.worst_disagreement(figures) == worst


def test_worst_disagreement_of_nothing_fails():
    with pytest.raises(waves.MeasurementError):
        loop.worst_disagreement({})


TUNE = {"tune_vtune": [0.3, 0.6, 0.9], "tune_pole_hz": [22e6, 29e6, 34e6]}


def test_settling_deck_steps_div_out_later(monkeypatch):
    monkeypatch.setattr(loop.ngspice, "corner", lambda: CORNER)
    text = loop.settling_deck("header", "netlist", 0.6, 6e8, 2, 7e-9, 1.6e-6, TUNE)
    assert f"-{loop.SMALL_STEP:.3e}*u(time-{7e-9 + (loop.SETTLE_CYCLES - 0.5) / 100e6:.6e})" in text
    assert "xpfd vdd 0 ref_buf div_out vdd up upb dn dnb pfd" in text


def test_settling_deck_ring_follows_the_tails(monkeypatch):
    monkeypatch.setattr(loop.ngspice, "corner", lambda: CORNER)
    text = loop.settling_deck("header", "netlist", 0.6, 6e8, 2, 7e-9, 1.6e-6, TUNE)
    assert ("pwl(v(vtune), -10.0000, 2.200000e+07, 0.3000, 2.200000e+07, 0.6000, 2.900000e+07, 0.9000, 3.400000e+07, "
            "10.0000, 3.400000e+07)*(v(vtune)-v(tails))") in text
    assert "*(v(tails)-0.600000)" in text


def test_chip_deck_releases_the_pump_and_starts_at_lock(monkeypatch):
    monkeypatch.setattr(loop.ngspice, "corner", lambda: CORNER)
    text = loop.deck("header", "netlist", 9, 3, 0.6123, 6e-9, 100e-9)
    assert "vhold hold 0 0" in text
    assert (f"vpump_en pump_en_src 0 pwl(0 {{vdd}} 100p {{vdd}} 200p 0 {6e-9 + 50e-12 - 1e-9:.6e} 0 "
            f"{6e-9 + 50e-12 - 0.9e-9:.6e} {{vdd}})") in text
    assert "xchip vcc vdd 0 ref_in en hold pump_en b0 b1 b2 b3 b4 m0 m1 c0 c1 c2" in text
    assert ".ic v(xchip.vtune)=0.6123 v(xchip.xfilter.zero)=0.6123" in text
    assert "vb0 b0_src 0 {vdd*1}" in text and "vb3 b3_src 0 {vdd*1}" in text and "vb1 b1_src 0 {vdd*0}" in text


def test_chip_deck_without_a_reference_follows_the_transistor_run(monkeypatch):
    """The start deck holds the reference and pump_en low, with the transistor run's operating point and first
    200 ps."""
    monkeypatch.setattr(loop.ngspice, "corner", lambda: CORNER)
    start = loop.deck("header", "netlist", 9, 3, 0.6123, 0, 16e-9, reference_on=False)
    run = loop.deck("header", "netlist", 9, 3, 0.6123, 7e-9, 112e-9)
    assert "vpump_en pump_en_src 0 pwl(0 {vdd} 100p {vdd} 200p 0)" in start
    assert "vpump_en pump_en_src 0 pwl(0 {vdd} 100p {vdd} 200p 0 " in run
    assert ".ic v(xchip.vtune)=0.6123" in start and ".ic v(xchip.vtune)=0.6123" in run


def test_compare_records_a_refused_model_run_as_missing():
    figures, missing = {}, {}

    def refused():
        raise waves.MeasurementError("phase outside the fitted span")

    loop.compare(figures, missing, "transistors", [1e-9, 0.5e-9], 1e-9, refused)
    assert figures == {} and "fitted span" in missing["transistors"]
    loop.compare(figures, missing, "settle", [100e-12, 50e-12], 100e-12, lambda: [100e-12, 40e-12])
    assert abs(figures["settle"] - 10.0) < 1e-9


def test_refusal_keeps_the_assertion_in_one_line():
    error = waves.MeasurementError("model step transistors: icarus run of gurix_model failed: FATAL: gurix_model.sv:213: "
                                   "model: phase 2.7e-09 s outside the fitted span\nFATAL: gurix_model.sv:213: model: "
                                   "phase 2.7e-09 s outside the fitted span\n       Time: 0  Scope: gurix_model")
    reason = loop.refusal(error)
    assert "\n" not in reason and "FATAL" not in reason
    assert reason.endswith("model: phase 2.7e-09 s outside the fitted span")
    assert loop.refusal(waves.MeasurementError("")) == "no reason given"


def test_transistor_count_leaves_out_the_start_up_period_that_ends_late(capsys):
    """The divider's first period from power-up ends 0.9 ns after the first reference edge, with 20 cycles."""
    cycle = 1 / 3.2e9
    first = 5e-9 + 0.9e-9
    rises = numpy.concatenate([[first - 20 * cycle], first + 32 * cycle * numpy.arange(11)])
    loop.transistor_figures(chip_run([], divided_rises=rises, stop=rises[-1] + 3e-9), CORNER)
    assert figures(capsys.readouterr().out)["transistor_count_errors"] == 0


def test_start_run_tries_the_next_options_when_the_operating_point_fails(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name, minutes=40):
        decks.append(text)
        if len(decks) == 1:
            raise ngspice.SimulationError(f"{name}: ngspice Error: Transient op failed, timestep too small")
        return "log"

    monkeypatch.setattr(ngspice, "run", run)
    options = loop.start_run("header", "netlist", 12, 0, 0.58, True, tmp_path, loop.START_OPTIONS[0])
    assert options == loop.START_OPTIONS[1]
    assert loop.SHUNT in decks[0] and loop.BIAS_GUESS in decks[0]
    assert loop.SHUNT not in decks[1] and loop.BIAS_GUESS in decks[1]


def test_start_run_passes_other_errors_and_the_last_failure_on(monkeypatch, tmp_path):
    def other(text, folder, name, minutes=40):
        raise ngspice.SimulationError(f"{name}: ngspice Error: no such vector v(div_out)")

    monkeypatch.setattr(ngspice, "run", other)
    with pytest.raises(ngspice.SimulationError):
        loop.start_run("header", "netlist", 12, 0, 0.58, True, tmp_path, loop.START_OPTIONS[0])

    def stuck(text, folder, name, minutes=40):
        raise ngspice.SimulationError(f"{name}: ngspice Error: Transient op failed, timestep too small")

    monkeypatch.setattr(ngspice, "run", stuck)
    with pytest.raises(ngspice.SimulationError):
        loop.start_run("header", "netlist", 12, 0, 0.58, True, tmp_path, loop.START_OPTIONS[0])
