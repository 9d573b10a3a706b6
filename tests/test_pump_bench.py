# Pump bench tests

import math
import re

import numpy
import pytest

from benches import pump, ring
from benches.lib import ngspice, waves
from synthetic import corners, figures, grid, pulses, write_table

CORNER = {"name": "typ", "vdd": 1.2, "vcc": 1.8, "temp": 25.0, "seed": ""}
FIRST_PULSE = 1.5e-9


def pulse_train(widths, first=FIRST_PULSE, stop=None, step=25e-12, edge=20e-12):
    """Time grid and 0 to 1.2 V pulses of the given widths, one each 10 ns from first."""
    rises = first + 10e-9 * numpy.arange(len(widths))
    stop = rises[-1] + 9.7e-9 if stop is None else stop
    time = grid(stop, step, corners(rises, widths, edge))
    return time, pulses(time, rises, widths, edge, 0.0, 1.2)


def test_pulse_width_mean_after_start():
    widths = [300e-12] * 5 + [120e-12, 130e-12, 110e-12, 125e-12, 115e-12] * 4
    time, signal = pulse_train(widths)
    assert pump.pulse_width(time, signal, 0.6, 50e-9) == pytest.approx(120e-12, abs=1e-15)


def test_pulse_width_of_an_inverted_signal_is_the_low_time():
    time, signal = pulse_train([120e-12] * 20)
    assert pump.pulse_width(time, 1.2 - signal, 0.6, 20e-9) == pytest.approx(10e-9 - 120e-12, abs=1e-15)


def test_pulse_width_skips_a_pulse_cut_by_the_record_end():
    widths = [120e-12] * 17
    time, signal = pulse_train(widths, first=1.5e-9, stop=162e-9)
    signal[time > 161.55e-9] = 1.2
    assert pump.pulse_width(time, signal, 0.6, 0.0) == pytest.approx(120e-12, abs=1e-15)


def test_pulse_width_with_too_few_pulses_fails():
    time, signal = pulse_train([120e-12] * 15)
    with pytest.raises(waves.MeasurementError):
        pump.pulse_width(time, signal, 0.6, 70e-9)
    with pytest.raises(waves.MeasurementError):
        pump.pulse_width(time, numpy.zeros_like(time), 0.6, 0.0)


def lock_table(amplitude=0.5e-3, drift=2e3, up=130e-12, dn=110e-12, stop=221.2e-9, phase=0.0, charge=2e-15,
               second=None, level=0.6):
    """Lock-run table: vtune about level with a drift and a 100 MHz ripple, detector pulses, supply currents and
    a 100 ps current packet of the given charge into the filter after each up pulse, or of charge second in the
    second measured window.

    The ripple is a cosine at the start of the measured window, delayed by phase cycles.
    """
    rises = FIRST_PULSE + 10e-9 * numpy.arange(25)
    rises = rises[rises + 1e-9 < stop]
    packets = rises + 1e-9
    time = grid(stop, 25e-12, corners(rises, up, 20e-12) + corners(rises, dn, 20e-12) + corners(packets, 100e-12, 20e-12))
    start = 1e-9 + pump.SETTLE_CYCLES / pump.REFERENCE_HZ
    vtune = level + drift * (time - 150e-9) + amplitude * numpy.cos(2 * math.pi * (100e6 * (time - start) - phase))
    late = start + pump.WINDOW_CYCLES / pump.REFERENCE_HZ
    levels = numpy.where(packets > late, charge if second is None else second, charge) / 100e-12
    current = sum(pulses(time, [packet], 100e-12, 20e-12, 0.0, value) for packet, value in zip(packets, levels))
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
        "i(vsense)": current,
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


def test_lock_figures_drift_is_free_of_the_ripple_phase():
    found = pump.lock_figures(lock_table(drift=0.0, phase=0.25), 1.2)
    assert abs(found["drift"]) < 100


@pytest.mark.parametrize("drift", [2e3, -5e3])
def test_drift_line_reads_a_known_slope_under_ripple(drift):
    time = numpy.linspace(0, 200e-9, 20001)
    signal = 0.6 + drift * time + 0.5e-3 * numpy.sin(2 * numpy.pi * 100e6 * time + 1.1)
    slope, offset = pump.drift_line(time, signal, 30e-9, 16)
    assert slope == pytest.approx(drift, rel=1e-3)
    assert offset == pytest.approx(0.6, abs=1e-6)


def test_drift_line_refuses_a_short_record():
    time = numpy.linspace(0, 100e-9, 1001)
    with pytest.raises(waves.MeasurementError):
        pump.drift_line(time, numpy.zeros_like(time), 30e-9, 16)


def test_lock_figures_read_the_net_charge_of_both_windows():
    found = pump.lock_figures(lock_table(charge=-1.0e-15, second=-1.04e-15), 1.2)
    assert found["windows"] == pytest.approx((-1.0e-15, -1.04e-15), rel=1e-6)
    assert found["net_charge"] == pytest.approx(-1.02e-15, rel=1e-6)


@pytest.mark.parametrize("first, second", [(-1.0e-15, -1.1e-15), (-1.1e-15, -1.0e-15), (0.02e-15, -0.04e-15)])
def test_lock_figures_of_windows_that_disagree_fail(first, second):
    with pytest.raises(waves.MeasurementError, match="not settled"):
        pump.lock_figures(lock_table(charge=first, second=second), 1.2)


def test_agreed_charge_takes_the_larger_tolerance():
    # 0.05 fC holds near zero and 5 % above 1 fC
    assert pump.agreed_charge(0.02e-15, -0.02e-15) == pytest.approx(0.0, abs=1e-21)
    assert pump.agreed_charge(-2.0e-15, -2.09e-15) == pytest.approx(-2.045e-15, rel=1e-9)
    with pytest.raises(waves.MeasurementError):
        pump.agreed_charge(-2.0e-15, -2.12e-15)
    with pytest.raises(waves.MeasurementError):
        pump.agreed_charge(0.0, 0.06e-15)
    with pytest.raises(waves.MeasurementError):
        pump.agreed_charge(float("nan"), 0.0)


def test_lock_figures_start_at_their_own_level():
    found = pump.lock_figures(lock_table(level=0.9), 1.2, 0.9)
    assert found["vtune"] == pytest.approx(0.9 + 2e3 * (1e-9 + 14 / 100e6 - 150e-9), abs=2e-5)
    with pytest.raises(waves.MeasurementError, match="operating point failed"):
        pump.lock_figures(lock_table(level=0.9), 1.2, 0.3)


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
        expected = abs(1 / (1 / (10e3 + 1 / (s * 48e-12)) + s * 0.64e-12))
        assert pump.filter_impedance(frequency) == pytest.approx(expected, rel=1e-9)
    assert pump.filter_impedance(1e3) == pytest.approx(1 / (2 * math.pi * 1e3 * 48.64e-12), rel=1e-3)
    assert pump.filter_impedance(20e9) == pytest.approx(1 / (2 * math.pi * 20e9 * 0.64e-12), rel=1e-3)
    with pytest.raises(ZeroDivisionError):
        pump.filter_impedance(0.0)


def ring_model(slope=0.2, bend=0.0):
    """A ring whose period is bowed in the code as the ring bench finds it, its gain falling by bend a volt above
    0.6 V."""
    def frequency(code, vtune):
        line = 1 / (1 / 3.6e9 + code * (1 / 2.4e9 - 1 / 3.6e9) / 31)
        base = line / (1 - 0.13 * code * (31 - code) / (code + 15) / (16 * 15 / 31))
        return base * (1 + slope * (vtune - 0.6) - bend * max(vtune - 0.6, 0) ** 2)

    def run_points(files, folder, points, prefix="ring", workers=1):
        return {(code, vtune): frequency(code, vtune) for code, vtune, *_ in points}
    return frequency, run_points


def test_ring_gain_is_the_forwarded_clock_gain(monkeypatch, tmp_path):
    frequency, run_points = ring_model()
    monkeypatch.setattr(ring, "run_points", run_points)
    band, gains, center = pump.ring_gain(("header", "netlist", tmp_path))
    # Band 17 runs at 3.229 GHz and band 18 at 3.167 GHz; a straight line in the period would give band 8 (3.19 GHz)
    assert band == 17
    ring_gain = (frequency(17, 0.65) - frequency(17, 0.55)) / 0.1
    assert gains[0.6] == pytest.approx(2 * ring_gain, rel=1e-9)
    assert center == pytest.approx((frequency(17, 0.65) + frequency(17, 0.55)) / 2, rel=1e-9)


def test_ring_gain_is_read_about_each_lock_level(monkeypatch, tmp_path):
    frequency, run_points = ring_model(bend=0.2)
    asked = []
    monkeypatch.setattr(ring, "run_points", lambda files, folder, points, prefix="ring", workers=1:
                        asked.extend(points) or run_points(files, folder, points, prefix, workers))
    band, gains, _ = pump.ring_gain(("header", "netlist", tmp_path))
    assert sorted(vtune for _, vtune, *_ in asked[2:]) == [0.25, 0.35, 0.55, 0.65, 0.85, 0.95]
    for vtune in (0.3, 0.6, 0.9):
        expected = 2 * (frequency(band, vtune + 0.05) - frequency(band, vtune - 0.05)) / 0.1
        assert gains[vtune] == pytest.approx(expected, rel=1e-9)
    # The gain falls above 0.6 V, so 0.9 V reads the least
    assert gains[0.9] < gains[0.6] < gains[0.3]


def test_gain_points_time_each_run_for_the_ring_away_from_mid_window():
    points = {vtune: expected for _, vtune, expected in pump.gain_points(17, 3.2e9)}
    assert points[0.55] == pytest.approx((1.1 * 3.2e9, 0.86 * 3.2e9))
    assert points[0.25] == pytest.approx((1.1 * 3.2e9, 0.62 * 3.2e9))
    assert points[0.95] == pytest.approx((1.38 * 3.2e9, 0.9 * 3.2e9))


def test_ring_gain_that_fails_at_one_level_fails(monkeypatch, tmp_path):
    frequency, run_points = ring_model(bend=2.0)
    monkeypatch.setattr(ring, "run_points", run_points)
    with pytest.raises(waves.MeasurementError, match="about 0.9 V"):
        pump.ring_gain(("header", "netlist", tmp_path))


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
        pump.cycle_charge(table["time"], table["i(vsense)"], 101e-9, 13)
    with pytest.raises(waves.MeasurementError):
        pump.cycle_charge(numpy.array([]), numpy.array([]), 0.0, 1)


def test_code_bits():
    assert pump.code_bits(5) == "vc0 c0 0 {vdd*1}\nvc1 c1 0 {vdd*0}\nvc2 c2 0 {vdd*1}"
    assert pump.code_bits(2) == "vc0 c0 0 {vdd*0}\nvc1 c1 0 {vdd*1}\nvc2 c2 0 {vdd*0}"
    with pytest.raises(ValueError):
        pump.code_bits(8)


NETLIST = """* cells
.subckt charge_pump vdd vss up upb dn dnb c0 c1 c2 icp_ref vtune
xmsn0 n0 vbn_cp vss vss sg13_lv_nmos w=6u l=0.5u
xmrsn rn vbn_cp vss vss sg13_lv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u
xcc vbn_cp vss cap_cmim w=52u l=52u
.ends charge_pump
"""

GAINS = {0.3: 2.6e9, 0.6: 2.3e9, 0.9: 1.8e9}


def run_bench(monkeypatch, tmp_path, capsys, currents, ring_found=(12, GAINS, 3.2e9), trial=None, table_code=None,
              worst_first=False, tables=None, netlist_text=NETLIST):
    """Run the bench on synthetic records; tables maps a record's name to a table maker that replaces the default, and
    a maker that returns None leaves the record unwritten."""
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    netlist.write_text(netlist_text)
    monkeypatch.setattr(ngspice, "signoff_files", lambda **_: (header, netlist, tmp_path))
    monkeypatch.setattr(ngspice, "corner", lambda: CORNER)
    monkeypatch.setattr(pump.pump_table, "TABLE", {0: ((31, 0),), 1: ((31, 0),), 2: ((8, 1), (31, 0))})

    # Run two charge codes, so that the bench must pick the worst
    monkeypatch.setattr(pump, "LINEAR_EVERY_CORNER", (0, 7))
    # Code 4 carries 1.5 times the current of the others, so that a code step's Icp is its own
    codes = []

    def pump_currents(files, code, name="match"):
        codes.append(code)
        scale = 1.5 if code == 4 else 1.0
        return {vtune: (scale * up, scale * dn) for vtune, (up, dn) in currents.items()}
    monkeypatch.setattr(pump, "pump_currents", pump_currents)
    if table_code is not None:
        monkeypatch.setattr(pump.pump_table, "code", lambda ratio, band: table_code)
    decks = {}

    def rank(index, count):
        return count - 1 - index if worst_first else index

    def default(record):
        kind, _, rest = record.partition("_")
        if kind == "kick":
            return kick_table(left=0.01 * (1 + rank(int(rest), 8)), second=0.03 * (1 + rank(int(rest), 8)))
        if kind == "linearity":
            code, _, part = rest.partition("_")
            return linearity_table(bend=0.01 * (1 + rank(int(code), 8)), part=int(part))
        if kind == "lock":
            index = ("03", "06", "09").index(rest)
            return lock_table(amplitude=0.5e-3 * (1 + rank(index, 3)), charge=2e-15 * (1 + rank(index, 3)),
                              level=int(rest) / 10)
        if kind == "replica":
            code, _, level = rest.partition("_")
            return replica_table(pole=1e8 * (1 + rank((int(code) // 7) * 3 + ("0300", "0570", "0900").index(level), 6)))
        if kind == "holder":
            return holder_table(offset=1e-3 * (1 + rank(int(rest) // 7, 2)))
        if record.startswith("code_step_"):
            index = [(1, 0), (3, 4)].index(tuple(map(int, record.split("_")[2:])))
            return code_step_table(dip=-2e-3 * (1 + rank(index, 2)), extra=-3e-15 * (1 + rank(index, 2)))
        return {"trial": lambda: trial or trial_table()}[record]()

    def run(deck, folder, name, minutes=20):
        decks[name] = deck
        for record in re.findall(r"^wrdata (\S+)\.txt ", deck, re.M):
            maker = (tables or {}).get(record, lambda: default(record))
            table = maker()
            if table is not None:
                write_table(folder / f"{record}.txt", table)
        return ""
    monkeypatch.setattr(ngspice, "run", run)
    level = tmp_path / "ring.spice"
    if ring_found:
        level.write_text("* ring\n")
    monkeypatch.setattr(ring, "LEVEL", level)
    monkeypatch.setattr(pump, "ring_gain", lambda files: ring_found)
    pump.bench()
    return figures(capsys.readouterr().out), codes, decks


CURRENTS = {0.3: (52.0, 50.0), 0.6: (50.4, 49.6), 0.9: (47.0, 50.0)}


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


@pytest.mark.parametrize("currents, window", [
    ({0.3: (51.0, 52.0), 0.6: (50.0, 50.0), 0.9: (48.5, 49.5)}, 3.0),
    ({0.3: (48.5, 49.5), 0.6: (50.0, 50.0), 0.9: (51.0, 52.0)}, 3.0),
    ({0.3: (51.0, 51.0), 0.6: (50.0, 50.0), 0.9: (49.5, 49.5)}, 2.0),
])
def test_bench_icp_window_is_the_largest_departure_from_mid_window(monkeypatch, tmp_path, capsys, currents, window):
    found, _, _ = run_bench(monkeypatch, tmp_path, capsys, currents)
    assert found["icp_window_pct"] == pytest.approx(window, abs=1e-3)
    for vtune, (up, dn) in currents.items():
        assert found[f"icp_ua_{round(vtune * 10):02d}"] == pytest.approx((up + dn) / 2, abs=0.01)


def test_bench_figures(monkeypatch, tmp_path, capsys):
    found, codes, _ = run_bench(monkeypatch, tmp_path, capsys, CURRENTS)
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
    assert found["kv_fwd_ghz_per_v_09"] == pytest.approx(1.8, abs=1e-4)
    assert found["icp_ua"] == pytest.approx(50.0, abs=0.01)
    assert found["reset_pulse_ps"] == pytest.approx(120.0, abs=0.1)
    assert found["reset_pulse_up_ps"] == pytest.approx(130.0, abs=0.1)
    assert found["reset_pulse_dn_ps"] == pytest.approx(110.0, abs=0.1)

    # The 0.6 V run, whose ripple is 1 mV, gives the mid-window figures
    assert found["ripple_mv"] == pytest.approx(1.0, rel=0.01)
    assert found["ripple_pp_mv"] == pytest.approx(2.0, rel=0.01)
    assert found["net_charge_fc"] == pytest.approx(4.0, abs=1e-4)
    for name, charge in (("03", 2.0), ("06", 4.0), ("09", 6.0)):
        assert found[f"net_charge_fc_{name}"] == pytest.approx(charge, abs=1e-4)

    # Check the lock phase: net charge over 1.3 Icp of the tabled code
    near_gain = found["near_gain_per_icp_code7"]
    assert near_gain == pytest.approx(1.3, abs=0.01)
    assert found["lock_phase_ps_09"] == pytest.approx(6e-15 / (near_gain * 48.5e-6) * 1e12, rel=1e-3)
    assert found["lock_phase_ps_03"] == pytest.approx(2e-15 / (near_gain * 51e-6) * 1e12, rel=1e-3)

    # Each spur is read at its own gain: the 0.9 V run has three times the ripple but the lowest gain
    spurs = {name: 20 * math.log10(GAINS[vtune] * 0.5e-3 * (1 + index) / 200e6)
             for index, (name, vtune) in enumerate((("03", 0.3), ("06", 0.6), ("09", 0.9)))}
    for name, spur in spurs.items():
        assert found[f"spur_dbc_{name}"] == pytest.approx(spur, abs=0.1)
    assert found["spur_dbc"] == pytest.approx(max(spurs.values()), abs=0.1)

    # Check the estimate: 2 fC a cycle and more into the filter; the error is alike at every level
    s = 2j * math.pi * 100e6
    impedance = abs(1 / (1 / (10e3 + 1 / (s * 40e-12)) + s * 0.64e-12))
    estimate = 20 * math.log10(1.8e9 * impedance * 2 * 6e-15 * 100e6 / 200e6)
    assert found["spur_estimate_dbc"] == pytest.approx(estimate, abs=0.02)
    assert found["spur_estimate_error_db"] == pytest.approx(estimate - spurs["09"], abs=0.1)
    assert found["search_excursion_mv"] == pytest.approx(4.0, abs=1e-3)
    assert found["i_pump_ua"] == pytest.approx(300.0, abs=0.1)
    assert found["i_pfd_ua"] == pytest.approx(50.0, abs=0.1)
    assert found["i_ref_buffer_ua"] == pytest.approx(100.0, abs=0.1)


def test_bench_takes_the_pump_code_from_the_table(monkeypatch, tmp_path, capsys):
    found, codes, decks = run_bench(monkeypatch, tmp_path, capsys, CURRENTS, table_code=5)
    assert found["pump_code"] == 5
    assert codes[0] == 5 and sorted(codes[1:]) == [0, 4, 7]
    for name in ("lock_03", "lock_06", "lock_09", "trial"):
        assert "vc0 c0 0 {vdd*1}\nvc1 c1 0 {vdd*0}\nvc2 c2 0 {vdd*1}" in decks[name]
    for vtune in ("0.3", "0.6", "0.9"):
        assert f".ic v(vtune)={vtune} v(xfilter.zero)={vtune}" in decks[f"lock_0{vtune[-1]}"]


@pytest.mark.parametrize("worst_first", [False, True])
def test_bench_takes_the_worst_kick_and_charge_curve(monkeypatch, tmp_path, capsys, worst_first):
    found, _, _ = run_bench(monkeypatch, tmp_path, capsys, CURRENTS, worst_first=worst_first)
    assert found["kick_ringing_pct"] == pytest.approx(8.0, rel=0.02)
    points = sorted(point for part in range(pump.LINEAR_PARTS)
                    for point in pump.charge_points(linearity_table(bend=0.08, part=part), 1.2, part)[0])
    assert found["charge_departure_pct"] == pytest.approx(100 * pump.departure(points, 50e-6)[0], abs=1e-3)
    second = max(share for _, _, share in pump.kick_figures(kick_table(left=0.08, second=0.24)).values())
    assert found["kick_second_swing_pct"] == pytest.approx(100 * second, abs=1e-3)


@pytest.mark.parametrize("worst_first", [False, True])
def test_bench_takes_the_worst_margin_offset_step_and_spur(monkeypatch, tmp_path, capsys, worst_first):
    found, _, _ = run_bench(monkeypatch, tmp_path, capsys, CURRENTS, worst_first=worst_first)
    frequency, ratio = pump.return_ratio(replica_table(pole=1e8))
    assert found["replica_margin_deg"] == pytest.approx(pump.crossover_margin(frequency, ratio)[0], abs=0.01)
    assert found["holder_offset_mv"] == pytest.approx(2.0, abs=1e-3)
    assert found["code_step_mv"] == pytest.approx(4.0, abs=1e-3)
    # The worst step is 6 fC, into code 0 at 50 uA or into code 4 at 75 uA
    icp = 50e-6 if worst_first else 75e-6
    assert found["code_step_phase_ps"] == pytest.approx(6e-15 / (found["near_gain_per_icp_code7"] * icp) * 1e12, rel=1e-3)
    spurs = [20 * math.log10(gain * 0.5e-3 * (1 + (2 - index if worst_first else index)) / 200e6)
             for index, gain in enumerate(GAINS.values())]
    assert found["spur_dbc"] == pytest.approx(max(spurs), abs=0.1)


@pytest.mark.parametrize("record, table, message", [
    ("lock_09", lambda: lock_table(charge=-1e-15, second=-1.2e-15, level=0.9), "not settled"),
    ("lock_03", lambda: lock_table(stop=150e-9, level=0.3), "does not hold|detector pulses"),
    ("lock_03", lambda: lock_table(level=0.6), "operating point failed"),
    ("replica_7_0570", lambda: replica_table(sign=-1), "not negative"),
    ("replica_0_0300", lambda: replica_table(gain=0.5), "not above 1"),
    ("holder_0", lambda: {name: values[:10] for name, values in holder_table().items()}, "does not cover"),
    ("code_step_3_4", lambda: code_step_table(stop=170e-9), "does not hold"),
    ("code_step_1_0", lambda: code_step_table(level=0.9), "operating point failed"),
    ("kick_3", lambda: kick_table(stop=300e-9), "does not hold"),
])
def test_bench_with_a_bad_record_fails(monkeypatch, tmp_path, capsys, record, table, message):
    with pytest.raises(waves.MeasurementError, match=message):
        run_bench(monkeypatch, tmp_path, capsys, CURRENTS, tables={record: table})


@pytest.mark.parametrize("record", ["holder_7", "replica_0_0900", "code_step_1_0", "lock_06"])
def test_bench_without_a_record_fails(monkeypatch, tmp_path, capsys, record):
    with pytest.raises(waves.MeasurementError, match="does not exist"):
        run_bench(monkeypatch, tmp_path, capsys, CURRENTS, tables={record: lambda: None})


def test_bench_steps_the_middle_and_the_table_step(monkeypatch, tmp_path, capsys):
    _, codes, decks = run_bench(monkeypatch, tmp_path, capsys, CURRENTS)
    assert sorted(name for name in decks if name.startswith("code_step")) == ["code_step_1_0", "code_step_3_4"]
    deck = decks["code_step_3_4"]
    time = pump.step_time()
    assert f"vc2 c2_src 0 pwl(0 {{vdd*0}} {time:.6e} {{vdd*0}} {time + 100e-12:.6e} {{vdd*1}})" in deck
    assert "rc0 c0_src c0 1000" in deck
    assert ".ic v(vtune)=0.6 v(xfilter.zero)=0.6" in deck
    # The new codes' Icp comes from their own match runs
    assert 0 in codes and 4 in codes


def test_bench_breaks_the_replica_loop_in_a_copy(monkeypatch, tmp_path, capsys):
    _, _, decks = run_bench(monkeypatch, tmp_path, capsys, CURRENTS)
    broken = (tmp_path / "replica_break.spice").read_text()
    assert "xmrsn rn vbn_break vss vss sg13_lv_nmos" in broken
    assert "xmsn0 n0 vbn_cp vss vss" in broken
    assert (tmp_path / "netlist.spice").read_text() == NETLIST
    for code in (0, 7):
        deck = decks[f"replica_{code}"]
        assert f".include {tmp_path / 'replica_break.spice'}" in deck
        assert "lbreak xpump.vbn_cp xpump.vbn_break 1000" in deck
        assert "cbreak xpump.vbn_break inject 1" in deck
        assert "vinject inject 0 dc 0 ac 1" in deck
    assert f".include {tmp_path / 'netlist.spice'}" in decks["holder_0"]


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("xmrsn", "xmrsm"), "0 xmrsn lines"),
    (NETLIST.replace("xmrsn rn vbn_cp", "xmrsn rn vss"), "no gate on vbn_cp"),
])
def test_bench_with_a_netlist_that_cannot_be_broken_fails(monkeypatch, tmp_path, capsys, netlist, message):
    with pytest.raises(waves.MeasurementError, match=message):
        run_bench(monkeypatch, tmp_path, capsys, CURRENTS, netlist_text=netlist)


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


def kick_table(left=0.01, first=1e-3, stop=pump.KICK_STOP, drift=0.0, second=0.0):
    """Kick-run table: each node at its own level, stepped by first at its kick and decaying so that the share left
    after KICK_DIES is left, with an optional slow drift before the kick and a dip of second times first 150 ns after
    it."""
    time = grid(stop, 0.1e-9)
    table = {"time": time, "v(vtune)": numpy.full_like(time, 0.6)}
    decay = pump.KICK_DIES / -math.log(left)
    for index, (node, kick, _) in enumerate(pump.KICKS):
        after = numpy.clip(time - kick, 0, None)
        step = numpy.where(time > kick + 1e-13, first * numpy.exp(-after / decay), 0.0)
        step -= second * first * numpy.exp(-((time - kick - 150e-9) / 3e-9) ** 2)
        table[f"v({node})"] = 0.4 + 0.2 * index + step + drift * time
    return table


@pytest.mark.parametrize("left", [0.5, 0.05, 0.001])
def test_ringing_reads_the_share_left(left):
    table = kick_table(left=left)
    node, kick, _ = pump.KICKS[0]
    first, share, _ = pump.ringing(table["time"], table[f"v({node})"], kick)
    # The first sample after the kick has decayed for one 0.1 ns step
    assert first == pytest.approx(1e-3 * left ** (0.1e-9 / pump.KICK_DIES), rel=1e-3)
    # The largest move in the window after KICK_DIES is at its start
    assert share == pytest.approx(left, rel=0.02)


def test_ringing_of_a_growing_tone_is_over_one():
    time = grid(pump.KICK_STOP, 0.1e-9)
    kick = pump.KICKS[0][1]
    after = numpy.clip(time - kick, 0, None)
    tone = numpy.where(time >= kick, 1e-3 * numpy.exp(after / 100e-9) * numpy.sin(2 * math.pi * 55e6 * after + 0.3), 0.0)
    _, share, _ = pump.ringing(time, 0.4 + tone, kick)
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
    assert all(share == pytest.approx(0.02, rel=0.02) for _, share, _ in found.values())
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


def replica_table(pole=1e8, gain=1e4, first_pole=1e3, sign=1):
    """Broken-loop record of a loop with T = gain / ((1 + jf / first_pole)(1 + jf / pole)), or of its negative with
    sign -1, seen through a test signal of 0.5 V at 0.3 rad at the break."""
    frequency = numpy.logspace(0, 10, 201)
    ratio = gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / pole))
    injected = 0.5 * numpy.exp(0.3j) * numpy.ones_like(frequency)
    returned = -sign * ratio * injected
    return {"frequency": frequency, "real(v(xpump.vbn_cp))": returned.real, "imag(v(xpump.vbn_cp))": returned.imag,
            "real(v(xpump.vbn_break))": injected.real, "imag(v(xpump.vbn_break))": injected.imag}


def holder_table(offset=1e-3, step=0.025):
    """Holder sweep: the dummy below vtune by offset at 0.9 V, growing as the square from 0.3 V."""
    vtune = numpy.arange(0.3, 0.9 + step / 10, step)
    return {"v-sweep": vtune, "v(xpump.dummy)": vtune - offset * ((vtune - 0.3) / 0.6) ** 2, "v(vtune)": vtune}


def code_step_table(dip=-3e-3, extra=-5e-15, before=-1.2e-15, after=-0.9e-15, slope=1e3, stop=None, level=0.6):
    """Code-step record: vtune on a line with a dip 15 ns after the step, and a packet each cycle of before, then of
    after from the step's cycle on, with extra charge in the step's cycle."""
    stop = pump.cycle_start(pump.STEP_CYCLE + pump.STEP_AFTER_CYCLES) + 0.2e-9 if stop is None else stop
    step = pump.step_time()
    packets = [1e-9 + cycle / pump.REFERENCE_HZ + 1e-9 for cycle in range(pump.STEP_CYCLE + pump.STEP_AFTER_CYCLES + 1)]
    charges = [before if cycle < pump.STEP_CYCLE else after for cycle in range(len(packets))]
    packets.append(step + 3e-9)
    charges.append(extra)
    time = grid(stop, 25e-12, corners(packets, 100e-12, 20e-12))
    vtune = level + slope * (time - 50e-9) + dip * numpy.exp(-((time - step - 15e-9) / 5e-9) ** 2)
    current = sum(pulses(time, [packet], 100e-12, 20e-12, 0.0, charge / 100e-12) for packet, charge in zip(packets, charges))
    return {"time": time, "v(vtune)": vtune, "i(vsense)": current}


def test_crossover_margin_of_one_pole_is_about_90_degrees():
    frequency = numpy.logspace(0, 10, 201)
    ratio = 1000 / (1 + 1j * frequency / 1e3)
    margin, crossing = pump.crossover_margin(frequency, ratio)
    assert crossing == pytest.approx(1e3 * math.sqrt(1000 ** 2 - 1), rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000 ** 2 - 1))), abs=0.05)


def test_crossover_margin_of_two_poles():
    frequency = numpy.logspace(0, 10, 201)
    ratio = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e7))
    low, high = 1e6, 1e8
    for _ in range(60):
        middle = math.sqrt(low * high)
        size = 1e4 / abs((1 + 1j * middle / 1e3) * (1 + 1j * middle / 1e7))
        low, high = (middle, high) if size > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 1e7))
    margin, crossing = pump.crossover_margin(frequency, ratio)
    assert crossing == pytest.approx(low, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)
    assert 50 < margin < 54


def test_crossover_margin_reads_past_the_break_at_low_frequency():
    # The inductor closes the loop at the low end, so the gain there is small and its phase far from zero
    frequency = numpy.logspace(0, 10, 201)
    shunt = (1j * frequency / 300) / (1 + 1j * frequency / 300)
    ratio = shunt * 1000 / (1 + 1j * frequency / 1e4)
    margin, crossing = pump.crossover_margin(frequency, ratio)
    assert crossing == pytest.approx(1e7, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.2)


def test_crossover_margin_of_bad_loops_fails():
    frequency = numpy.logspace(0, 10, 201)
    ratio = 1000 / (1 + 1j * frequency / 1e3)
    with pytest.raises(waves.MeasurementError, match="not negative"):
        pump.crossover_margin(frequency, -ratio)
    with pytest.raises(waves.MeasurementError, match="not above 1"):
        pump.crossover_margin(frequency, ratio * 1e-4)
    with pytest.raises(waves.MeasurementError, match="does not fall"):
        pump.crossover_margin(frequency, numpy.full_like(ratio, 10))
    broken = ratio.copy()
    broken[50] = numpy.nan
    with pytest.raises(waves.MeasurementError):
        pump.crossover_margin(frequency, broken)
    with pytest.raises(waves.MeasurementError):
        pump.crossover_margin(frequency[:1], ratio[:1])
    with pytest.raises(waves.MeasurementError):
        pump.crossover_margin(frequency[::-1], ratio)


def test_return_ratio_is_minus_the_returned_over_the_injected():
    frequency, ratio = pump.return_ratio(replica_table(pole=1e8))
    expected = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e8))
    assert numpy.allclose(ratio, expected, rtol=1e-9)
    frequency, ratio = pump.return_ratio(replica_table(pole=1e8, sign=-1))
    assert numpy.allclose(ratio, -expected, rtol=1e-9)
    table = replica_table()
    del table["imag(v(xpump.vbn_break))"]
    with pytest.raises(waves.MeasurementError, match="lacks"):
        pump.return_ratio(table)


def test_replica_margin_from_a_broken_loop_record():
    margin, crossing = pump.crossover_margin(*pump.return_ratio(replica_table(pole=1e7)))
    assert 50 < margin < 54 and crossing == pytest.approx(7.86e6, rel=0.02)


def test_break_replica_moves_only_the_replica_sink_gate():
    broken = pump.break_replica(NETLIST)
    lines = broken.split("\n")
    assert len(lines) == len(NETLIST.split("\n"))
    assert "xmrsn rn vbn_break vss vss sg13_lv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u" in lines
    assert [line for line in lines if "xmrsn" not in line] == [line for line in NETLIST.split("\n") if "xmrsn" not in line]


def test_break_replica_leaves_other_subcircuits_alone():
    other = ".subckt other a b\nxmrsn a vbn_cp b b sg13_lv_nmos w=1u l=1u\n.ends other\n"
    broken = pump.break_replica(other + NETLIST)
    assert broken.startswith(other)
    assert broken.count("vbn_break") == 1


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("xmrsn", "xmrsn2"), "0 xmrsn lines"),
    (NETLIST.replace("xcc ", "xmrsn rn vbn_cp vss vss sg13_lv_nmos w=6u l=0.5u\nxcc "), "2 xmrsn lines"),
    (NETLIST.replace("xmrsn rn vbn_cp", "xmrsn rn vbn"), "no gate on vbn_cp"),
    (NETLIST.replace("xmrsn rn vbn_cp vss vss sg13_lv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u",
                     "xmrsn rn vbn_cp"), "no gate on vbn_cp"),
    (NETLIST.replace(".ends charge_pump", ""), "no .ends"),
    (NETLIST.replace("charge_pump", "charge_pump_old"), "0 xmrsn lines"),
    (NETLIST.replace("xcc vbn_cp", "xcc vbn_break"), "already holds"),
    ("", "0 xmrsn lines"),
])
def test_break_replica_of_a_garbled_netlist_fails(netlist, message):
    with pytest.raises(waves.MeasurementError, match=message):
        pump.break_replica(netlist)


def test_replica_deck_sweeps_each_level():
    deck = pump.replica_deck("header.spice", "broken.spice", 7)
    assert ".include broken.spice" in deck
    assert "vc0 c0 0 {vdd*1}\nvc1 c1 0 {vdd*1}\nvc2 c2 0 {vdd*1}" in deck
    assert "vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}" in deck
    for vtune, name in ((0.3, "0300"), (0.57, "0570"), (0.9, "0900")):
        assert f"alter vtune dc={vtune}\nac dec 20 1 10g\nwrdata replica_7_{name}.txt " in deck
    assert "set num_threads=1" in deck


def damped_kick(envelope, sign=1.0, frequency=50e6):
    """(time, signal, kick, second swing's share): a node at 0.4 V kicked at the first kick's time into a damped
    cosine whose envelope falls to envelope in half a period, and the share of the first swing that its first
    opposite extreme reaches."""
    time = grid(pump.KICK_STOP, 0.02e-9)
    kick = pump.KICKS[0][1]
    after = numpy.clip(time - kick, 0, None)
    decay = 1 / (2 * frequency) / -math.log(envelope)
    omega = 2 * math.pi * frequency
    tone = numpy.where(time > kick, 1e-3 * numpy.exp(-after / decay) * numpy.cos(omega * after), 0.0)

    # The extreme lies where tan(omega t) = -1 / (omega decay), a little before the half period
    lean = math.atan(1 / (omega * decay))
    extreme = (math.pi - lean) / omega
    return time, 0.4 + sign * tone, kick, math.exp(-extreme / decay) * math.cos(lean)


@pytest.mark.parametrize("envelope", [0.6, 0.3, 0.1])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ringing_reads_the_second_swing(envelope, sign):
    time, signal, kick, share = damped_kick(envelope, sign)
    first, _, second = pump.ringing(time, signal, kick)
    assert first == pytest.approx(1e-3, rel=0.01)
    # The first sample after the kick has decayed a little, and the share is of that sample
    assert second * first / 1e-3 == pytest.approx(share, rel=0.002)
    assert envelope * 0.7 < share < envelope * 1.3


def test_ringing_of_an_overdamped_kick_has_no_second_swing():
    table = kick_table(left=0.05)
    node, kick, _ = pump.KICKS[0]
    assert pump.ringing(table["time"], table[f"v({node})"], kick)[2] == 0.0
    inverted = 0.8 - table[f"v({node})"]
    assert pump.ringing(table["time"], inverted, kick)[2] == 0.0


def test_ringing_second_swing_of_a_record_without_the_kick_fails():
    time, signal, kick, _ = damped_kick(0.3)
    cut = time < kick + 100e-9
    with pytest.raises(waves.MeasurementError, match="does not hold"):
        pump.ringing(time[cut], signal[cut], kick)
    late = time > kick - 20e-9
    with pytest.raises(waves.MeasurementError, match="does not hold"):
        pump.ringing(time[late], signal[late], kick)


@pytest.mark.parametrize("offset", [4e-3, -6e-3])
def test_holder_offset_is_the_largest_distance(offset):
    assert pump.holder_offset(holder_table(offset)) == pytest.approx((abs(offset), 0.9), abs=1e-9)


def test_holder_offset_of_a_short_or_coarse_sweep_fails():
    table = holder_table()
    with pytest.raises(waves.MeasurementError):
        pump.holder_offset({name: values[:-3] for name, values in table.items()})
    with pytest.raises(waves.MeasurementError):
        pump.holder_offset({name: values[3:] for name, values in table.items()})
    with pytest.raises(waves.MeasurementError):
        pump.holder_offset(holder_table(step=0.1))
    del table["v(xpump.dummy)"]
    with pytest.raises(KeyError):
        pump.holder_offset(table)


def test_holder_deck_sweeps_the_window_with_the_pump_idle():
    deck = pump.holder_deck("header.spice", "netlist.spice", 7)
    assert "dc vtune 0.3 0.9 0.025\nwrdata holder_7.txt v(xpump.dummy) v(vtune)" in deck
    assert "vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}" in deck
    assert "vtune vtune 0 0.6" in deck


@pytest.mark.parametrize("dip, extra", [(-3e-3, -5e-15), (2e-3, 4e-15), (-0.5e-3, 1e-15)])
def test_code_step_figures(dip, extra):
    move, found = pump.code_step_figures(code_step_table(dip=dip, extra=extra))
    assert move == pytest.approx(dip, abs=2e-6)
    assert found == pytest.approx(extra, rel=2e-3)


def test_code_step_figures_count_charge_against_the_cycles_after_the_step():
    # A new code's own charge a cycle is no extra charge
    move, found = pump.code_step_figures(code_step_table(dip=-1e-3, extra=0.0, before=-1.2e-15, after=3e-15))
    assert found == pytest.approx(0.0, abs=1e-19)
    assert move == pytest.approx(-1e-3, abs=2e-6)


def test_code_step_figures_follow_the_trend():
    # vtune's slope before the step is no move
    move, _ = pump.code_step_figures(code_step_table(dip=1e-3, slope=2e4))
    assert move == pytest.approx(1e-3, abs=1e-5)


def test_code_step_figures_of_a_short_or_wrong_record_fail():
    with pytest.raises(waves.MeasurementError):
        pump.code_step_figures(code_step_table(stop=200e-9))
    with pytest.raises(waves.MeasurementError, match="operating point failed"):
        pump.code_step_figures(code_step_table(level=0.3))
    table = code_step_table()
    del table["i(vsense)"]
    with pytest.raises(KeyError):
        pump.code_step_figures(table)


def test_stepped_code_bits():
    time = 142e-9
    lines = pump.stepped_code_bits(3, 4, time).split("\n")
    assert lines[0] == f"vc0 c0_src 0 pwl(0 {{vdd*1}} {time:.6e} {{vdd*1}} {time + 100e-12:.6e} {{vdd*0}})"
    assert lines[1] == "rc0 c0_src c0 1000"
    assert lines[4] == f"vc2 c2_src 0 pwl(0 {{vdd*0}} {time:.6e} {{vdd*0}} {time + 100e-12:.6e} {{vdd*1}})"
    with pytest.raises(ValueError):
        pump.stepped_code_bits(7, 8, time)


def test_code_step_deck_writes_its_own_record():
    deck = pump.code_step_deck("header.spice", "netlist.spice", 1, 0)
    assert "wrdata code_step_1_0.txt " in deck
    assert "vc0 c0 0" not in deck and "rc0 c0_src c0 1000" in deck
    stop = pump.cycle_start(pump.STEP_CYCLE + pump.STEP_AFTER_CYCLES) + 0.2e-9
    assert f"tran 1p {stop:.6e} " in deck


@pytest.mark.parametrize("table, step", [
    ({2: ((8, 1), (31, 0))}, (1, 0)),
    ({2: ((31, 3),)}, (3, 4)),
    ({2: ((31, 7),)}, (6, 7)),
    ({2: ((5, 2), (10, 3), (31, 5))}, (3, 5)),
    ({2: ((5, 5), (10, 3), (31, 2))}, (5, 3)),
])
def test_table_step_is_the_largest_step_between_groups(monkeypatch, table, step):
    monkeypatch.setattr(pump.pump_table, "TABLE", table)
    assert pump.table_step(2) == step


def test_lock_phase():
    assert pump.lock_phase(2e-15, 1.5, 100e-6) == pytest.approx(2e-15 / 150e-6, rel=1e-12)
    assert pump.lock_phase(-3e-15, 1.5, 100e-6) == pytest.approx(-20e-12, rel=1e-12)
    with pytest.raises(waves.MeasurementError):
        pump.lock_phase(2e-15, 0.0, 100e-6)
    with pytest.raises(waves.MeasurementError):
        pump.lock_phase(2e-15, 1.5, -1e-6)


@pytest.mark.parametrize("values, high, far", [
    ({0.3: -2.0, 0.6: 1.0, 0.9: 1.5}, (0.9, 1.5), (0.3, -2.0)),
    ({0.3: 1.5, 0.6: 1.0, 0.9: -2.0}, (0.3, 1.5), (0.9, -2.0)),
    ({0.3: 3.0, 0.6: -1.0, 0.9: 2.0}, (0.3, 3.0), (0.3, 3.0)),
])
def test_worst_of_several_values(values, high, far):
    assert pump.largest(values) == high
    assert pump.farthest(values) == far
    with pytest.raises(waves.MeasurementError):
        pump.largest({})
    with pytest.raises(waves.MeasurementError):
        pump.farthest({})


def logged_runs(monkeypatch, logs):
    """Let ngspice.run give each of logs in turn, an exception being raised; the decks run, in order."""
    decks = []

    def run(deck, folder, name, minutes=40):
        decks.append(deck)
        log = logs[len(decks) - 1]
        if isinstance(log, Exception):
            raise log
        return log
    monkeypatch.setattr(ngspice, "run", run)
    return decks


def test_start_tries_drop_the_shunts_second():
    deck = pump.lock_deck("header.spice", "netlist.spice", 100e-9, 0, 0.9, "lock_09")
    tries = pump.start_tries(deck, "lock_09")
    assert [label for _, _, label in tries] == ["every node shunted", "no node shunted",
                                               "no node shunted and no bias guess", ngspice.PLAIN_START_LABEL]
    assert tries[0][0] == deck
    assert ".options rshunt" not in tries[1][0] and ".options trtol=1\n" in tries[1][0]
    for index, (text, _, _) in enumerate(tries):
        assert ".ic v(vtune)=0.9 v(xfilter.zero)=0.9" in text
        assert (".nodeset" in text) == (index < 2)
    assert "rshunt" not in tries[2][0]
    assert "rshunt=1e12" not in tries[3][0] and tries[3][0].count("rshunt=1e9") == 1 and ".options trtol=1\n" in tries[3][0]
    with pytest.raises(ValueError):
        pump.start_tries(pump.holder_deck("header.spice", "netlist.spice", 0), "holder_0")


def test_run_started_moves_on_after_a_transient_start(monkeypatch, tmp_path, capsys):
    tries = [("first", "lock_06", "every node shunted"), ("second", "lock_06", "no node shunted")]
    decks = logged_runs(monkeypatch, ["Note: Transient op started\n", "started at its .ic\n"])
    assert pump.run_started(tries, tmp_path) == "started at its .ic\n"
    assert decks == ["first", "second"]
    assert "lock_06: no operating point with every node shunted, run again with no node shunted" in capsys.readouterr().out


def test_run_started_keeps_a_first_good_start(monkeypatch, tmp_path):
    tries = [("first", "lock_06", "every node shunted"), ("second", "lock_06", "no node shunted")]
    decks = logged_runs(monkeypatch, ["started\n"])
    assert pump.run_started(tries, tmp_path) == "started\n"
    assert decks == ["first"]


def test_run_started_returns_the_last_try_or_raises(monkeypatch, tmp_path):
    tries = [("first", "lock_06", "every node shunted"), ("second", "lock_06", "no node shunted")]
    logged_runs(monkeypatch, ["Note: Transient op started\n", "Note: Transient op started\n"])
    assert "Transient op started" in pump.run_started(tries, tmp_path)
    decks = logged_runs(monkeypatch, [ngspice.SimulationError("lock_06: ngspice Error: Timestep too small"), "started\n"])
    assert pump.run_started(tries, tmp_path) == "started\n" and decks == ["first", "second"]
    logged_runs(monkeypatch, [ngspice.SimulationError("lock_06: ngspice Error: Undefined parameter"), "started\n"])
    with pytest.raises(ngspice.SimulationError, match="Undefined"):
        pump.run_started(tries, tmp_path)
    logged_runs(monkeypatch, ["Note: Transient op started\n", ngspice.SimulationError("Timestep too small")])
    with pytest.raises(ngspice.SimulationError):
        pump.run_started(tries, tmp_path)


@pytest.mark.parametrize("record, charge", [("lock_03", 0.2e-15), ("lock_09", 0.2e-15), ("lock_03", 30e-15),
                                            ("lock_09", 60e-15)])
def test_bench_spur_estimate_error_is_read_where_the_spur_is_worst(monkeypatch, tmp_path, capsys, record, charge):
    # The default runs hold 2 fC a cycle for each 0.5 mV of ripple, and 0.3 V carries 0.5 mV and 0.9 V 1.5 mV, so
    # the spur is worst at 0.9 V
    amplitude = {"lock_03": 0.5e-3, "lock_09": 1.5e-3}[record]
    level = {"lock_03": 0.3, "lock_09": 0.9}[record]
    found, _, _ = run_bench(monkeypatch, tmp_path, capsys, CURRENTS,
                            tables={record: lambda: lock_table(amplitude=amplitude, charge=charge, level=level)})
    impedance = pump.filter_impedance(100e6)
    odd = 20 * math.log10(impedance * 2 * charge * 100e6 / amplitude)
    usual = 20 * math.log10(impedance * 2 * 2e-15 * 100e6 / 0.5e-3)
    assert abs(odd - usual) > 5
    assert found[f"spur_estimate_error_db_{record[-2:]}"] == pytest.approx(odd, abs=0.05)
    assert found["spur_estimate_error_db"] == pytest.approx(odd if record == "lock_09" else usual, abs=0.05)


def test_pool_jobs_give_the_decks_with_an_ic_a_second_try():
    files = ("header.spice", "netlist.spice", "folder")
    jobs = dict(pump.pool_jobs(files, "broken.spice", 2, 1.2, [7], [(1, 0), (3, 4)]))
    assert sorted(jobs) == sorted(["linearity_7_0", "linearity_7_1", "linearity_7_2", "lock_03", "lock_06", "lock_09",
                                   "code_step_1_0", "code_step_3_4", "trial", "kick_0", "kick_3", "kick_7",
                                   "replica_0", "replica_7", "holder_0", "holder_7"])
    for name, tries in jobs.items():
        assert len(tries) == (4 if name.startswith(("lock", "code_step")) else 1)
        assert all(deck_name == name for _, deck_name, _ in tries)
    assert "wrdata lock_09.txt " in jobs["lock_09"][0][0]
    assert ".include broken.spice" in jobs["replica_7"][0][0]
    assert list(jobs)[:3] == ["linearity_7_0", "linearity_7_1", "linearity_7_2"]
