# Pump-code table tests

import math
from pathlib import Path

import pytest

from model import loop, pump_table

ROOT = Path(__file__).resolve().parents[1]


def fit(scale, gain_pct, c1=40e-12, pole_hz=None, detector_gain=1.25):
    """Fits of a ring scale times a typical one, with gain_pct %/V about 0.6 V."""
    points = [0.0, 0.3, 0.6, 0.9, 1.2]

    def line(frequency):
        return [scale * frequency * (1 + gain_pct / 100 * (vtune - 0.6)) for vtune in points]
    middle = 1 / (1 / 4.7e9 + 16 / 31 * (1 / 1.8e9 - 1 / 4.7e9))
    return {"vdd": 1.2, "vtune": points, "band0": line(4.7e9), "band16": line(middle), "band31": line(1.8e9),
            "tune_vtune": [0.3, 0.6, 0.9], "tune_pole_hz": [pole_hz] * 3 if pole_hz else [30e6, 40e6, 45e6],
            "icp_unit": 12.5e-6, "detector_gain_per_amp": detector_gain, "r1": 10e3, "c1": c1, "c2": 0.64e-12}


def test_every_ratio_and_band_has_a_code():
    for ratio in pump_table.RATIOS:
        for band in range(32):
            assert pump_table.code(ratio, band) in range(8)


@pytest.mark.parametrize("ratio, band", [(3, 0), (0, 32), (1, -1)])
def test_no_code_outside_the_table(ratio, band):
    with pytest.raises(ValueError):
        pump_table.code(ratio, band)


def test_logic_copy_is_current():
    assert (ROOT / "rtl" / "pump_table.svh").read_text() == pump_table.svh()


def test_choose_the_fastest_code_under_the_crossover_limit():
    rows = [(0, 70.0, 2.4e6), (1, 65.0, 3.6e6), (2, 60.0, 4.3e6), (3, 57.0, 4.6e6)]
    assert pump_table.choose(rows) == 2
    assert pump_table.choose(list(reversed(rows))) == 2
    assert pump_table.choose([(0, 70.0, 2.4e6), (1, 65.0, 4.4e6)]) == 1


def test_choose_skips_a_code_short_of_margin():
    assert pump_table.choose([(1, 54.9, 3.0e6), (2, 60.0, 2.0e6)]) == 2
    assert pump_table.choose([(2, 60.0, 2.0e6), (1, 54.9, 3.0e6)]) == 2
    with pytest.raises(ValueError):
        pump_table.choose([(1, 54.0, 3.0e6), (2, 60.0, 4.5e6)])


def test_pick_falls_back_on_the_most_margin_in_both_orders():
    rows = [(0, 46.0, 6.0e6), (1, 38.0, 11.0e6), (2, 30.0, 15.0e6)]
    assert pump_table.pick(rows) == (0, False)
    assert pump_table.pick(list(reversed(rows))) == (0, False)
    assert pump_table.pick([(0, 58.0, 2.0e6), (1, 55.0, 4.0e6)]) == (1, True)
    assert pump_table.pick([(0, 58.0, 2.0e6), (1, 57.0, 5.0e6)]) == (0, True)


def test_a_code_over_the_crossover_limit_is_refused():
    band, rows = pump_table.best_codes(fit(1.15, 28))[2]
    assert rows[4][1] >= pump_table.MARGIN_DEG
    assert rows[4][2] > pump_table.CROSSOVER_LIMIT_HZ
    assert rows[3][2] <= pump_table.CROSSOVER_LIMIT_HZ
    assert pump_table.pick(rows) == (3, True)


def test_a_code_that_fails_at_the_top_of_the_near_lock_gain_is_refused():
    one = fit(1.0, 16, c1=30e-12, pole_hz=15e6, detector_gain=1.0)
    values = loop.loop_values(one, 2, lambda _ratio, _band: 6)
    margins = [loop.margin(loop.at_detector_gain(values, gain)) for gain in (1.0, 1.2, 1.4)]
    assert margins[0][0] >= 55 and margins[1][0] >= 55 and margins[2][0] < 55
    assert max(crossover for _, crossover in margins) <= 4.4e6
    band, rows = pump_table.best_codes(one)[2]
    assert rows[6] == (6, pytest.approx(margins[2][0]), pytest.approx(margins[2][1]))
    assert pump_table.pick(rows) == (5, True)


@pytest.mark.parametrize("measured, lowest, highest", [(1.0, 54.0, 4.0e6), (1.6, 52.0, 4.5e6)])
def test_worst_takes_every_detector_gain_in_either_order(monkeypatch, measured, lowest, highest):
    figures = {1.0: (60.0, 3.0e6), 1.2: (57.0, 3.5e6), 1.4: (54.0, 4.0e6), 1.6: (52.0, 4.5e6)}
    monkeypatch.setattr(loop, "margin", lambda values: figures[round(values["detector_gain"] / values["icp_a"], 6)])
    values = {"icp_a": 100e-6, "detector_gain": measured * 100e-6}
    assert pump_table.detector_gains(values) == pytest.approx((measured, 1.2, 1.4))
    assert pump_table.worst(values) == (lowest, highest)
    monkeypatch.setattr(loop, "NEAR_LOCK_GAINS", (1.4, 1.2))
    assert pump_table.worst(values) == (lowest, highest)


def test_derive_keeps_a_corner_that_no_code_serves(monkeypatch):
    fits = {"typ": fit(1.0, 16), "fast": fit(1.15, 90)}
    table = pump_table.derive(fits)
    monkeypatch.setattr(pump_table, "TABLE", dict(pump_table.TABLE))
    assert pump_table.report(fits) > 0
    assert all(groups[-1][0] == 31 for groups in table.values())


def test_best_codes_scale_the_crossover_with_the_pump_current():
    for ratio, (band, rows) in pump_table.best_codes(fit(1.0, 16)).items():
        crossovers = [crossover for _, _, crossover in rows]
        assert all(second > first for first, second in zip(crossovers[:-1], crossovers[1:]))
        assert band == loop.search({name: fit(1.0, 16)[name] for name in ("vtune", "band0", "band16", "band31")}, ratio, 0.6)


def test_derive_gives_a_slow_part_more_current():
    fits = {"typ": fit(1.0, 16), "slow": fit(0.85, 11), "fast": fit(1.15, 24)}
    table = pump_table.derive(fits)
    for ratio in pump_table.RATIOS:
        groups = table[ratio]
        assert groups[-1][0] == 31
        assert all(second[0] > first[0] for first, second in zip(groups[:-1], groups[1:]))
        bands = {name: pump_table.best_codes(one)[ratio][0] for name, one in fits.items()}
        codes = {}
        for name, band in bands.items():
            codes[name] = next(value for last, value in groups if band <= last)
        assert codes["slow"] > codes["fast"]


def test_derived_table_holds_every_corner(monkeypatch):
    fits = {"typ": fit(1.0, 16), "slow": fit(0.85, 16), "fast": fit(1.15, 24)}
    monkeypatch.setattr(pump_table, "TABLE", pump_table.derive(fits))
    assert pump_table.report(fits) == 0
    for name, one in fits.items():
        for ratio in pump_table.RATIOS:
            values = loop.loop_values(one, ratio, pump_table.code)
            assert loop.margin(values)[1] >= pump_table.CROSSOVER_FLOOR_HZ
            for gain in (1.25, 1.2, 1.4):
                degrees, crossover = loop.margin(loop.at_detector_gain(values, gain))
                assert degrees >= 55
                assert crossover <= 4.4e6


def test_report_counts_a_crossover_under_the_floor(monkeypatch, capsys):
    monkeypatch.setattr(pump_table, "TABLE", pump_table.derive({"slow": fit(0.85, 16)}))
    monkeypatch.setattr(pump_table, "derive", lambda fits: pump_table.TABLE)
    assert pump_table.report({"slow": fit(0.85, 6)}) == 3
    assert pump_table.report({"slow": fit(0.85, 16)}) == 0
    checks = [line for line in capsys.readouterr().out.splitlines() if line.startswith("check ")]
    assert sum(line.endswith("MISSED") for line in checks) == 3


def test_report_counts_a_corner_that_no_code_serves(monkeypatch):
    monkeypatch.setattr(pump_table, "TABLE", dict(pump_table.TABLE))
    monkeypatch.setattr(pump_table, "derive", lambda fits: {ratio: ((31, 7),) for ratio in pump_table.RATIOS})
    failures = pump_table.report({"fast": fit(1.15, 24)})
    assert failures == 3
    assert math.isclose(pump_table.current(7), 12.5e-6 * (143 / 56 + 7))
    assert math.isclose(pump_table.current(0), 12.5e-6 * 143 / 56)


def test_the_kept_band_wins_over_the_search():
    one = dict(fit(1.0, 16), bands={"2": 11})
    assert pump_table.best_codes(one)[2][0] == 11
    assert pump_table.best_codes(fit(1.0, 16))[2][0] != 11


def test_report_check_lines_carry_the_closed_loop_bandwidth(monkeypatch, capsys):
    monkeypatch.setattr(pump_table, "TABLE", dict(pump_table.TABLE))
    one = fit(1.0, 16)
    pump_table.report({"typ": one})
    checks = [line for line in capsys.readouterr().out.splitlines() if line.startswith("check ")]
    assert len(checks) == 3
    for ratio, line in zip(pump_table.RATIOS, checks):
        bandwidth = loop.closed_bandwidth(loop.loop_values(one, ratio, pump_table.code))
        assert f"closed-loop bandwidth {bandwidth / 1e6:.2f} MHz" in line
        assert "at 1.2 Icp" in line and "at 1.4 Icp" in line
