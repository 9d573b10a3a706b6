# Pump mismatch bench tests

import pytest

from benches import pump, pump_mismatch
from benches.lib import ngspice, waves
from synthetic import figures

HEADER = """* typ sample 3
.lib /pdk/models/cornerMOSlv.lib mos_tt_mismatch
.lib /pdk/models/cornerHBT.lib hbt_typ_mismatch
.option seed=3 method=trap
"""
NOMINAL = "* typ\n.lib /pdk/models/cornerMOSlv.lib mos_tt\n"
NETLIST = "* cells\n.subckt bias vcc vdd vss en vbn icp_ref\nxq1_1 base base vss vss npn13G2 nx=1\n.ends bias\n"


def match_log(currents):
    blocks = [f"match at {vtune}\nup_ua = {up:.6e}\ndn_ua = {dn:.6e}\n" for vtune, (up, dn) in currents.items()]
    return "Circuit: * Pump up and dn currents\n" + "".join(blocks)


def sample(monkeypatch, tmp_path, header=HEADER):
    """Signoff's environment for one sample, with its header and netlist in tmp_path."""
    paths = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice"}
    paths["SIGNOFF_HEADER"].write_text(header)
    paths["SIGNOFF_NETLIST"].write_text(NETLIST)
    settings = {**paths, "SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": 1.2,
                "SIGNOFF_VCC": 1.8, "SIGNOFF_TEMP": 25, "SIGNOFF_SEED": 3}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))


def fake_runs(monkeypatch, logs):
    """ngspice.run answering each run name from logs, and the decks it was given."""
    decks = {}

    def run(deck, folder, name, minutes=40):
        decks[name] = deck
        return logs[name]
    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(pump, "top_code", lambda: 3)
    return decks


def run_bench(monkeypatch, tmp_path, capsys, logs, header=HEADER):
    sample(monkeypatch, tmp_path, header)
    decks = fake_runs(monkeypatch, logs)
    with pytest.raises(SystemExit) as stop:
        ngspice.entry("pump mismatch bench", pump_mismatch.bench)
    found = figures(capsys.readouterr().out)
    assert found.pop("cpu_minutes") >= 0
    return stop.value.code, found, decks


FLAT = {0.3: (50.0, 50.0), 0.6: (50.0, 50.0), 0.9: (50.0, 50.0)}


def test_mismatch_is_up_less_dn_in_percent_of_their_mean():
    assert pump_mismatch.mismatch({0.6: (52.0, 48.0)}) == {0.6: pytest.approx(8.0)}
    assert pump_mismatch.mismatch({0.6: (48.0, 52.0)}) == {0.6: pytest.approx(-8.0)}
    assert pump_mismatch.mismatch({0.3: (101.0, 99.0)}) == {0.3: pytest.approx(2.0)}


@pytest.mark.parametrize("values, expected", [
    ((1.0, -2.5, 2.0), -2.5),
    ((2.0, -2.5, 1.0), -2.5),
    ((-1.0, 2.5, -2.0), 2.5),
    ((-2.0, 2.5, -1.0), 2.5),
    ((0.1, 0.3), 0.3),
    ((0.3, 0.1), 0.3),
])
def test_worst_is_the_largest_magnitude(values, expected):
    assert pump_mismatch.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(waves.MeasurementError):
        pump_mismatch.worst([])


def test_codes_bound_the_table_once_each(monkeypatch):
    monkeypatch.setattr(pump, "top_code", lambda: 3)
    assert pump_mismatch.codes() == [0, 3, 7]
    monkeypatch.setattr(pump, "top_code", lambda: 7)
    assert pump_mismatch.codes() == [0, 7]


@pytest.mark.parametrize("worst_code", [0, 7])
def test_bench_prints_the_worst_of_each_code_and_of_all(monkeypatch, tmp_path, capsys, worst_code):
    other = 7 - worst_code
    logs = {f"match_{worst_code}": match_log({0.3: (49.5, 50.5), 0.6: (47.0, 53.0), 0.9: (50.0, 50.0)}),
            f"match_{other}": match_log({0.3: (52.0, 48.0), 0.6: (49.0, 51.0), 0.9: (50.5, 49.5)}),
            "match_3": match_log({0.3: (50.0, 50.0), 0.6: (50.0, 50.0), 0.9: (51.0, 49.0)})}
    code, found, decks = run_bench(monkeypatch, tmp_path, capsys, logs)
    assert code == 0
    assert sorted(decks) == ["match_0", "match_3", "match_7"]
    assert found[f"updn_mismatch_pct_code{worst_code}"] == pytest.approx(-12.0, abs=1e-4)
    assert found[f"updn_mismatch_pct_code{other}"] == pytest.approx(8.0, abs=1e-4)
    assert found["updn_mismatch_pct_code3"] == pytest.approx(4.0, abs=1e-4)
    assert found["updn_mismatch_pct"] == pytest.approx(-12.0, abs=1e-4)


def test_bench_runs_each_code_on_the_sample_netlist_as_given(monkeypatch, tmp_path, capsys):
    asked = []
    given = ngspice.signoff_files
    monkeypatch.setattr(ngspice, "signoff_files", lambda **options: asked.append(options) or given(**options))
    code, _, decks = run_bench(monkeypatch, tmp_path, capsys, {f"match_{value}": match_log(FLAT) for value in (0, 3, 7)})
    assert code == 0
    for value in (0, 3, 7):
        assert f".include {tmp_path / 'cells.spice'}" in decks[f"match_{value}"]
        assert pump.code_bits(value) in decks[f"match_{value}"]
    assert not (tmp_path / "run" / "units_merged.spice").exists()
    assert asked == [{}]


def test_bench_without_a_mismatch_draw_fails(monkeypatch, tmp_path, capsys):
    code, found, decks = run_bench(monkeypatch, tmp_path, capsys, {f"match_{value}": match_log(FLAT) for value in (0, 3, 7)},
                                   header=NOMINAL)
    assert code == 1 and not found and not decks


@pytest.mark.parametrize("broken", [
    "",
    match_log({0.3: (50.0, 50.0), 0.9: (50.0, 50.0)}),
    match_log(FLAT).replace("dn_ua = 5.000000e+01\n", "", 1),
    match_log(FLAT).replace("up_ua = 5.000000e+01", "up_ua = nan", 1),
    match_log({0.3: (50.0, 50.0), 0.6: (-50.0, 50.0), 0.9: (50.0, 50.0)}),
])
def test_bench_with_a_missing_or_garbled_match_log_fails(monkeypatch, tmp_path, capsys, broken):
    logs = {"match_0": match_log(FLAT), "match_3": broken, "match_7": match_log(FLAT)}
    code, found, _ = run_bench(monkeypatch, tmp_path, capsys, logs)
    assert code == 1
    assert "updn_mismatch_pct" not in found


def test_bench_with_a_failed_run_fails(monkeypatch, tmp_path, capsys):
    sample(monkeypatch, tmp_path)
    monkeypatch.setattr(pump, "top_code", lambda: 3)

    def run(deck, folder, name, minutes=40):
        raise ngspice.SimulationError(f"{name}: ngspice exit code 1")
    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(SystemExit) as stop:
        ngspice.entry("pump mismatch bench", pump_mismatch.bench)
    assert stop.value.code == 1
    assert "updn_mismatch_pct" not in figures(capsys.readouterr().out)
