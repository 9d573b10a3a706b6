# ngspice runner tests

import io
import subprocess
import sys
import threading

import pytest

from benches.lib import ngspice, waves


def test_values_read_and_missing_fail():
    log = "freq                =  3.200000e+09\nswing = 0.35\nperiod              =  failed\n.meas tran period trig ... failed!\n"
    found = ngspice.values(log, ["freq", "swing"])
    assert found["freq"] == pytest.approx(3.2e9)
    assert found["swing"] == pytest.approx(0.35)
    with pytest.raises(ngspice.SimulationError):
        ngspice.values(log, ["period"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.values(log, ["absent"])


def test_run_reports_a_value(tmp_path):
    deck = "* divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    log = ngspice.run(deck, tmp_path, "divider")
    assert ngspice.values(log, ["vb"])["vb"] == pytest.approx(0.9)


def test_run_fails_on_a_broken_deck(tmp_path):
    deck = "* broken\nv1 a 0 1.2\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "broken")


def test_signoff_files_need_the_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.signoff_files()


def test_entry_maps_a_failed_measurement_to_exit_1(capsys):
    def main():
        raise waves.MeasurementError("no edges")
    with pytest.raises(SystemExit) as stop:
        ngspice.entry("bench", main)
    assert stop.value.code == 1
    assert "bench: no edges" in capsys.readouterr().err


def test_entry_passes_the_return_code_on():
    for returned, code in ((None, 0), (0, 0), (1, 1)):
        with pytest.raises(SystemExit) as stop:
            ngspice.entry("bench", lambda: returned)
        assert stop.value.code == code


def test_entry_prints_its_cpu_time_last(capsys):
    for returned in (None, 1):
        with pytest.raises(SystemExit):
            ngspice.entry("bench", lambda: print("figure = 1") or returned)
        lines = capsys.readouterr().out.strip().splitlines()
        assert lines[0] == "figure = 1"
        name, value = lines[-1].split(" = ")
        assert name == "cpu_minutes" and 0 <= float(value) < 10


def test_cpu_minutes_grow_with_a_finished_run():
    before = ngspice.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    assert ngspice.cpu_minutes() > before


def test_entry_lets_a_programming_error_through():
    def main():
        raise KeyError("v(ip)")
    with pytest.raises(KeyError):
        ngspice.entry("bench", main)


def stand_in_runs(monkeypatch, failures, message="Error: Transient op failed, timestep too small"):
    names = []

    def run(deck, folder, name, minutes=40):
        names.append(name)
        if len(names) <= failures:
            raise ngspice.SimulationError(f"{name}: ngspice {message}")
        return f"log of {deck}"

    monkeypatch.setattr(ngspice, "run", run)
    return names


def test_run_tries_moves_on_after_a_failed_operating_point(monkeypatch, tmp_path, capsys):
    names = stand_in_runs(monkeypatch, 1)
    tries = [("first", "a", "one form"), ("second", "a", "another form"), ("third", "b", "a third form")]
    assert ngspice.run_tries(tries, tmp_path) == (1, "log of second")
    assert names == ["a", "a"]
    assert "a: no operating point or time step with one form, run again with another form" in capsys.readouterr().out


def test_run_tries_reads_the_log_for_the_reason(monkeypatch, tmp_path):
    names = stand_in_runs(monkeypatch, 1, message="Error: no such vector v(ip)")
    (tmp_path / "a.log").write_text("doAnalyses: TRAN:  Timestep too small; initial timepoint\n")
    assert ngspice.run_tries([("first", "a", "one"), ("second", "a", "two")], tmp_path)[0] == 1
    assert names == ["a", "a"]


def test_run_tries_raises_other_errors_and_the_last_failure(monkeypatch, tmp_path):
    stand_in_runs(monkeypatch, 1, message="Error: unknown subckt ring")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_tries([("first", "a", "one"), ("second", "a", "two")], tmp_path)
    names = stand_in_runs(monkeypatch, 2)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_tries([("first", "a", "one"), ("second", "b", "two")], tmp_path)
    assert names == ["a", "b"]


def test_pulse_pwl_puts_edge_midpoints_at_the_rises():
    text = ngspice.pulse_pwl([5e-9, 15.000000123e-9], 100e-12, width=2e-9)
    assert text.startswith("pwl(0 0 4.950000000e-09 0 5.050000000e-09 {vdd} 6.950000000e-09 {vdd} 7.050000000e-09 0 ")
    # A rise 0.123 fs past the nanosecond survives the printing
    assert "1.495000012e-08 0 1.505000012e-08 {vdd}" in text
    assert text.endswith("1.705000012e-08 0)")


def test_niced_runs_raise_their_niceness_in_their_thread_only(monkeypatch, tmp_path):
    hooks = []

    def fake_run(command, **options):
        hooks.append(options.get("preexec_fn"))
        return subprocess.CompletedProcess(command, 0, stdout="", stderr="")

    monkeypatch.setattr(ngspice.subprocess, "run", fake_run)
    ngspice.niced(5, ngspice.run, "* deck\n", tmp_path, "niced")
    ngspice.run("* deck\n", tmp_path, "plain")
    assert callable(hooks[0]) and hooks[1] is None


def test_line_writer_keeps_the_lines_of_threads_whole():
    stream = io.StringIO()
    writer = ngspice.LineWriter(stream)
    started = threading.Barrier(2)

    def write(name):
        started.wait()
        for index in range(200):
            writer.write(f"{name} = {index}")
            writer.write("\n")

    threads = [threading.Thread(target=write, args=(name,)) for name in ("first", "second")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    lines = stream.getvalue().splitlines()
    assert sorted(lines) == sorted([f"{name} = {index}" for name in ("first", "second") for index in range(200)])


def test_line_writer_passes_a_partial_line_on_flush():
    stream = io.StringIO()
    writer = ngspice.LineWriter(stream)
    writer.write("a = 1\nb = ")
    assert stream.getvalue() == "a = 1\n"
    writer.write("2")
    writer.flush()
    assert stream.getvalue() == "a = 1\nb = 2"


def stand_in_ngspice(monkeypatch, failing):
    """ngspice.run_once that fails on its operating point for every deck that holds the text failing."""
    decks = []

    def run_once(deck, folder, name, minutes=40):
        decks.append(deck)
        if failing in deck:
            raise ngspice.SimulationError(f"{name}: ngspice Error: Transient op failed, timestep too small")
        return "log"

    monkeypatch.setattr(ngspice, "run_once", run_once)
    return decks


def test_run_drops_the_bias_guess_after_a_failed_operating_point(monkeypatch, tmp_path, capsys):
    decks = stand_in_ngspice(monkeypatch, ".nodeset")
    deck = "* deck\nr1 a 0 1\n.options rshunt=1e12 trtol=1\n.nodeset v(vbn)=0.8 v(icp_ref)=0.7\n.control\nop\n.endc\n.end"
    assert ngspice.run(deck, tmp_path, "lock") == "log"
    assert decks == [deck, "* deck\nr1 a 0 1\n.options trtol=1\n.options rshunt=1e9\n.control\nop\n.endc\n.end"]
    assert f"lock: no operating point, run again {ngspice.PLAIN_START_LABEL}" in capsys.readouterr().out


def test_plain_start_drops_a_lone_shunt_line_and_adds_its_own():
    text = ngspice.plain_start("* deck\n.options rshunt=1e12\n.nodeset v(a)=1\nr1 a 0 1\n.end")
    assert text == "* deck\nr1 a 0 1\n.options rshunt=1e9\n.end"
    assert ngspice.plain_start("* deck\nr1 a 0 1") == "* deck\nr1 a 0 1\n.options rshunt=1e9"


def test_run_raises_when_the_plain_start_fails_too(monkeypatch, tmp_path):
    decks = stand_in_ngspice(monkeypatch, "r1")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* deck\nr1 a 0 1\n.nodeset v(a)=1\n.end", tmp_path, "lock")
    assert len(decks) == 2


def test_run_passes_other_errors_on_at_once(monkeypatch, tmp_path):
    decks = []

    def run_once(deck, folder, name, minutes=40):
        decks.append(deck)
        raise ngspice.SimulationError(f"{name}: ngspice Error: no such vector v(ip)")

    monkeypatch.setattr(ngspice, "run_once", run_once)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* deck\n.nodeset v(a)=1\n.end", tmp_path, "ring")
    assert len(decks) == 1
