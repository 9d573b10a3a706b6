# Logic bench tests

import pytest

from benches import logic
from model import run as model

SUMMARY_TEXT = """coldstart_us = 9.7950
lock_rises = 1
searches = 1
lock_final = 1
status = 5
band = 6
pump_code = 2
vtune_final = 0.590949
phase_outside_fit = 23
"""

WATCH_TEXT = """code_changes_pumping = 0
pump_wait_misses = 0
coded_closings = 1
status_gaps = 0
lost_gaps = 0
"""


def summary(**changes):
    figures = logic.parse_figures(SUMMARY_TEXT, logic.SUMMARY + ("coldstart_us",))
    figures.update(changes)
    return figures


def test_parse_reads_every_figure():
    figures = logic.parse_figures(SUMMARY_TEXT, logic.SUMMARY)
    assert figures["lock_rises"] == 1
    assert figures["status"] == 5
    assert figures["vtune_final"] == pytest.approx(0.590949)


def test_parse_ignores_other_lines():
    text = "model: ring scaled by 1.005 at 9.8 us\n" + SUMMARY_TEXT + "- gurix_model.sv:216: Verilog $finish\n"
    assert logic.parse_figures(text, ("band",)) == {"band": 6}


def test_parse_fails_on_a_missing_line():
    text = SUMMARY_TEXT.replace("lock_final = 1\n", "")
    with pytest.raises(logic.BenchError, match="lock_final"):
        logic.parse_figures(text, logic.SUMMARY)


def test_parse_fails_on_a_garbled_line():
    text = SUMMARY_TEXT.replace("status = 5", "status = 5x")
    with pytest.raises(logic.BenchError, match="status"):
        logic.parse_figures(text, logic.SUMMARY)


def test_parse_fails_on_a_repeated_line():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_figures(SUMMARY_TEXT + "band = 7\n", ("band",))


def test_parse_fails_on_empty_output():
    with pytest.raises(logic.BenchError):
        logic.parse_figures("", ("checks_run",))


def test_status_bits():
    assert logic.has(5, logic.LOCKED) and logic.has(5, logic.CALIBRATED)
    assert not logic.has(5, logic.LOST)
    assert logic.has(8, logic.FAILED) and not logic.has(4, logic.FAILED)


def test_lock_case_passes_and_names_each_miss():
    assert logic.locks(summary()) == []
    assert logic.locks(summary(lock_final=0)) == ["lock held"]
    assert logic.locks(summary(status=7)) == ["no lost lock"]
    assert logic.locks(summary(coldstart_us=20.5)) == ["lock within the cold-start limit"]
    assert "lock within the cold-start limit" in logic.locks(logic.parse_figures(SUMMARY_TEXT, logic.SUMMARY))


def test_lost_lock_case_needs_the_fall_and_the_flag():
    assert logic.lock_lost(summary(lock_final=0, status=6)) == []
    assert logic.lock_lost(summary(lock_final=1, status=5)) == ["lock fell", "lost lock set"]


def test_slip_cases_allow_one_rise_only():
    assert logic.locks_at_most_once(summary(lock_rises=0, lock_final=0, status=4)) == []
    assert logic.locks_at_most_once(summary(lock_rises=1, lock_final=0, status=6)) == []
    assert logic.locks_at_most_once(summary(lock_rises=2, lock_final=0, status=6)) == ["lock rose at most once"]
    assert logic.locks_at_most_once(summary(lock_rises=1, lock_final=0, status=4)) == ["lost lock set after a rise"]


def test_failed_calibration_case():
    assert logic.calibration_fails(summary(lock_rises=0, status=8)) == []
    assert logic.calibration_fails(summary(lock_rises=0, status=4)) == ["fail flag set", "not calibrated"]


def test_short_scale_leaves_band_0_short():
    assert logic.short_scale(0.02) * logic.END_BAND_HZ == pytest.approx(3.136e9)
    assert logic.short_scale(0.06) < logic.short_scale(0.04) < logic.short_scale(0.02)


def test_a_failed_run_is_a_failed_case(capsys):
    def crash():
        raise model.ModelError("icarus run of gurix_model failed: FATAL: no lock")
    assert logic.run_case("icarus", "lock_n32", crash) == ["run failed: icarus run of gurix_model failed: FATAL: no lock"]
    assert "FAILED" in capsys.readouterr().out


def test_unit_checks_count_unlisted_failures(monkeypatch):
    text = "check band written ok\ncheck locked FAILED: read 0, expected 5\nchecks_run = 2\nchecks_failed = 2\n"
    monkeypatch.setattr(model, "run", lambda *arguments, **keywords: text)
    failed, figures = logic.run_unit_case("icarus", [])
    assert failed == ["locked FAILED: read 0, expected 5", "unlisted failed check"]
    assert figures["checks_run"] == 2


def test_unit_bench_without_checks_fails(monkeypatch):
    monkeypatch.setattr(model, "run", lambda *arguments, **keywords: "checks_run = 0\nchecks_failed = 0\n")
    with pytest.raises(logic.BenchError):
        logic.run_unit_case("icarus", [])


def test_model_output_with_an_error_line_raises(monkeypatch, tmp_path):
    class Done:
        returncode = 0
        stdout = "error 1 1.0e-09\nERROR: ring: vtune 1.3 V outside the fitted 0 V to 1.2 V\n"
        stderr = ""
    monkeypatch.setattr(model, "build", lambda *arguments: ["true"])
    monkeypatch.setattr(model.subprocess, "run", lambda *arguments, **keywords: Done())
    with pytest.raises(model.ModelError, match="vtune"):
        model.run(tmp_path / "params.svh", ["+ratio=2"], "icarus", tmp_path)


def test_missing_params_file_raises(tmp_path):
    with pytest.raises(model.ModelError, match="does not exist"):
        model.build(tmp_path / "missing.svh", "icarus", tmp_path)


def test_unknown_simulator_raises(tmp_path):
    with pytest.raises(model.ModelError, match="unknown simulator"):
        model.build(tmp_path / "missing.svh", "nosim", tmp_path)


def watch(**changes):
    figures = logic.parse_figures(WATCH_TEXT, logic.WATCH)
    figures.update(changes)
    return figures


def test_watch_passes_a_clean_run():
    assert logic.watched(watch()) == []
    assert logic.watched(watch(coded_closings=0)) == []


def test_watch_names_each_miss():
    assert logic.watched(watch(code_changes_pumping=1)) == ["pump code steady while pump_en is high"]
    assert logic.watched(watch(pump_wait_misses=2)) == ["pump_en ten cycles after the code"]
    assert logic.watched(watch(status_gaps=1)) == ["status never without busy, calibrated or failed"]
    assert logic.watched(watch(lost_gaps=3)) == ["lost lock from the cycle in which lock falls"]


def test_model_case_adds_the_watch_checks(monkeypatch):
    text = SUMMARY_TEXT.replace("coldstart_us = 9.7950", "coldstart_us = 9.8050")
    text += WATCH_TEXT.replace("status_gaps = 0", "status_gaps = 1")
    monkeypatch.setattr(model, "run", lambda *arguments, **keywords: text)
    failed, figures = logic.run_model_case("icarus", logic.MODEL_CASES[2])
    assert failed == ["status never without busy, calibrated or failed"]
    assert figures["coldstart_us"] == pytest.approx(9.805)


def test_model_case_fails_without_the_watch_lines(monkeypatch):
    monkeypatch.setattr(model, "run", lambda *arguments, **keywords: SUMMARY_TEXT)
    with pytest.raises(logic.BenchError, match="code_changes_pumping"):
        logic.run_model_case("icarus", logic.MODEL_CASES[2])


def test_model_case_fails_on_a_garbled_watch_line(monkeypatch):
    text = SUMMARY_TEXT + WATCH_TEXT.replace("lost_gaps = 0", "lost_gaps = x")
    monkeypatch.setattr(model, "run", lambda *arguments, **keywords: text)
    with pytest.raises(logic.BenchError, match="lost_gaps"):
        logic.run_model_case("icarus", logic.MODEL_CASES[2])


def test_unit_cases_pass_their_name(monkeypatch):
    seen = []

    def run(params, plusargs, *arguments, **keywords):
        seen.append(plusargs)
        return "check busy falls at both search ends ok\nchecks_run = 1\nchecks_failed = 0\n"
    monkeypatch.setattr(model, "run", run)
    for name in logic.UNIT_CASES:
        assert logic.run_unit_case("icarus", [f"+case={name}"])[0] == []
    assert seen == [[f"+case={name}"] for name in logic.UNIT_CASES]
