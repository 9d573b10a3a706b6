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
        expected = abs(1 / (1 / (10e3 + 1 / (s * 16e-12)) + s * 0.64e-12))
        assert pump.filter_impedance(frequency) == pytest.approx(expected, rel=1e-9)
    assert pump.filter_impedance(1e3) == pytest.approx(1 / (2 * math.pi * 1e3 * 16.64e-12), rel=1e-3)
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


def run_bench(monkeypatch, tmp_path, capsys, currents, ring_found=(12, 2.3e9, 3.2e9), trial=None, table_code=None):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    monkeypatch.setattr(ngspice, "signoff_files", lambda **_: (header, netlist, tmp_path))
    monkeypatch.setattr(ngspice, "corner", lambda: CORNER)
    codes = []
    monkeypatch.setattr(pump, "pump_currents", lambda files, code: codes.append(code) or currents)
    if table_code is not None:
        monkeypatch.setattr(pump.pump_table, "code", lambda ratio, band: table_code)
    decks = {}

    def run(deck, folder, name, minutes=20):
        decks[name] = deck
        write_table(folder / "lock.txt", lock_table())
        write_table(folder / "trial.txt", trial or trial_table())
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
    assert codes == [pump.pump_table.code(2, 12)]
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
    impedance = abs(1 / (1 / (10e3 + 1 / (s * 16e-12)) + s * 0.64e-12))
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
    assert codes == [5]
    for name in ("lock", "trial"):
        assert "vc0 c0 0 {vdd*1}\nvc1 c1 0 {vdd*0}\nvc2 c2 0 {vdd*1}" in decks[name]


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
