# Loop bench tests

import math
import re

import numpy
import pytest

from benches import loop, ring
from benches.lib import ngspice, waves
from synthetic import behavioural_wave, corners, figures, grid, pulses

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
    wave = pulse_wave(loop.reference_pulse(7e-9, starts_high, vdd), vdd, time)
    assert wave[0] == pytest.approx(vdd if starts_high else 0.0)
    rises = waves.crossings(time, wave, vdd / 2, rising=True)
    falls = waves.crossings(time, wave, vdd / 2, rising=False)
    assert rises[0] == pytest.approx(7.05e-9, abs=1e-13)
    assert numpy.diff(rises) == pytest.approx([10e-9] * (len(rises) - 1), abs=1e-13)
    high = falls[falls > rises[0]][0] - rises[0]
    assert high == pytest.approx(5e-9, abs=1e-13)


# Transistor run

# Start the reference late enough for two ring windows before it, at the slowest ring of these tests. Two
# edges more than the cycles leave a whole count when div_out leads the reference.
CYCLES = loop.TRANSISTOR_CYCLES
EDGES = CYCLES + 2
FIRST_REFERENCE = 2e-9 + 2 * (loop.RING_WINDOW + 1) / 3.1e9


def chip_run(errors, ring_hz=3.2e9, vtune_step=2e-3, stop=None, divided_rises=None, first=FIRST_REFERENCE):
    """Transistor-run table: reference edges every 10 ns from first, div_out late by errors[k], ring at ring_hz."""
    stop = stop or first + (EDGES - 0.7) * 10e-9
    reference = first + 10e-9 * numpy.arange(EDGES)
    reference = reference[reference < stop - 2.5e-9]
    if divided_rises is None:
        divided_rises = reference[:len(errors)] + numpy.asarray(errors)
    time = grid(stop, 2e-12, corners(reference, 5e-9, 50e-12) + corners(divided_rises, 5e-9, 50e-12))

    # Place ring edges 100 ps after each reference edge, well clear of div_out
    ring_wave = 0.3 * numpy.sin(2 * math.pi * ring_hz * (time - first - 0.1e-9))
    vtune = 0.6 + vtune_step * numpy.clip((time - reference[0] - 0.5e-9) / 2e-9, 0, 1)
    return {
        "time": time,
        "v(xchip.ref_buf)": pulses(time, reference, 5e-9, 50e-12, 0, 1.2),
        "v(div_out)": pulses(time, divided_rises, 5e-9, 50e-12, 0, 1.2),
        "v(xchip.ip)": 1.4 + ring_wave / 2,
        "v(xchip.in)": 1.4 - ring_wave / 2,
        "v(xchip.vtune)": vtune,
        "i(vvcc)": numpy.where(time < first + 15e-9, -40e-3, -10e-3),
        "i(vvdd)": numpy.full_like(time, -2e-3),
    }


def test_transistor_figures_in_lock(capsys):
    loop.transistor_figures(chip_run([20e-12] * EDGES), CORNER)
    out = capsys.readouterr().out
    found = figures(out)
    counts = re.search(r"div_out periods ([\d, ]+) ring cycles", out)[1].split(", ")
    assert counts == [str(loop.MODULUS)] * CYCLES
    assert found["transistor_count_errors"] == 0
    assert found["transistor_right_sign"] == 1
    assert found["transistor_phase_error_ps"] == pytest.approx(20.0, abs=1e-3)
    assert found["transistor_start_ghz"] == pytest.approx(3.2, abs=2e-6)
    assert found["power_mw"] == pytest.approx(10e-3 * 1.8 * 1e3 + 2e-3 * 1.2 * 1e3, abs=1e-3)


@pytest.mark.parametrize("last, worst", [([20e-12, -30e-12, 10e-12], 30.0), ([-30e-12, 10e-12, 45e-12], 45.0)])
def test_transistor_phase_error_is_the_worst_of_the_last_three(capsys, last, worst):
    errors = [60e-12] * (CYCLES - 3) + last + [60e-12] * 2
    loop.transistor_figures(chip_run(errors), CORNER)
    found = figures(capsys.readouterr().out)
    assert found["transistor_phase_error_ps"] == pytest.approx(worst, abs=1e-3)
    assert found["transistor_count_errors"] == 0


@pytest.mark.parametrize("error, step, right", [(20e-12, 2e-3, 1), (20e-12, -2e-3, 0), (-20e-12, -2e-3, 1),
                                                (-20e-12, 2e-3, 0)])
def test_transistor_sign_of_the_correction(capsys, error, step, right):
    loop.transistor_figures(chip_run([error] * EDGES, vtune_step=step), CORNER)
    assert figures(capsys.readouterr().out)["transistor_right_sign"] == right


def test_transistor_count_errors_of_a_wrong_ratio(capsys):
    loop.transistor_figures(chip_run([20e-12] * EDGES, ring_hz=3.1e9), CORNER)
    found = figures(capsys.readouterr().out)
    assert found["transistor_count_errors"] == CYCLES
    assert found["transistor_start_ghz"] == pytest.approx(3.1, abs=2e-6)


def test_transistor_count_errors_of_one_extra_cycle(capsys):
    # Let div_out follow the ring with one period a ring cycle too long
    cycle = 1 / 3.2e9
    periods = [loop.MODULUS] * CYCLES
    periods[2] += 1
    rises = FIRST_REFERENCE + 20e-12 + numpy.cumsum([0] + periods) * cycle
    loop.transistor_figures(chip_run([], divided_rises=rises, stop=rises[-1] + 3e-9), CORNER)
    assert figures(capsys.readouterr().out)["transistor_count_errors"] == 1


def test_transistor_count_leaves_out_the_start_up_period_that_ends_late(capsys):
    """The divider's first period from power-up ends 0.9 ns after the first reference edge, with 20 cycles."""
    cycle = 1 / 3.2e9
    first = FIRST_REFERENCE + 0.9e-9
    rises = numpy.concatenate([[first - 20 * cycle], first + loop.MODULUS * cycle * numpy.arange(CYCLES + 1)])
    loop.transistor_figures(chip_run([], divided_rises=rises, stop=rises[-1] + 3e-9), CORNER)
    assert figures(capsys.readouterr().out)["transistor_count_errors"] == 0


def test_transistor_run_too_short_fails():
    with pytest.raises(waves.MeasurementError):
        loop.transistor_figures(chip_run([20e-12] * (CYCLES // 2), stop=FIRST_REFERENCE + CYCLES / 2 * 10e-9), CORNER)


def test_transistor_run_with_too_few_ring_cycles_before_the_reference_fails():
    first = (2 * loop.RING_WINDOW - 1) / 3.2e9
    with pytest.raises(waves.MeasurementError):
        loop.transistor_figures(chip_run([20e-12] * EDGES, first=first), CORNER)


def test_transistor_run_without_div_out_fails():
    table = chip_run([20e-12] * EDGES)
    table["v(div_out)"] = numpy.zeros_like(table["time"])
    with pytest.raises(waves.MeasurementError):
        loop.transistor_figures(table, CORNER)
    del table["v(div_out)"]
    with pytest.raises(KeyError):
        loop.transistor_figures(table, CORNER)


def chip_ring(time, cycles):
    wave = 0.3 * numpy.sin(2 * math.pi * cycles)
    return {"time": time, "v(xchip.ip)": 1.4 + wave / 2, "v(xchip.in)": 1.4 - wave / 2}


def test_start_frequency_reads_the_ring_before_the_first_reference_edge():
    time = numpy.arange(0, FIRST_REFERENCE + 5e-9, 1e-12)
    cycles = 3.2e9 * time + 0.1e9 * numpy.clip(time - FIRST_REFERENCE, 0, None)
    assert loop.start_frequency(chip_ring(time, cycles), FIRST_REFERENCE) == pytest.approx(3.2e9, rel=1e-7)


def test_start_frequency_of_a_ring_still_moving_fails():
    time = numpy.arange(0, FIRST_REFERENCE + 5e-9, 1e-12)
    slope = 3 * loop.RING_AGREE * 3.2e9 ** 2 / loop.RING_WINDOW
    with pytest.raises(waves.MeasurementError):
        loop.start_frequency(chip_ring(time, 3.2e9 * time + slope * time ** 2 / 2), FIRST_REFERENCE)


# Model runs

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


def test_model_start_reads_its_line():
    output = "model: loop step\nstart_hz = 3.201234567e+09\n" + error_lines([1e-10, 5e-11])
    assert loop.model_start(output) == pytest.approx(3.201234567e9, rel=1e-12)


@pytest.mark.parametrize("output", ["", error_lines([1e-10]), "start_hz = 3.2e9\nstart_hz = 3.2e9\n", "start_hz = -3.2e9\n",
                                    "start_hz = 0\n", "start_hz = 3.2 GHz\n", "start_hz = nan\n"])
def test_garbled_model_start_fails(output):
    with pytest.raises(waves.MeasurementError):
        loop.model_start(output)


def test_model_step_passes_the_ring_scale_and_reads_the_start(monkeypatch, tmp_path):
    calls = []

    def run(params, plusargs, simulator, folder):
        calls.append(plusargs)
        return "start_hz = 3.2016e+09\n" + error_lines([1e-10, 5e-11])

    monkeypatch.setattr(loop.model_run, "run", run)
    errors, start = loop.model_step("params.svh", tmp_path, "settle", 9, 2, (0.6, 0.59, 1e-10), 2, 1.0005)
    assert list(errors) == pytest.approx([1e-10, 5e-11]) and start == pytest.approx(3.2016e9)
    assert "+scale=1.000500000" in calls[0] and "+cycles=2" in calls[0] and "+phase=1.000000e-10" in calls[0]
    assert "start_hz" in (tmp_path / "model_settle.log").read_text()


def test_model_step_that_the_model_refuses_fails(monkeypatch, tmp_path):
    def refused(params, plusargs, simulator, folder):
        raise loop.model_run.ModelError("FATAL: model: phase outside the fitted span")

    monkeypatch.setattr(loop.model_run, "run", refused)
    with pytest.raises(waves.MeasurementError):
        loop.model_step("params.svh", tmp_path, "settle", 9, 2, (0.6, 0.59, 1e-10), 2, 1.0)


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


def test_start_gap_is_the_model_against_the_transistors():
    assert loop.start_gap(3.2e9, 3.2032e9) == pytest.approx(1e-3, rel=1e-9)
    assert loop.start_gap(3.2032e9, 3.2e9) == pytest.approx(3.2e9 / 3.2032e9 - 1, rel=1e-9)
    assert loop.start_gap(3.2032e9, 3.2e9) < 0


@pytest.mark.parametrize("measured, model", [(0.0, 3.2e9), (3.2e9, 0.0), (-3.2e9, 3.2e9), (3.2e9, -3.2e9),
                                             (3.2e9, math.nan)])
def test_start_gap_of_a_missing_frequency_fails(measured, model):
    with pytest.raises(waves.MeasurementError):
        loop.start_gap(measured, model)


# Settled phase

def settling(before, last, cycles=loop.SETTLE_CYCLES, transient=50e-12):
    """Phase errors that start off at transient and end in two windows at before and last, with a 0.2 ps ripple."""
    ripple = 0.2e-12 * (-1) ** numpy.arange(loop.WINDOW_CYCLES)
    head = [transient] * (cycles - 2 * loop.WINDOW_CYCLES)
    return numpy.concatenate([head, before + ripple, last + ripple])


def test_settled_phase_is_the_last_window():
    errors = settling(3e-12 + 0.5 * loop.LOCK_AGREE, 3e-12)
    assert loop.settled_phase(errors, len(errors), "settle") == pytest.approx(3e-12, abs=1e-16)
    after = numpy.concatenate([errors, [40e-12] * loop.SECOND_CYCLES])
    assert loop.settled_phase(after, len(errors), "settle") == pytest.approx(3e-12, abs=1e-16)


@pytest.mark.parametrize("before, last", [(3e-12 + 2 * loop.LOCK_AGREE, 3e-12), (3e-12, 3e-12 + 2 * loop.LOCK_AGREE)])
def test_settled_phase_of_a_drifting_record_fails(before, last):
    with pytest.raises(waves.MeasurementError):
        loop.settled_phase(settling(before, last), loop.SETTLE_CYCLES, "settle")


def test_settled_phase_without_two_windows_fails():
    errors = settling(3e-12, 3e-12)
    with pytest.raises(waves.MeasurementError):
        loop.settled_phase(errors, len(errors) + 1, "settle")
    with pytest.raises(waves.MeasurementError):
        loop.settled_phase(errors[:2 * loop.WINDOW_CYCLES - 1], 2 * loop.WINDOW_CYCLES - 1, "settle")


def test_lock_gap_is_the_model_less_the_settling_run():
    model = settling(4e-12, 4e-12, loop.SECOND_CYCLES)
    settled = settling(1e-12, 1e-12, loop.SECOND_CYCLES, transient=20e-12)
    assert loop.lock_gap(model, settled, "small step") == pytest.approx(3e-12, abs=1e-16)
    assert loop.lock_gap(settled, model, "small step") == pytest.approx(-3e-12, abs=1e-16)


def test_lock_gap_of_a_drifting_model_fails():
    model = settling(4e-12 + 2 * loop.LOCK_AGREE, 4e-12, loop.SECOND_CYCLES)
    with pytest.raises(waves.MeasurementError):
        loop.lock_gap(model, settling(1e-12, 1e-12, loop.SECOND_CYCLES), "small step")


# Lock point of the transistor ring

def ring_record(cycles, step=1e-12):
    """I phases of a ring whose phase in cycles is cycles(time), over whole cycles plus a little."""
    time = numpy.arange(0, (2 * loop.RING_WINDOW + 4) / 3.2e9, step)
    wave = 0.3 * numpy.sin(2 * math.pi * cycles(time))
    return {"time": time, "v(ip)": 1.4 + wave / 2, "v(in)": 1.4 - wave / 2}


def chirp_edge(cycle, start_hz, slope):
    """Time at which a linear chirp from start_hz completes cycle."""
    return (math.sqrt(start_hz ** 2 + 2 * slope * cycle) - start_hz) / slope


def test_settled_frequency_of_a_steady_ring():
    table = ring_record(lambda time: 3.2e9 * time + 0.3)
    assert loop.settled_frequency(table, "lock") == pytest.approx(3.2e9, rel=1e-7)


def test_ring_windows_are_the_last_two():
    slope = 0.3 * loop.RING_AGREE * 3.2e9 ** 2 / loop.RING_WINDOW
    table = ring_record(lambda time: 3.2e9 * time + slope * time ** 2 / 2)
    last_cycle = int(3.2e9 * table["time"][-1] + slope * table["time"][-1] ** 2 / 2)
    edges = [chirp_edge(last_cycle - windows * loop.RING_WINDOW, 3.2e9, slope) for windows in (2, 1, 0)]
    last, before, start = loop.ring_windows(table)
    assert last == pytest.approx(loop.RING_WINDOW / (edges[2] - edges[1]), rel=1e-8)
    assert before == pytest.approx(loop.RING_WINDOW / (edges[1] - edges[0]), rel=1e-8)
    assert start == pytest.approx(edges[1], abs=1e-15)
    assert loop.settled_frequency(table, "lock") == last


def test_settled_frequency_of_a_chirp_fails():
    slope = 3 * loop.RING_AGREE * 3.2e9 ** 2 / loop.RING_WINDOW
    with pytest.raises(waves.MeasurementError):
        loop.settled_frequency(ring_record(lambda time: 3.2e9 * time + slope * time ** 2 / 2), "lock")


def test_settled_frequency_with_too_few_edges_fails():
    table = ring_record(lambda time: 3.2e9 * time + 0.3)
    short = {name: values[table["time"] < 2 * loop.RING_WINDOW / 3.2e9] for name, values in table.items()}
    with pytest.raises(waves.MeasurementError):
        loop.settled_frequency(short, "lock")


def linear_ring(vtune):
    return 2.9e9 + 0.75e9 * vtune


@pytest.mark.parametrize("order", [(0.36, 0.44, 0.9, 0.1), (0.1, 0.9, 0.44, 0.36)])
def test_next_vtune_on_the_secant_of_the_two_nearest(order):
    # The far runs lie off the line, so a secant through either of them misses 0.4 V
    far = {0.1: 2.5e9, 0.9: 3.8e9}
    runs = {vtune: far.get(vtune, linear_ring(vtune)) for vtune in order}
    assert loop.next_vtune(runs, 1.2) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("runs", [{0.36: linear_ring(0.44), 0.44: linear_ring(0.36)},
                                  {0.1: 2.2e9, 0.2: 2.25e9}, {0.1: 3.5e9, 0.2: 3.6e9}])
def test_next_vtune_of_a_falling_ring_or_beyond_the_rails_fails(runs):
    with pytest.raises(waves.MeasurementError):
        loop.next_vtune(runs, 1.2)


def test_local_gain_of_a_line_and_a_parabola():
    assert loop.local_gain({0.7: linear_ring(0.7), 0.5: linear_ring(0.5)}, 0.62) == pytest.approx(0.75e9, rel=1e-9)

    def bowed(vtune):
        return 3.2e9 + 0.8e9 * (vtune - 0.6) - 0.5e9 * (vtune - 0.6) ** 2

    for points in ((0.5, 0.6, 0.7), (0.7, 0.56, 0.64, 0.5)):
        runs = {vtune: bowed(vtune) for vtune in points}
        assert loop.local_gain(runs, 0.62) == pytest.approx(0.8e9 - 1e9 * 0.02, rel=1e-6)


@pytest.mark.parametrize("runs", [{0.6: 3.2e9}, {0.5: 3.3e9, 0.7: 3.1e9}, {0.5: 3.1e9, 0.6: 3.2e9, 0.7: 3.15e9}])
def test_local_gain_that_is_not_positive_fails(runs):
    with pytest.raises(waves.MeasurementError):
        loop.local_gain(runs, 0.68)


def test_warm_levels_leave_out_the_sources():
    record = numpy.array([1.19, 1.2, 1.21])
    table = {name: record for name in ("time", "vdd", "vcc", "vtune", "b0", "b4", "vvdd#branch", "i(vvcc)",
                                       "xring.xstage1.xm1#dbody", "xring.vtn", "xring.xtune.cascode", "vbn",
                                       "icp_ref", "xbias.gate")}
    table |= {"ip": record, "xring.xstage1.out": record + 0.1, "xloads.half_p": record - 0.1}
    found = loop.warm_levels(table)
    assert found == pytest.approx({"ip": 1.2, "xring.xstage1.out": 1.3, "xloads.half_p": 1.1})


@pytest.mark.parametrize("missing", ["xloads.half_p", "xring.xstage1.out"])
def test_warm_levels_without_the_ring_or_its_loads_fail(missing):
    record = numpy.array([1.0, 1.02])
    table = {"time": record, "xloads.half_p": record, "xring.xstage1.out": record}
    del table[missing]
    with pytest.raises(waves.MeasurementError):
        loop.warm_levels(table)


@pytest.mark.parametrize("node, chip", [
    ("vbn", "xchip.vbn"),
    ("xring.xstage1.out", "xchip.xring.xstage1.out"),
    ("xbias.mirror", "xchip.xbias.mirror"),
    ("xloads.xfwd.mid_p", "xchip.xfwd.mid_p"),
    ("xloads.xquad_q.mid_n", "xchip.xquad_q.mid_n"),
    ("xloads.xlink.tail", "xlink.tail"),
    ("xloads.xserial_i.tail", "xserial_i.tail"),
    ("xloads.ser_ip", "ser_ip"),
    ("fwd_p", "fwd_p"),
    ("fwd_n", "fwd_n"),
])
def test_chip_levels_map_each_ring_deck_node(node, chip):
    assert loop.chip_levels({node: 0.75}) == {chip: 0.75}


def test_chip_levels_drop_the_loads_of_the_ring_deck_alone():
    levels = {"xloads.xclock_load_1.a": 0.3, "xloads.xconv.out": 0.2, "xloads.clk": 0.6, "vbn": 0.8}
    assert loop.chip_levels(levels) == {"xchip.vbn": 0.8}


@pytest.mark.parametrize("node", ["xloads.xdiv1.master_p", "xloads.xdiv2.em_hold", "xloads.xdummy.master_p",
                                  "xloads.half_p", "xloads.quarter_n", "xloads.dummy_p", "xloads.master_n",
                                  "xloads.follow_half_p", "xloads.xfollow_tail_master_n.d", "xloads.balance_p",
                                  "xloads.xbalance_bias_n.a", "xloads.dummy_master_p"])
def test_chip_levels_leave_the_dividers_to_the_operating_point(node):
    assert loop.chip_levels({node: 0.75, "xring.xstage1.out": 1.05}) == {"xchip.xring.xstage1.out": 1.05}


def test_chip_levels_of_an_unknown_load_fail():
    with pytest.raises(waves.MeasurementError):
        loop.chip_levels({"vbn": 0.8, "xloads.xspare.a": 0.5})


def test_ic_lines_hold_twenty_nodes_a_line():
    levels = {f"node{index:02d}": index / 100 for index in range(45)}
    lines = loop.ic_lines(levels).splitlines()
    assert [line.count("=") for line in lines] == [20, 20, 5]
    assert all(line.startswith(".ic v(") for line in lines)
    assert lines[0].split()[1] == "v(node00)=0.000000" and lines[2].split()[-1] == "v(node44)=0.440000"
    assert loop.ic_lines({}) == ""


FILES = ("header.spice", "cells.spice")
LEVELS = {"vbn": 0.812, "xring.xstage1.out": 1.05, "xloads.half_p": 1.1, "fwd_p": 1.3}


def test_ring_deck_starts_from_the_warm_levels():
    text = loop.ring_deck(FILES, 9, 0.58, "lock_09_0580", levels=LEVELS)
    assert ring.KLU not in text
    assert text.index(loop.ic_lines(LEVELS)) < text.index(".tran ")
    assert "v(xloads.half_p)=1.100000" in text


def test_warm_ring_deck_writes_every_node_over_its_last_period():
    text = loop.ring_deck(FILES, 9, 0.6, "warm_09_0600", stop=loop.WARM_STOP)
    step, stop, start = (float(word) for word in re.search(r"^\.tran (\S+) (\S+) (\S+)$", text, re.M).groups())
    assert stop == pytest.approx(loop.WARM_STOP, rel=1e-3)
    assert stop - start == pytest.approx(1 / loop.TARGET_HZ, rel=1e-6)
    assert re.search(r"^wrdata warm_09_0600\.txt all$", text, re.M)
    assert ring.KLU in text and ".ic " not in text


def test_lock_ring_deck_holds_two_windows():
    text = loop.ring_deck(FILES, 9, 0.58, "lock_09_0580", levels=LEVELS)
    stop = float(re.search(r"^\.tran \S+ (\S+)$", text, re.M)[1])
    assert (stop - ring.SETTLE) * 0.95 * loop.TARGET_HZ > 2 * loop.RING_WINDOW + 1


# Decks

TUNE = {"tune_vtune": [0.3, 0.6, 0.9], "tune_pole_hz": [22e6, 29e6, 34e6], "bias": {"icp_ref": 50.1e-6, "vbn": 0.8631}}
SETTLE_EDGE = 7.13e-9
SETTLE_STOP = SETTLE_EDGE + (loop.SETTLE_CYCLES + loop.SECOND_CYCLES - 0.5) / loop.REFERENCE_HZ


SETTLE_BUFFER = 114e-12
SETTLE_LOCK = -13e-12


def settle_deck():
    return loop.settling_deck("header", "netlist", 0.6123, 6e8, 2, SETTLE_EDGE, SETTLE_STOP, TUNE, SETTLE_BUFFER,
                              SETTLE_LOCK)


def test_settling_deck_steps_div_out_later():
    text = settle_deck()
    time = numpy.arange(0, SETTLE_STOP, 2e-12)
    wave = behavioural_wave(text, "bdivider", time, 1.2, {"excess": numpy.zeros_like(time)})
    rises = waves.crossings(time, wave, 0.6)
    cycles = numpy.arange(loop.SETTLE_CYCLES + loop.SECOND_CYCLES)
    stepped = loop.SMALL_STEP * (cycles >= loop.SETTLE_CYCLES)
    expected = SETTLE_EDGE + loop.PHASE_ERROR + cycles / loop.REFERENCE_HZ + stepped
    assert rises == pytest.approx(expected, abs=0.05e-12)

    # Check for breakpoints about div_out's edges in the wide cycles and about the lock elsewhere
    breaks = numpy.array([float(word) for word in pwl_words(text, "vgrid")[::2]])
    step = loop.model_bench.GRID_STEP
    for cycle, rise in enumerate(rises):
        wide = cycle < loop.WIDE_CYCLES or loop.SETTLE_CYCLES <= cycle < loop.SETTLE_CYCLES + loop.WIDE_CYCLES // 2
        reference = SETTLE_EDGE + cycle / loop.REFERENCE_HZ + SETTLE_BUFFER
        for edge in (rise - SETTLE_BUFFER, reference) if wide else (reference, reference + SETTLE_LOCK):
            assert numpy.any((breaks <= edge) & (breaks >= edge - 1.001 * step))
            assert numpy.any((breaks >= edge) & (breaks <= edge + 1.001 * step))


def test_settling_windows_are_wide_at_the_start_and_after_the_step():
    windows = loop.settling_windows(SETTLE_EDGE, SETTLE_BUFFER, SETTLE_LOCK)
    assert len(windows) == loop.SETTLE_CYCLES + loop.SECOND_CYCLES + 1
    before, after = loop.model_bench.GRID_BEFORE, loop.model_bench.GRID_AFTER
    widths = [stop - start for start, stop in windows]
    wide = before + loop.PHASE_ERROR + after
    narrow = before + SETTLE_BUFFER + loop.SMALL_STEP + SETTLE_LOCK + after
    assert widths[0] == pytest.approx(wide) and widths[loop.SETTLE_CYCLES] == pytest.approx(wide)
    assert widths[loop.WIDE_CYCLES] == pytest.approx(narrow) and widths[-1] == pytest.approx(narrow)
    assert windows[loop.WIDE_CYCLES][0] == pytest.approx(SETTLE_EDGE + loop.WIDE_CYCLES / loop.REFERENCE_HZ - before)

def test_settling_deck_runs_div_out_early_as_the_ring_gains_phase():
    time = numpy.arange(0, SETTLE_EDGE + 1e-9, 1e-12)
    wave = behavioural_wave(settle_deck(), "bdivider", time, 1.2, {"excess": numpy.full_like(time, 1e-3)})
    first = waves.crossings(time, wave, 0.6)[0]
    assert first == pytest.approx(SETTLE_EDGE + loop.PHASE_ERROR - 1e-3 / loop.REFERENCE_HZ, abs=0.05e-12)


def test_settling_deck_starts_clamped_at_the_lock_vtune():
    text = settle_deck()
    release = SETTLE_EDGE - loop.PUMP_LEAD
    assert f"vrelease release 0 pwl(0 1 {release:.6e} 1 {release + 10e-12:.6e} 0)" in text
    assert "vlock lock_level 0 0.612300" in text
    assert "sclamp vtune lock_level release 0 clamp" in text
    assert "sclamp_zero xfilter.zero lock_level release 0 clamp" in text
    assert "sclamp_tails tails lock_level release 0 clamp" in text and "sclamp_excess excess 0 release 0 clamp" in text
    assert ".ic v(vtune)=0.612300 v(xfilter.zero)=0.612300 v(tails)=0.612300 v(excess)=0" in text
    assert "*(v(tails)-0.612300)" in text
    assert f"rdivider div_src div_out {loop.model_bench.DIVIDER_SOURCE}\nxcounter vdd 0 div_out logic_input" in text
    assert (f"vpump_en pump_en_src 0 pwl(0 {{vdd}} 100p {{vdd}} 200p 0 {release:.6e} 0 {release + 100e-12:.6e} {{vdd}})"
            in text)
    assert "xpfd vdd 0 ref_buf div_out pump_en up upb dn dnb pfd" in text


def test_settling_deck_ring_follows_the_tails():
    assert ("pwl(v(vtune), -10.0000, 2.200000e+07, 0.3000, 2.200000e+07, 0.6000, 2.900000e+07, 0.9000, 3.400000e+07, "
            "10.0000, 3.400000e+07)*(v(vtune)-v(tails))") in settle_deck()


def pwl_words(text, name):
    return re.search(rf"^{name} \S+ \S+ pwl\(([^)]*)\)$", text, re.M)[1].split()


def clamp_on(text, level):
    """Whether the clamp switch conducts with its control at level."""
    model = dict(word.split("=") for word in re.search(r"^\.model clamp sw (.*)$", text, re.M)[1].split())
    return level > float(model["vt"]) + float(model["vh"])


DIV_PERIOD = loop.MODULUS / 3.2e9


def chip_deck(**options):
    return loop.deck("header", "netlist", 9, 3, 0.6123, 1.2, DIV_PERIOD, levels=LEVELS, guess=GUESS, **options)


def test_chip_deck_parks_the_reference_the_pump_and_the_clamps_and_starts_at_lock():
    text = chip_deck()
    assert "vhold hold 0 0" in text
    assert "vpump_off pump_en_mid 0 pwl(0 {vdd} 100p {vdd} 200p 0)" in text
    assert f"vpump_on pump_en_src pump_en_mid pulse(0 {{vdd}} {loop.PARKED:g} 100p 100p 1 2)" in text
    assert f"vrelease release 0 pulse(1 0 {loop.PARKED:g} 10p 10p 1 2)" in text
    assert f"vref ref_src 0 {loop.reference_pulse(loop.PARKED, True, 1.2)}" in text
    assert "xchip vcc vdd 0 ref_in en hold pump_en b0 b1 b2 b3 b4 m0 m1 c0 c1 c2" in text
    assert "vb0 b0_src 0 {vdd*1}" in text and "vb3 b3_src 0 {vdd*1}" in text and "vb1 b1_src 0 {vdd*0}" in text

    # Check the start in lock from the warm ring's levels
    assert ".ic v(xchip.vtune)=0.612300 v(xchip.xfilter.zero)=0.612300\n" in text
    assert loop.ic_lines(loop.chip_levels(LEVELS)) in text
    assert "v(xchip.xdivider." not in text and "v(xchip.xring.xstage1.out)=1.050000" in text


def test_chip_deck_clamps_vtune_until_the_pump_is_enabled():
    text = chip_deck()
    model = re.search(r"^vrelease release 0 pulse\(([^)]*)\)$", text, re.M)[1].split()
    assert clamp_on(text, float(model[0])) and not clamp_on(text, float(model[1]))
    assert "vlock lock_level 0 0.612300" in text
    assert "sclamp xchip.vtune lock_level release 0 clamp" in text
    assert "sclamp_zero xchip.xfilter.zero lock_level release 0 clamp" in text
    assert f"alter @vrelease[pulse] = [ 1 0 $&pump_on 10p 10p 1 2 ]" in text
    assert f"alter @vpump_on[pulse] = [ 0 1.2000 $&pump_on 100p 100p 1 2 ]" in text


def placed(text, first_edge):
    """{name: value} of the placement's let lines after the first edge, evaluated in order."""
    found = {"first_edge": first_edge}
    for name, expression in re.findall(r"^let (\w+) = (.*)$", text, re.M):
        if name in ("n", "first_edge"):
            continue
        found[name] = eval(expression.replace("$&", ""), {}, dict(found))
    return found


@pytest.mark.parametrize("starts_high, before", [(True, 5e-9), (False, 0.0)])
def test_placement_puts_the_reference_late_before_the_next_edge(starts_high, before):
    text = chip_deck(starts_high=starts_high)
    found = placed(text, 15e-9)
    rise = 15e-9 + DIV_PERIOD - loop.TRANSISTOR_LATE - loop.BUFFER_DELAY - 50e-12
    assert found["reference_rise"] == pytest.approx(rise, abs=1e-16)
    assert found["reference_delay"] == pytest.approx(rise - before, abs=1e-16)
    assert found["pump_on"] == pytest.approx(rise + 50e-12 - loop.PUMP_LEAD, abs=1e-16)
    assert found["run_stop"] == pytest.approx(rise + (loop.TRANSISTOR_CYCLES + 0.6) / loop.REFERENCE_HZ, abs=1e-16)
    words = " ".join(loop.reference_words("$&reference_delay", starts_high, 1.2))
    assert f"alter @vref[pulse] = [ {words} ]" in text

    # The reference's first rise with that delay, and its level before it
    time = numpy.arange(0, 60e-9, 1e-12)
    wave = pulse_wave("pulse(" + words.replace("$&reference_delay", f"{found['reference_delay']:.9e}") + ")", 1.2, time)
    assert wave[0] == pytest.approx(1.2 if starts_high else 0.0)
    assert waves.crossings(time, wave, 0.6, rising=True)[0] == pytest.approx(rise + 50e-12, abs=1e-13)


def test_placement_runs_on_to_the_edge_and_reads_it():
    text = chip_deck()
    assert f"stop when time > {loop.PLACE_AFTER:.6e}\ntran 1p " in text
    assert text.index("if v(div_out)[n] > 0.6000") < text.index("stop when v(div_out) > 0.6000")
    assert "print first_edge reference_rise" in text
    assert text.index("stop when time > $&run_stop") < text.index("wrdata loop.txt")

    # The crossing between the last two points, at a known place
    expression = re.search(r"^let first_edge = (.*)$", text, re.M)[1]
    time, level = numpy.array([1e-9, 1.01e-9]), numpy.array([0.5, 0.7])
    expression = expression.replace("time[n-1]", "time[0]").replace("time[n]", "time[1]")
    expression = expression.replace("v(div_out)[n-1]", "level[0]").replace("v(div_out)[n]", "level[1]")
    assert eval(expression, {}, {"time": time, "level": level}) == pytest.approx(1.005e-9, abs=1e-18)


# Comparison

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


# Start run

GUESS = ".nodeset v(xchip.vbn)=0.8630 v(xchip.icp_ref)=0.6380"


LOCK = {"vtune": 0.58, "hz": 3.2e9, "levels": LEVELS, "guess": GUESS}
IDLE_PUMP = {"xpump.dummy": 0.5801, "xpump.vbn_cp": 0.4017}


@pytest.fixture
def idle_pump(monkeypatch):
    """The idle pump's DC run, which every transistor run makes first, stood in by fixed levels."""
    monkeypatch.setattr(loop, "idle_pump_levels", lambda files, folder, code, vtune, vdd: dict(IDLE_PUMP))
PLACED_LOG = "first_edge = 1.500000e-08\nreference_rise = 2.462000e-08\n"


def fake_table(starts):
    """read_table stand-in whose div_out starts at each level of starts in turn."""
    levels = iter(starts)
    return lambda path: {"v(div_out)": numpy.array([next(levels), 0.6])}


def test_transistor_run_tries_the_next_options_when_the_operating_point_fails(monkeypatch, tmp_path, idle_pump):
    decks = []

    def run(text, folder, name, minutes=40):
        decks.append(text)
        if len(decks) == 1:
            raise ngspice.SimulationError(f"{name}: ngspice Error: Transient op failed, timestep too small")
        return PLACED_LOG

    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(waves, "read_table", fake_table([1.2]))
    loop.transistor_run(("header", "netlist"), tmp_path, 12, 0, LOCK, 1.2)
    assert len(decks) == 2
    assert loop.SHUNT in decks[0] and GUESS in decks[0]
    assert loop.SHUNT not in decks[1] and GUESS in decks[1]
    assert not any(f"\n{loop.BIAS_GUESS}\n" in text for text in decks)
    assert all(".ic v(xchip.vtune)=0.580000" in text and "v(xchip.vbn)=0.812000" in text for text in decks)
    assert all("v(xchip.xpump.dummy)=0.580100" in text and "v(xchip.xpump.vbn_cp)=0.401700" in text for text in decks)
    assert all(f"+ {loop.MODULUS / 3.2e9:.9e} -" in text for text in decks)


def test_transistor_run_holds_the_reference_at_div_outs_level(monkeypatch, tmp_path, idle_pump):
    decks = []

    def run(text, folder, name, minutes=40):
        decks.append(text)
        return PLACED_LOG

    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(waves, "read_table", fake_table([0.0, 0.0]))
    loop.transistor_run(("header", "netlist"), tmp_path, 12, 0, LOCK, 1.2)
    assert len(decks) == 2
    assert f"vref ref_src 0 {loop.reference_pulse(loop.PARKED, True, 1.2)}" in decks[0]
    assert f"vref ref_src 0 {loop.reference_pulse(loop.PARKED, False, 1.2)}" in decks[1]

    # div_out that follows the reference's level gives no run
    monkeypatch.setattr(waves, "read_table", fake_table([0.0, 1.2]))
    with pytest.raises(waves.MeasurementError):
        loop.transistor_run(("header", "netlist"), tmp_path, 12, 0, LOCK, 1.2)


def test_transistor_run_without_its_placement_fails(monkeypatch, tmp_path, idle_pump):
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name, minutes=40: "first_edge = 1.5e-08\n")
    monkeypatch.setattr(waves, "read_table", fake_table([1.2]))
    with pytest.raises(ngspice.SimulationError):
        loop.transistor_run(("header", "netlist"), tmp_path, 12, 0, LOCK, 1.2)


def test_transistor_run_passes_other_errors_and_the_last_failure_on(monkeypatch, tmp_path, idle_pump):
    def other(text, folder, name, minutes=40):
        raise ngspice.SimulationError(f"{name}: ngspice Error: no such vector v(div_out)")

    monkeypatch.setattr(ngspice, "run", other)
    with pytest.raises(ngspice.SimulationError):
        loop.transistor_run(("header", "netlist"), tmp_path, 12, 0, LOCK, 1.2)

    def stuck(text, folder, name, minutes=40):
        raise ngspice.SimulationError(f"{name}: ngspice Error: Transient op failed, timestep too small")

    monkeypatch.setattr(ngspice, "run", stuck)
    with pytest.raises(ngspice.SimulationError):
        loop.transistor_run(("header", "netlist"), tmp_path, 12, 0, LOCK, 1.2)


def test_reference_pwl_follows_the_pulse():
    vdd = 1.2
    text = loop.reference_pwl(7e-9, 4)
    words = text[text.index("(") + 1:text.index(")")].split()
    times = [float(word) for word in words[::2]]
    levels = [spice_number(word, vdd) for word in words[1::2]]
    time = numpy.arange(0, 7e-9 + 3.5e-8, 1e-12)
    expected = pulse_wave(loop.reference_pulse(7e-9, True, vdd), vdd, time)
    assert numpy.interp(time, times, levels) == pytest.approx(expected, abs=1e-9)


def test_settled_power_reads_the_last_window():
    time = numpy.linspace(0, 40e-9, 4001)
    table = {"time": time, "i(vvcc)": numpy.full_like(time, -20e-3), "i(vvdd)": numpy.full_like(time, -1e-3)}
    reference = numpy.array([5e-9, 15e-9, 25e-9, 35e-9])
    assert loop.settled_power(table, CORNER, reference) == pytest.approx(20e-3 * 1.8 + 1e-3 * 1.2)


@pytest.mark.parametrize("late", [-24e-3, -16e-3])
def test_settled_power_that_moves_fails(late):
    time = numpy.linspace(0, 40e-9, 4001)
    vcc = numpy.where(time >= 25e-9, late, -20e-3)
    table = {"time": time, "i(vvcc)": vcc, "i(vvdd)": numpy.full_like(time, -1e-3)}
    with pytest.raises(waves.MeasurementError):
        loop.settled_power(table, CORNER, numpy.array([5e-9, 15e-9, 25e-9, 35e-9]))
    with pytest.raises(waves.MeasurementError):
        loop.settled_power(table, CORNER, numpy.array([25e-9, 35e-9]))


def test_guess_line_reads_the_bias_outputs_of_the_warm_run():
    time = numpy.linspace(0, 1e-9, 11)
    table = {"time": time, "vbn": 0.86 + 0.01 * numpy.sin(2 * numpy.pi * time / 1e-9), "v(icp_ref)": numpy.full_like(time, 0.638)}
    assert loop.guess_line(table) == ".nodeset v(xchip.vbn)=0.8600 v(xchip.icp_ref)=0.6380"


@pytest.mark.parametrize("broken", [{"vbn": None}, {"vbn": numpy.full(11, numpy.nan)}])
def test_guess_line_without_a_bias_level_fails(broken):
    table = {"time": numpy.linspace(0, 1e-9, 11), "vbn": numpy.full(11, 0.86), "icp_ref": numpy.full(11, 0.64)}
    table |= broken
    table = {name: values for name, values in table.items() if values is not None}
    with pytest.raises(waves.MeasurementError):
        loop.guess_line(table)


def test_chip_deck_writes_the_guess_for_its_placeholder():
    text = chip_deck()
    assert f"\n{loop.SHUNT}\n{GUESS}\n" in text and f"\n{loop.BIAS_GUESS}\n" not in text
    shunt_only = chip_deck(options=(loop.SHUNT,))
    assert ".nodeset" not in shunt_only
    with pytest.raises(waves.MeasurementError):
        loop.deck("header", "netlist", 9, 3, 0.6123, 1.2, DIV_PERIOD, levels=LEVELS)


PUMP_PRINT = """Circuit: * Idle pump levels
icp_ref = 6.9269821570e-01
xpump.dummy = 5.5061224929e-01
xpump.vbn_cp = 4.0166820143e-01
xpump.ug0 = 1.1399857098e+00
xpump.dg0 = 5.0939612488e-06
xpump.t2n = 1.1055122696e-01
xbias.base = 6.5683428136e-01
"""


def test_pump_levels_keep_the_pump_nodes_between_the_rails():
    found = loop.pump_levels(PUMP_PRINT, 1.14)
    assert found == pytest.approx({"xpump.dummy": 0.55061224929, "xpump.vbn_cp": 0.40166820143,
                                   "xpump.t2n": 0.11055122696})


def test_pump_levels_start_the_chip_under_xchip():
    levels = loop.chip_levels(loop.pump_levels(PUMP_PRINT, 1.14))
    assert levels["xchip.xpump.dummy"] == pytest.approx(0.55061224929)


def test_pump_levels_without_the_dummy_fail():
    with pytest.raises(waves.MeasurementError):
        loop.pump_levels(PUMP_PRINT.replace("xpump.dummy", "xpump.other"), 1.14)


def test_pump_levels_that_are_not_finite_fail():
    with pytest.raises(waves.MeasurementError):
        loop.pump_levels(PUMP_PRINT.replace("5.5061224929e-01", "nan"), 1.14)


def test_idle_pump_levels_hold_the_output_at_vtune(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name, minutes=40):
        decks.append(text)
        return PUMP_PRINT

    monkeypatch.setattr(ngspice, "run", run)
    found = loop.idle_pump_levels(("h.spice", "n.spice"), tmp_path, 5, 0.55058, 1.14)
    assert found["xpump.dummy"] == pytest.approx(0.55061224929)
    assert "vout out 0 0.550580" in decks[0] and "print all" in decks[0]


def test_pump_levels_with_a_garbled_level_fail():
    with pytest.raises(waves.MeasurementError):
        loop.pump_levels(PUMP_PRINT.replace("4.0166820143e-01", "4.01x"), 1.14)
