# Ring bench tests

import math

import numpy
import pytest

from benches import ring
from benches.lib import ngspice, waves
from synthetic import figures, write_table


def ring_run(folder, name, phase, stop, step, amplitude=0.4):
    """Write a ring run whose v(ip) - v(in) is amplitude * sin(2 pi phase(t))."""
    time = numpy.arange(0, stop, step)
    difference = amplitude * numpy.sin(2 * math.pi * phase(time))
    write_table(folder / f"{name}.txt", {"time": time, "v(ip)": 0.9 + difference / 2, "v(in)": 0.9 - difference / 2})
    return time


def steady(frequency, offset=0.0):
    return lambda time: frequency * time + offset


def test_ring_frequency_of_a_steady_ring(tmp_path):
    step, stop = ring.timing(3.0e9, 2.8e9)
    ring_run(tmp_path, "steady", steady(2.9e9), stop, step)
    assert ring.ring_frequency(tmp_path, "steady") == pytest.approx(2.9e9, rel=1e-5)


def test_ring_frequency_is_the_same_with_the_phases_swapped(tmp_path):
    step, stop = ring.timing(3.3e9, 3.1e9)
    ring_run(tmp_path, "swapped", steady(3.2e9, 0.3), stop, step, amplitude=-0.4)
    assert ring.ring_frequency(tmp_path, "swapped") == pytest.approx(3.2e9, rel=1e-5)


def test_ring_frequency_uses_the_last_cycles(tmp_path):
    # Run at 2.6 GHz for 2 ns, then at 3.0 GHz to the end
    change = 2e-9

    def phase(time):
        return numpy.where(time < change, 2.6e9 * time, 2.6e9 * change + 3.0e9 * (time - change))
    ring_run(tmp_path, "chirp", phase, change + 14 / 3.0e9, 1e-12)
    assert ring.ring_frequency(tmp_path, "chirp") == pytest.approx(3.0e9, rel=1e-5)


def test_ring_frequency_rejects_a_drifting_ring(tmp_path):
    # Sweep 2.8 to 3.0 GHz across the measured cycles
    stop = ring.SETTLE + 12 / 2.8e9
    rate = 0.2e9 / stop
    ring_run(tmp_path, "drift", lambda time: 2.8e9 * time + rate * time ** 2 / 2, stop, 1e-12)
    with pytest.raises(waves.MeasurementError):
        ring.ring_frequency(tmp_path, "drift")


def test_ring_frequency_swing_limit(tmp_path):
    step, stop = ring.timing(3.0e9, 3.0e9)
    ring_run(tmp_path, "large", steady(3.0e9, 0.1), stop, step, amplitude=0.12)
    assert ring.ring_frequency(tmp_path, "large") == pytest.approx(3.0e9, rel=1e-5)
    ring_run(tmp_path, "small", steady(3.0e9, 0.1), stop, step, amplitude=0.08)
    with pytest.raises(waves.MeasurementError):
        ring.ring_frequency(tmp_path, "small")


def test_ring_frequency_needs_eleven_edges_after_settling(tmp_path):
    ring_run(tmp_path, "short", steady(3.0e9, 0.1), ring.SETTLE + 9.5 / 3.0e9, 2e-12)
    with pytest.raises(waves.MeasurementError):
        ring.ring_frequency(tmp_path, "short")


def test_ring_frequency_fits_the_run_length_at_the_slowest_frequency(tmp_path):
    fastest, slowest = 3.4e9, 2.5e9
    step, stop = ring.timing(fastest, slowest)
    assert step == pytest.approx(1 / (50 * fastest))
    for index, offset in enumerate((0.0, 0.25, 0.6, 0.95)):
        ring_run(tmp_path, f"slowest_{index}", steady(slowest, offset), stop, step)
        assert ring.ring_frequency(tmp_path, f"slowest_{index}") == pytest.approx(slowest, rel=1e-4)


def test_ring_frequency_rejects_a_ring_that_latches(tmp_path):
    # Oscillate at 3 GHz, then hold at the peak for the last 5 cycles
    frequency = 3.0e9
    latch = 16.25 / frequency
    time = numpy.arange(0, 21.25 / frequency, 1e-12)
    difference = numpy.where(time < latch, 0.4 * numpy.sin(2 * math.pi * frequency * time), 0.4)
    write_table(tmp_path / "latched.txt", {"time": time, "v(ip)": 0.9 + difference / 2, "v(in)": 0.9 - difference / 2})
    with pytest.raises(waves.MeasurementError):
        ring.ring_frequency(tmp_path, "latched")


def test_ring_frequency_rejects_a_dying_ring(tmp_path):
    # Decay from 0.5 V with a 2 ns time constant, to below 0.05 V at the end
    step, stop = ring.timing(3.0e9, 2.8e9)
    time = numpy.arange(0, stop, step)
    difference = 0.5 * numpy.exp(-time / 2e-9) * numpy.sin(2 * math.pi * 2.9e9 * time)
    write_table(tmp_path / "dying.txt", {"time": time, "v(ip)": 0.9 + difference / 2, "v(in)": 0.9 - difference / 2})
    with pytest.raises(waves.MeasurementError):
        ring.ring_frequency(tmp_path, "dying")


def test_ring_frequency_of_missing_or_garbled_runs(tmp_path):
    with pytest.raises(waves.MeasurementError):
        ring.ring_frequency(tmp_path, "absent")
    (tmp_path / "garbled.txt").write_text("time v(ip) v(in)\n0 0.9 0.9\n1e-12 0.9 nan\n")
    with pytest.raises(waves.MeasurementError):
        ring.ring_frequency(tmp_path, "garbled")
    step, stop = ring.timing(3.0e9, 3.0e9)
    time = numpy.arange(0, stop, step)
    write_table(tmp_path / "one_phase.txt", {"time": time, "v(ip)": 0.9 + 0.2 * numpy.sin(2 * math.pi * 3e9 * time)})
    with pytest.raises((KeyError, waves.MeasurementError)):
        ring.ring_frequency(tmp_path, "one_phase")


def test_between_takes_the_period_as_linear_in_the_code():
    ends = (3.6e9, 2.4e9)
    assert ring.between(ends, 0, ring.CODES) == pytest.approx(3.6e9)
    assert ring.between(ends, 31, ring.CODES) == pytest.approx(2.4e9)
    assert ring.between(ends, 15.5, ring.CODES) == pytest.approx(2 / (1 / 3.6e9 + 1 / 2.4e9))


def test_spread_matches_the_end_ranges():
    assert ring.spread(0) == pytest.approx(ring.END_RANGE[0])
    assert ring.spread(31) == pytest.approx(ring.END_RANGE[1])
    fastest, slowest = ring.spread(16)
    assert fastest > slowest


def test_gain_in_hz_and_percent_per_volt():
    hz_per_v, pct_per_v = ring.gain(2.7e9, 3.0e9)
    assert hz_per_v == pytest.approx(0.5e9)
    assert pct_per_v == pytest.approx(100 * 0.5e9 / 2.85e9)
    hz_per_v, pct_per_v = ring.gain(3.0e9, 2.7e9)
    assert hz_per_v == pytest.approx(-0.5e9)
    assert pct_per_v == pytest.approx(-100 * 0.5e9 / 2.85e9)
    assert ring.gain(2.7e9, 3.0e9, window=(0.4, 0.8))[0] == pytest.approx(0.75e9)


def test_gain_of_an_empty_window_fails():
    with pytest.raises(ZeroDivisionError):
        ring.gain(2.7e9, 3.0e9, window=(0.6, 0.6))


def test_choose_band_nearest_at_mid_window():
    table = [(0, 3.0e9, 3.4e9), (1, 2.9e9, 3.3e9), (2, 2.8e9, 3.2e9)]
    assert ring.choose_band(table, 3.12e9) == 1
    assert ring.choose_band(table, 3.17e9) == 0
    assert ring.choose_band(table[::-1], 3.12e9) == 1
    assert ring.choose_band(table[::-1], 3.17e9) == 0


def test_choose_band_reads_the_window_ends():
    table = [(0, 3.0e9, 3.4e9), (1, 2.9e9, 3.3e9), (2, 2.8e9, 3.2e9)]
    assert ring.choose_band(table, 2.93e9, vtune=0.3) == 1
    assert ring.choose_band(table, 2.93e9, vtune=0.9) == 2
    assert ring.choose_band(table[::-1], 2.93e9, vtune=0.9) == 2


def test_choose_band_of_an_empty_table_fails():
    with pytest.raises(waves.MeasurementError):
        ring.choose_band([], 3.2e9)


def test_choose_band_rejects_a_row_without_frequencies():
    with pytest.raises(waves.MeasurementError):
        ring.choose_band([(0, math.nan, math.nan), (1, 3.1e9, 3.3e9)], 3.2e9)


def test_band_table_round_trip(tmp_path):
    table = [(0, 3.41234567e9, 3.71234567e9), (7, 3.01e9, 3.3e9), (31, 2.312345e9, 2.512345e9)]
    path = tmp_path / "bands.csv"
    ring.write_csv(path, table)
    assert path.read_text().split("\n")[0].strip() == "code,ring_hz_at_0.3v,ring_hz_at_0.9v"
    back = ring.read_csv(path)
    assert [code for code, _, _ in back] == [0, 7, 31]
    for (_, low, high), (_, read_low, read_high) in zip(table, back):
        assert read_low == pytest.approx(low, rel=1e-6)
        assert read_high == pytest.approx(high, rel=1e-6)


def test_read_csv_of_missing_or_garbled_tables(tmp_path):
    with pytest.raises(FileNotFoundError):
        ring.read_csv(tmp_path / "absent.csv")
    cases = {
        "empty.csv": "",
        "header_only.csv": "code,ring_hz_at_0.3v,ring_hz_at_0.9v\n",
        "no_header.csv": "0,3.0e9,3.4e9\n1,2.9e9,3.3e9\n",
        "short_row.csv": "code,ring_hz_at_0.3v,ring_hz_at_0.9v\n0,3.0e9\n",
        "word.csv": "code,ring_hz_at_0.3v,ring_hz_at_0.9v\n0,3.0e9,fast\n",
    }
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(ValueError):
            ring.read_csv(tmp_path / name)


def test_read_csv_rejects_frequencies_that_are_not_finite(tmp_path):
    path = tmp_path / "nan.csv"
    path.write_text("code,ring_hz_at_0.3v,ring_hz_at_0.9v\n0,3.0e9,3.4e9\n1,nan,inf\n")
    with pytest.raises(ValueError):
        ring.read_csv(path)


def band_rows(overlaps, spans=None):
    """Ring band rows whose doubled bands overlap by 10 % of the faster band's low end, except the pairs given."""
    spans = spans or {}
    low = 8.0e9
    doubled = []
    for code in range(32):
        doubled.append((low, low * spans.get(code, 1.15)))
        low = low * (1 + overlaps.get(code, 10) / 100) / spans.get(code + 1, 1.15)
    return [(code, low / 2, high / 2) for code, (low, high) in enumerate(doubled)]


HOLD = {"hold_drift_pct": -1.5, "hold_room_pct": 4.0, "hold_margin_pct": 2.5, "hold_lock_vtune_v": 0.62}


def run_main(monkeypatch, tmp_path, capsys, table, stalled=(), division=None):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    monkeypatch.setattr(ngspice, "signoff_files", lambda **_: (header, netlist, tmp_path))
    monkeypatch.setattr(ngspice, "corner", lambda: {"name": "typ", "vdd": 1.2, "vcc": 1.8, "temp": 25.0, "seed": ""})
    monkeypatch.setattr(ring, "measure", lambda files, folder, vdd, corner: ({}, list(stalled), dict(division or {})))
    monkeypatch.setattr(ring, "band_table", lambda measured: table)
    monkeypatch.setattr(ring, "hold_drift", lambda files, folder, rows, corner: (12, dict(HOLD)))
    ring.main()
    return figures(capsys.readouterr().out)


def test_overlap_is_the_worst_pair_inside_the_output_range(monkeypatch, tmp_path, capsys):
    # Pairs 3 and 11 lie outside 4.8 to 6.4 GHz doubled, so only the 6 % pair counts
    table = band_rows({3: 4, 7: 6, 10: 8, 11: 2, 30: -5})
    found = run_main(monkeypatch, tmp_path, capsys, table)
    assert found["overlap_min_pct"] == pytest.approx(6.0, abs=1e-3)
    table = band_rows({3: 4, 7: 8, 10: 6, 11: 2, 30: -5})
    found = run_main(monkeypatch, tmp_path, capsys, table)
    assert found["overlap_min_pct"] == pytest.approx(6.0, abs=1e-3)


def test_main_range_gain_and_stall_figures(monkeypatch, tmp_path, capsys):
    table = band_rows({}, spans={31: 1.12})
    found = run_main(monkeypatch, tmp_path, capsys, table, stalled=[(0, 0.0), (31, 1.2)])
    assert found["fout_low_ghz"] == pytest.approx(2 * table[31][1] / 1e9, abs=1e-4)
    assert found["fout_high_ghz"] == pytest.approx(2 * table[0][2] / 1e9, abs=1e-4)
    assert found["kvco_band0_mhz_per_v"] == pytest.approx(0.15 * table[0][1] / 0.6 / 1e6, abs=0.01)
    assert found["kvco_band31_mhz_per_v"] == pytest.approx(0.12 * table[31][1] / 0.6 / 1e6, abs=0.01)
    assert found["gain_band0_pct_per_v"] == pytest.approx(100 * 0.15 / 0.6 / 1.075, abs=1e-3)
    assert found["gain_band31_pct_per_v"] == pytest.approx(100 * 0.12 / 0.6 / 1.06, abs=1e-3)
    assert found["gain_min_pct_per_v"] == pytest.approx(100 * 0.12 / 0.6 / 1.06, abs=1e-3)
    assert found["stall_runs"] == 2
    back = ring.read_csv(tmp_path / "ring_bands.csv")
    assert [row[0] for row in back] == list(range(32))
    assert back[31][2] == pytest.approx(table[31][2], rel=1e-6)


def test_main_gain_minimum_in_the_other_order(monkeypatch, tmp_path, capsys):
    table = band_rows({}, spans={0: 1.12})
    found = run_main(monkeypatch, tmp_path, capsys, table)
    assert found["gain_min_pct_per_v"] == pytest.approx(100 * 0.12 / 0.6 / 1.06, abs=1e-3)
    assert found["gain_band31_pct_per_v"] == pytest.approx(100 * 0.15 / 0.6 / 1.075, abs=1e-3)


def test_overlap_rejects_a_band_that_falls_with_vtune():
    doubled = [(6.3e9, 5.8e9), (6.0e9, 5.5e9)]
    with pytest.raises(waves.MeasurementError):
        waves.band_overlap(doubled, *ring.OUTPUT_RANGE)


def divider_run(folder, name, frequency, ratios=(2, 4, 4), stop=None, drop=()):
    """Ring run with the divider's outputs: square waves at frequency / ratio, rising with the ring, clk in CMOS levels."""
    stop = stop or ring.SETTLE + (ring.DIVIDER_CYCLES + 2.5) / frequency
    time = numpy.arange(0, stop, 1e-12)
    difference = 0.4 * numpy.sin(2 * math.pi * frequency * time)
    columns = {"time": time, "v(ip)": 0.9 + difference / 2, "v(in)": 0.9 - difference / 2}
    half, quarter, clk = (numpy.sin(2 * math.pi * frequency / ratio * time + 0.3) for ratio in ratios)
    columns["v(xloads.half_p)"], columns["v(xloads.half_n)"] = 1.5 + 0.15 * half, 1.5 - 0.15 * half
    columns["v(xloads.quarter_p)"], columns["v(xloads.quarter_n)"] = 1.5 + 0.15 * quarter, 1.5 - 0.15 * quarter
    columns["v(xloads.clk)"] = 0.6 + 0.6 * numpy.tanh(5 * clk)
    for column in drop:
        del columns[column]
    write_table(folder / f"{name}.txt", columns)


def test_division_errors_of_a_divider_that_divides(tmp_path):
    for frequency in (2.0e9, 3.4e9):
        divider_run(tmp_path, "good", frequency)
        assert ring.division_errors(tmp_path, "good", 1.2) == []


def test_division_errors_catch_a_wrong_ratio_on_each_output(tmp_path):
    for index, ratios in enumerate([(3, 4, 4), (2, 2, 4), (2, 8, 4), (2, 4, 2), (1, 4, 4)]):
        divider_run(tmp_path, f"wrong_{index}", 2.8e9, ratios=ratios)
        assert len(ring.division_errors(tmp_path, f"wrong_{index}", 1.2)) == 1, ratios


def test_division_errors_catch_a_stopped_output(tmp_path):
    divider_run(tmp_path, "stopped", 2.8e9)
    table = waves.read_table(tmp_path / "stopped.txt")
    table["v(xloads.clk)"] = numpy.full_like(table["time"], 1.2)
    write_table(tmp_path / "stopped.txt", table)
    found = ring.division_errors(tmp_path, "stopped", 1.2)
    assert len(found) == 1 and "clk" in found[0]


def test_division_errors_read_clk_at_half_of_vdd(tmp_path):
    # clk swings 0 to 1.2 V; read at 1.3 V it never crosses
    divider_run(tmp_path, "level", 2.8e9)
    assert len(ring.division_errors(tmp_path, "level", 2.6)) == 1


def test_division_errors_of_missing_or_garbled_runs(tmp_path):
    with pytest.raises(waves.MeasurementError):
        ring.division_errors(tmp_path, "absent", 1.2)
    divider_run(tmp_path, "no_quarter", 2.8e9, drop=("v(xloads.quarter_n)",))
    with pytest.raises(waves.MeasurementError):
        ring.division_errors(tmp_path, "no_quarter", 1.2)
    (tmp_path / "garbled.txt").write_text("time v(ip)\n0 0.9\n1e-12 nan\n")
    with pytest.raises(waves.MeasurementError):
        ring.division_errors(tmp_path, "garbled", 1.2)


def test_division_errors_of_a_short_ring_run(tmp_path):
    divider_run(tmp_path, "short", 2.8e9, stop=ring.SETTLE + (ring.DIVIDER_CYCLES - 1.5) / 2.8e9)
    assert len(ring.division_errors(tmp_path, "short", 1.2)) == 1


def test_main_counts_division_runs_not_messages(monkeypatch, tmp_path, capsys):
    table = band_rows({})
    division = {ring.point_name("rail", 0, 0.0): ["half", "quarter"], ring.point_name("rail", 0, 1.2): [],
                ring.point_name("rail", 31, 0.0): [], ring.point_name("rail", 31, 1.2): ["clk"]}
    found = run_main(monkeypatch, tmp_path, capsys, table, division=division)
    assert found["division_errors"] == 2
    assert found["division_runs"] == 4
    found = run_main(monkeypatch, tmp_path, capsys, table)
    assert found["division_errors"] == 0


def test_rail_runs_are_long_enough_for_the_divider_check():
    # at the slowest frequency that each rail run is timed for, it holds 8 cycles of start-up and DIVIDER_CYCLES
    ends = {(0, 0.3): 4.0e9, (0, 0.9): 4.4e9, (31, 0.3): 2.0e9, (31, 0.9): 2.2e9}
    for _, _, (fastest, slowest) in ring.rail_points(ends, 1.2):
        _, stop = ring.timing(fastest, slowest, ring.RAIL_CYCLES)
        assert (stop - ring.SETTLE) * slowest == pytest.approx(8 + ring.DIVIDER_CYCLES)


def test_rail_results_count_a_stopped_ring_as_a_division_error(monkeypatch, tmp_path):
    points = [(code, vtune, (3.0e9, 2.0e9)) for code in ring.STALL_CODES for vtune in (0.0, 1.2)]
    names = [ring.point_name("rail", code, vtune) for code, vtune, _ in points]
    for name in names[:3]:
        divider_run(tmp_path, name, 2.1e9)
    time = numpy.arange(0, 10e-9, 1e-12)
    write_table(tmp_path / f"{names[3]}.txt", {"time": time, "v(ip)": numpy.full_like(time, 1.0),
                                               "v(in)": numpy.full_like(time, 0.8)})
    monkeypatch.setattr(ring, "division_errors", lambda folder, name, vdd: [] if name != names[3] else ["never read"])
    stalled, division = ring.rail_results(tmp_path, points, 1.2)
    assert stalled == [(31, 1.2)]
    assert sorted(division) == sorted(names)
    assert [name for name, errors in division.items() if errors] == [names[3]]
    assert "does not oscillate" in division[names[3]][0]


def test_rail_results_of_a_missing_run_count_as_a_stall(tmp_path):
    stalled, division = ring.rail_results(tmp_path, [(0, 0.0, (3.0e9, 2.0e9))], 1.2)
    assert stalled == [(0, 0.0)]
    assert division[ring.point_name("rail", 0, 0.0)]


def quadratic_periods(codes, window=ring.WINDOW):
    """Measured frequencies whose period is a quadratic in the code at each end of the window."""
    found = {}
    for vtune in window:
        for code in codes:
            period = (2.0e-10 + 4.0e-12 * code + 6.0e-14 * code ** 2) * (1.3 - 0.5 * vtune)
            found[(code, vtune)] = 1 / period
    return found


def test_band_table_interpolates_a_quadratic_period_exactly():
    measured = quadratic_periods(ring.MEASURED_CODES)
    full = quadratic_periods(ring.CODES)
    table = ring.band_table(measured)
    assert [row[0] for row in table] == list(ring.CODES)
    for code, low, high in table:
        assert low == pytest.approx(full[(code, ring.WINDOW[0])], rel=1e-9)
        assert high == pytest.approx(full[(code, ring.WINDOW[1])], rel=1e-9)


def test_band_table_keeps_the_measured_codes():
    measured = quadratic_periods(ring.MEASURED_CODES)
    measured[(12, ring.WINDOW[0])] *= 1.03
    table = ring.band_table(measured)
    assert table[12][1] == measured[(12, ring.WINDOW[0])]


def test_band_table_of_missing_or_bad_codes_fails():
    measured = quadratic_periods(ring.MEASURED_CODES)
    del measured[(31, ring.WINDOW[1])]
    with pytest.raises(waves.MeasurementError):
        ring.band_table(measured)
    measured = quadratic_periods((0, 31))
    with pytest.raises(waves.MeasurementError):
        ring.band_table(measured)
    measured = quadratic_periods(ring.MEASURED_CODES)
    measured[(8, ring.WINDOW[0])] = float("nan")
    with pytest.raises(waves.MeasurementError):
        ring.band_table(measured)


def test_middle_points_are_timed_about_the_bowed_code():
    ends = {(0, 0.3): 4.0e9, (0, 0.9): 4.4e9, (31, 0.3): 2.0e9, (31, 0.9): 2.2e9}
    points = ring.middle_points(ends)
    assert [(code, vtune) for code, vtune, _ in points] == [(code, vtune) for code in ring.MEASURED_CODES[1:-1]
                                                             for vtune in ring.WINDOW]
    for code, vtune, (fastest, slowest) in points:
        straight = ring.between((ends[(0, vtune)], ends[(31, vtune)]), code, ring.CODES)
        expected = ring.bowed((ends[(0, vtune)], ends[(31, vtune)]), code)
        assert fastest > expected > slowest
        assert expected > straight
    middle = ring.bowed((4.0e9, 2.0e9), 16)
    assert 1 / middle == pytest.approx(ring.MIDDLE_BOW / ring.between((4.0e9, 2.0e9), 16, ring.CODES))
    assert ring.bowed((4.0e9, 2.0e9), 0) == pytest.approx(4.0e9)
    assert ring.bowed((4.0e9, 2.0e9), 31) == pytest.approx(2.0e9)


def test_bowed_leans_toward_the_first_code():
    # the period's bow goes as code (31 - code) / (code + 15), 1 - MIDDLE_BOW at code 16
    ends = (4.0e9, 2.0e9)
    for code in (4, 27):
        shape = code * (31 - code) / (code + 15) / (16 * 15 / 31)
        period = 1 / ring.between(ends, code, ring.CODES) * (1 - (1 - ring.MIDDLE_BOW) * shape)
        assert ring.bowed(ends, code) == pytest.approx(1 / period, rel=1e-12)
    near, far = (1 - ring.between(ends, code, ring.CODES) / ring.bowed(ends, code) for code in (4, 27))
    assert near > far > 0


def test_end_points_about_the_recorded_corner_or_the_whole_spread():
    corner = {"name": "typ", "temp": 25.0, "vdd": 1.2, "vcc": 1.8}
    recorded = ring.ENDS[("typ", 25.0, 1.2, 1.8)]
    for code, vtune, (fastest, slowest) in ring.end_points(corner):
        assert (fastest, slowest) == pytest.approx((1.1 * recorded[(code, vtune)], 0.9 * recorded[(code, vtune)]))
    moved = {**corner, "temp": -40.0}
    assert [expected for _, _, expected in ring.end_points(moved)] == [ring.END_RANGE[0]] * 2 + [ring.END_RANGE[1]] * 2


def test_rail_points_reach_both_rails_of_both_end_codes():
    ends = {(0, 0.3): 4.0e9, (0, 0.9): 4.4e9, (31, 0.3): 2.0e9, (31, 0.9): 2.2e9}
    points = ring.rail_points(ends, 1.14)
    assert [(code, vtune) for code, vtune, _ in points] == [(0, 0.0), (0, 1.14), (31, 0.0), (31, 1.14)]
    assert points[2][2] == pytest.approx((1.02 * 2.0e9, 0.85 * 2.0e9))
    assert points[3][2] == pytest.approx((1.15 * 2.2e9, 0.98 * 2.2e9))


def fake_pool(monkeypatch, frequency):
    """Record the pools that measure starts, and give every run the frequency that frequency(code, vtune) returns."""
    pools = []
    monkeypatch.setattr(ring, "run_jobs", lambda jobs, folder, workers: pools.append([name for name, _ in jobs]))

    def read(folder, name, cycles=ring.CYCLES):
        _, code, vtune = name.split("_")
        return frequency(int(code), int(vtune) / 1000)

    monkeypatch.setattr(ring, "ring_frequency", read)
    monkeypatch.setattr(ring, "division_errors", lambda folder, name, vdd: [])
    return pools


def ring_model(code, vtune):
    return 1 / ((2.0e-10 + 4.0e-12 * code + 6.0e-14 * code ** 2) * (1.3 - 0.5 * vtune))


def test_measure_of_a_recorded_corner_runs_one_pool_rails_first(monkeypatch, tmp_path):
    corner = {"name": "typ", "temp": 25.0, "vdd": 1.2, "vcc": 1.8}
    pools = fake_pool(monkeypatch, ring_model)
    measured, stalled, division = ring.measure(("header", "netlist"), tmp_path, 1.2, corner=corner)
    assert len(pools) == 1
    names = pools[0]
    assert names[:4] == [ring.point_name("rail", code, vtune) for code in (0, 31) for vtune in (0.0, 1.2)]
    assert sorted(names[4:]) == sorted(ring.point_name("ring", code, vtune) for code in ring.MEASURED_CODES
                                       for vtune in ring.WINDOW)
    assert sorted(measured) == sorted((code, vtune) for code in ring.MEASURED_CODES for vtune in ring.WINDOW)
    assert measured[(12, 0.9)] == pytest.approx(ring_model(12, 0.9))
    assert stalled == [] and len(division) == 4


def test_measure_of_a_recorded_corner_times_the_rails_from_the_record(monkeypatch, tmp_path):
    corner = {"name": "slow", "temp": 125.0, "vdd": 1.14, "vcc": 1.71}
    recorded = ring.ENDS[("slow", 125.0, 1.14, 1.71)]
    decks = {}
    monkeypatch.setattr(ring, "deck", lambda files, code, vtune, name, expected, cycles=11.5, conditions=None:
                        decks.setdefault(name, expected))
    fake_pool(monkeypatch, ring_model)
    ring.measure(("header", "netlist"), tmp_path, 1.14, corner=corner)
    low = recorded[(31, 0.3)]
    assert decks[ring.point_name("rail", 31, 0.0)] == pytest.approx((1.02 * low, 0.85 * low))
    high = recorded[(0, 0.9)]
    assert decks[ring.point_name("rail", 0, 1.14)] == pytest.approx((1.15 * high, 0.98 * high))


def test_measure_elsewhere_times_the_others_from_the_end_runs(monkeypatch, tmp_path):
    corner = {"name": "typ", "temp": -40.0, "vdd": 1.26, "vcc": 1.89}
    decks = {}
    monkeypatch.setattr(ring, "deck", lambda files, code, vtune, name, expected, cycles=11.5, conditions=None:
                        decks.setdefault(name, expected))
    pools = fake_pool(monkeypatch, ring_model)
    measured, _, _ = ring.measure(("header", "netlist"), tmp_path, 1.26, corner=corner)
    assert len(pools) == 2
    assert sorted(pools[0]) == sorted(ring.point_name("ring", code, vtune) for code in (0, 31) for vtune in ring.WINDOW)
    assert pools[1][:4] == [ring.point_name("rail", code, vtune) for code in (0, 31) for vtune in (0.0, 1.26)]
    low = ring_model(31, 0.3)
    assert decks[ring.point_name("rail", 31, 0.0)] == pytest.approx((1.02 * low, 0.85 * low))
    assert len(measured) == 2 * len(ring.MEASURED_CODES)


def test_measure_of_a_failed_run_fails(monkeypatch, tmp_path):
    corner = {"name": "typ", "temp": 25.0, "vdd": 1.2, "vcc": 1.8}
    fake_pool(monkeypatch, ring_model)

    def missing(folder, name, cycles=ring.CYCLES):
        raise waves.MeasurementError(f"{name}: no run")

    monkeypatch.setattr(ring, "ring_frequency", missing)
    with pytest.raises(waves.MeasurementError):
        ring.measure(("header", "netlist"), tmp_path, 1.2, corner=corner)


def test_drift_of_a_ring_that_slows_uses_the_top_of_the_window():
    # 3.1 to 3.4 GHz across the window, 3.25 GHz at 0.6 V, so the loop locks at 0.5 V
    row = (10, 3.1e9, 3.4e9)
    found = ring.drift_figures(row, 3.25e9, [3.25e9 - 64e6], 1.2)
    assert found["hold_lock_vtune_v"] == pytest.approx(0.5)
    assert found["hold_drift_pct"] == pytest.approx(-2.0)
    assert found["hold_room_pct"] == pytest.approx(100 * 0.5e9 * 0.4 / 3.2e9)
    assert found["hold_margin_pct"] == pytest.approx(100 * 0.5e9 * 0.4 / 3.2e9 - 2.0)


def test_drift_of_a_ring_that_speeds_up_uses_the_bottom_of_the_window():
    row = (10, 3.1e9, 3.4e9)
    found = ring.drift_figures(row, 3.25e9, [3.25e9 + 64e6], 1.2)
    assert found["hold_drift_pct"] == pytest.approx(2.0)
    assert found["hold_room_pct"] == pytest.approx(100 * 0.5e9 * 0.2 / 3.2e9)


@pytest.mark.parametrize("moved", [[3.25e9 - 96e6, 3.25e9 + 64e6], [3.25e9 + 64e6, 3.25e9 - 96e6]])
def test_drift_keeps_the_move_with_the_least_margin(moved):
    row = (10, 3.1e9, 3.4e9)
    found = ring.drift_figures(row, 3.25e9, moved, 1.2)
    assert found["hold_drift_pct"] == pytest.approx(2.0)
    assert found["hold_margin_pct"] == pytest.approx(100 * (0.1e9 - 64e6) / 3.2e9)


def test_drift_of_a_falling_curve_or_no_moved_run_fails():
    with pytest.raises(waves.MeasurementError):
        ring.drift_figures((10, 3.4e9, 3.1e9), 3.25e9, [3.2e9], 1.2)
    with pytest.raises(waves.MeasurementError):
        ring.drift_figures((10, 3.1e9, 3.4e9), 3.25e9, [], 1.2)


def test_moved_conditions_go_to_the_other_ends():
    assert ring.moved_conditions({"temp": 125.0}) == [{"temp": -40.0, "vdd": 1.26, "vcc": 1.89}]
    assert ring.moved_conditions({"temp": -40.0}) == [{"temp": 125.0, "vdd": 1.14, "vcc": 1.71}]
    assert len(ring.moved_conditions({"temp": 25.0})) == 2


def test_deck_sets_the_moved_conditions():
    text = ring.deck(("header", "netlist"), 3, 0.57, "hold1_03_0570", (3.6e9, 2.6e9), 7.5,
                     {"temp": -40.0, "vdd": 1.26, "vcc": 1.89})
    assert ".temp -40\n.param vdd=1.26 vcc=1.89\n" in text
    assert text.index(".temp -40") > text.index(".include netlist")
    assert ".temp" not in ring.deck(("header", "netlist"), 3, 0.57, "hold_03_0570", (3.6e9, 2.6e9))


@pytest.mark.parametrize("vdd", [1.14, 1.26])
def test_hold_runs_are_timed_about_the_held_band(monkeypatch, tmp_path, vdd):
    # band 1 runs 3.2 GHz at vdd / 2 on a straight line from 3.0 GHz at 0.3 V
    table = [(0, 3.1e9, 3.5e9), (1, 3.2e9 - 0.2e9 * (vdd / 2 - 0.3) / 0.3, 3.2e9 + 0.2e9 * (0.9 - vdd / 2) / 0.3),
             (2, 2.8e9, 3.2e9)]
    decks = {}
    monkeypatch.setattr(ring, "deck", lambda files, code, vtune, name, expected, cycles=11.5, conditions=None:
                        decks.setdefault(name, expected))
    monkeypatch.setattr(ring, "run_jobs", lambda jobs, folder, workers: None)
    monkeypatch.setattr(ring, "ring_frequency", lambda folder, name, cycles=ring.CYCLES: 3.2e9)
    corner = {"name": "slow", "temp": 125.0, "vdd": vdd, "vcc": 1.71}
    band, _ = ring.hold_drift(("header", "netlist"), tmp_path, table, corner)
    assert band == 1
    assert len(decks) == 2
    for expected in decks.values():
        assert expected == pytest.approx((1.1 * 3.2e9, 0.88 * 3.2e9))


def test_main_prints_the_hold_figures(monkeypatch, tmp_path, capsys):
    found = run_main(monkeypatch, tmp_path, capsys, band_rows({}))
    assert found["hold_band"] == 12
    assert found["hold_margin_pct"] == pytest.approx(2.5)
    assert found["hold_drift_pct"] == pytest.approx(-1.5)


def test_deck_holds_the_core_and_its_loads_from_fwd_buffer():
    text = ring.deck(("header", "netlist"), 3, 0.57, "ring_03_0570", (3.6e9, 2.6e9))
    assert "xring vcc vdd 0 vdd vtune b0 b1 b2 b3 b4 vbn ip in qp qn dbl_p dbl_n ring\n" in text
    assert "xloads vcc vcc vcc vcc vdd 0 ip in qp qn vbn dbl_p dbl_n fwd_p fwd_n ring_loads\n" in text
    level = ring.LEVEL.read_text()
    assert "xcore vcc vss vbn vtn b0 b1 b2 b3 b4 ip in qp qn dbl_p dbl_n ring_core" in level
    assert "ring_stage" not in level and "cap_bank" not in level
    loads = (ring.ROOT / "benches" / "loads.spice").read_text()
    assert " doubler\n" not in loads
    assert ".subckt ring_loads vcc_fwd vcc_quad vcc_divider vcc_load vdd vss ip in qp qn vbn dbl_p dbl_n fwd_p fwd_n" in loads


def failing_ring_runs(monkeypatch, failures):
    decks = []

    def run(text, folder, name, minutes=40):
        decks.append(text)
        if len(decks) <= failures:
            raise ngspice.SimulationError(f"{name}: ngspice Error: Transient op failed, timestep too small")
        return "log"

    monkeypatch.setattr(ngspice, "run", run)
    return decks


def test_deck_runs_klu_first():
    text = ring.deck(("header", "netlist"), 0, 0.6, "ring_00_0600", (4e9, 3e9))
    assert ".options method=trap\n.options klu\n* starting guess" in text
    assert ".options rshunt" not in text


def test_simulate_runs_the_own_solver_when_klu_fails(monkeypatch, tmp_path):
    decks = failing_ring_runs(monkeypatch, 1)
    text = ring.deck(("header", "netlist"), 0, 0.6, "ring_00_0600", (4e9, 3e9))
    assert ring.simulate(text, tmp_path, "ring_00_0600") == "log"
    assert ring.KLU in decks[0] and ring.KLU not in decks[1] and ".options rshunt" not in decks[1]


def test_simulate_runs_again_with_the_shunt_when_the_operating_point_fails(monkeypatch, tmp_path):
    decks = failing_ring_runs(monkeypatch, 2)
    text = ring.deck(("header", "netlist"), 0, 0.6, "ring_00_0600", (4e9, 3e9))
    assert ring.simulate(text, tmp_path, "ring_00_0600") == "log"
    assert len(decks) == 3 and ring.KLU not in decks[2]
    assert ".options rshunt=1e12\n.nodeset" in decks[2]


def test_simulate_without_klu_has_two_tries(monkeypatch, tmp_path):
    decks = failing_ring_runs(monkeypatch, 1)
    assert ring.simulate("* ring\n.nodeset v(vbn)=0.8\n.end\n", tmp_path, "ring_00_0300") == "log"
    assert ".options rshunt" not in decks[0]
    assert ".options rshunt=1e12\n.nodeset" in decks[1]


def test_simulate_fails_after_the_last_try(monkeypatch, tmp_path):
    failing_ring_runs(monkeypatch, 3)
    text = ring.deck(("header", "netlist"), 0, 0.6, "ring_00_0600", (4e9, 3e9))
    with pytest.raises(ngspice.SimulationError):
        ring.simulate(text, tmp_path, "ring_00_0600")


def test_simulate_passes_other_errors_on(monkeypatch, tmp_path):
    def run(text, folder, name, minutes=40):
        raise ngspice.SimulationError(f"{name}: ngspice Error: no such vector v(ip)")

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError):
        ring.simulate("* ring\n.nodeset v(vbn)=0.8\n.end\n", tmp_path, "ring_00_0300")
