# Drawn ring core bench tests

import math

import numpy
import pytest

from benches import core, ring
from benches.lib import ngspice, waves
from synthetic import figures, write_table


def core_run(folder, ring_hz, doubler_hz=None, stop=None, step=1e-12, alternation=0.0, doubler_sign=1.0):
    """Write a run with the ring at ring_hz on ip/in and a doubler tone on dbl_p/dbl_n.

    alternation shifts every other doubler edge by that many seconds, as a ring offset does.
    """
    doubler_hz = 2 * ring_hz if doubler_hz is None else doubler_hz
    stop = stop or ring.SETTLE + 12 / ring_hz
    time = numpy.arange(0, stop, step)
    ring_wave = 0.4 * numpy.sin(2 * math.pi * ring_hz * time)
    shift = alternation * 0.5 * (1 - numpy.cos(2 * math.pi * ring_hz * time))
    doubler_wave = doubler_sign * 0.2 * numpy.sin(2 * math.pi * doubler_hz * (time - shift))
    write_table(folder / f"{core.NAME}.txt", {"time": time, "v(ip)": 1.5 + ring_wave / 2, "v(in)": 1.5 - ring_wave / 2,
                                               "v(dbl_p)": 0.9 + doubler_wave / 2, "v(dbl_n)": 0.9 - doubler_wave / 2})


def test_deck_holds_the_core_at_band_0_and_the_top_of_the_window():
    text = core.deck(("header.lib", "netlist.spice"))
    assert "xcore vcc 0 vbn vtn b0 b1 b2 b3 b4 ip in qp qn dbl_p dbl_n ring_core" in text
    assert "vtune vtune 0 0.9" in text
    assert all(f"vb{bit} b{bit} 0 0" in text for bit in range(5))
    assert "xfwd vcc 0 dbl_p dbl_n" in text and "xdiv1 vcc 0 ip in" in text
    blocks = ("bias", "tune_vi", "fwd_buffer", "quad_buffer", "cml_div2", "cml_div2_light", "cml2cmos")
    assert all(f"/spice/{block}.spice" in text for block in blocks)


def test_deck_sets_the_bits_of_another_band():
    text = core.deck(("header.lib", "netlist.spice"), band=5)
    assert "vb0 b0 0 {vdd}" in text and "vb1 b1 0 0" in text and "vb2 b2 0 {vdd}" in text


def test_doubler_frequency_of_a_clean_doubler(tmp_path):
    core_run(tmp_path, 3.2e9)
    assert core.doubler_frequency(tmp_path, core.NAME, 3.2e9) == pytest.approx(6.4e9, rel=1e-4)


def test_doubler_frequency_is_not_the_ring_frequency(tmp_path):
    core_run(tmp_path, 3.2e9, doubler_hz=3.2e9, stop=ring.SETTLE + 16 / 3.2e9)
    assert core.doubler_frequency(tmp_path, core.NAME, 3.2e9) == pytest.approx(3.2e9, rel=1e-4)


def test_doubler_frequency_cancels_alternation(tmp_path):
    core_run(tmp_path, 3.0e9, alternation=4e-12)
    assert core.doubler_frequency(tmp_path, core.NAME, 3.0e9) == pytest.approx(6.0e9, rel=1e-4)


def test_doubler_frequency_with_the_outputs_swapped(tmp_path):
    core_run(tmp_path, 3.0e9, doubler_sign=-1.0)
    assert core.doubler_frequency(tmp_path, core.NAME, 3.0e9) == pytest.approx(6.0e9, rel=1e-4)


def test_doubler_frequency_needs_its_columns(tmp_path):
    time = numpy.arange(0, 5e-9, 1e-12)
    write_table(tmp_path / f"{core.NAME}.txt", {"time": time, "v(ip)": numpy.sin(time * 2e10), "v(in)": -numpy.sin(time * 2e10)})
    with pytest.raises(waves.MeasurementError):
        core.doubler_frequency(tmp_path, core.NAME, 3.0e9)


def test_doubler_frequency_rejects_a_garbled_run(tmp_path):
    (tmp_path / f"{core.NAME}.txt").write_text("time v(dbl_p) v(dbl_n)\n0 0.9 0.9\n1e-12 zero 0.9\n")
    with pytest.raises(waves.MeasurementError):
        core.doubler_frequency(tmp_path, core.NAME, 3.0e9)


def test_doubler_frequency_rejects_a_doubler_that_stops(tmp_path):
    core_run(tmp_path, 3.0e9)
    table = waves.read_table(tmp_path / f"{core.NAME}.txt")
    stopped = table["time"] > table["time"][-1] - 1e-9
    for column in ("v(dbl_p)", "v(dbl_n)"):
        table[column][stopped] = 0.9
    write_table(tmp_path / f"{core.NAME}.txt", table)
    with pytest.raises(waves.MeasurementError):
        core.doubler_frequency(tmp_path, core.NAME, 3.0e9)


def bench(tmp_path, monkeypatch, ring_hz, doubler_hz):
    """Run the bench's main on a written record in place of ngspice."""
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.lib"), ("SIGNOFF_NETLIST", tmp_path / "netlist.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_CORNER", "slow"), ("SIGNOFF_VDD", "1.14"),
                        ("SIGNOFF_VCC", "1.71"), ("SIGNOFF_TEMP", "125")):
        monkeypatch.setenv(name, str(value))
    (tmp_path / "header.lib").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text("* netlist\n")

    def fake_run(deck, folder, name, minutes=20):
        core_run(tmp_path, ring_hz, doubler_hz)
        return ""
    monkeypatch.setattr(ngspice, "run", fake_run)
    return core.main


def test_main_prints_the_doubled_frequency(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch, 3.5e9, 7.0e9)()
    found = figures(capsys.readouterr().out)
    assert found["fout_high_ghz"] == pytest.approx(7.0, rel=1e-3)
    assert found["ring_ghz"] == pytest.approx(3.5, rel=1e-3)


def test_main_fails_when_the_doubler_does_not_double(tmp_path, monkeypatch, capsys):
    main = bench(tmp_path, monkeypatch, 3.5e9, 3.5e9)
    with pytest.raises(SystemExit) as exit_code:
        ngspice.entry("core bench", main)
    assert exit_code.value.code == 1
    assert "fout_high_ghz" not in figures(capsys.readouterr().out)


def test_main_fails_without_signoff_files(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as exit_code:
        ngspice.entry("core bench", core.main)
    assert exit_code.value.code == 1
