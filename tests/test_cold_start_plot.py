# Cold-start plot tests

import pytest

from scripts import cold_start_plot


def output(lines=20, lock_at=12, extra="", released=0.04):
    rows = []
    for step in range(lines):
        release = released if step >= 2 else 0.0
        rows.append(f"trace {step * 0.01:.4f} {release:.4f} {0.6 + 0.001 * step:.6f} {31 - step} "
                    f"{int(step >= lock_at)} {int(step < 8)} {int(step >= 8)}")
    return "\n".join(rows) + f"\ncoldstart_us = 0.0800\nband = 12\n{extra}"


def test_trace_known_values():
    trace, cold_start = cold_start_plot.parse(output())
    assert cold_start == pytest.approx(0.08)
    assert trace["vtune"][5] == pytest.approx(0.605)
    assert trace["band"][0] == 31 and trace["band"][-1] == 12
    assert trace["lock"][11] == 0 and trace["lock"][12] == 1
    assert trace["hold"][7] == 1 and trace["pump_en"][7] == 0 and trace["pump_en"][8] == 1
    assert cold_start_plot.release_time(trace) == pytest.approx(0.04)


def test_trace_without_lock_fails():
    with pytest.raises(cold_start_plot.TraceError):
        cold_start_plot.parse(output().replace("coldstart_us = 0.0800\n", ""))
    with pytest.raises(cold_start_plot.TraceError):
        cold_start_plot.parse(output(extra="coldstart_us = 0.0900\n"))


def test_garbled_or_short_trace_fails():
    with pytest.raises(cold_start_plot.TraceError):
        cold_start_plot.parse(output().replace("trace 0.0500", "trace 0.0500 x"))
    with pytest.raises(cold_start_plot.TraceError):
        cold_start_plot.parse(output().replace("trace 0.0500 0.0400", "trace 0.0500 nope"))
    with pytest.raises(cold_start_plot.TraceError):
        cold_start_plot.parse(output(lines=5))
    with pytest.raises(cold_start_plot.TraceError):
        cold_start_plot.parse(output().replace("trace 0.0500", "trace 0.0100"))


def test_trace_without_release_fails():
    trace, _ = cold_start_plot.parse(output(released=0.0))
    with pytest.raises(cold_start_plot.TraceError):
        cold_start_plot.release_time(trace)


def test_plot_without_params_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["cold_start_plot.py", str(tmp_path / "absent.svh"), "--out", str(tmp_path / "p.png")])
    assert cold_start_plot.main() == 1
    assert not (tmp_path / "p.png").exists()
