# Jitter budget tests

import math

import numpy
import pytest

from benches.lib import ngspice, waves
from model import jitter

FREE_LOOP = {"n": 10, "fref": 1e15, "ring_gain_hz_per_v": 1e9, "detector_gain": 1e-4, "r1": 1e4, "c1": 1e-9,
             "c2": 1e-18, "tune_pole_hz": 1e18}


def report(message):
    print(f"test_jitter: {message}", flush=True)


def test_white_noise_matches_the_textbook_form():
    report("white current into a cosine ISF")
    phase = numpy.arange(24) / 24
    gamma = 0.5 * math.sqrt(2) * numpy.cos(2 * math.pi * phase)
    charge_max = 50e-15
    offset = numpy.array([1e6])

    # Check one node against the hand value 10 log(0.25 * 1e-22 / (2 * (50 fC)^2 * (2 pi 1 MHz)^2)) = -98.97 dBc/Hz
    single = jitter.hajimiri_dbc(offset, 0.5, 1e-22, charge_max)[0]
    assert single == pytest.approx(-98.97, abs=0.02)

    # Expect four nodes in power, 6.02 dB over one, within 10 % (0.41 dB)
    ring = jitter.ring_phase_dbc(offset, phase, gamma / charge_max, numpy.full(24, 1e-22), numpy.zeros((24, 1)))[0]
    assert ring == pytest.approx(single + 10 * math.log10(4), abs=0.41)

    # Double the noise power for 3 dB more
    double = jitter.ring_phase_dbc(offset, phase, gamma / charge_max, numpy.full(24, 2e-22), numpy.zeros((24, 1)))[0]
    assert double - ring == pytest.approx(3.01, abs=0.05)


def test_flicker_needs_the_isf_mean():
    report("flicker through the DC of the ISF")
    phase = numpy.arange(24) / 24
    offset = numpy.array([1e4, 1e5])
    flicker = numpy.outer(numpy.ones(24), 1e-20 * 1e6 / offset)
    odd = numpy.cos(2 * math.pi * phase) / 50e-15
    none = jitter.ring_phase_dbc(offset, phase, odd, numpy.zeros(24), flicker)
    assert numpy.all(none < -250)

    # Add a DC of 0.1 for 8 (Gamma_dc / q_max)^2 S_f / (2 w^2) and a 1/f^3 slope
    shifted = odd + 0.1 / 50e-15
    found = jitter.ring_phase_dbc(offset, phase, shifted, numpy.zeros(24), flicker)
    expected = 10 * numpy.log10(8 * (0.1 / 50e-15) ** 2 * 1e-20 * 1e6 / offset / (2 * (2 * math.pi * offset) ** 2))
    assert found == pytest.approx(expected, abs=0.05)
    assert found[0] - found[1] == pytest.approx(30, abs=0.05)


def test_cycle_weights_of_uneven_points():
    report("weights of uneven points on a cycle")
    weights = jitter.cycle_weights([0.9, 0.1, 0.2, 0.5])
    assert weights.sum() == pytest.approx(1)
    assert weights == pytest.approx([0.3, 0.15, 0.2, 0.35])


def test_loop_shaping_of_a_known_loop():
    report("shaping of a loop with its crossover at 15.9 MHz")

    # Find unity gain where Kd R1 Kv / (N 2 pi f) = 1
    crossover = 1e8 / (2 * math.pi)
    assert abs(jitter.open_loop(FREE_LOOP, [crossover])[0]) == pytest.approx(1, rel=0.01)
    reference_side, ring_side = jitter.shaping(FREE_LOOP, numpy.array([1e3, 1e10]))
    assert reference_side[0] == pytest.approx(100, rel=0.01)
    assert reference_side[1] < 1e-2
    assert ring_side[0] < 1e-6
    assert ring_side[1] == pytest.approx(1, rel=0.01)

    # Expect 9 degrees of detector delay at 5 MHz with a 100 MHz reference
    delayed = dict(FREE_LOOP, fref=100e6)
    lost = numpy.angle(jitter.open_loop(FREE_LOOP, [5e6])[0] / jitter.open_loop(delayed, [5e6])[0], deg=True)
    assert lost == pytest.approx(9.0, abs=0.01)

    # Expect the tails' pole at 50 MHz to cost atan(0.1) at 5 MHz and to leave the gain at low offsets
    lagged = dict(FREE_LOOP, tune_pole_hz=50e6)
    ratio = jitter.open_loop(lagged, [1e3, 5e6]) / jitter.open_loop(FREE_LOOP, [1e3, 5e6])
    assert -numpy.angle(ratio[1], deg=True) == pytest.approx(math.degrees(math.atan(0.1)), abs=0.01)
    assert abs(ratio[0]) == pytest.approx(1, rel=1e-6)


def test_integration_of_known_spectra():
    report("integration of flat and 1/f^2 spectra")
    frequency = jitter.offset_grid()

    # Integrate a flat -100 dBc/Hz at 6.4 GHz, sqrt(2e-10 * 49.99e6) / (2 pi 6.4e9) = 2.4866 ps
    flat = jitter.rms_jitter(frequency, numpy.full(len(frequency), -100.0), 6.4e9)
    assert flat * 1e12 == pytest.approx(2.4866, rel=0.001)

    # Integrate -100 dBc/Hz at 1 MHz falling 20 dB a decade, sqrt(200 (1e-4 - 2e-8)) / (2 pi 6.4e9) = 3.5167 ps
    sloped = jitter.rms_jitter(frequency, -100 - 20 * numpy.log10(frequency / 1e6), 6.4e9)
    assert sloped * 1e12 == pytest.approx(3.5167, rel=0.001)


def test_integration_refuses_a_short_or_broken_spectrum():
    report("short and broken spectra")
    frequency = numpy.logspace(5, 7, 20)
    with pytest.raises(waves.MeasurementError):
        jitter.rms_jitter(frequency, numpy.full(20, -100.0), 6.4e9)
    grid = jitter.offset_grid()
    level = numpy.full(len(grid), -100.0)
    level[7] = numpy.nan
    with pytest.raises(waves.MeasurementError):
        jitter.rms_jitter(grid, level, 6.4e9)


def test_edge_noise_sampled_at_the_edges():
    report("flat spectrum of white edge jitter")

    # Spread 1 ps rms on 6.4 GHz edges over 3.2 GHz, so the band holds sqrt(50e6 / 3.2e9) of it
    frequency = jitter.offset_grid()
    level = jitter.dbc(jitter.edge_phase_psd(1e-12, 6.4e9, 6.4e9, len(frequency)))
    assert jitter.rms_jitter(frequency, level, 6.4e9) == pytest.approx(1e-12 * math.sqrt(49.99e6 / 3.2e9), rel=0.001)


def quadrature_ring(steps, times, frequency=3e9, stop=6e-9):
    """Ideal quadrature phases whose phase steps by each of steps at each of times."""
    time = numpy.arange(0, stop, 1 / (frequency * 400))
    phase = 2 * math.pi * frequency * time
    for step, kick in zip(steps, times):
        phase = phase + step * (time > kick + jitter.KICK_WIDTH / 2)
    return {"time": time, "v(ip)": 0.2 * numpy.sin(phase), "v(in)": -0.2 * numpy.sin(phase),
            "v(qp)": -0.2 * numpy.cos(phase), "v(qn)": 0.2 * numpy.cos(phase)}


@pytest.mark.parametrize("sign", [1, -1])
def test_kick_fit_recovers_phase_steps_of_either_sign(sign):
    report(f"kick fit with steps of sign {sign}")
    frequency = 3e9
    period = 1 / frequency
    times = 1e-9 + 2 * period + period * (1 + 1 / 24) * numpy.arange(12)
    steps = sign * 0.01 * (1 + numpy.arange(12) / 12)
    table = quadrature_ring(steps, times, frequency)
    phases, shifts, fitted, residual = jitter.edge_fit(table, times, period, 1e-9)

    # Expect an earlier edge for a phase advance, a shift of -step / (2 pi f)
    assert shifts == pytest.approx(-steps / (2 * math.pi * frequency), rel=0.02, abs=2e-16)
    assert fitted == pytest.approx(period, rel=1e-4)
    # Place each kick on the phase that the earlier steps have moved
    before = numpy.concatenate([[0], numpy.cumsum(steps)[:-1]]) / (2 * math.pi)
    expected = ((times + jitter.KICK_WIDTH / 2) * frequency + before) % 1
    assert numpy.abs((phases - expected + 0.5) % 1 - 0.5).max() < 0.01


def test_kick_fit_fails_on_a_stopped_ring():
    report("kick fit on a ring that stops")
    time = numpy.linspace(0, 6e-9, 3000)
    flat = {"time": time, "v(ip)": numpy.zeros(3000), "v(in)": numpy.zeros(3000), "v(qp)": numpy.zeros(3000),
            "v(qn)": numpy.zeros(3000)}
    with pytest.raises(waves.MeasurementError):
        jitter.edge_fit(flat, [2e-9, 3e-9], 1 / 3e9, 1e-9)


@pytest.mark.parametrize("ring_hz", [2.8e9, 3.6e9])
def test_ring_far_from_the_loop_fails(ring_hz):
    report(f"ring at {ring_hz / 1e9} GHz for a 3.2 GHz loop")
    jitter.check_ring(3.3e9, jitter.TYPICAL_LOOP)
    jitter.check_ring(3.1e9, jitter.TYPICAL_LOOP)
    with pytest.raises(waves.MeasurementError):
        jitter.check_ring(ring_hz, jitter.TYPICAL_LOOP)


def test_missing_and_garbled_noise_output_fails(tmp_path):
    report("missing, garbled and negative noise output")
    with pytest.raises(waves.MeasurementError):
        jitter.read_spectrum(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency onoise_spectrum\n 1.0e3 4.0e-9\n 1.0e4 nan?\n")
    with pytest.raises(waves.MeasurementError):
        jitter.read_spectrum(garbled)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(" time v(out)\n 0 1\n 1 2\n")
    with pytest.raises(waves.MeasurementError):
        jitter.read_spectrum(wrong)
    negative = tmp_path / "negative.txt"
    negative.write_text(" frequency onoise_spectrum\n 1.0e3 4.0e-9\n 1.0e4 -1.0e-9\n")
    with pytest.raises(waves.MeasurementError):
        jitter.read_spectrum(negative)


def test_missing_integrated_noise_fails():
    report("log without the integrated noise")
    with pytest.raises(ngspice.SimulationError):
        jitter.integrated("noise1.onoise_spectrum = 3e-9\n", "noise2")
    assert jitter.integrated("noise2.onoise_total = 2.5e-04\n", "noise2") == pytest.approx(2.5e-4)


def test_detector_pulse_width_and_a_missing_pulse():
    report("detector pulse width in lock")
    time = numpy.linspace(0, 25e-9, 25001)
    up = numpy.where((time % 10e-9 > 1e-9) & (time % 10e-9 < 1.2e-9), 1.2, 0.0)
    dn = numpy.where((time % 10e-9 > 1e-9) & (time % 10e-9 < 1.3e-9), 1.2, 0.0)
    duty, width = jitter.pulse_duty({"time": time, "v(up)": up, "v(dn)": dn}, 1.2, 100e6)
    assert width == pytest.approx(250e-12, abs=2e-12)
    assert duty == pytest.approx(0.025, rel=0.01)
    with pytest.raises(waves.MeasurementError):
        jitter.pulse_duty({"time": time, "v(up)": numpy.zeros_like(time), "v(dn)": dn}, 1.2, 100e6)


def test_pump_code_bits_of_the_loop_code():
    report("pump codes")
    assert jitter.pump_code({"code": 2}) == [0, 1, 0]
    assert jitter.pump_code({"code": 3}) == [1, 1, 0]
    assert jitter.pump_code({"code": 6}) == [0, 1, 1]
    for code in (8, -1, None):
        with pytest.raises(waves.MeasurementError):
            jitter.pump_code({"code": code})
    with pytest.raises(waves.MeasurementError):
        jitter.pump_code({})


def test_budget_refuses_an_incomplete_loop(tmp_path):
    report("budget with a loop that lacks its filter")
    loop = {key: value for key, value in jitter.TYPICAL_LOOP.items() if key != "c2"}
    with pytest.raises(waves.MeasurementError):
        jitter.budget("header.spice", "cells.spice", tmp_path, loop)


def test_schematic_includes_only_what_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt ring_core vcc vss\n.ends\n  .SUBCKT Cap_Bank a b\n.ends\n")
    lines = jitter.schematic_includes(netlist, ("ring_stage", "cap_bank")).split("\n")
    assert lines == [f".include {jitter.ROOT / 'spice' / 'ring_stage.spice'}"]
    assert jitter.schematic_includes(netlist, ("cap_bank",)) == ""


def test_schematic_includes_of_a_missing_cell_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    with pytest.raises(waves.MeasurementError, match="nokit_stage"):
        jitter.schematic_includes(netlist, ("nokit_stage",))
    with pytest.raises(FileNotFoundError):
        jitter.schematic_includes(tmp_path / "absent.spice", ("doubler",))


def test_kick_deck_holds_the_ring_with_its_doubler_outputs(tmp_path):
    deck = jitter.kick_deck(("header", "netlist"), jitter.TYPICAL_LOOP, "kicks_0", [1e-9, 2e-9], 1e-15, 3e-9)
    assert "vbn ip in qp qn dbl_p dbl_n ring\n" in deck
    assert "xloads vcc vcc vcc vcc vdd 0 ip in qp qn vbn dbl_p dbl_n fwd_p fwd_n ring_loads" in deck
