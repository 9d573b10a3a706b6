# Doubler bench tests

import argparse
import math

import numpy
import pytest

from benches import doubler
from benches.lib import ngspice, waves
from synthetic import figures, write_table

CORNER = {"name": "typ", "vdd": 1.2, "vcc": 1.8, "temp": 25.0, "seed": ""}


def search_run(folder, name, frequency, stop=doubler.SEARCH_STOP, offset=0.2):
    time = numpy.arange(0, stop, doubler.SEARCH_STEP)
    difference = 0.3 * numpy.sin(2 * math.pi * (frequency * time - offset))
    write_table(folder / f"{name}.txt", {"time": time, "v(ip)": 1.4 + difference / 2, "v(in)": 1.4 - difference / 2})


def test_search_ring_frequency(tmp_path):
    search_run(tmp_path, "fast", 3.2e9)
    assert doubler.ring_frequency(tmp_path, "fast") == pytest.approx(3.2e9, rel=1e-5)
    search_run(tmp_path, "slow", 2.0e9, offset=0.7)
    assert doubler.ring_frequency(tmp_path, "slow") == pytest.approx(2.0e9, rel=1e-5)


def test_search_ring_frequency_ignores_start_up(tmp_path):
    time = numpy.arange(0, doubler.SEARCH_STOP, doubler.SEARCH_STEP)
    phase = numpy.where(time < doubler.SEARCH_START, 1.5e9 * time, 1.5e9 * doubler.SEARCH_START
                        + 3.0e9 * (time - doubler.SEARCH_START))
    difference = 0.3 * numpy.sin(2 * math.pi * (phase - 0.2))
    write_table(tmp_path / "start.txt", {"time": time, "v(ip)": 1.4 + difference / 2, "v(in)": 1.4 - difference / 2})
    assert doubler.ring_frequency(tmp_path, "start") == pytest.approx(3.0e9, rel=1e-4)


def test_search_ring_frequency_of_a_dead_or_missing_ring_fails(tmp_path):
    search_run(tmp_path, "short", 3.2e9, stop=doubler.SEARCH_START + 1.5 / 3.2e9)
    with pytest.raises(waves.MeasurementError):
        doubler.ring_frequency(tmp_path, "short")
    time = numpy.arange(0, doubler.SEARCH_STOP, doubler.SEARCH_STEP)
    write_table(tmp_path / "dead.txt", {"time": time, "v(ip)": 1.4 + 0 * time, "v(in)": 1.3 + 0 * time})
    with pytest.raises(waves.MeasurementError):
        doubler.ring_frequency(tmp_path, "dead")
    with pytest.raises(waves.MeasurementError):
        doubler.ring_frequency(tmp_path, "absent")


def test_window_runs_both_search_levels(monkeypatch):
    points = []

    def measure_ring(files, wanted, stop=doubler.SEARCH_STOP):
        points.extend(wanted)
        return [3.0e9 + 1e9 * (vtune - 0.45) for _, vtune in wanted]
    monkeypatch.setattr(doubler, "measure_ring", measure_ring)
    found = doubler.measure_window(("header", "netlist", "folder"), 5)
    assert points == [(5, 0.45), (5, 0.75)]
    assert found == [(0.45, pytest.approx(3.0e9)), (0.75, pytest.approx(3.3e9))]


def chain_table(periods=(155.25e-12, 157.25e-12), high_share=0.47, small_cycle=45, tails=None, stop=9.5e-9,
                quadrature_deg=2.0):
    """Final-run table: forwarded clock from alternating periods, one smaller cycle, ring and serializer clocks at
    3.2 GHz, ser_q a quarter cycle and quadrature_deg after ser_i."""
    rises = [0.1e-9]
    while rises[-1] < stop:
        rises.append(rises[-1] + periods[len(rises) % 2])
    rises = numpy.array(rises)
    edge = 10e-12
    falls = rises[:-1] + high_share * numpy.diff(rises)
    extra = numpy.concatenate([rises, rises + edge / 2, rises - edge / 2, falls, falls + edge / 2, falls - edge / 2])
    time = numpy.union1d(numpy.arange(0, stop + 0.5e-12, 1e-12), extra[extra <= stop])

    # Build a unit clock and scale each cycle, changing scale only at the rising crossings
    points = numpy.sort(numpy.concatenate([rises - edge / 2, rises + edge / 2, falls - edge / 2, falls + edge / 2]))
    levels = numpy.tile([-1.0, 1.0, 1.0, -1.0], len(points) // 4 + 1)[:len(points)]
    unit = numpy.interp(time, points, levels)
    cycle = numpy.searchsorted(rises, time, side="right") - 1
    envelope = numpy.where(cycle == small_cycle, 0.3, 0.4)
    envelope[cycle == 3] = 0.1
    output = envelope * unit

    ring_wave = 0.5 * numpy.sin(2 * math.pi * 3.2e9 * time)
    serial_i = 0.3 * numpy.sin(2 * math.pi * 3.2e9 * time)
    serial_q = 0.3 * numpy.sin(2 * math.pi * 3.2e9 * time - math.pi / 2 - math.radians(quadrature_deg))
    table = {"time": time, "v(ip)": 1.4 + ring_wave / 2, "v(in)": 1.4 - ring_wave / 2,
             "v(fwd_p)": 1.5 + output / 2, "v(fwd_n)": 1.5 - output / 2,
             "v(xloads.ser_ip)": 1.5 + serial_i / 2, "v(xloads.ser_in)": 1.5 - serial_i / 2,
             "v(xloads.ser_qp)": 1.5 + serial_q / 2, "v(xloads.ser_qn)": 1.5 - serial_q / 2}
    for node in doubler.TAILS:
        if node not in ("fwd_p", "fwd_n"):
            table[f"v({node})"] = numpy.full_like(time, 0.5)
    for node, (level, at) in (tails or {}).items():
        table[f"v({node})"] = numpy.where(numpy.abs(time - at) < 20e-12, level, 0.5)
    for block, current in zip(doubler.BLOCKS, (-4e-3, -0.2e-3, -6e-3, -5e-3, -4.8e-3)):
        table[f"i(vvcc_{block})"] = numpy.where(time < 2e-9, 10 * current, current)
    return table


def test_chain_figures():
    tails = {"xloads.xfwd.tail1": (0.31, 7e-9), "xloads.xquad_i.tail": (0.33, 8e-9), "dbl_p": (0.1, 2e-9)}
    found, lowest = doubler.figures(chain_table(tails=tails), 1.8, 3.2e9)
    assert found["fout_ghz"] == pytest.approx(6.4, rel=1e-6)
    assert found["alternation_ps"] == pytest.approx(2.0, abs=1e-3)
    assert found["duty_pct"] == pytest.approx(47.0, abs=1e-3)
    assert found["fwd_swing_min_v"] == pytest.approx(0.6, abs=1e-6)
    assert found["tail_min_v"] == pytest.approx(0.31)
    assert lowest == "xloads.xfwd.tail1"
    assert found["ring_swing_v"] == pytest.approx(0.5, rel=1e-3)
    assert found["i_ring_ma"] == pytest.approx(4.0)
    assert found["i_fwd_ma"] == pytest.approx(6.0)
    assert found["power_chain_mw"] == pytest.approx(20.0 * 1.8, rel=1e-9)
    assert found["doubler_swing_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["alternation_earlier_ps"] == pytest.approx(2.0, abs=1e-3)
    assert abs(found["alternation_signed_ps"]) == pytest.approx(2.0, abs=1e-3)
    assert found["quadrature_deg"] == pytest.approx(2.0, abs=0.05)
    assert found["quadrature_ps"] == pytest.approx(2.0 / 360 / 3.2e9 * 1e12, rel=0.03)


@pytest.mark.parametrize("error", [-3.0, 0.5])
def test_chain_quadrature_error_either_way(error):
    found, _ = doubler.figures(chain_table(quadrature_deg=error), 1.8, 3.2e9)
    assert found["quadrature_deg"] == pytest.approx(error, abs=0.05)


def test_chain_signed_alternation_keeps_its_sign_with_the_ring():
    """The same periods read from a window one period later keep the sign, which follows the ring phase."""
    first, _ = doubler.figures(chain_table(), 1.8, 3.2e9)
    later, _ = doubler.figures(chain_table(stop=9.5e-9 + 156.25e-12), 1.8, 3.2e9)
    assert first["alternation_signed_ps"] == pytest.approx(later["alternation_signed_ps"], abs=1e-3)


def test_chain_doubler_swing():
    table = chain_table()
    wave = 0.15 * numpy.sin(2 * math.pi * 6.4e9 * table["time"])
    table["v(dbl_p)"], table["v(dbl_n)"] = 0.7 + wave / 2, 0.7 - wave / 2
    found, _ = doubler.figures(table, 1.8, 3.2e9)
    assert found["doubler_swing_v"] == pytest.approx(0.15, rel=2e-3)


def test_chain_lowest_tail_in_the_other_order():
    tails = {"xloads.xfwd.tail1": (0.33, 7e-9), "xloads.xquad_i.tail": (0.31, 8e-9)}
    found, lowest = doubler.figures(chain_table(tails=tails), 1.8, 3.2e9)
    assert found["tail_min_v"] == pytest.approx(0.31)
    assert lowest == "xloads.xquad_i.tail"


def test_chain_alternation_in_the_other_order():
    found, _ = doubler.figures(chain_table(periods=(157.25e-12, 155.25e-12), high_share=0.53), 1.8, 3.2e9)
    assert found["alternation_ps"] == pytest.approx(2.0, abs=1e-3)
    assert found["duty_pct"] == pytest.approx(53.0, abs=1e-3)
    assert found["fout_ghz"] == pytest.approx(6.4, rel=1e-6)


def test_chain_without_a_forwarded_clock_fails():
    table = chain_table()
    table["v(fwd_n)"] = table["v(fwd_p)"] + 0.1
    with pytest.raises(waves.MeasurementError):
        doubler.figures(table, 1.8, 3.2e9)
    table = chain_table()
    del table["i(vvcc_quad)"]
    with pytest.raises(KeyError):
        doubler.figures(table, 1.8, 3.2e9)


def ring_model(slope=0.2):
    def frequency(band, vtune):
        base = 1 / (1 / 3.6e9 + band * (1 / 2.4e9 - 1 / 3.6e9) / 31)
        return base * (1 + slope * (vtune - 0.6))
    return frequency


def fake_measure(monkeypatch, frequency):
    """Measure the ring from a model, and count the stepped window runs."""
    windows = []

    def measure_ring(files, points, stop=doubler.SEARCH_STOP):
        return [frequency(band, vtune) for band, vtune in points]

    def measure_window(files, band):
        windows.append(band)
        return [(vtune, frequency(band, vtune)) for vtune in doubler.SEARCH_VTUNE]
    monkeypatch.setattr(doubler, "measure_ring", measure_ring)
    monkeypatch.setattr(doubler, "measure_window", measure_window)
    return windows


@pytest.mark.parametrize("target, band", [(3.2e9, 8), (2.5e9, 27), (4.0e9, 0), (2.0e9, 31)])
def test_choose_band(monkeypatch, target, band):
    fake_measure(monkeypatch, ring_model())
    assert doubler.choose_band(("header", "netlist", "folder"), target) == band


def test_choose_band_of_a_ring_that_does_not_slow_fails(monkeypatch):
    model = ring_model()
    fake_measure(monkeypatch, lambda band, vtune: model(31 - band, vtune))
    with pytest.raises(waves.MeasurementError):
        doubler.choose_band(("header", "netlist", "folder"), 3.2e9)


def test_choose_vtune_in_band(monkeypatch):
    model = ring_model()
    windows = fake_measure(monkeypatch, model)
    band, vtune, gain = doubler.choose_vtune(("header", "netlist", "folder"), 8, 3.2e9)
    assert band == 8
    assert windows == [8]
    assert model(8, vtune) == pytest.approx(3.2e9, rel=1e-9)
    assert gain == pytest.approx(0.2 * model(8, 0.6), rel=1e-9)


@pytest.mark.parametrize("start, target, found", [(15, 3.2e9, 11), (2, 3.2e9, 4)])
def test_choose_vtune_moves_band(monkeypatch, start, target, found):
    """Moves to a faster band from 15 and to a slower band from 2 until vtune lies in the tuning window."""
    model = ring_model()
    fake_measure(monkeypatch, model)
    band, vtune, _ = doubler.choose_vtune(("header", "netlist", "folder"), start, target)
    assert band == found
    assert model(found, vtune) == pytest.approx(target, rel=1e-9)
    assert doubler.VTUNE_LIMITS[0] <= vtune <= doubler.VTUNE_LIMITS[1]


def test_choose_vtune_failures(monkeypatch):
    files = ("header", "netlist", "folder")
    fake_measure(monkeypatch, ring_model())
    with pytest.raises(waves.MeasurementError):
        doubler.choose_vtune(files, 0, 4.5e9)
    fake_measure(monkeypatch, ring_model(slope=-0.2))
    with pytest.raises(waves.MeasurementError):
        doubler.choose_vtune(files, 8, 3.2e9)
    windows = fake_measure(monkeypatch, ring_model())
    with pytest.raises(waves.MeasurementError):
        doubler.choose_vtune(files, 20, 2.0e9)
    assert windows == [20, 21, 22, 23, 24]


def test_start_point_searches_from_its_own_runs(monkeypatch):
    model = ring_model()
    windows = fake_measure(monkeypatch, model)
    corner = {"name": "nokit_corner", "temp": 25.0, "vcc": 1.8}
    band, vtune, _ = doubler.start_point(("header", "netlist", "folder"), corner, 3.2e9)
    assert band == 8 and windows == [8]
    assert doubler.VTUNE_LIMITS[0] <= vtune <= doubler.VTUNE_LIMITS[1]
    assert model(8, vtune) == pytest.approx(3.2e9, rel=1e-9)


class Folder:
    """Run folder stand-in, which the bench only creates."""

    def mkdir(self, parents=False, exist_ok=False):
        pass


def run_bench(monkeypatch, capsys, fout_at):
    """Run bench() with the search stubbed and fout_at(vtune) as the forwarded clock of the final run."""
    runs = []
    monkeypatch.setattr(ngspice, "signoff_files", lambda **_: (None, None, Folder()))
    monkeypatch.setattr(ngspice, "corner", lambda: CORNER)
    monkeypatch.setattr(doubler, "start_point", lambda files, corner, target: (8, 0.6, 0.8e9))

    def final_run(files, band, vtune, stop):
        runs.append(vtune)
        return vtune
    monkeypatch.setattr(doubler, "final_run", final_run)
    monkeypatch.setattr(doubler, "figures", lambda table, vcc, target: (
        {"fout_ghz": fout_at(table) / 1e9, "alternation_ps": 1.0, "alternation_earlier_ps": 1.01}, "dbl_p"))
    doubler.bench(6.4)
    return runs, figures(capsys.readouterr().out)


def test_bench_corrects_vtune_toward_the_target(monkeypatch, capsys):
    runs, found = run_bench(monkeypatch, capsys, lambda vtune: 2 * (3.264e9 + 0.8e9 * (vtune - 0.6)))
    assert runs == pytest.approx([0.6, 0.52])
    assert found["vtune_v"] == pytest.approx(0.52, abs=1e-4)
    assert found["fout_ghz"] == pytest.approx(6.4, abs=1e-4)
    assert found["band"] == 8


def test_bench_after_two_misses_fails(monkeypatch, capsys):
    with pytest.raises(waves.MeasurementError):
        run_bench(monkeypatch, capsys, lambda vtune: 6.6e9)


@pytest.mark.parametrize("readings, stops", [([(1.2, 1.17)], [13.6e-9]), ([(1.2, 1.0), (1.2, 1.16)], [13.6e-9, 20e-9])])
def test_settled_run_reads_later_when_the_windows_disagree(monkeypatch, readings, stops):
    runs = []

    def final_run(files, band, vtune, stop):
        runs.append(stop)
        return readings[len(runs) - 1]
    monkeypatch.setattr(doubler, "final_run", final_run)
    monkeypatch.setattr(doubler, "figures", lambda table, vcc, target: (
        {"alternation_ps": table[0], "alternation_earlier_ps": table[1]}, "dbl_p"))
    found, _ = doubler.settled_run(None, 8, 0.6, 1.8, 3.2e9)
    assert runs == stops
    assert found["alternation_ps"] == 1.2


def test_settled_run_fails_when_no_run_settles(monkeypatch):
    monkeypatch.setattr(doubler, "final_run", lambda files, band, vtune, stop: stop)
    monkeypatch.setattr(doubler, "figures", lambda table, vcc, target: (
        {"alternation_ps": 1.2, "alternation_earlier_ps": 1.3}, "dbl_p"))
    with pytest.raises(waves.MeasurementError):
        doubler.settled_run(None, 8, 0.6, 1.8, 3.2e9)


def offset_log(pairs):
    """Log of the offset run: current differences 2 mV either side of balance, for offsets in volts."""
    gain = 0.02
    lines = []
    for index, offset in enumerate(pairs):
        lines.append(f"up{index} = {gain * (0.002 - offset):.6e}")
        lines.append(f"down{index} = {gain * (-0.002 - offset):.6e}")
    return "\n".join(lines) + "\n"


def test_offsets_from_the_log(monkeypatch, tmp_path):
    logs = {1: offset_log([1.5e-3, -0.5e-3]), 2: offset_log([0.2e-3, -2.1e-3])}
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name, minutes=20: logs[int(name.split("_s")[-1])])
    found = doubler.offsets(tmp_path, tmp_path / "header.spice", 16, [1, 2], 2)
    assert found == pytest.approx([1.5e-3, -0.5e-3, 0.2e-3, -2.1e-3], abs=1e-9)


def test_offsets_with_a_missing_pair_fail(monkeypatch, tmp_path):
    log = offset_log([1.5e-3]).replace("down0", "dn0")
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name, minutes=20: log)
    with pytest.raises(ngspice.SimulationError):
        doubler.offsets(tmp_path, tmp_path / "header.spice", 1, [1], 1)


@pytest.mark.parametrize("values", [[1e-3, -3e-3, 2e-3], [2e-3, -3e-3, 1e-3], [3e-3, -2e-3, 1e-3]])
def test_offset_check_figures(monkeypatch, tmp_path, capsys, values):
    header = tmp_path / "typ_mm.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt_mismatch\n")
    monkeypatch.setattr(doubler, "offsets", lambda folder, path, units, seeds, pairs: numpy.array(values) / units)
    arguments = argparse.Namespace(header=str(header), folder=str(tmp_path), seeds=[1], pairs=3)
    doubler.offset_check(arguments)
    found = figures(capsys.readouterr().out)
    sigma = math.sqrt(sum((value - sum(values) / 3) ** 2 for value in values) / 2)
    assert found["offset_sigma_1_mv"] == pytest.approx(sigma * 1e3, abs=1e-3)
    assert found["offset_max_1_mv"] == pytest.approx(3.0, abs=1e-3)
    assert found["offset_max_16_mv"] == pytest.approx(3.0 / 16, abs=1e-3)


def test_offset_check_needs_mismatch_models(tmp_path):
    header = tmp_path / "typ.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt\n")
    arguments = argparse.Namespace(header=str(header), folder=str(tmp_path), seeds=[1], pairs=3)
    with pytest.raises(SystemExit):
        doubler.offset_check(arguments)
    arguments.header = str(tmp_path / "absent.spice")
    with pytest.raises(SystemExit):
        doubler.offset_check(arguments)


def failing_run(monkeypatch, failures, message="Error: Transient op failed, timestep too small"):
    """Stand in for ngspice: the first failures runs write message to their log and raise."""
    runs = []

    def run(deck, folder, name, minutes=20):
        runs.append((name, deck))
        if len(runs) <= failures:
            (folder / f"{name}.log").write_text(message + "\n")
            raise ngspice.SimulationError(f"{name}: ngspice {message}")
        return ""
    monkeypatch.setattr(ngspice, "run", run)
    return runs


def test_own_solver_after_klu_fails(monkeypatch, tmp_path, capsys):
    runs = failing_run(monkeypatch, 1)
    name = doubler.simulate(("header", "netlist", tmp_path), 4, 0.75, 1e-9, 6e-12, "search_b4_v7500")
    assert name == "search_b4_v7500"
    assert [run for run, _ in runs] == ["search_b4_v7500", "search_b4_v7500"]
    assert ".option method=trap klu\n" in runs[0][1]
    assert ".option method=trap\n" in runs[1][1] and doubler.KICK in runs[1][1]
    assert "again with the own solver" in capsys.readouterr().out


def test_retry_after_both_solvers_fail(monkeypatch, tmp_path, capsys):
    runs = failing_run(monkeypatch, 2)
    name = doubler.simulate(("header", "netlist", tmp_path), 4, 0.75, 1e-9, 6e-12, "search_b4_v7500")
    assert name == "search_b4_v7500_retry"
    assert [run for run, _ in runs] == ["search_b4_v7500", "search_b4_v7500", "search_b4_v7500_retry"]
    assert doubler.RETRY_KICK in runs[2][1] and " klu" not in runs[2][1]
    assert "tran 3.0000e-12" in runs[2][1] and doubler.RETRY_OPTIONS in runs[2][1]
    assert "run again with the own solver, every node shunted" in capsys.readouterr().out


def test_retry_only_once(monkeypatch, tmp_path):
    runs = failing_run(monkeypatch, 3)
    with pytest.raises(ngspice.SimulationError):
        doubler.simulate(("header", "netlist", tmp_path), 4, 0.75, 1e-9, 6e-12, "search_b4_v7500")
    assert len(runs) == 3


def test_no_retry_for_other_errors(monkeypatch, tmp_path):
    runs = failing_run(monkeypatch, 1, message="Error: unknown subckt doubler")
    with pytest.raises(ngspice.SimulationError):
        doubler.simulate(("header", "netlist", tmp_path), 4, 0.75, 1e-9, 6e-12, "search_b4_v7500")
    assert len(runs) == 1


def test_first_run_without_retry(monkeypatch, tmp_path):
    runs = failing_run(monkeypatch, 0)
    assert doubler.simulate(("header", "netlist", tmp_path), 0, 0.6, 1e-9, 6e-12, "search_b0_v6000") == "search_b0_v6000"
    assert len(runs) == 1 and doubler.RETRY_OPTIONS not in runs[0][1]


def test_chain_deck_probes_the_extracted_core():
    text = doubler.deck("header", "netlist", 5, 0.6, 1e-9, 5e-12, "run.txt")
    assert "xring vcc_ring vdd 0 en vtune b0 b1 b2 b3 b4 vbn ip in qp qn dbl_p dbl_n ring\n" in text
    assert "xloads vcc_fwd vcc_quad vcc_divider vcc_load vdd 0 ip in qp qn vbn dbl_p dbl_n fwd_p fwd_n ring_loads" in text
    assert "vvcc_doubler" not in text
    for node in ("xring.xcore.xstage_i_pair_tail", "xring.xcore.xdoubler_latch_q", "xloads.xfwd.tail1"):
        assert f"v({node})" in text
    assert "xring.xstage_i.pair_tail" not in text


def test_choose_band_past_low_bands_that_speed_up(monkeypatch):
    """Bands 0 to 8 run faster as the code rises, as at the fast corner, and the target lies beyond band 16."""
    model = ring_model()

    def bowed(band, vtune):
        return model(8, vtune) * (0.96 + 0.005 * band) if band < 8 else model(band, vtune)
    fake_measure(monkeypatch, bowed)
    band = doubler.choose_band(("header", "netlist", "folder"), 2.6e9)
    assert 16 <= band <= 31
    assert abs(bowed(band, 0.6) - 2.6e9) <= abs(bowed(band + 1, 0.6) - 2.6e9) + 0.02e9
