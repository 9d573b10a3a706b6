# Bias bench tests

import numpy
import pytest

from benches import bias
from synthetic import figures, write_table

CORNER = {"name": "typ", "vdd": 1.2, "vcc": 1.8, "temp": 25.0, "seed": ""}


def rise(time, start, tau, final=0.7):
    return numpy.where(time > start, final * (1 - numpy.exp(-(time - start) / tau)), 0.0)


def first_inside(start, tau):
    """First 0.5 ns sample inside the 1 % band of an exponential rise that starts at start."""
    return numpy.ceil((start + tau * numpy.log(100)) / 0.5e-9) * 0.5e-9


def test_settle_of_an_exponential_start():
    time = numpy.arange(0, 1500e-9, 0.5e-9)
    vbn = rise(time, 100.25e-9, 20e-9)
    assert bias.settle(time, vbn, 100.25e-9) == pytest.approx(first_inside(100.25e-9, 20e-9) - 100.25e-9, abs=1e-12)


def test_settle_of_an_overshoot():
    time = numpy.arange(0, 1500e-9, 0.5e-9)
    vbn = numpy.where(time > 100e-9, 0.7 + 0.1 * numpy.exp(-(time - 100e-9) / 50e-9), 0.0)
    assert bias.settle(time, vbn, 100e-9) == pytest.approx(50e-9 * numpy.log(0.1 / 0.007), abs=0.5e-9)


def test_settle_of_a_vbn_still_rising_at_the_end():
    time = numpy.arange(0, 1500e-9, 0.5e-9)
    assert bias.settle(time, 0.7 * numpy.exp((time - time[-1]) / 2e-9), 0.0) is None


def test_settle_of_an_oscillating_vbn():
    time = numpy.arange(0, 1500e-9, 0.5e-9)
    # End the record at a peak, where the swing is slowest
    vbn = numpy.where(time > 100e-9, 0.7 + 0.05 * numpy.cos(2 * numpy.pi * (time - time[-1]) / 20e-9), 0.0)
    assert bias.settle(time, vbn, 100e-9) is None


def test_settle_before_the_start_is_not_a_settle():
    time = numpy.arange(0, 1500e-9, 0.5e-9)
    vbn = rise(time, 0.0, 5e-9)
    assert bias.settle(time, vbn, 100e-9) is None


def test_settle_of_a_vbn_that_never_moves():
    time = numpy.arange(0, 1500e-9, 0.5e-9)
    assert bias.settle(time, numpy.full_like(time, 0.7), 100e-9) is None


def test_settle_of_an_empty_record_fails():
    with pytest.raises(IndexError):
        bias.settle(numpy.array([]), numpy.array([]), 0.0)


def bias_run(folder, name, enable_at=100e-9, tau=20e-9, itail=50e-6, icp=48e-6, enable_edges=1):
    """Write a bias run: enable rising at enable_at, vbn rising exponentially from there."""
    time = numpy.arange(0, 1500e-9 + 0.25e-9, 0.5e-9)
    enable = numpy.where(time >= enable_at, 1.2, 0.0) if enable_at else numpy.full_like(time, 1.2)
    if enable_edges == 2:
        enable[(time > 300e-9) & (time < 310e-9)] = 0.0
    vbn = rise(time, enable_at, tau)
    share = vbn / 0.7
    write_table(folder / f"{name}.txt", {
        "time": time, "v(vbn)": vbn, "v(en)": enable, "v(icp_ref)": 0.75 * share,
        "itail": numpy.where(time > 1400e-9, itail, 0.8 * itail * share),
        "ilow": 0.92 * itail * share, "iown": itail * share,
        "icp": icp * share, "icc": 900e-6 * share,
    })


def test_measure_takes_the_last_50_ns(tmp_path):
    bias_run(tmp_path, "step")
    found = bias.measure(tmp_path, "step", 100e-9)
    assert found["itail"] == pytest.approx(50e-6, rel=1e-9)
    assert found["icp"] == pytest.approx(48e-6, rel=1e-6)
    assert found["icc"] == pytest.approx(900e-6, rel=1e-6)
    assert found["v(vbn)"] == pytest.approx(0.7, rel=1e-6)
    assert found["v(icp_ref)"] == pytest.approx(0.75, rel=1e-6)
    assert found["settle"] == pytest.approx(20e-9 * numpy.log(100), abs=0.5e-9)


def test_measure_of_missing_or_incomplete_runs_fails(tmp_path):
    with pytest.raises(bias.waves.MeasurementError):
        bias.measure(tmp_path, "absent", 0.0)
    time = numpy.arange(0, 100e-9, 0.5e-9)
    write_table(tmp_path / "no_icc.txt", {"time": time, "v(vbn)": time, "v(en)": time, "v(icp_ref)": time,
                                          "itail": time, "icp": time})
    with pytest.raises(KeyError):
        bias.measure(tmp_path, "no_icc", 0.0)


@pytest.mark.parametrize("itail, icp, settle, running", [
    (50e-6, 50e-6, 90e-9, True), (20e-6, 50e-6, 90e-9, False), (50e-6, 110e-6, 90e-9, False),
    (50e-6, 20e-6, 90e-9, False), (120e-6, 50e-6, 90e-9, False), (50e-6, 50e-6, None, False),
    (-50e-6, 50e-6, 90e-9, False),
])
def test_running(itail, icp, settle, running):
    assert bias.running({"itail": itail, "icp": icp, "settle": settle}) is running


@pytest.mark.parametrize("low, own, share", [(46e-6, 50e-6, 92.0), (50e-6, 46e-6, 108.696), (23e-6, 50e-6, 46.0)])
def test_tail_share(low, own, share):
    assert bias.tail_share({"ilow": low, "iown": own}) == pytest.approx(share, abs=1e-3)


@pytest.mark.parametrize("own", [0.0, -50e-6, float("nan")])
def test_tail_share_without_current_fails(own):
    with pytest.raises(bias.waves.MeasurementError):
        bias.tail_share({"ilow": 46e-6, "iown": own})


def test_tail_share_without_a_figure_fails():
    with pytest.raises(KeyError):
        bias.tail_share({"iown": 50e-6})


def test_running_without_a_figure_fails():
    with pytest.raises(KeyError):
        bias.running({"itail": 50e-6, "settle": 90e-9})


def run_main(monkeypatch, tmp_path, capsys, step, held):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    monkeypatch.setattr(bias.ngspice, "signoff_files", lambda **_: (header, netlist, tmp_path))
    monkeypatch.setattr(bias.ngspice, "corner", lambda: CORNER)
    runs = {"step": step, "held": held}
    decks = {}

    def run(deck, folder, name, minutes=20):
        decks[name] = deck
        bias_run(folder, name, **runs[name])
        return ""
    monkeypatch.setattr(bias.ngspice, "run", run)
    code = bias.main()
    return code, figures(capsys.readouterr().out), decks


def test_main_figures(monkeypatch, tmp_path, capsys):
    step, held = {"enable_at": 100e-9}, {"enable_at": 0.0, "tau": 30e-9}
    code, found, decks = run_main(monkeypatch, tmp_path, capsys, step, held)
    assert code == 0
    assert found["started"] == 1

    # The enable step lies between the 99.5 and 100 ns samples, so its crossing is at 99.75 ns
    assert found["vbn_settle_ns"] == pytest.approx(1e9 * (first_inside(100e-9, 20e-9) - 99.75e-9), abs=0.06)
    assert found["restart_settle_ns"] == pytest.approx(1e9 * first_inside(0.0, 30e-9), abs=0.06)
    assert found["vbn_v"] == pytest.approx(0.7, abs=1e-4)
    assert found["itail_ua"] == pytest.approx(50.0, abs=1e-3)
    assert found["icp_ref_ua"] == pytest.approx(48.0, abs=1e-3)
    assert found["icp_ref_v"] == pytest.approx(0.75, abs=1e-4)
    assert found["icc_ua"] == pytest.approx(900.0, abs=0.1)
    assert found["tail_share_pct"] == pytest.approx(92.0, abs=0.01)
    assert "vlow low 0 0.25" in decks["step"]
    assert ".ic v(xbias.gate)=1.8" in decks["held"]
    assert ".ic" not in decks["step"]


def test_main_of_a_bias_that_does_not_run(monkeypatch, tmp_path, capsys):
    code, found, _ = run_main(monkeypatch, tmp_path, capsys, {"enable_at": 100e-9}, {"enable_at": 0.0, "itail": 10e-6})
    assert code == 1
    assert found["started"] == 0
    assert "vbn_settle_ns" not in found


def test_main_with_two_enable_edges_fails(monkeypatch, tmp_path, capsys):
    with pytest.raises(bias.waves.MeasurementError):
        run_main(monkeypatch, tmp_path, capsys, {"enable_at": 100e-9, "enable_edges": 2}, {"enable_at": 0.0})
