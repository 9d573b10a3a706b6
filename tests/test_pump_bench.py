# Pump bench tests

import math

import numpy
import pytest

from benches import pump, ring
from benches.lib import ngspice, waves
from synthetic import corners, figures, grid, pulses, write_table

CORNER = {"name": "typ", "vdd": 1.2, "vcc": 1.8, "temp": 25.0, "seed": ""}
FIRST_PULSE = 1.5e-9


def pulse_train(widths, first=FIRST_PULSE, stop=201.2e-9, step=25e-12, edge=20e-12):
    """Time grid and 0 to 1.2 V pulses of the given widths, one each 10 ns from first."""
    rises = first + 10e-9 * numpy.arange(len(widths))
    time = grid(stop, step, corners(rises, widths, edge))
    return time, pulses(time, rises, widths, edge, 0.0, 1.2)


def test_pulse_width_mean_after_start():
    widths = [300e-12] * 5 + [120e-12, 130e-12, 110e-12, 125e-12, 115e-12] * 2
    time, signal = pulse_train(widths)
    assert pump.pulse_width(time, signal, 0.6, 50e-9) == pytest.approx(120e-12, abs=1e-15)


def test_pulse_width_of_an_inverted_signal_is_the_low_time():
    time, signal = pulse_train([120e-12] * 15)
    assert pump.pulse_width(time, 1.2 - signal, 0.6, 20e-9) == pytest.approx(10e-9 - 120e-12, abs=1e-15)


def test_pulse_width_skips_a_pulse_cut_by_the_record_end():
    widths = [120e-12] * 10
    time, signal = pulse_train(widths, first=1.5e-9, stop=92e-9)
    signal[time > 91.55e-9] = 1.2
    assert pump.pulse_width(time, signal, 0.6, 0.0) == pytest.approx(120e-12, abs=1e-15)


def test_pulse_width_with_too_few_pulses_fails():
    time, signal = pulse_train([120e-12] * 15)
    with pytest.raises(waves.MeasurementError):
        pump.pulse_width(time, signal, 0.6, 70e-9)
    with pytest.raises(waves.MeasurementError):
        pump.pulse_width(time, numpy.zeros_like(time), 0.6, 0.0)


def lock_table(amplitude=0.5e-3, drift=2e3, up=130e-12, dn=110e-12, stop=201.2e-9, phase=0.0, charge=2e-15):
    """Lock-run table: vtune with a drift and a 100 MHz ripple, detector pulses, supply currents and
    a 100 ps current packet of the given charge into the filter after each up pulse.

    The ripple is a cosine at the start of the measured window, delayed by phase cycles.
    """
    rises = FIRST_PULSE + 10e-9 * numpy.arange(21)
    rises = rises[rises + 1e-9 < stop]
    packets = rises + 1e-9
    time = grid(stop, 25e-12, corners(rises, up, 20e-12) + corners(rises, dn, 20e-12) + corners(packets, 100e-12, 20e-12))
    start = 1e-9 + pump.SETTLE_CYCLES / pump.REFERENCE_HZ
    vtune = 0.6 + drift * (time - 150e-9) + amplitude * numpy.cos(2 * math.pi * (100e6 * (time - start) - phase))
    return {
        "time": time,
        "v(vtune)": vtune,
        "v(up)": pulses(time, rises, up, 20e-12, 0.0, 1.2),
        "v(dn)": pulses(time, rises, dn, 20e-12, 0.0, 1.2),
        "v(upb)": 1.2 - pulses(time, rises, up, 20e-12, 0.0, 1.2),
        "v(dnb)": 1.2 - pulses(time, rises, dn, 20e-12, 0.0, 1.2),
        "i(vvdd_ref)": numpy.where(time < 50e-9, -900e-6, -200e-6),
        "i(vvdd_pfd)": numpy.full_like(time, -50e-6),
        "i(vvdd_pump)": numpy.full_like(time, -300e-6),
        "i(vsense)": pulses(time, packets, 100e-12, 20e-12, 0.0, charge / 100e-12),
    }


def test_lock_figures():
    found = pump.lock_figures(lock_table(), 1.2)
    assert found["amplitude"] == pytest.approx(0.5e-3, rel=0.01)
    assert found["ripple_pp"] == pytest.approx(1.0e-3, rel=0.01)
    assert found["drift"] == pytest.approx(2e3, rel=0.05)
    middle = 1e-9 + (pump.SETTLE_CYCLES + pump.MEASURE_CYCLES / 2) / 100e6
    assert found["vtune"] == pytest.approx(0.6 + 2e3 * (middle - 150e-9), abs=2e-5)
    assert found["up_pulse"] == pytest.approx(130e-12, abs=1e-15)
    assert found["dn_pulse"] == pytest.approx(110e-12, abs=1e-15)
    assert found["i_ref"] == pytest.approx(200e-6)
    assert found["i_pfd"] == pytest.approx(50e-6)
    assert found["i_pump"] == pytest.approx(300e-6)


def test_lock_figures_refuse_a_run_that_began_away_from_its_initial_condition():
    table = lock_table()
    table["v(vtune)"] = table["v(vtune)"] - 0.3
    with pytest.raises(waves.MeasurementError, match="operating point failed"):
        pump.lock_figures(table, 1.2)


def test_lock_figures_with_a_falling_vtune():
    found = pump.lock_figures(lock_table(drift=-3e3, up=110e-12, dn=140e-12), 1.2)
    assert found["drift"] == pytest.approx(-3e3, rel=0.05)
    assert found["amplitude"] == pytest.approx(0.5e-3, rel=0.01)
    assert found["up_pulse"] == pytest.approx(110e-12, abs=1e-15)
    assert found["dn_pulse"] == pytest.approx(140e-12, abs=1e-15)


@pytest.mark.xfail(strict=True, reason="lock_figures takes the drift from a straight-line fit, which a 100 MHz ripple "
                                       "in sine phase to the window biases by about 12 A sin(phase) / (omega T^2): "
                                       "0.95 mV/us, or 0.16 fC in net_charge_fc, for a 0.5 mV ripple with no drift")
def test_lock_figures_drift_is_free_of_the_ripple_phase():
    found = pump.lock_figures(lock_table(drift=0.0, phase=0.25), 1.2)
    assert abs(found["drift"]) < 100


def test_lock_figures_of_a_short_or_incomplete_run_fail():
    with pytest.raises(waves.MeasurementError):
        pump.lock_figures(lock_table(stop=150e-9), 1.2)
    table = lock_table()
    del table["i(vvdd_pfd)"]
    with pytest.raises(KeyError):
        pump.lock_figures(table, 1.2)


def match_log(currents):
    blocks = [f"match at {vtune}\nup_ua = {up:.6e}\ndn_ua = {dn:.6e}\n" for vtune, (up, dn) in currents.items()]
    return "Circuit: * Pump up and dn currents\n" + "".join(blocks)


def fake_run(monkeypatch, log):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name, minutes=20: log)


def test_pump_currents_from_the_log(monkeypatch, tmp_path):
    currents = {0.3: (52.1, 50.0), 0.6: (50.4, 49.6), 0.9: (47.0, 50.2)}
    fake_run(monkeypatch, match_log(currents))
    found = pump.pump_currents(("header", "netlist", tmp_path), 2)
    assert set(found) == {0.3, 0.6, 0.9}
    for vtune, (up, dn) in currents.items():
        assert found[vtune] == pytest.approx((up, dn))


def test_pump_currents_of_a_missing_point_fail(monkeypatch, tmp_path):
    fake_run(monkeypatch, match_log({0.3: (52.1, 50.0), 0.9: (47.0, 50.2)}))
    with pytest.raises(waves.MeasurementError):
        pump.pump_currents(("header", "netlist", tmp_path), 2)


def test_pump_currents_of_a_missing_value_fail(monkeypatch, tmp_path):
    log = match_log({0.3: (52.1, 50.0), 0.6: (50.4, 49.6), 0.9: (47.0, 50.2)}).replace("dn_ua = 4.960000e+01", "")
    fake_run(monkeypatch, log)
    with pytest.raises(ngspice.SimulationError):
        pump.pump_currents(("header", "netlist", tmp_path), 2)


@pytest.mark.parametrize("up, dn", [(-50.0, 50.0), (50.0, -50.0), (50.0, 0.0)])
def test_pump_currents_of_the_wrong_sign_fail(monkeypatch, tmp_path, up, dn):
    fake_run(monkeypatch, match_log({0.3: (52.1, 50.0), 0.6: (up, dn), 0.9: (47.0, 50.2)}))
    with pytest.raises(waves.MeasurementError):
        pump.pump_currents(("header", "netlist", tmp_path), 2)


def test_filter_impedance():
    for frequency in (1e6, 100e6, 10e9):
        s = 2j * math.pi * frequency
        expected = abs(1 / (1 / (10e3 + 1 / (s * 40e-12)) + s * 0.64e-12))
        assert pump.filter_impedance(frequency) == pytest.approx(expected, rel=1e-9)
    assert pump.filter_impedance(1e3) == pytest.approx(1 / (2 * math.pi * 1e3 * 40.64e-12), rel=1e-3)
    assert pump.filter_impedance(20e9) == pytest.approx(1 / (2 * math.pi * 20e9 * 0.64e-12), rel=1e-3)
    with pytest.raises(ZeroDivisionError):
        pump.filter_impedance(0.0)


def ring_model(slope=0.2):
    """A ring whose period is bowed in the code as the ring bench finds it."""
    def frequency(code, vtune):
        line = 1 / (1 / 3.6e9 + code * (1 / 2.4e9 - 1 / 3.6e9) / 31)
        base = line / (1 - 0.13 * code * (31 - code) / (code + 15) / (16 * 15 / 31))
        return base * (1 + slope * (vtune - 0.6))

    def run_points(files, folder, points, prefix="ring", workers=1):
        return {(code, vtune): frequency(code, vtune) for code, vtune, *_ in points}
    return frequency, run_points


def test_ring_gain_is_the_forwarded_clock_gain(monkeypatch, tmp_path):
    frequency, run_points = ring_model()
    monkeypatch.setattr(ring, "run_points", run_points)
    band, gain, center = pump.ring_gain(("header", "netlist", tmp_path))
    # Band 17 runs at 3.229 GHz and band 18 at 3.167 GHz; a straight line in the period would give band 8 (3.19 GHz)
    assert band == 17
    ring_gain = (frequency(17, 0.65) - frequency(17, 0.55)) / 0.1
    assert gain == pytest.approx(2 * ring_gain, rel=1e-9)
    assert center == pytest.approx((frequency(17, 0.65) + frequency(17, 0.55)) / 2, rel=1e-9)


def test_ring_gain_of_a_ring_that_does_not_tune_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ring, "run_points", ring_model(slope=-0.2)[1])
    with pytest.raises(waves.MeasurementError):
        pump.ring_gain(("header", "netlist", tmp_path))
    frequency = ring_model()[0]
    monkeypatch.setattr(ring, "run_points", lambda files, folder, points, prefix="ring", workers=1: {
        (code, vtune): frequency(31 - code, vtune) for code, vtune, *_ in points})
    with pytest.raises(waves.MeasurementError):
        pump.ring_gain(("header", "netlist", tmp_path))


def trial_table(excursion=4e-3, stop=721e-9, up_high=False, vbn=0.86):
    """Trial-run table: vtune at a 0.6 V hold level with one bump of the given size, detector outputs low."""
    time = numpy.linspace(0, stop, 7211)
    vtune = 0.6 + excursion * numpy.exp(-((time - 300e-9) / 20e-9) ** 2)
    up = numpy.where((time > 400e-9) & (time < 400.2e-9), 1.2, 0.0) if up_high else numpy.zeros_like(time)
    return {"time": time, "v(vtune)": vtune, "v(up)": up, "v(dn)": numpy.zeros_like(time),
            "v(vbn)": numpy.full_like(time, vbn)}


@pytest.mark.parametrize("excursion", [4e-3, -6e-3, 12e-3])
def test_trial_excursion_of_a_bump_either_way(excursion):
    assert pump.trial_excursion(trial_table(excursion), 1.2) == pytest.approx(abs(excursion), rel=1e-3)


def test_trial_excursion_of_a_short_run_or_a_pulse_fails():
    with pytest.raises(waves.MeasurementError):
        pump.trial_excursion(trial_table(stop=500e-9), 1.2)
    with pytest.raises(waves.MeasurementError):
        pump.trial_excursion(trial_table(up_high=True), 1.2)
    with pytest.raises(waves.MeasurementError):
        pump.trial_excursion(trial_table(vbn=0.02), 1.2)
    table = trial_table()
    del table["v(dn)"]
    with pytest.raises(KeyError):
        pump.trial_excursion(table, 1.2)


@pytest.mark.parametrize("charge", [2e-15, -3e-15])
def test_cycle_charge_of_packets(charge):
    table = lock_table(charge=charge)
    found = pump.cycle_charge(table["time"], table["i(vsense)"], 101e-9, 10)
    assert found == pytest.approx(charge, rel=1e-6)


def test_cycle_charge_counts_whole_cycles_only():
    table = lock_table(charge=2e-15)
    # Five cycles from 101 ns hold five packets, so the mean stays 2 fC
    assert pump.cycle_charge(table["time"], table["i(vsense)"], 101e-9, 5) == pytest.approx(2e-15, rel=1e-6)
    assert pump.cycle_charge(table["time"], numpy.zeros_like(table["time"]), 101e-9, 5) == 0.0


def test_cycle_charge_beyond_the_record_fails():
    table = lock_table()
    with pytest.raises(waves.MeasurementError):
        pump.cycle_charge(table["time"], table["i(vsense)"], 101e-9, 11)
    with pytest.raises(waves.MeasurementError):
        pump.cycle_charge(numpy.array([]), numpy.array([]), 0.0, 1)


def test_code_bits():
    assert pump.code_bits(5) == "vc0 c0 0 {vdd*1}\nvc1 c1 0 {vdd*0}\nvc2 c2 0 {vdd*1}"
    assert pump.code_bits(2) == "vc0 c0 0 {vdd*0}\nvc1 c1 0 {vdd*1}\nvc2 c2 0 {vdd*0}"
    with pytest.raises(ValueError):
        pump.code_bits(8)


def run_bench(monkeypatch, tmp_path, capsys, currents, ring_found=(12, 2.3e9, 3.2e9), trial=None, table_code=None,
              worst_first=False):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    monkeypatch.setattr(ngspice, "signoff_files", lambda **_: (header, netlist, tmp_path))
    monkeypatch.setattr(ngspice, "corner", lambda: CORNER)

    # Run two charge codes, so that the bench must pick the worst
    monkeypatch.setattr(pump, "LINEAR_EVERY_CORNER", (0, 7))
    codes = []
    monkeypatch.setattr(pump, "pump_currents", lambda files, code, name="match": codes.append(code) or currents)
    if table_code is not None:
        monkeypatch.setattr(pump.pump_table, "code", lambda ratio, band: table_code)
    decks = {}

    def run(deck, folder, name, minutes=20):
        decks[name] = deck
        kind, _, rest = name.partition("_")
        code, _, part = rest.partition("_")
        tables = {"lock": lock_table, "trial": lambda: trial or trial_table(),
                  "kick": lambda: kick_table(left=0.01 * (8 - int(code) if worst_first else 1 + int(code))),
                  "linearity": lambda: linearity_table(bend=0.01 * (8 - int(code) if worst_first else 1 + int(code)),
                                                       part=int(part or 0))}
        if kind in tables:
            write_table(folder / f"{name}.txt", tables[kind]())
        return ""
    monkeypatch.setattr(ngspice, "run", run)
    level = tmp_path / "ring.spice"
    if ring_found:
        level.write_text("* ring\n")
    monkeypatch.setattr(ring, "LEVEL", level)
    monkeypatch.setattr(pump, "ring_gain", lambda files: ring_found)
    pump.bench()
    return figures(capsys.readouterr().out), codes, decks


@pytest.mark.parametrize("currents, worst", [
    ({0.3: (52.0, 50.0), 0.6: (50.4, 49.6), 0.9: (47.0, 50.0)}, 200 * -3.0 / 97.0),
    ({0.3: (47.0, 50.0), 0.6: (50.4, 49.6), 0.9: (52.0, 50.0)}, 200 * -3.0 / 97.0),
    ({0.3: (53.0, 50.0), 0.6: (50.4, 49.6), 0.9: (49.0, 50.0)}, 200 * 3.0 / 103.0),
    ({0.3: (49.0, 50.0), 0.6: (50.4, 49.6), 0.9: (53.0, 50.0)}, 200 * 3.0 / 103.0),
])
def test_bench_mismatch_is_the_worst_by_magnitude(monkeypatch, tmp_path, capsys, currents, worst):
    found, _, _ = run_bench(monkeypatch, tmp_path, capsys, currents)
    assert found["updn_mismatch_pct"] == pytest.approx(worst, abs=1e-3)
    assert found["updn_mismatch_pct_06"] == pytest.approx(200 * 0.8 / 100.0, abs=1e-3)
    up, dn = currents[0.3]
    assert found["updn_mismatch_pct_03"] == pytest.approx(200 * (up - dn) / (up + dn), abs=1e-3)


def test_bench_figures(monkeypatch, tmp_path, capsys):
    currents = {0.3: (52.0, 50.0), 0.6: (50.4, 49.6), 0.9: (47.0, 50.0)}
    found, codes, _ = run_bench(monkeypatch, tmp_path, capsys, currents)
    assert found["pump_code"] == pump.pump_table.code(2, 12)
    assert codes[0] == pump.pump_table.code(2, 12)
    assert found["kick_ringing_pct"] == pytest.approx(8.0, rel=0.02)
    # The worst code is code 7, whose table is bent most
    points = sorted(point for part in range(pump.LINEAR_PARTS)
                    for point in pump.charge_points(linearity_table(bend=0.08, part=part), 1.2, part)[0])
    assert found["charge_departure_pct"] == pytest.approx(100 * pump.departure(points, 50e-6)[0], abs=1e-3)
    assert found["charge_departure_pct_code0"] < found["charge_departure_pct"]
    assert found["dummy_excursion_mv"] == pytest.approx(30.0, rel=0.01)
    assert found["ring_band"] == 12
    assert found["kv_fwd_ghz_per_v"] == pytest.approx(2.3, abs=1e-4)
    assert found["icp_ua"] == pytest.approx(50.0, abs=0.01)
    assert found["reset_pulse_ps"] == pytest.approx(120.0, abs=0.1)
    assert found["reset_pulse_up_ps"] == pytest.approx(130.0, abs=0.1)
    assert found["reset_pulse_dn_ps"] == pytest.approx(110.0, abs=0.1)
    assert found["ripple_mv"] == pytest.approx(0.5, rel=0.01)
    assert found["ripple_pp_mv"] == pytest.approx(1.0, rel=0.01)
    assert found["net_charge_fc"] == pytest.approx(2.0, abs=1e-4)
    spur = 20 * math.log10(2.3e9 * 0.5e-3 / 200e6)
    assert found["spur_dbc"] == pytest.approx(spur, abs=0.1)

    # Check the estimate: 2 fC each 10 ns into the filter
    s = 2j * math.pi * 100e6
    impedance = abs(1 / (1 / (10e3 + 1 / (s * 40e-12)) + s * 0.64e-12))
    estimate = 20 * math.log10(2.3e9 * impedance * 2 * 2e-15 * 100e6 / 200e6)
    assert found["spur_estimate_dbc"] == pytest.approx(estimate, abs=0.02)
    assert found["spur_estimate_error_db"] == pytest.approx(estimate - spur, abs=0.1)
    assert found["search_excursion_mv"] == pytest.approx(4.0, abs=1e-3)
    assert found["i_pump_ua"] == pytest.approx(300.0, abs=0.1)
    assert found["i_pfd_ua"] == pytest.approx(50.0, abs=0.1)
    assert found["i_ref_buffer_ua"] == pytest.approx(100.0, abs=0.1)


def test_bench_takes_the_pump_code_from_the_table(monkeypatch, tmp_path, capsys):
    currents = {0.3: (52.0, 50.0), 0.6: (50.4, 49.6), 0.9: (47.0, 50.0)}
    found, codes, decks = run_bench(monkeypatch, tmp_path, capsys, currents, table_code=5)
    assert found["pump_code"] == 5
    assert codes[0] == 5 and sorted(codes[1:]) == [0, 7]
    for name in ("lock", "trial"):
        assert "vc0 c0 0 {vdd*1}\nvc1 c1 0 {vdd*0}\nvc2 c2 0 {vdd*1}" in decks[name]


@pytest.mark.parametrize("worst_first", [False, True])
def test_bench_takes_the_worst_kick_and_charge_curve(monkeypatch, tmp_path, capsys, worst_first):
    currents = {0.3: (52.0, 50.0), 0.6: (50.4, 49.6), 0.9: (47.0, 50.0)}
    found, _, _ = run_bench(monkeypatch, tmp_path, capsys, currents, worst_first=worst_first)
    assert found["kick_ringing_pct"] == pytest.approx(8.0, rel=0.02)
    points = sorted(point for part in range(pump.LINEAR_PARTS)
                    for point in pump.charge_points(linearity_table(bend=0.08, part=part), 1.2, part)[0])
    assert found["charge_departure_pct"] == pytest.approx(100 * pump.departure(points, 50e-6)[0], abs=1e-3)


def test_trial_deck_holds_the_detector_off():
    deck = pump.trial_deck("header.spice", "netlist.spice", 721e-9, 2)
    assert "vpump_en pump_en_src 0 0" in deck
    assert "vhold hold_src 0 {vdd}" in deck
    assert "xpfd vdd 0 ref div_out pump_en up upb dn dnb pfd" in deck
    assert "tran 2.000e-11 7.210000e-07" in deck


def test_bench_without_a_ring_fails(monkeypatch, tmp_path, capsys):
    currents = {0.3: (52.0, 50.0), 0.6: (50.4, 49.6), 0.9: (47.0, 50.0)}
    with pytest.raises(waves.MeasurementError, match="ring.spice is missing"):
        run_bench(monkeypatch, tmp_path, capsys, currents, ring_found=None)


def test_bench_with_a_pulse_during_the_trial_fails(monkeypatch, tmp_path, capsys):
    currents = {0.3: (52.0, 50.0), 0.6: (50.4, 49.6), 0.9: (47.0, 50.0)}
    with pytest.raises(waves.MeasurementError):
        run_bench(monkeypatch, tmp_path, capsys, currents, trial=trial_table(up_high=True))


def kick_table(left=0.01, first=1e-3, stop=pump.KICK_STOP, drift=0.0):
    """Kick-run table: each node at its own level, stepped by first at its kick and decaying so that the share left
    after KICK_DIES is left, with an optional slow drift before the kick."""
    time = grid(stop, 0.1e-9)
    table = {"time": time, "v(vtune)": numpy.full_like(time, 0.6)}
    decay = pump.KICK_DIES / -math.log(left)
    for index, (node, kick, _) in enumerate(pump.KICKS):
        after = numpy.clip(time - kick, 0, None)
        step = numpy.where(time > kick + 1e-13, first * numpy.exp(-after / decay), 0.0)
        table[f"v({node})"] = 0.4 + 0.2 * index + step + drift * time
    return table


@pytest.mark.parametrize("left", [0.5, 0.05, 0.001])
def test_ringing_reads_the_share_left(left):
    table = kick_table(left=left)
    node, kick, _ = pump.KICKS[0]
    first, share = pump.ringing(table["time"], table[f"v({node})"], kick)
    # The first sample after the kick has decayed for one 0.1 ns step
    assert first == pytest.approx(1e-3 * left ** (0.1e-9 / pump.KICK_DIES), rel=1e-3)
    # The largest move in the window after KICK_DIES is at its start
    assert share == pytest.approx(left, rel=0.02)


def test_ringing_of_a_growing_tone_is_over_one():
    time = grid(pump.KICK_STOP, 0.1e-9)
    kick = pump.KICKS[0][1]
    after = numpy.clip(time - kick, 0, None)
    tone = numpy.where(time >= kick, 1e-3 * numpy.exp(after / 100e-9) * numpy.sin(2 * math.pi * 55e6 * after + 0.3), 0.0)
    _, share = pump.ringing(time, 0.4 + tone, kick)
    assert share > 1


def test_ringing_of_a_node_moving_before_the_kick_fails():
    table = kick_table(drift=2e3)
    node, kick, _ = pump.KICKS[0]
    with pytest.raises(waves.MeasurementError, match="not settled"):
        pump.ringing(table["time"], table[f"v({node})"], kick)


def test_ringing_of_a_short_or_quiet_record_fails():
    table = kick_table()
    node, kick, _ = pump.KICKS[0]
    short = table["time"] < kick + 150e-9
    with pytest.raises(waves.MeasurementError):
        pump.ringing(table["time"][short], table[f"v({node})"][short], kick)
    with pytest.raises(waves.MeasurementError, match="did not move"):
        pump.ringing(table["time"], numpy.full_like(table["time"], 0.4), kick)


def test_kick_figures_of_each_node_and_a_missing_node():
    table = kick_table(left=0.02)
    found = pump.kick_figures(table)
    assert sorted(found) == sorted(node for node, _, _ in pump.KICKS)
    assert all(share == pytest.approx(0.02, rel=0.02) for _, share in found.values())
    del table[f"v({pump.KICKS[1][0]})"]
    with pytest.raises(waves.MeasurementError, match="lacks"):
        pump.kick_figures(table)


def test_kick_deck_kicks_each_node_once():
    deck = pump.kick_deck("header.spice", "netlist.spice", 3)
    for index, (node, time, charge) in enumerate(pump.KICKS):
        line = next(line for line in deck.split("\n") if line.startswith(f"ikick{index} 0 {node} pwl("))
        level = charge / pump.KICK_WIDTH
        assert f"{time:.6e} 0 {time + 1e-12:.6e} {level:.6e}" in line
    assert "vc0 c0 0 {vdd*1}\nvc1 c1 0 {vdd*1}\nvc2 c2 0 {vdd*0}" in deck
    assert "vpump_en pump_en_src 0 0" in deck and "vhold hold_src 0 {vdd}" in deck
    assert "wrdata kick_3.txt " in deck


def test_linearity_deck_writes_its_own_record():
    deck = pump.linearity_deck("header.spice", "netlist.spice", 7, 1.2, 2)
    assert "wrdata linearity_7_2.txt " in deck
    assert "vc0 c0 0 {vdd*1}\nvc1 c1 0 {vdd*1}\nvc2 c2 0 {vdd*1}" in deck


def test_linear_schedule_holds_each_point():
    phases = pump.linear_phases()
    assert len(phases) == 25 and phases[0] == 0.0
    assert [round(phase * 1e12) for phase in phases[-4:]] == [-200, 200, -1200, 1200]
    # Near-lock points lie 2 ps apart within 20 ps
    near = sorted(phase for phase in phases if abs(phase) <= 20e-12 * 1.001)
    assert numpy.allclose(numpy.diff(near), 2e-12) and len(near) == 21


def test_linear_parts_hold_every_point_once():
    parts = [pump.linear_phases(part) for part in range(pump.LINEAR_PARTS)]
    assert sorted(phase for part in parts for phase in part) == sorted(pump.linear_phases())
    assert [len(part) for part in parts] == [9, 8, 8]
    schedule = pump.linear_schedule(1)
    assert len(schedule) == pump.LINEAR_WARM_CYCLES + 8 * pump.POINT_CYCLES
    assert schedule[:pump.LINEAR_WARM_CYCLES] == [0.0] * pump.LINEAR_WARM_CYCLES
    assert schedule[pump.LINEAR_WARM_CYCLES + pump.POINT_CYCLES] == parts[1][1]


def linearity_table(icp=50e-6, offset=-0.5e-15, bend=0.0, near_gain=1.3, dummy=0.03, part=0):
    """Charge-run table: reference and div_out edges by the schedule, and in each cycle a current packet of charge
    Icp x phase (with near_gain x Icp within 20 ps) + offset, bent by bend x Icp x phase beyond 100 ps."""
    schedule = pump.linear_schedule(part)
    period = 1 / pump.REFERENCE_HZ
    rises = pump.LINEAR_FIRST_EDGE + period * numpy.arange(len(schedule))
    divided = rises + numpy.array(schedule)
    packets = rises + 1.5e-9
    stop = rises[-1] + 0.8 * period
    time = grid(stop, 50e-12, corners(rises, 2e-9, 20e-12) + corners(divided, 2e-9, 20e-12) +
                corners(packets, 100e-12, 20e-12))
    charges = []
    for phase in schedule:
        near = max(-20e-12, min(20e-12, phase))
        charge = icp * (phase + (near_gain - 1) * near) + offset
        if abs(phase) > 100e-12:
            charge += bend * icp * phase
        charges.append(charge)
    points, levels = [0.0], [0.0]
    for packet, charge in zip(packets, charges):
        points += [packet - 10e-12, packet + 10e-12, packet + 90e-12, packet + 110e-12]
        levels += [0.0, charge / 100e-12, charge / 100e-12, 0.0]
    current = numpy.interp(time, points, levels)
    return {"time": time, "v(ref)": pulses(time, rises, 2e-9, 20e-12, 0.0, 1.2),
            "v(div)": pulses(time, divided, 2e-9, 20e-12, 0.0, 1.2), "v(vtune)": numpy.full_like(time, 0.6),
            "v(xpump.dummy)": 0.6 + dummy * numpy.sin(2 * math.pi * time / 77e-9), "i(vsense)": current}


@pytest.mark.parametrize("part", range(pump.LINEAR_PARTS))
def test_charge_points_are_the_mean_of_each_point(part):
    table = linearity_table(part=part)
    points, excursion = pump.charge_points(table, 1.2, part)
    assert [round(phase * 1e12) for phase, _ in points] == sorted(round(phase * 1e12) for phase in pump.linear_phases(part))
    assert excursion == pytest.approx(0.03, rel=0.01)
    found = dict((round(phase * 1e12), charge) for phase, charge in points)
    expected = {0: -0.5e-15, 10: 50e-6 * 1.3 * 10e-12 - 0.5e-15, -1200: -50e-6 * 1200e-12 - 6e-12 * 50e-6 - 0.5e-15}
    for phase, charge in expected.items():
        if phase in found:
            assert found[phase] == pytest.approx(charge, rel=1e-3, abs=1e-19)


def test_charge_points_of_another_part_fail():
    with pytest.raises(waves.MeasurementError):
        pump.charge_points(linearity_table(part=0), 1.2, 1)


def test_charge_points_with_a_missing_edge_fail():
    table = linearity_table()
    cut = table["time"] < table["time"][-1] - 8e-9
    with pytest.raises(waves.MeasurementError):
        pump.charge_points({name: values[cut] for name, values in table.items()}, 1.2, 0)


def straight_points(slope=50e-6, offset=0.0, bend=(0.0, 0.0)):
    phases = list(pump.linear_phases())
    charges = [slope * phase + offset for phase in phases]
    for index, phase in enumerate(phases):
        if phase == 1200e-12:
            charges[index] += bend[0] * slope * phase
        if phase == -1200e-12:
            charges[index] += bend[1] * slope * phase
    return sorted(zip(phases, charges))


def test_departure_of_a_straight_line_is_zero():
    share, slope = pump.departure(straight_points(offset=-1e-15), 50e-6)
    assert share == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(50e-6, rel=1e-9)


@pytest.mark.parametrize("bend", [(-0.2, 0.0), (0.0, -0.2)])
def test_departure_catches_a_compressed_end_either_side(bend):
    share, _ = pump.departure(straight_points(bend=bend), 50e-6)
    # A fifth of one end's charge lost moves that point most, by a little under a fifth
    assert 0.12 < share < 0.2


def test_departure_is_a_share_of_the_current_given():
    points = straight_points(bend=(-0.2, 0.0))
    share, _ = pump.departure(points, 50e-6)
    assert pump.departure(points, 100e-6)[0] == pytest.approx(share / 2, rel=1e-9)


def test_departure_of_bad_input_fails():
    with pytest.raises(waves.MeasurementError):
        pump.departure(straight_points(), 0.0)
    with pytest.raises(waves.MeasurementError):
        pump.departure([(phase, charge) for phase, charge in straight_points() if phase < 100e-12], 50e-6)
    with pytest.raises(waves.MeasurementError):
        pump.departure(straight_points(slope=-50e-6), 50e-6)
    points = straight_points()
    points[3] = (points[3][0], float("nan"))
    with pytest.raises(waves.MeasurementError):
        pump.departure(points, 50e-6)


def test_linear_codes_by_corner(monkeypatch):
    monkeypatch.setattr(pump.pump_table, "TABLE", {0: ((10, 3), (31, 1)), 1: ((31, 5),), 2: ((31, 0),)})
    assert pump.linear_codes_at("typ") == [7]
    assert pump.linear_codes_at("slow") == [7]
    assert pump.linear_codes_at("fast") == [7]


def test_top_code_is_the_table_maximum(monkeypatch):
    monkeypatch.setattr(pump.pump_table, "TABLE", {0: ((10, 3), (31, 1)), 1: ((31, 5),), 2: ((31, 0),)})
    assert pump.top_code() == 5
