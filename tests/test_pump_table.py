# Pump-code table tests

import math
from pathlib import Path

import pytest

from model import loop, pump_table

ROOT = Path(__file__).resolve().parents[1]


def fit(scale, gain_pct):
    """Fits of a ring scale times a typical one, with gain_pct %/V about 0.6 V."""
    points = [0.0, 0.3, 0.6, 0.9, 1.2]

    def line(frequency):
        return [scale * frequency * (1 + gain_pct / 100 * (vtune - 0.6)) for vtune in points]
    middle = 1 / (1 / 4.7e9 + 16 / 31 * (1 / 1.8e9 - 1 / 4.7e9))
    return {"vdd": 1.2, "vtune": points, "band0": line(4.7e9), "band16": line(middle), "band31": line(1.8e9),
            "tune_vtune": [0.3, 0.6, 0.9], "tune_pole_hz": [30e6, 40e6, 45e6], "icp_unit": 50e-6,
            "detector_gain_per_amp": 1.25, "r1": 10e3, "c1": 16e-12, "c2": 0.64e-12}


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


def test_choose_nearest_the_aim_on_a_log_scale():
    rows = [(0, 70.0, 2.4e6), (1, 65.0, 3.6e6), (2, 60.0, 6.6e6), (3, 55.0, 9e6)]
    assert pump_table.choose(rows) == 2
    assert pump_table.choose(list(reversed(rows))) == 2
    assert pump_table.choose([(0, 70.0, 2.4e6), (1, 65.0, 4.4e6)]) == 1


def test_choose_skips_a_code_short_of_margin():
    assert pump_table.choose([(1, 49.0, 5.0e6), (2, 60.0, 7.0e6)]) == 2
    with pytest.raises(ValueError):
        pump_table.choose([(1, 49.0, 5.0e6), (2, 45.0, 7.0e6)])


def test_pick_falls_back_on_the_most_margin_in_both_orders():
    rows = [(0, 46.0, 6.0e6), (1, 38.0, 11.0e6), (2, 30.0, 15.0e6)]
    assert pump_table.pick(rows) == (0, False)
    assert pump_table.pick(list(reversed(rows))) == (0, False)
    assert pump_table.pick([(0, 55.0, 3.0e6), (1, 51.0, 5.5e6)]) == (1, True)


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
    fits = {"typ": fit(1.0, 16), "slow": fit(0.85, 11), "fast": fit(1.15, 24)}
    monkeypatch.setattr(pump_table, "TABLE", dict(pump_table.TABLE))
    assert pump_table.report(fits) == 0
    for name, one in fits.items():
        for ratio in pump_table.RATIOS:
            degrees, crossover = loop.margin(loop.loop_values(one, ratio, pump_table.code))
            assert degrees >= 50
            assert 0.6 <= crossover / 5e6 <= 1.5


def test_report_counts_a_corner_that_no_code_serves(monkeypatch):
    monkeypatch.setattr(pump_table, "TABLE", dict(pump_table.TABLE))
    monkeypatch.setattr(pump_table, "derive", lambda fits: {ratio: ((31, 7),) for ratio in pump_table.RATIOS})
    failures = pump_table.report({"typ": fit(1.0, 16)})
    assert failures == 3
    assert math.isclose(pump_table.current(7), 400e-6)


def test_the_kept_band_wins_over_the_search():
    one = dict(fit(1.0, 16), bands={"2": 11})
    assert pump_table.best_codes(one)[2][0] == 11
    assert pump_table.best_codes(fit(1.0, 16))[2][0] != 11
