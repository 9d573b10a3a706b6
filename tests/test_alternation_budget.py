# Alternation budget tests

import math
from pathlib import Path

import numpy
import pytest

from benches import alternation_budget as budget
from benches.lib import units, waves

CASE = Path(__file__).parent / "cases" / "offset_core.spice"


def item(group, devices):
    return next(entry for entry in budget.ITEMS if entry[0] == group and entry[1].startswith(devices))


def lines_of(text):
    return {line.split()[0]: line for line in text.split("\n") if line.strip() and line[:1] in "xXvVrRcC"}


def core_of(text):
    return text.split(".ends ring_core")[0]


def test_base_offset_moves_one_side_only():
    text = budget.with_offset(CASE.read_text(), item("doubler I pair", "xqip"), 1)
    found = lines_of(text)
    assert found["X2"].split()[2] == "xdoubler_base_ip_offset"
    assert found["X3"].split()[2] == "xdoubler_base_ip_offset"
    assert found["X4"].split()[2] == "xdoubler_base_in"
    assert found["X1"].split()[1] == "xdoubler_base_ip"
    assert found["X13"].split()[2] == "xdoubler_base_ip"
    assert found["Cw0"].split()[1] == "xdoubler_base_ip"
    assert "voffset xdoubler_base_ip_offset xdoubler_base_ip dc 1.000000e-03" in core_of(text)


def test_base_offset_down_is_negative():
    text = budget.with_offset(CASE.read_text(), item("doubler I pair", "xqip"), -1)
    assert "voffset xdoubler_base_ip_offset xdoubler_base_ip dc -1.000000e-03" in core_of(text)


def test_latch_offset_takes_the_latch_bases():
    text = budget.with_offset(CASE.read_text(), item("doubler latches and loads", "I latch"), 1)
    found = lines_of(text)
    assert found["X6"].split()[1:4] == ["xdoubler_collector_ip", "xdoubler_collector_in_offset", "xdoubler_latch_i"]
    assert found["X8"].split()[2] == "xdoubler_collector_in"


def test_unit_sets_still_merge_after_the_offset():
    text = budget.with_offset(CASE.read_text(), item("doubler I pair", "xqip"), 1)
    merged, count, instances = units.merge(text)
    assert "X2 xdoubler_collector_ip xdoubler_base_ip_offset dbl_p vss npn13G2 Nx=1 m=2" in merged
    assert "voffset" in merged


@pytest.mark.parametrize("step, load, other", [(1, "X7", "X8"), (-1, "X8", "X7")])
def test_load_offset_puts_a_resistor_on_one_side(step, load, other):
    text = budget.with_offset(CASE.read_text(), item("doubler latches and loads", "I loads"), step, 200.0)
    found = lines_of(text)
    assert "vcc_offset" in found[load].split()[1:3]
    assert "vcc" in found[other].split()[1:3] and "vcc_offset" not in found[other]
    assert found["X9"].split()[2] == "vcc"
    assert "roffset vcc_offset vcc 2.000000e+00" in core_of(text)


def test_load_offset_without_resistance_fails():
    with pytest.raises(budget.ngspice.SimulationError, match="no load resistance"):
        budget.with_offset(CASE.read_text(), item("doubler latches and loads", "I loads"), 1)


@pytest.mark.parametrize("step, net", [(1, "ip"), (-1, "in")])
def test_bank_offset_adds_a_capacitor(step, net):
    text = budget.with_offset(CASE.read_text(), item("bank", "xbank_q"), step)
    assert f"cbank_offset {net} vss 1.000000e-15" in core_of(text)


def test_fwd_buffer_offset_stays_in_its_own_cell():
    text = budget.with_offset(CASE.read_text(), item("fwd_buffer stage 1 pair", "xq1p"), 1)
    found = lines_of(text)
    assert found["xq1p_1"].startswith("xq1p_1 stage1_n base_p_offset tail1 vss npn13G2 Nx=1 ;")
    assert found["xq1n_1"].split()[2] == "base_n"
    assert found["xbias_p"].split()[2] == "base_p"
    buffer = text.split(".subckt fwd_buffer")[1]
    assert "voffset base_p_offset base_p dc 1.000000e-03" in buffer
    assert "voffset" not in core_of(text)


def test_offset_without_a_matching_device_fails():
    absent = ("ring pairs", "absent", "base", "ring_core", r"qn ip xstage_q_pair_tail \S+ npn13g2", "ip", None)
    with pytest.raises(budget.ngspice.SimulationError, match="no device matches"):
        budget.with_offset(CASE.read_text(), absent, 1)
    with pytest.raises(budget.ngspice.SimulationError, match="no subcircuit"):
        budget.with_offset("* empty\n", item("doubler I pair", "xqip"), 1)


def test_every_item_finds_its_devices_in_the_extracted_core():
    if not budget.EXTRACTED.is_file():
        pytest.fail(f"{budget.EXTRACTED} does not exist: run make extracted")
    text = budget.cells()
    for entry in budget.ITEMS:
        for step in (1, -1):
            changed = budget.with_offset(text, entry, step, 100.0)
            assert changed != text, entry[:2]
    counts, sizes = budget.devices(text)
    assert all(count >= 1 for count in counts.values())
    assert set(sizes) == {"doubler load", "ring load", "bank unit"}


def test_devices_are_counted_and_sized_from_the_netlist():
    pair = item("doubler I pair", "xqip")
    assert len(budget.matched(CASE.read_text(), pair[3], pair[4])) == 2
    load = item("doubler latches and loads", "I loads")
    found = budget.matched(CASE.read_text(), load[3], load[4])
    assert [budget.geometry(words) for words in found] == [("2u", "1.4u")]
    with pytest.raises(budget.ngspice.SimulationError, match="no devices in the netlist for"):
        budget.devices(CASE.read_text())


def test_load_sigma_falls_with_parallel_segments():
    spread = {"ring load": (470.0, 0.002)}
    one, _ = budget.sigma_of(item("ring loads", "xstage_i"), 125.0, spread, 4, 1)
    four, source = budget.sigma_of(item("ring loads", "xstage_i"), 125.0, spread, 4, 4)
    assert four == pytest.approx(one / 2)
    assert "4 parallel" in source


def test_divider_swap_takes_one_line():
    loads = budget.LOADS.read_text()
    swapped = budget.swap_divider_clock(loads)
    assert "xdiv1 vcc_divider vss in ip vbn half_p half_n master_p master_n cml_div2" in swapped
    assert swapped.count("xdummy vcc_divider vss qp qn") == 1
    with pytest.raises(budget.ngspice.SimulationError, match="0 xdiv1"):
        budget.swap_divider_clock(swapped)


def test_header_holds_the_nominal_sections():
    text = budget.header("slow")
    assert "cornerHBT.lib hbt_wcs\n" in text and "mismatch" not in text
    assert "cornerMOShv.lib mos_ss\n" in text and "cornerRES.lib res_wcs\n" in text
    assert ".temp 125" in text and ".param vdd=1.14" in text and ".param vcc=1.71" in text
    spread = budget.mismatch_header(text, 3)
    assert "hbt_wcs_mismatch" in spread and "res_wcs_mismatch" in spread and "cap_wcs_mismatch" in spread
    assert "dio_ss\n" in spread and ".option seed=3" in spread
    assert units.has_mismatch(spread) and not units.has_mismatch(text)


def test_pair_sigma_at_125_c():
    assert budget.pair_sigma(125.0, 16) == pytest.approx(0.034310 * 0.1 * math.sqrt(2 / 16), rel=1e-4)
    assert budget.pair_sigma(125.0, 4) == pytest.approx(2 * budget.pair_sigma(125.0, 16))


def test_bank_sigma_scales_with_the_band():
    spread = {"bank unit": (35e-15, 0.002)}
    sigma, source = budget.sigma_of(item("bank", "xbank_i"), 125.0, spread, 4, 31)
    assert sigma == pytest.approx(35 * 0.002 * math.sqrt(8))
    assert "cap_cmim" in source


def table_of(time, signal_of):
    return {"time": time, "v(fwd_p)": signal_of(time), "v(fwd_n)": 0 * time,
            "v(ip)": numpy.sin(2 * math.pi * 3.2e9 * time), "v(in)": 0 * time}


def test_windows_read_a_settled_alternation():
    time = numpy.arange(0, 14e-9, 0.5e-12)
    # a forwarded clock whose edge in the first half of each ring cycle comes 1 ps early
    phase = 2 * math.pi * 6.4e9 * (time - 40e-12) + 2 * math.pi * 6.4e9 * 1e-12 * numpy.cos(2 * math.pi * 3.2e9 * time)
    table = table_of(time, lambda _: numpy.sin(phase))
    early, late, frequency = budget.windows(table)
    assert early == pytest.approx(late, abs=0.01)
    assert abs(late) > 0.5
    assert frequency == pytest.approx(6.4e9, rel=1e-3)
    assert budget.settled("case", table)[0] == pytest.approx(late)


def test_unsettled_windows_fail():
    time = numpy.arange(0, 14e-9, 0.5e-12)
    grow = 2 * math.pi * 6.4e9 * 2e-12 * (time / 14e-9) ** 8
    phase = 2 * math.pi * 6.4e9 * (time - 40e-12) + grow * numpy.cos(2 * math.pi * 3.2e9 * time)
    with pytest.raises(waves.MeasurementError, match="differ by"):
        budget.settled("case", table_of(time, lambda _: numpy.sin(phase)))


def test_short_run_fails():
    time = numpy.arange(0, 3e-9, 0.5e-12)
    with pytest.raises(waves.MeasurementError, match="edges"):
        budget.windows(table_of(time, lambda values: numpy.sin(2 * math.pi * 6.4e9 * values)))


def row(group, product):
    return {"group": group, "item": "devices", "offset": 1.0, "unit": "mV", "up_ps": 0.2, "down_ps": -0.4,
            "sensitivity_ps": product, "sigma": 1.0, "product_ps": product, "source": "formula"}


def test_table_ranks_by_product_and_sums_the_spread():
    rows = [row("small", 0.1), row("large", -0.9)]
    systematic = [{"group": "divider loading", "item": "swap", "product_ps": 0.43}]
    text = budget.table_text(rows, systematic, "slow", 0.9055, -0.15)
    assert text.index("* - large") < text.index("* - small") < text.index("Root-sum-square")
    assert "     - -0.9000\n" in text and "     - 0.9055\n" in text and "     - -0.1500\n" in text
    assert "     - +0.350, -0.250\n" in text
    assert text.index("Nominal signed alternation") < text.index("divider loading")
    for block in text.split("   * - ")[1:]:
        assert sum(line.startswith("     -") for line in block.split("\n")) == 7, block



def test_mismatch_header_needs_every_section():
    with pytest.raises(budget.ngspice.SimulationError, match="5 model sections"):
        budget.mismatch_header(budget.mismatch_header(budget.header("slow"), 1), 2)
    with pytest.raises(budget.ngspice.SimulationError, match="0 of the 5"):
        budget.mismatch_header("* no models\n", 1)


def test_signoff_setting_refuses_a_mismatch_sample(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(budget.header("slow"))
    for name, value in (("SIGNOFF_CORNER", "slow"), ("SIGNOFF_VDD", "1.14"), ("SIGNOFF_VCC", "1.71"),
                        ("SIGNOFF_TEMP", "125"), ("SIGNOFF_HEADER", str(header)), ("SIGNOFF_SEED", "")):
        monkeypatch.setenv(name, value)
    found = budget.signoff_setting()
    assert found["name"] == "slow" and found["temp"] == 125.0 and "hbt_wcs" in found["header"]
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    with pytest.raises(budget.ngspice.SimulationError, match="seed"):
        budget.signoff_setting()
