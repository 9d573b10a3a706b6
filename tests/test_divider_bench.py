# Divider bench tests

import math
import re

import numpy
import pytest

from benches import divider
from benches.lib import ngspice, waves
from synthetic import figures, write_table

CORNER = {"name": "typ", "vdd": 1.2, "vcc": 1.8, "temp": 25.0, "seed": ""}


def divider_run(folder, name, frequency, counts, stop=None):
    """Write a run whose div_out rises after each of the given numbers of input cycles, 0.3 cycle late."""
    stop = stop or divider.RUN_PERIODS * divider.period(frequency)
    time = numpy.arange(0, stop, 1 / (divider.STEPS_PER_CYCLE * frequency))
    difference = 0.4 * numpy.sin(2 * math.pi * frequency * time)
    rises = (numpy.cumsum(counts) + 0.3) / frequency
    output = numpy.zeros_like(time)
    for first, second in zip(rises[:-1], rises[1:]):
        output[(time >= first) & (time < first + (second - first) / 2)] = 1.2
    write_table(folder / f"{name}.txt", {"time": time, "v(ip)": 1.3 + difference / 2, "v(in)": 1.3 - difference / 2,
                                         "v(div_out)": output})


def test_period_is_the_longest_output_period():
    assert divider.period(2.8e9) == pytest.approx(32 / 2.8e9)


@pytest.mark.parametrize("frequency, code", [(2.2e9, 0), (2.8e9, 1), (3.5e9, 2), (2.8e9, 0)])
def test_count_errors_of_a_good_divider(tmp_path, frequency, code):
    ratio = divider.PRESCALE * divider.MODULUS[code]
    divider_run(tmp_path, "good", frequency, [0] + [ratio] * 30)
    assert divider.count_errors(tmp_path, "good", frequency, code, 1.2) == 0


def test_count_errors_of_one_long_period(tmp_path):
    divider_run(tmp_path, "slip", 2.8e9, [0, 24, 24, 25, 24, 24])
    assert divider.count_errors(tmp_path, "slip", 2.8e9, 0, 1.2) == 1


def test_count_errors_of_half_the_ratio(tmp_path):
    divider_run(tmp_path, "half", 2.8e9, [0] + [12] * 20)
    assert divider.count_errors(tmp_path, "half", 2.8e9, 0, 1.2) == 4


def test_count_errors_of_the_wrong_code(tmp_path):
    divider_run(tmp_path, "code", 3.5e9, [0] + [28] * 10)
    assert divider.count_errors(tmp_path, "code", 3.5e9, 2, 1.2) == 1
    assert divider.count_errors(tmp_path, "code", 3.5e9, 1, 1.2) == 0


def test_count_errors_of_a_dead_divider(tmp_path):
    divider_run(tmp_path, "dead", 2.8e9, [0])
    assert divider.count_errors(tmp_path, "dead", 2.8e9, 0, 1.2) == 1
    divider_run(tmp_path, "late", 3.5e9, [100, 32, 32])
    assert divider.count_errors(tmp_path, "late", 3.5e9, 2, 1.2) == 1


def test_count_errors_of_output_edges_on_input_edges(tmp_path):
    divider_run(tmp_path, "ties", 2.2e9, [0] + [32] * 10)
    table = waves.read_table(tmp_path / "ties.txt")
    # Shift div_out by 0.3 cycle so its edges fall on the input's rising edges
    shifted = numpy.interp(table["time"] + 0.3 / 2.2e9, table["time"], table["v(div_out)"])
    write_table(tmp_path / "ties.txt", {"time": table["time"], "v(ip)": table["v(ip)"], "v(in)": table["v(in)"],
                                        "v(div_out)": shifted})
    assert divider.count_errors(tmp_path, "ties", 2.2e9, 2, 1.2) == 0


def test_cycle_counts():
    inputs = numpy.arange(40) / 2e9
    assert divider.cycle_counts(inputs, numpy.array([1.0, 5.0, 10.0, 14.49]) / 2e9) == [4, 5, 4]
    with pytest.raises(waves.MeasurementError):
        divider.cycle_counts(inputs[:1], numpy.array([1.0, 5.0]) / 2e9)


def test_count_errors_of_missing_or_garbled_runs(tmp_path):
    with pytest.raises(waves.MeasurementError):
        divider.count_errors(tmp_path, "absent", 2.8e9, 0, 1.2)
    (tmp_path / "garbled.txt").write_text("time v(ip) v(in) v(div_out)\n0 1.3 1.3 0\n1e-12 1.3 1.3\n")
    with pytest.raises(waves.MeasurementError):
        divider.count_errors(tmp_path, "garbled", 2.8e9, 0, 1.2)


def test_initial_states_cover_every_counter_state():
    states = {state for row in divider.INITIAL_STATES.values() for state in row}
    assert states == set(range(8))
    assert set(divider.INITIAL_STATES) == set(divider.FREQUENCIES)
    assert all(len(row) == len(divider.MODULUS) for row in divider.INITIAL_STATES.values())


def test_deck_sets_code_and_counter_state():
    text = divider.deck(("header.spice", "netlist.spice"), 3.5e9, 1, "run", 1.2, 25.0)
    assert re.search(r"^vm0 m0 0 1\.200$", text, re.M)
    assert re.search(r"^vm1 m1 0 0\.000$", text, re.M)
    state = divider.INITIAL_STATES[3.5e9][1]
    assert state == 6
    assert ".ic v(xdivider.xtspc.q0)=0.000 v(xdivider.xtspc.q1)=1.200 v(xdivider.xtspc.q2)=1.200" in text
    step, stop = re.search(r"^\.tran (\S+) (\S+) 0 \S+$", text, re.M).groups()
    assert float(step) == pytest.approx(1 / (40 * 3.5e9), rel=1e-3)
    assert float(stop) == pytest.approx(2.5 * 32 / 3.5e9, rel=1e-3)
    assert "v(xdivider.clk)" in text


def test_deck_of_a_prescaler_run():
    text = divider.deck(("header.spice", "netlist.spice"), 1.0e9, 0, "sweep", 1.2, -40.0, span=(16e-9, 32e-9))
    step, stop = re.search(r"^\.tran (\S+) (\S+) 0 \S+$", text, re.M).groups()
    assert float(step) == pytest.approx(1 / (40 * 2.2e9), rel=1e-3)
    assert float(stop) == pytest.approx(32e-9, rel=1e-3)
    assert "meas tran icc avg i(vcc_div) from=1.6e-08 to=3.2e-08" in text
    assert ".ic v(xdivider.xtspc.q0)=0.000 v(xdivider.xtspc.q1)=0.000 v(xdivider.xtspc.q2)=0.000" in text


def prescale_run(folder, name, frequency, counts, stop=None):
    """Write a run whose cml2cmos output rises after each of the given numbers of input cycles."""
    stop = stop or (divider.SWEEP_SETTLE + divider.SWEEP_CYCLES) / frequency
    time = numpy.arange(0, stop, 1 / (divider.STEPS_PER_CYCLE * frequency))
    difference = 0.2 * numpy.sin(2 * math.pi * frequency * time)
    rises = (numpy.cumsum(counts) + 0.4) / frequency
    clock = numpy.zeros_like(time)
    for first, second in zip(rises[:-1], rises[1:]):
        clock[(time >= first) & (time < first + (second - first) / 2)] = 1.2
    write_table(folder / f"{name}.txt", {"time": time, "v(ip)": 1.6 + difference / 2, "v(in)": 1.6 - difference / 2,
                                         "v(div_out)": numpy.zeros_like(time), "v(xdivider.clk)": clock})


@pytest.mark.parametrize("frequency", [1.0e9, 6.4e9])
def test_prescale_errors_of_a_good_prescaler(tmp_path, frequency):
    prescale_run(tmp_path, "good", frequency, [0] + [4] * 10)
    assert divider.prescale_errors(tmp_path, "good", frequency, 1.2) == 0


def test_prescale_errors_of_an_extra_edge_and_of_half_the_ratio(tmp_path):
    prescale_run(tmp_path, "extra", 2.0e9, [0, 4, 4, 4, 4, 4, 3, 1, 4, 4])
    assert divider.prescale_errors(tmp_path, "extra", 2.0e9, 1.2) == 2
    prescale_run(tmp_path, "half", 2.0e9, [0] + [2] * 20)
    assert divider.prescale_errors(tmp_path, "half", 2.0e9, 1.2) == 7


def test_prescale_errors_of_a_dead_or_garbled_prescaler(tmp_path):
    prescale_run(tmp_path, "dead", 2.0e9, [0])
    assert divider.prescale_errors(tmp_path, "dead", 2.0e9, 1.2) == 3
    with pytest.raises(waves.MeasurementError):
        divider.prescale_errors(tmp_path, "absent", 2.0e9, 1.2)
    (tmp_path / "no_clk.txt").write_text("time v(ip) v(in) v(div_out)\n0 1.3 1.3 0\n1e-12 1.3 1.3 0\n")
    with pytest.raises(KeyError):
        divider.prescale_errors(tmp_path, "no_clk", 2.0e9, 1.2)


def fake_runs(monkeypatch, errors):
    """Replace ngspice.run with one that raises the given errors in turn, then returns a log."""
    decks = []

    def run(deck, folder, name, minutes=20):
        decks.append(deck)
        if errors:
            raise ngspice.SimulationError(errors.pop(0))
        return "icc = -3.0e-03\n"
    monkeypatch.setattr(ngspice, "run", run)
    return decks


def tran_step(deck):
    return float(re.search(r"^\.tran (\S+)", deck, re.M)[1])


def test_simulate_retries_a_step_failure_with_a_finer_step(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, ["divider_2800_0: ngspice doAnalyses: TRAN:  Timestep too small"])
    name, log = divider.simulate(("header", "netlist"), tmp_path, 2.8e9, 0, 1.2, 25.0)
    assert name == "divider_2800_0"
    assert log.startswith("icc")
    assert len(decks) == 2
    assert tran_step(decks[1]) == pytest.approx(tran_step(decks[0]) / 1.25, rel=1e-3)


def test_simulate_does_not_retry_other_failures(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, ["divider_2800_0: ngspice Error: unknown subckt: divider"])
    with pytest.raises(ngspice.SimulationError):
        divider.simulate(("header", "netlist"), tmp_path, 2.8e9, 0, 1.2, 25.0)
    assert len(decks) == 1
    fake_runs(monkeypatch, ["Timestep too small", "Timestep too small"])
    with pytest.raises(ngspice.SimulationError):
        divider.simulate(("header", "netlist"), tmp_path, 2.8e9, 0, 1.2, 25.0)


def run_main(monkeypatch, tmp_path, capsys, currents, errors, prescale=None):
    """Run main() with every simulation replaced by its supply currents and count errors, in run order."""
    monkeypatch.setattr(ngspice, "signoff_files", lambda **_: ("header", "netlist", tmp_path))
    monkeypatch.setattr(ngspice, "corner", lambda: CORNER)
    logs = iter([f"icc = {icc:.6e}\nidd = {idd:.6e}\n" for icc, idd in currents] + ["icc = 0\nidd = 0\n"] * len(divider.SWEEP))
    monkeypatch.setattr(divider, "simulate", lambda *arguments: ("run", next(logs)))
    counts = iter(errors)
    monkeypatch.setattr(divider, "count_errors", lambda *arguments: next(counts))
    misses = iter(prescale or [0] * len(divider.SWEEP))
    monkeypatch.setattr(divider, "prescale_errors", lambda *arguments: next(misses))
    divider.main()
    return figures(capsys.readouterr().out)


def test_main_sums_errors_and_takes_the_largest_currents(monkeypatch, tmp_path, capsys):
    currents = [(-3.0e-3, -1.0e-3)] * 9
    currents[1] = (-4.5e-3, -0.9e-3)
    currents[7] = (-3.2e-3, -1.7e-3)
    found = run_main(monkeypatch, tmp_path, capsys, currents, [0, 0, 1, 0, 0, 0, 0, 2, 0])
    assert found["count_errors"] == 3
    assert found["vcc_ma"] == pytest.approx(4.5, abs=1e-3)
    assert found["vdd_ma"] == pytest.approx(1.7, abs=1e-3)
    found = run_main(monkeypatch, tmp_path, capsys, currents[::-1], [0] * 9, [0, 0, 1, 0, 0, 2])
    assert found["count_errors"] == 0
    assert found["prescale_errors"] == 3
    assert found["vcc_ma"] == pytest.approx(4.5, abs=1e-3)
    assert found["vdd_ma"] == pytest.approx(1.7, abs=1e-3)


def test_main_with_a_failed_current_measure_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ngspice, "signoff_files", lambda **_: ("header", "netlist", tmp_path))
    monkeypatch.setattr(ngspice, "corner", lambda: CORNER)
    monkeypatch.setattr(divider, "simulate", lambda *arguments: ("run", "icc = -3e-3\nidd = failed\n"))
    monkeypatch.setattr(divider, "count_errors", lambda *arguments: 0)
    with pytest.raises(ngspice.SimulationError):
        divider.main()
