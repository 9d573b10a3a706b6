# Flow bench tests

from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases"
SLOW_REPORT = (CASES / "flow_final_slow.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC_REPORT = (CASES / "flow_route_drc.rpt").read_text()


def test_timing_reads_setup_and_hold():
    assert flow.parse_timing(SLOW_REPORT) == {"setup": pytest.approx(1.8247), "hold": pytest.approx(0.2207)}


def test_timing_keeps_the_sign():
    text = SLOW_REPORT.replace("worst slack min 0.2207", "worst slack min -0.0312")
    assert flow.parse_timing(text)["hold"] == pytest.approx(-0.0312)


@pytest.mark.parametrize("line, check", [("worst slack min 0.2207\n", "hold"), ("worst slack max 1.8247\n", "setup")])
def test_timing_fails_without_a_check(line, check):
    with pytest.raises(flow.FlowError, match=check):
        flow.parse_timing(SLOW_REPORT.replace(line, ""))


@pytest.mark.parametrize("garbled", ["INF", "1.82x", "nan", "-"])
def test_timing_fails_on_a_garbled_slack(garbled):
    text = SLOW_REPORT.replace("worst slack max 1.8247", f"worst slack max {garbled}")
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.parse_timing(text)


def test_timing_fails_on_a_repeated_slack():
    text = SLOW_REPORT + "worst slack max 3.0000\n"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.parse_timing(text)


def test_timing_fails_on_an_unclocked_register():
    text = "Warning: There are 3 register/latch pins with no clock.\n" + SLOW_REPORT
    with pytest.raises(flow.FlowError, match="no clock"):
        flow.parse_timing(text)


def test_antennas_read_the_net_count():
    assert flow.parse_antennas(SLOW_REPORT) == 3


def test_antennas_fail_without_a_count():
    text = SLOW_REPORT.replace("[INFO ANT-0002] Found 3 net violations.\n", "")
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.parse_antennas(text)


def test_antennas_fail_on_a_garbled_count():
    text = SLOW_REPORT.replace("Found 3 net", "Found three net")
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.parse_antennas(text)


def test_router_report_counts_entries():
    assert flow.parse_drc_report(DRC_REPORT) == 2


def test_router_report_empty_is_clean():
    assert flow.parse_drc_report("") == 0


def test_router_report_fails_when_unreadable():
    with pytest.raises(flow.FlowError, match="no violation entries"):
        flow.parse_drc_report("bbox = (1.0, 2.0) - (3.0, 4.0)\n")


def test_route_log_takes_the_last_iteration():
    assert flow.parse_route_log(ROUTE_LOG) == 2


def test_route_log_fails_without_a_count():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.parse_route_log("[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_route_log_fails_on_a_garbled_count():
    text = ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 2a.")
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.parse_route_log(text)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_takes_the_least_slack_in_either_order(order):
    slack = {"slow": {"setup": 1.8247, "hold": 0.2207}, "fast": {"setup": 2.9789, "hold": 0.0647}}
    result = flow.worst({name: slack[name] for name in order})
    assert result["setup"] == (pytest.approx(1.8247), "slow")
    assert result["hold"] == (pytest.approx(0.0647), "fast")


def test_worst_fails_without_corners():
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "5_route_drc.rpt")


def fake_flow(tmp_path, monkeypatch, status):
    script = tmp_path / "run.sh"
    script.write_text(f"echo fake flow\nexit {status}\n")
    monkeypatch.setattr(flow, "RUN_SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_failed_flow_fails_the_bench(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, monkeypatch, 3)
    assert flow.main() == 1
    assert "exit code 3" in capsys.readouterr().err


def test_flow_without_results_fails_the_bench(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, monkeypatch, 0)
    assert flow.main() == 1
    assert "missing" in capsys.readouterr().err
