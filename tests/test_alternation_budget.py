# Alternation budget tests

import pytest

from benches import alternation_budget as budget
from benches.lib import waves

NETLIST = """* cells
.subckt ring_core vcc vss vbn vtn b0 b1 b2 b3 b4 ip in qp qn dbl_p dbl_n
X1 ip vcc vss rppd l=7.2u w=16u b=0
X2 vcc qn vss rppd l=7.2u w=16u b=0
X3 in ip xstage_i_pair_tail vss npn13g2 nx=1
X4 vss vtn xstage_q_pair_tail vss sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1.5u
X5 xstage_i_latch_tail vbn vss vss sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1.5u
X6 qp xbank_i_plate_p2 cap_cmim l=4.45u w=4.45u
X7 xbank_i_plate_n1 b1 vss vss sg13_lv_nmos ad=1.9448p pd=12.12u as=1.9448p ps=12.12u w=5.72u l=0.13u
X8 xdoubler_collector_ip xdoubler_base_ip dbl_p vss npn13g2 nx=1
X9 ip xdoubler_base_ip cap_cmim l=28u w=28u
X10 vss vbn dbl_n vss sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1.5u
X11 xdoubler_latch_i vbn vss vss sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1.5u
X12 vss vss vss vss npn13g2 nx=1
C1 ip vss 1.5f
.ends ring_core
.subckt fwd_buffer vcc vss inp inn vbn outp outn
xq1p_1 stage1_n base_p tail1 vss npn13G2 Nx=1 ; unit device
xload_p vcc stage1_n vss rppd w=2u l=2u
xwire inp vss cparasitic c=5f
.ends fwd_buffer
"""

GROUP_OF = {"X1": "ring loads", "X2": "ring loads", "X3": "ring pairs and latches", "X4": "ring tails",
            "X5": "ring tails", "X6": "bank", "X7": "bank", "X8": "doubler pairs", "X9": "doubler pairs",
            "X10": "doubler tails", "X11": "doubler tails", "xq1p_1": "fwd_buffer stage 1 pair"}


def lines_of(text):
    return {line.split()[0]: line for line in text.split("\n") if line[:1] in "xXC" and line.strip()}


@pytest.mark.parametrize("group", sorted(set(GROUP_OF.values())))
def test_keep_mismatch_of_one_group(group):
    found = lines_of(budget.keep_mismatch(NETLIST, group))
    for name, owner in GROUP_OF.items():
        assert found[name].endswith(" mm_ok=0") == (owner != group), name
        assert owner == group or ";" not in found[name]
    assert found["X12"].endswith(" mm_ok=0")
    assert "mm_ok" not in found["xwire"] and "mm_ok" not in found["C1"]


def test_leave_out_one_group():
    found = lines_of(budget.keep_mismatch(NETLIST, "ring tails", leave_out=True))
    for name, owner in GROUP_OF.items():
        assert found[name].endswith(" mm_ok=0") == (owner == "ring tails"), name
    assert "mm_ok" not in found["X12"]
    assert "mm_ok" not in found["xwire"]


def test_keep_mismatch_of_the_whole_buffer():
    found = lines_of(budget.keep_mismatch(NETLIST, "fwd_buffer"))
    assert not found["xq1p_1"].endswith("mm_ok=0")
    assert not found["xload_p"].endswith("mm_ok=0")
    assert found["X8"].endswith("mm_ok=0")


def test_keep_mismatch_of_every_device():
    assert budget.keep_mismatch(NETLIST, None) == NETLIST


def test_cells_take_the_extracted_core(tmp_path):
    core = tmp_path / "ring_core.spice"
    core.write_text(NETLIST.split(".subckt fwd_buffer")[0])
    text = budget.cells(core)
    assert text.startswith("* cells\n.subckt ring_core")
    assert ".subckt fwd_buffer" in text
    assert ".subckt ring_stage" not in text


def test_cells_without_the_extracted_core_fail(tmp_path):
    with pytest.raises(budget.ngspice.SimulationError, match="signoff extract"):
        budget.cells(tmp_path / "absent.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no core here\n.subckt ring_stage a b\n.ends\n")
    with pytest.raises(budget.ngspice.SimulationError, match="no ring_core"):
        budget.cells(garbled)


def test_header_holds_the_mismatch_sections_and_seed():
    text = budget.header("slow", 7)
    assert "cornerHBT.lib hbt_wcs_mismatch" in text
    assert "cornerMOShv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_wcs_mismatch" in text
    assert ".option seed=7" in text
    assert ".temp 125" in text and ".param vcc=1.71" in text
    assert "hbt_typ_mismatch" in budget.header("typ", 1)
    with pytest.raises(KeyError):
        budget.header("nokit", 1)


def figures(alternation, duty=50.0):
    return {"alternation_ps": alternation, "duty_pct": duty}


@pytest.mark.parametrize("order", [(0.4, 1.2), (1.2, 0.4)])
def test_summary_worst_and_rms_in_both_orders(order):
    samples = [{"bank": figures(order[0], 51.0)}, {"bank": figures(order[1], 48.5)}]
    (group, worst, rms, duty), = budget.summary(samples)
    assert group == "bank"
    assert worst == pytest.approx(1.2)
    assert rms == pytest.approx(((0.4 ** 2 + 1.2 ** 2) / 2) ** 0.5)
    assert duty == pytest.approx(48.5)


def test_summary_of_a_missing_group_or_no_sample_fails():
    with pytest.raises(waves.MeasurementError):
        budget.summary([{"bank": figures(0.4)}, {"ring tails": figures(0.4)}])
    with pytest.raises(waves.MeasurementError):
        budget.summary([])


def test_table_text_lists_every_group():
    text = budget.table_text([("bank", 1.234, 0.5, 51.0), ("ring tails", 0.2, 0.1, 49.5)], "typ", 4)
    assert "typ, 4 mismatch samples" in text
    assert "   * - bank\n     - 1.23\n     - 0.50\n     - 51.00" in text
    assert "   * - ring tails" in text


def test_table_text_of_left_out_groups():
    text = budget.table_text([("bank", 1.234, 0.5, 51.0)], "slow", 1, leave_out=True)
    assert "Device group without its mismatch" in text
    assert "Device group with its mismatch" in budget.table_text([("bank", 1.0, 0.5, 51.0)], "slow", 1)
