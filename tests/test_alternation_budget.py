# Alternation budget tests

import pytest

from benches import alternation_budget as budget
from benches.lib import waves

NETLIST = """* cells
.subckt ring_stage vcc vss inp inn outp outn vbn vtn
xload_p vcc outp vss rppd w=4u l=1.6u ; about 110 ohm
xpair_p_1 outn inp pair_tail vss npn13G2 Nx=1 ; unit device
xtail_pair pair_tail vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 m=44
xwire outp vss cparasitic c=5f
.ends ring_stage
.subckt doubler vcc vss ip in qp qn vbn outp outn
xqip_1 collector_ip base_ip outp vss npn13G2 Nx=1
xtail_i outp vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 m=20 ; 1 mA
.ends doubler
"""


def lines_of(text):
    return {line.split()[0]: line for line in text.split("\n") if line.startswith("x")}


def test_keep_mismatch_of_one_group():
    found = lines_of(budget.keep_mismatch(NETLIST, "ring tails"))
    assert not found["xtail_pair"].endswith("mm_ok=0")
    for name in ("xload_p", "xpair_p_1", "xqip_1", "xtail_i"):
        assert found[name].endswith(" mm_ok=0")
        assert ";" not in found[name]
    assert "mm_ok" not in found["xwire"]


def test_leave_out_one_group():
    found = lines_of(budget.keep_mismatch(NETLIST, "ring tails", leave_out=True))
    assert found["xtail_pair"].endswith(" mm_ok=0")
    assert ";" not in found["xtail_pair"]
    for name in ("xload_p", "xpair_p_1", "xqip_1", "xtail_i"):
        assert "mm_ok" not in found[name]
    assert "mm_ok" not in found["xwire"]


def test_keep_mismatch_names_the_subcircuit():
    found = lines_of(budget.keep_mismatch(NETLIST, "doubler tails"))
    assert not found["xtail_i"].endswith("mm_ok=0")
    assert found["xtail_pair"].endswith("mm_ok=0")
    assert found["xqip_1"].endswith("mm_ok=0")


def test_keep_mismatch_of_every_device():
    assert budget.keep_mismatch(NETLIST, None) == NETLIST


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
