# Model bench tests

import math
import re

import numpy
import pytest

from benches import model
from benches.lib import ngspice, waves
from model import loop as loop_model
from synthetic import behavioural_wave, corners, grid, pulses

VDD = 1.2


def filter_impedance(frequency, r1, c1, c2, leak=0.0):
    s = 2j * math.pi * numpy.asarray(frequency)
    return 1 / (leak + s * c2 + s * c1 / (1 + s * r1 * c1))


@pytest.mark.parametrize("r1, c1, c2", [(10e3, 16e-12, 0.64e-12), (8.2e3, 19e-12, 0.9e-12), (12e3, 13e-12, 0.5e-12)])
def test_filter_fit_recovers_the_parts(r1, c1, c2):
    frequency = numpy.logspace(4, 9, 51)
    found = model.fit_filter(frequency, filter_impedance(frequency, r1, c1, c2, 1e-9))
    assert found[0] == pytest.approx(r1, rel=1e-6)
    assert found[1] == pytest.approx(c1, rel=1e-6)
    assert found[2] == pytest.approx(c2, rel=1e-6)
    assert found[3] == pytest.approx(1e-9, rel=1e-3)


def test_filter_fit_of_swapped_capacitors_fails():
    frequency = numpy.logspace(4, 9, 51)
    with pytest.raises(waves.MeasurementError):
        model.fit_filter(frequency, filter_impedance(frequency, 10e3, 0.64e-12, 16e-12))


def test_filter_fit_of_a_plain_capacitor_fails():
    frequency = numpy.logspace(4, 9, 51)
    with pytest.raises(waves.MeasurementError):
        model.fit_filter(frequency, 1 / (2j * math.pi * frequency * 16e-12))


def test_filter_fit_of_garbled_points_fails():
    frequency = numpy.logspace(4, 9, 51)
    impedance = filter_impedance(frequency, 10e3, 16e-12, 0.64e-12)
    impedance[7] = numpy.nan
    with pytest.raises(waves.MeasurementError):
        model.fit_filter(frequency, impedance)
    with pytest.raises(waves.MeasurementError):
        model.fit_filter(frequency[:3], impedance[:3])


def test_chain_delay_adds_the_stages():
    time = numpy.arange(0, 20e-9, 1e-12)
    ring_hz = 3.2e9
    delays = (30e-12, 40e-12, 120e-12, 150e-12)
    stages = [numpy.sin(2 * math.pi * ring_hz * time)]
    total = 0.0
    for stage, delay in enumerate(delays):
        total += delay
        divide = 2 ** (stage + 1) if stage < 2 else (4 if stage == 2 else 32)
        stages.append(numpy.sin(2 * math.pi * ring_hz / divide * (time - total)))
    assert model.chain_delay(time, stages) == pytest.approx(sum(delays), abs=2e-12)


def test_chain_delay_over_a_ring_period_counts_each_stage():
    """A total delay longer than one ring period is found, because each stage goes back to its own input."""
    time = numpy.arange(0, 20e-9, 1e-12)
    ring_hz = 3.2e9
    first = numpy.sin(2 * math.pi * ring_hz * (time - 1e-9))
    second = numpy.sin(2 * math.pi * ring_hz / 2 * (time - 1e-9 - 100e-12))
    last = numpy.sin(2 * math.pi * ring_hz / 32 * (time - 1e-9 - 100e-12 - 250e-12))
    assert model.chain_delay(time, [first, second, last]) == pytest.approx(350e-12, abs=2e-12)


def test_chain_delay_without_an_output_edge_fails():
    time = numpy.arange(0, 5e-9, 1e-12)
    with pytest.raises(waves.MeasurementError):
        model.chain_delay(time, [numpy.sin(2 * math.pi * 3.2e9 * time), numpy.full_like(time, -1.0)])


GAIN = 150e-6
LOCK = 4e-12
OFFSET = -3e-12


def charge_table(points, settle=0.0, moved=None, change=0.0, skip=None):
    """Detector inputs by the charge schedule of points, div_out OFFSET from its source phase, and a pump pulse a
    cycle of GAIN times the phase from LOCK. The cycles before each point's mean carry settle more, and the second
    half of the mean of point moved carries change more."""
    schedule = numpy.array(model.charge_schedule(points))
    rises = model.FIRST_EDGE + numpy.arange(len(schedule)) / model.REFERENCE_HZ
    late = rises + schedule + OFFSET
    charges = GAIN * (schedule + OFFSET - LOCK)
    held = numpy.arange(len(schedule)) - model.WARM_CYCLES
    position = held % model.POINT_CYCLES
    charges[(held < 0) | (position < model.POINT_CYCLES - model.MEAN_CYCLES)] += settle
    if moved is not None:
        second_half = position >= model.POINT_CYCLES - model.MEAN_CYCLES // 2
        charges[(held // model.POINT_CYCLES == moved) & second_half] += change

    # Spread each charge over 1 ns from 200 ps after the reference edge
    starts = rises + 0.2e-9
    time = grid(rises[-1] + 7e-9, 20e-12,
                corners(rises, 5e-9, 50e-12) + corners(late, 5e-9, 50e-12) + corners(starts, 1e-9, 50e-12))
    current = sum(pulses(time, [start], 1e-9, 50e-12, 0.0, charge / 1e-9) for start, charge in zip(starts, charges))
    divided = late if skip is None else numpy.delete(late, skip)
    return {"time": time, "v(ref_buf)": pulses(time, rises, 5e-9, 50e-12, 0, VDD),
            "v(div_out)": pulses(time, divided, 5e-9, 50e-12, 0, VDD), "i(vtune)": current}


def test_charge_curve_reads_each_point_from_its_last_cycles():
    points = [0.0, -10e-12, 10e-12]
    curve = model.charge_curve(charge_table(points, settle=40e-15), VDD, points)
    assert [source for source, _, _ in curve] == points
    assert [phase for _, phase, _ in curve] == pytest.approx([source + OFFSET for source in points], abs=1e-15)
    assert [charge for _, _, charge in curve] == pytest.approx([GAIN * (source + OFFSET - LOCK) for source in points],
                                                               abs=1e-20)


@pytest.mark.parametrize("source, share, fails", [(LOCK - OFFSET, 0.5, False), (LOCK - OFFSET, 2.0, True),
                                                  (1200e-12, 0.5, False), (1200e-12, 2.0, True)])
def test_charge_curve_holds_the_halves_of_a_point_together(source, share, fails):
    points = [0.0, source]
    bound = max(model.CHARGE_AGREE, model.CHARGE_AGREE_SHARE * abs(GAIN * (source + OFFSET - LOCK)))
    table = charge_table(points, moved=1, change=share * bound)
    if fails:
        with pytest.raises(waves.MeasurementError):
            model.charge_curve(table, VDD, points)
    else:
        assert model.charge_curve(table, VDD, points)[1][0] == source


def test_charge_curve_with_a_missing_or_extra_point_fails():
    points = [0.0, -10e-12, 10e-12]
    with pytest.raises(waves.MeasurementError):
        model.charge_curve(charge_table(points, skip=model.WARM_CYCLES + 3), VDD, points)
    with pytest.raises(waves.MeasurementError):
        model.charge_curve(charge_table(points), VDD, points + [20e-12])


def test_charge_schedule_holds_each_point():
    schedule = model.charge_schedule([5e-12, -7e-12])
    held = model.WARM_CYCLES + model.POINT_CYCLES
    assert schedule == [5e-12] * held + [-7e-12] * model.POINT_CYCLES


def test_late_pwl_moves_in_reference_cycles():
    schedule = [0.0, 0.0, 50e-12, 50e-12, -30e-12]
    words = model.late_pwl(schedule)[len("pwl("):-1].split()
    times, values = [float(word) for word in words[::2]], [float(word) for word in words[1::2]]
    assert values == pytest.approx([0.0, 0.0, 50e-12 * model.REFERENCE_HZ, 50e-12 * model.REFERENCE_HZ,
                                    -30e-12 * model.REFERENCE_HZ], abs=1e-15)
    assert [times[2] - times[1], times[4] - times[3]] == pytest.approx([1e-9, 1e-9])
    assert times[3] - times[1] == pytest.approx(2 / model.REFERENCE_HZ)


def source_pwl(deck, name):
    """[(time, value)] of the pwl() of source name in a deck."""
    words = re.search(rf"^{name} \S+ \S+ pwl\(([^)]*)\)$", deck, re.M)[1].split()
    return list(zip(map(float, words[::2]), map(float, words[1::2])))


BIAS = {"icp_ref": 50.1e-6, "vbn": 0.8631}


def test_charge_deck_holds_the_bias_at_its_levels():
    deck = model.charge_deck("header.spice", "cells.spice", 1, VDD, [0.0], "charge_coarse_0", BIAS)
    assert "ibias icp_ref 0 5.010000e-05\nvbias_vbn vbn 0 0.863100\n" in deck
    assert "xbias " not in deck and ".nodeset" not in deck
    assert "xpump vdd 0 up upb dn dnb c0 c1 c2 icp_ref vtune charge_pump" in deck
    assert "xtune vcc vdd 0 en filter_in vbn vtn tune_vi" in deck


def test_bias_deck_senses_the_current_into_the_bias():
    deck = model.bias_deck("header.spice", "cells.spice", 5)
    assert "xbias vcc vdd 0 en vbn icp_bias bias\nvsense icp_ref icp_bias 0\n" in deck
    assert "xpump vdd 0 off on off on c0 c1 c2 icp_ref out charge_pump" in deck
    assert "vc0 c0 0 {vdd*1}" in deck and "vc1 c1 0 {vdd*0}" in deck and "vc2 c2 0 {vdd*1}" in deck
    assert "let icp_ref_a = i(vsense)" in deck


def test_bias_levels_read_the_log():
    log = "icp_ref_a = 5.001592e-05\nvbn_v = 8.630132e-01\n"
    assert model.bias_levels(log) == pytest.approx({"icp_ref": 5.001592e-05, "vbn": 0.8630132})


@pytest.mark.parametrize("log", ["icp_ref_a = 5.0e-05\n", "vbn_v = 0.86\n", "icp_ref_a = -5.0e-05\nvbn_v = 0.86\n",
                                 "icp_ref_a = 5.0e-05\nvbn_v = 0.02\n", "icp_ref_a = 5.0e-02\nvbn_v = 0.86\n"])
def test_bias_levels_missing_or_out_of_reach_fail(log):
    with pytest.raises((ngspice.SimulationError, waves.MeasurementError)):
        model.bias_levels(log)


def test_charge_deck_steps_div_out_through_the_schedule():
    points = [0.0, 1200e-12, -1200e-12, 1200e-12]
    deck = model.charge_deck("header.spice", "cells.spice", 1, VDD, points, "charge_coarse_0", BIAS)
    schedule = numpy.array(model.charge_schedule(points))
    period = 1 / model.REFERENCE_HZ
    time = numpy.arange(0, model.FIRST_EDGE + (len(schedule) - 0.3) * period, 2e-12)
    late = source_pwl(deck, "vlate")
    wave = behavioural_wave(deck, "bdivider", time, VDD, {"late": numpy.interp(time, *zip(*late))})

    # Check the DC level and the rising edges
    assert wave[0] < 0.001 * VDD
    rises = waves.crossings(time, wave, VDD / 2)
    expected = model.FIRST_EDGE + model.BUFFER_DELAY + numpy.arange(len(schedule)) * period + schedule
    assert rises == pytest.approx(expected, abs=0.05e-12)

    # Check for breakpoints about every edge
    breaks = numpy.array([point for point, _ in source_pwl(deck, "vgrid")])
    for rise in rises:
        assert numpy.any((breaks <= rise) & (breaks >= rise - 1.001 * model.GRID_STEP))
        assert numpy.any((breaks >= rise) & (breaks <= rise + 1.001 * model.GRID_STEP))

    # Check that each move is 1 ns wide and inside div_out's high half
    moves = [(start, end) for (start, before), (end, after) in zip(late[:-1], late[1:]) if before != after]
    assert len(moves) == len(points) - 1
    for start, end in moves:
        assert end - start == pytest.approx(1e-9)
        assert wave[(time >= start - 0.25e-9) & (time <= end + 0.25e-9)].min() > 0.999 * VDD


def test_charge_deck_loads_the_pump_with_the_filter():
    points = [0.0, -10e-12, 10e-12]
    deck = model.charge_deck("header.spice", "cells.spice", 1, VDD, points, "charge_fine_2", BIAS)
    schedule = model.charge_schedule(points)
    assert f"vlate late 0 {model.late_pwl(schedule)}\n" in deck
    assert f"tanh({model.DIVIDER_SLOPE}*sin(" in deck and "(v(late))" in deck
    assert f"rdivider div_src div_out {model.DIVIDER_SOURCE}\n" in deck
    assert "vtune vtune filter_in 0\n" in deck
    assert "xfilter vdd 0 filter_in hold loop_filter" in deck
    assert "xtune vcc vdd 0 en filter_in vbn vtn tune_vi" in deck
    assert ".ic v(filter_in)=0.6000 v(xfilter.zero)=0.6000" in deck
    assert ".options rshunt=1e12 trtol=1\n" in deck
    stop = model.FIRST_EDGE + (len(schedule) - 1 + 0.7) / model.REFERENCE_HZ
    assert f"tran 1p {stop:.6e} 0 200p\n" in deck
    assert "wrdata charge_fine_2.txt v(ref_buf) v(div_out) i(vtune)\n" in deck


def test_edge_grid_puts_corners_across_each_window():
    windows = [(20e-9, 20.1e-9), (5e-9, 5.12e-9), (5.1e-9, 5.3e-9)]
    text = model.edge_grid(windows)
    times = numpy.array([point for point, _ in source_pwl(text, "vgrid")])
    assert times[0] == 0 and numpy.all(numpy.diff(times) > 0)
    for start, stop in ((5e-9, 5.3e-9), (20e-9, 20.1e-9)):
        near = times[(times >= start - 1e-15) & (times <= stop + model.GRID_STEP)]
        assert near[0] == pytest.approx(start, abs=1e-15)
        assert near[-1] >= stop - 1e-15
        assert numpy.diff(near).max() <= model.GRID_STEP * (1 + 1e-9)
    assert "\nrgrid grid 0 1g" in text


def test_around_gives_windows_about_each_time():
    found = [value for window in model.around([1e-9, 2e-9]) for value in window]
    assert found == pytest.approx([1e-9 - model.GRID_BEFORE, 1e-9 + model.GRID_AFTER,
                                   2e-9 - model.GRID_BEFORE, 2e-9 + model.GRID_AFTER])


def test_coarse_decks_sweep_outwards_over_both_sides():
    phases = [phase for deck in model.COARSE_DECKS for phase in deck]
    assert len(set(phases)) == len(phases)
    assert min(phases) <= -1e-9 and max(phases) >= 1e-9 and 0.0 in phases
    for deck in model.COARSE_DECKS:
        distances = [abs(phase) for phase in deck]
        assert distances == sorted(distances)
        assert all(phase >= 0 for phase in deck) or all(phase < 0 for phase in deck)


@pytest.mark.parametrize("lock, middle", [(13.1e-12, 12e-12), (14.1e-12, 16e-12), (-7.3e-12, -8e-12)])
def test_fine_decks_on_the_grid_about_the_lock(lock, middle):
    decks = model.fine_decks(lock)
    points = sorted(phase for deck in decks for phase in deck)
    assert len(points) == 2 * round(model.NEAR_LOCK / model.FINE_STEP) + 1
    assert numpy.diff(points) == pytest.approx([model.FINE_STEP] * (len(points) - 1), abs=1e-18)
    assert (points[0], points[-1]) == pytest.approx((middle - model.NEAR_LOCK, middle + model.NEAR_LOCK), abs=1e-18)
    assert decks[0][0] == pytest.approx(middle, abs=1e-18)

    # Check that each deck steps outwards from the middle by one grid step
    for deck in decks:
        distances = [round(abs(phase - middle) / model.FINE_STEP) for phase in deck]
        assert numpy.diff(distances).tolist() == [1] * (len(deck) - 1)
        assert all(phase >= middle for phase in deck) or all(phase < middle for phase in deck)


def measured(phases, offset=3e-12):
    return [(phase + offset, phase, 1e-4 * phase) for phase in phases]


def test_merged_curve_keeps_the_coarse_points_beyond_the_fine_span():
    coarse = measured([-100e-12, -20e-12, -10e-12, 0.0, 10e-12, 20e-12, 100e-12])
    fine = [step * 2e-12 for step in range(-7, 8)]
    merged = model.merged_curve(coarse, measured(fine[::-1]))
    assert [phase for phase, _ in merged] == pytest.approx([-100e-12, -20e-12, *fine, 20e-12, 100e-12])
    assert [charge for _, charge in merged] == pytest.approx([1e-4 * phase for phase, _ in merged])


def test_merged_curve_drops_a_coarse_point_on_the_fine_grid():
    """A coarse point at the fine grid's end source phase, read 0.05 ps beyond the fine point, is dropped."""
    fine = measured([step * 2e-12 for step in range(-7, 8)])
    coarse = [(-14e-12 + 3e-12, -14.05e-12, -1.4e-15), (14e-12 + 3e-12, 14.05e-12, 1.4e-15)]
    merged = model.merged_curve(coarse + measured([-100e-12, 100e-12]), fine)
    assert len(merged) == len(fine) + 2


def test_merged_curve_with_two_points_too_close_fails():
    """Coarse points whose sources lie just past the fine span's half step, read within 0.1 ps of a fine point."""
    step = model.FINE_STEP
    fine = measured([index * step for index in range(-5, 6)])
    beyond = 0.6 * step
    with pytest.raises(waves.MeasurementError):
        model.merged_curve([(-5 * step + 3e-12 - beyond, -5 * step - 0.05e-12, -1e-15)], fine)
    with pytest.raises(waves.MeasurementError):
        model.merged_curve([(5 * step + 3e-12 + beyond, 5 * step + 0.08e-12, 1e-15)], fine)
    assert len(model.merged_curve([(5 * step + 3e-12 + beyond, 5 * step + 2e-12, 1e-15)], fine)) == len(fine) + 1


def test_source_of_adds_the_mean_offset():
    curve = [(100e-12 + 100e-12, 100e-12, 1e-14), (-20e-12 + 120e-12, -20e-12, -2e-15)]
    assert model.source_of(curve, 5e-12) == pytest.approx(115e-12, abs=1e-18)
    assert model.source_of(curve, -5e-12) == pytest.approx(105e-12, abs=1e-18)


def kinked_curve(lock, gain=1.3 * GAIN, sign=1):
    """[(phase, charge)] that rises at gain within NEAR_LOCK of lock and at 0.4 gain beyond it, on the fine grid
    about lock and at coarse points out to 1.2 ns."""
    steps = round(model.NEAR_LOCK / model.FINE_STEP)
    fine = [lock + step * model.FINE_STEP for step in range(-steps, steps + 1)]
    far = [lock + side * distance for side in (-1, 1) for distance in (1.5 * model.NEAR_LOCK, 100e-12, 1200e-12)]

    def charge(phase):
        distance = abs(phase - lock)
        bent = min(distance, model.NEAR_LOCK) + 0.4 * max(distance - model.NEAR_LOCK, 0.0)
        return sign * numpy.sign(phase - lock) * gain * bent

    return [(phase, charge(phase)) for phase in sorted(fine + far)]


@pytest.mark.parametrize("lock", [-15e-12, 0.0, 12e-12])
def test_detector_gain_is_the_slope_near_the_lock(lock):
    curve = kinked_curve(lock)
    assert model.lock_phase(curve) == pytest.approx(lock, abs=1e-16)
    assert model.detector_gain(curve) == pytest.approx(1.3 * GAIN, rel=1e-9)


def test_detector_gain_needs_points_on_both_sides():
    curve = [(phase, 1e-4 * phase) for phase in (5e-12, 10e-12, 20e-12, 100e-12)]
    with pytest.raises(waves.MeasurementError):
        model.detector_gain(curve)


def test_detector_gain_of_a_swapped_pump_fails():
    with pytest.raises(waves.MeasurementError):
        model.detector_gain(kinked_curve(0.0, sign=-1))


def pump_log(points, skip=None):
    text = ""
    for index, vtune in enumerate(points):
        if index == skip:
            continue
        text += f"pump at {vtune:.4f}\nup_a = {100e-6 + index * 1e-6:.6e}\ndn_a = {99e-6 - index * 1e-6:.6e}\n"
    return text


def test_pump_currents_in_order():
    points = model.vtune_points(VDD)
    found = model.pump_currents(pump_log(points), points)
    assert found[0] == pytest.approx((100e-6, 99e-6))
    assert found[-1] == pytest.approx((104e-6, 95e-6))


def test_pump_currents_with_a_missing_point_fail():
    points = model.vtune_points(VDD)
    with pytest.raises(waves.MeasurementError):
        model.pump_currents(pump_log(points, skip=2), points)


def test_pump_currents_of_a_garbled_log_fail():
    points = model.vtune_points(VDD)
    text = pump_log(points).replace("dn_a = ", "dn_a : ", 1)
    with pytest.raises(Exception):
        model.pump_currents(text, points)


COARSE = tuple(sorted(phase for deck in model.COARSE_DECKS for phase in deck))


def fitted(ring_scale=1.0, phases=COARSE):
    points = list(model.vtune_points(VDD))
    return {"vdd": VDD, "vtune": points, "ref_delay": 150e-12, "div_delay": 400e-12, "r1": 10e3, "c1": 40e-12,
            "c2": 0.64e-12, "icp_unit": 12.5e-6, "code": 2,
            "band0": [ring_scale * value for value in (3.3e9, 3.5e9, 3.7e9, 3.9e9, 4.1e9)],
            "band16": [ring_scale * value for value in (2.6e9, 2.77e9, 2.94e9, 3.11e9, 3.27e9)],
            "band31": [ring_scale * value for value in (2.0e9, 2.12e9, 2.24e9, 2.36e9, 2.48e9)],
            "up_share": [1.01, 1.0, 1.0, 0.99, 0.8], "dn_share": [0.7, 0.99, 1.0, 1.0, 1.01],
            "phase": list(phases), "charge_per_amp": [1.0 * phase for phase in phases],
            "detector_gain_per_amp": 1.5, "tune_vtune": [0.3, 0.6, 0.9], "tune_pole_hz": [22e6, 29e6, 34e6]}


def test_params_text_holds_every_name():
    text = model.params_text(fitted(), "typ")
    for name in ("VDD", "REF_DELAY", "DIV_DELAY", "R1", "C1", "C2", "ICP_UNIT", "VTUNE_POINTS", "PHASE_POINTS",
                 "TUNE_POINTS"):
        assert f"localparam " in text and f" {name} = " in text
    for name in ("vtune_point", "ring_hz_band0", "ring_hz_band16", "ring_hz_band31", "up_share", "dn_share", "phase_point",
                 "charge_per_amp", "tune_point", "tune_pole_hz"):
        assert f"function automatic real {name}(input int i);" in text
    assert "localparam int VTUNE_POINTS = 5;" in text
    assert f"localparam int PHASE_POINTS = {len(COARSE)};" in text
    assert "    4: ring_hz_band0 = 4.100000000e+09;" in text
    assert "localparam int TUNE_POINTS = 3;" in text
    assert "    1: tune_pole_hz = 2.900000000e+07;" in text


def test_params_text_holds_the_fine_points():
    phases = [-1200e-12, -500e-12, -200e-12, -100e-12, -50e-12, -30e-12] + [step * 2e-12 for step in range(-10, 11)] + \
        [30e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1200e-12]
    text = model.params_text(fitted(phases=phases), "slow")
    assert len(phases) > 32
    assert f"localparam int PHASE_POINTS = {len(phases)};" in text
    assert f"    {len(phases) - 1}: phase_point = 1.200000000e-09;" in text
    assert "    16: phase_point = 0.000000000e+00;" in text
    assert f"    {len(phases) - 1}: charge_per_amp = 1.200000000e-09;" in text


def test_margins_use_the_kept_band_and_the_tabled_code():
    bands = {0: 30, 1: 19, 2: 9}
    found = model.margins(fitted(), bands)
    assert sorted(found) == [0, 1, 2]
    for ratio, figures in found.items():
        values = figures["loop"]
        assert values["band"] == bands[ratio]
        assert values["icp_a"] == pytest.approx(12.5e-6 * loop_model.pump_units(values["code"]))
        assert values["detector_gain"] == pytest.approx(1.5 * values["icp_a"])
        assert 0 < figures["pm_deg"] < 90
        assert 1e6 < figures["crossover_hz"] < 20e6


@pytest.mark.parametrize("gain, name", [(1.2, "pm_kd12_deg"), (1.4, "pm_kd14_deg")])
def test_margins_at_the_ends_of_the_near_lock_fit(gain, name):
    """A fit whose measured Kd is 1.2 or 1.4 Icp gives that end's margin exactly, and the other end differs."""
    found = model.margins(dict(fitted(), detector_gain_per_amp=gain), {2: 4})[2]
    assert found[name] == pytest.approx(found["pm_deg"], abs=1e-9)
    other = "pm_kd14_deg" if name == "pm_kd12_deg" else "pm_kd12_deg"
    assert abs(found[other] - found["pm_deg"]) > 0.1


def test_margins_print_every_figure(capsys):
    found = model.margins(fitted(), {0: 30, 1: 19, 2: 9})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for ratio, figures in found.items():
        n = figures["loop"]["n"]
        assert float(printed[f"pm_n{n}_deg"]) == pytest.approx(figures["pm_deg"], abs=1e-3)
        assert float(printed[f"pm_kd12_n{n}_deg"]) == pytest.approx(figures["pm_kd12_deg"], abs=1e-3)
        assert float(printed[f"pm_kd14_n{n}_deg"]) == pytest.approx(figures["pm_kd14_deg"], abs=1e-3)
        assert float(printed[f"closed_bw_n{n}_mhz"]) == pytest.approx(figures["closed_bw_hz"] / 1e6, abs=1e-4)


def test_closed_bandwidth_of_the_margins():
    """The fitted loop is type 2 with its zero far below the crossover, so T peaks and the -3 dB point lies above it."""
    found = model.margins(fitted(), {2: 9})[2]
    assert found["closed_bw_hz"] == pytest.approx(loop_model.closed_bandwidth(found["loop"]), rel=1e-9)
    assert 1.2 * found["crossover_hz"] < found["closed_bw_hz"] < 2.5 * found["crossover_hz"]


def test_closed_bandwidth_follows_the_detector_gain():
    slow = model.margins(dict(fitted(), detector_gain_per_amp=0.75), {2: 9})[2]
    fast = model.margins(fitted(), {2: 9})[2]
    assert fast["closed_bw_hz"] > 1.5 * slow["closed_bw_hz"]


def margin_figures(pm, kd12, kd14):
    return {"loop": {}, "pm_deg": pm, "crossover_hz": 3e6, "closed_bw_hz": 5e6, "pm_kd12_deg": kd12, "pm_kd14_deg": kd14}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_margins_in_either_order(order):
    figures = {0: margin_figures(60.0, 59.0, 57.5), 1: margin_figures(58.0, 57.0, 56.0),
               2: margin_figures(59.0, 58.0, 55.5)}
    loops = {ratio: figures[ratio] for ratio in order}
    assert model.worst_margins(loops) == (58.0, 55.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_margins_take_the_measured_kd_when_it_is_worst(order):
    figures = {0: margin_figures(54.0, 56.0, 55.0), 1: margin_figures(57.0, 56.5, 54.5)}
    loops = {ratio: figures[ratio] for ratio in order}
    assert model.worst_margins(loops) == (54.0, 54.0)


def test_worst_margins_of_no_ratio_fail():
    with pytest.raises(waves.MeasurementError):
        model.worst_margins({})


def ring_table(frequency, stop, start=0.0, swing=0.3):
    time = numpy.arange(0, stop, 1e-12)
    wave = numpy.where(time >= start, swing * numpy.sin(2 * math.pi * frequency * time), 0.0)
    return {"time": time, "v(ip)": 1.4 + wave / 2, "v(in)": 1.4 - wave / 2}


@pytest.mark.parametrize("frequency", [2.4e9, 3.2e9, 5.8e9])
def test_ring_frequency_of_a_sine(frequency):
    assert model.ring_frequency(ring_table(frequency, 0.6e-9 + 10 / frequency), "sine") == pytest.approx(frequency, rel=1e-4)


def test_ring_frequency_with_too_few_cycles_fails():
    with pytest.raises(waves.MeasurementError):
        model.ring_frequency(ring_table(3.2e9, 0.6e-9 + 4 / 3.2e9), "short")


def test_ring_frequency_of_a_stopped_ring_fails():
    table = ring_table(3.2e9, 6e-9)
    table["v(ip)"] = numpy.where(table["time"] > 4e-9, 1.4, table["v(ip)"])
    table["v(in)"] = numpy.where(table["time"] > 4e-9, 1.4, table["v(in)"])
    with pytest.raises(waves.MeasurementError):
        model.ring_frequency(table, "stopped")


def test_ring_frequency_of_a_chirp_fails():
    time = numpy.arange(0, 6e-9, 1e-12)
    wave = numpy.sin(2 * math.pi * (3.0e9 * time + 0.5 * 1e17 * time ** 2))
    with pytest.raises(waves.MeasurementError):
        model.ring_frequency({"time": time, "v(ip)": wave, "v(in)": -wave}, "chirp")


COLD_OUTPUT = "model: compiling\ncoldstart_us = 10.1950\nlock_final = 1\nband = 6\npump_code = 2\nvtune_final = 0.589739\n"


def test_cold_start_figures():
    found = model.cold_start(COLD_OUTPUT)
    assert found == {"coldstart_us": pytest.approx(10.195), "band": 6, "pump_code": 2, "vtune_final": pytest.approx(0.589739)}


@pytest.mark.parametrize("output", [COLD_OUTPUT.replace("coldstart_us = 10.1950\n", ""),
                                    COLD_OUTPUT + "coldstart_us = 11.0\n",
                                    COLD_OUTPUT.replace("10.1950", "-1"),
                                    COLD_OUTPUT.replace("10.1950", "ten"),
                                    COLD_OUTPUT.replace("band = 6", "band = 40"),
                                    COLD_OUTPUT.replace("pump_code = 2\n", ""), ""])
def test_garbled_cold_start_fails(output):
    with pytest.raises(waves.MeasurementError):
        model.cold_start(output)


def test_middle_band_bow_from_the_hold_level():
    at_hold = {0: 4.0e9, 16: 2.6e9, 31: 2.0e9}
    line = (15 / 31) / 4.0e9 + (16 / 31) / 2.0e9
    bow = model.middle_bow(at_hold)
    assert bow == pytest.approx((1 / 2.6e9) / line)
    ends = {"band0": [3.8e9, 4.0e9, 4.2e9], "band31": [1.9e9, 2.0e9, 2.1e9]}
    middle = model.middle_band(ends, bow)["band16"]
    assert middle[1] == pytest.approx(2.6e9)
    assert middle[0] < middle[1] < middle[2]
    assert model.middle_band(ends, 1.0)["band16"][0] == pytest.approx(1 / ((15 / 31) / 3.8e9 + (16 / 31) / 1.9e9))


def test_expected_span_on_each_side_of_the_hold_level():
    assert model.expected_span(3.0e9, 0.3, 0.6) == pytest.approx((3.09e9, 2.4e9))
    assert model.expected_span(3.0e9, 0.9, 0.6) == pytest.approx((3.9e9, 2.91e9))
    fast, slow = model.expected_span(3.0e9, 0.0, 0.6)
    assert slow < 0.85 * 3.0e9 < fast


def tails(frequency, poles, gain=1.2e-3):
    """Tail current per volt of vtune through the given real poles."""
    s = 1j * numpy.asarray(frequency) / numpy.asarray(poles)[:, None]
    return gain / numpy.prod(1 + s, axis=0)


TUNE_SWEEP = numpy.logspace(4, 9, 201)


@pytest.mark.parametrize("pole", [25e6, 50e6])
def test_tune_pole_of_a_single_pole(pole):
    found, bandwidth, lag = model.tune_pole(TUNE_SWEEP, tails(TUNE_SWEEP, [pole]))
    assert found == pytest.approx(pole, rel=5e-3)
    assert bandwidth == pytest.approx(pole, rel=1e-3)
    assert lag == pytest.approx(math.degrees(math.atan(5e6 / pole)), abs=0.05)


def test_tune_pole_of_two_poles_matches_the_lag_at_the_aim():
    found, bandwidth, lag = model.tune_pole(TUNE_SWEEP, tails(TUNE_SWEEP, [40e6, 80e6]))
    expected = math.degrees(math.atan(5 / 40) + math.atan(5 / 80))
    assert lag == pytest.approx(expected, abs=0.05)
    assert found == pytest.approx(5e6 / math.tan(math.radians(expected)), rel=5e-3)
    assert found < 30e6 and bandwidth < 40e6


def test_tune_pole_of_a_falling_response_fails():
    with pytest.raises(waves.MeasurementError):
        model.tune_pole(TUNE_SWEEP, -tails(TUNE_SWEEP, [40e6]))


def test_tune_pole_of_a_flat_response_fails():
    with pytest.raises(waves.MeasurementError):
        model.tune_pole(TUNE_SWEEP, tails(TUNE_SWEEP, [1e12]))


@pytest.mark.parametrize("cut", ["short", "nan", "narrow", "reversed"])
def test_tune_pole_of_garbled_sweeps_fails(cut):
    frequency, current = TUNE_SWEEP.copy(), tails(TUNE_SWEEP, [40e6])
    if cut == "short":
        frequency, current = frequency[:5], current[:5]
    elif cut == "nan":
        current[30] = numpy.nan
    elif cut == "narrow":
        frequency, current = frequency[:120], current[:120]
    else:
        frequency, current = frequency[::-1], current[::-1]
    with pytest.raises(waves.MeasurementError):
        model.tune_pole(frequency, current)


def test_tune_poles_read_each_point(tmp_path):
    for index, pole in enumerate((20e6, 30e6)):
        current = tails(TUNE_SWEEP, [pole])
        lines = ["frequency tail_re tail_im"] + [f"{f:.6e} {c.real:.9e} {c.imag:.9e}" for f, c in zip(TUNE_SWEEP, current)]
        (tmp_path / f"tune_{index}.txt").write_text("\n".join(lines) + "\n")
    found = model.tune_poles(tmp_path, [0.3, 0.6])
    assert [pole for pole, _, _ in found] == [pytest.approx(20e6, rel=5e-3), pytest.approx(30e6, rel=5e-3)]


def test_tune_poles_of_a_missing_point_fail(tmp_path):
    lines = ["frequency tail_re"] + [f"{f:.6e} 1e-3" for f in TUNE_SWEEP]
    (tmp_path / "tune_0.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.MeasurementError):
        model.tune_poles(tmp_path, [0.3])
    with pytest.raises(waves.MeasurementError):
        model.tune_poles(tmp_path / "none", [0.3])


def test_tune_deck_sweeps_every_point():
    deck = model.tune_deck("header.spice", "cells.spice", [0.3, 0.6, 0.9])
    assert deck.count("alter vtune dc=") == 3 and "alter vtune dc=0.9000" in deck
    assert all(f"wrdata tune_{index}.txt tail_re tail_im" in deck for index in range(3))
    assert "xcore core_vcc 0 vbn vtn" in deck and "xtune vcc vdd 0 vdd vtune vbn vtn tune_vi" in deck


def test_crossover_span_takes_both_ends_in_either_order():
    loops = {0: {"crossover_hz": 3.9e6}, 1: {"crossover_hz": 3.4e6}, 2: {"crossover_hz": 4.2e6}}
    assert model.crossover_span(loops) == (3.4e6, 4.2e6)
    assert model.crossover_span(dict(reversed(list(loops.items())))) == (3.4e6, 4.2e6)
    with pytest.raises(waves.MeasurementError):
        model.crossover_span({})
