# Tests of the unit merge at corners without mismatch

import pytest

from benches.lib import ngspice, units

NETLIST = """* The cells of bench ring
.subckt ring_core vcc vss inp inn outp outn tail
xqp_1 outn inp tail vss npn13G2 Nx=1
xqp_2 outn inp tail vss npn13G2 Nx=1
rload vcc outn 300
xqp_3 outn inp tail vss npn13G2 Nx=1
xqn_1 outp inn tail vss npn13G2 Nx=1 ; unit device
xqn_2 outp inn tail vss npn13G2 Nx=1
xwide outp inn tail vss npn13G2 Nx=4
xcont outp inn tail vss npn13G2 Nx=1
+ dtemp=0
.ends ring_core
.subckt fwd_buffer c b e vss
xq_1 c b e vss npn13G2 Nx=1
.ends fwd_buffer
.subckt quad_buffer c b e vss
xq_1 c b e vss npn13G2 Nx=1
xq_2 c b e vss npn13G2 Nx=1
.ends quad_buffer
.subckt bias c b e vss
xq1_1 b b e vss npn13G2 Nx=1
xq1_2 b b e vss npn13G2 Nx=1
.ends bias
"""


def test_units_that_share_their_nets_become_one_instance():
    text, count, instances = units.merge(NETLIST)
    lines = text.split("\n")
    assert "xqp_1 outn inp tail vss npn13G2 Nx=1 m=3" in lines
    assert not any(line.startswith(("xqp_2", "xqp_3")) for line in lines)
    assert "rload vcc outn 300" in lines
    assert (count, instances) == (7, 4)


def test_a_set_keeps_to_its_own_subcircuit():
    lines = units.merge(NETLIST)[0].split("\n")
    assert "xq_1 c b e vss npn13G2 Nx=1 m=1" in lines
    assert "xq_1 c b e vss npn13G2 Nx=1 m=2" in lines


def test_the_bias_keeps_its_units():
    lines = units.merge(NETLIST)[0].split("\n")
    assert "xq1_1 b b e vss npn13G2 Nx=1" in lines and "xq1_2 b b e vss npn13G2 Nx=1" in lines


def test_the_cells_to_merge_can_be_named():
    text, count, instances = units.merge(NETLIST, cells=("bias",))
    assert (count, instances) == (2, 1)
    assert "xq1_1 b b e vss npn13G2 Nx=1 m=2" in text.split("\n")


def test_other_lines_stay_as_they_are():
    lines = units.merge(NETLIST)[0].split("\n")
    assert "xqn_1 outp inn tail vss npn13G2 Nx=1 ; unit device" in lines
    assert "xqn_2 outp inn tail vss npn13G2 Nx=1 m=1" in lines
    assert "xwide outp inn tail vss npn13G2 Nx=4" in lines
    assert "xcont outp inn tail vss npn13G2 Nx=1" in lines and "+ dtemp=0" in lines


def test_the_mismatch_sections_are_recognised():
    assert units.has_mismatch(".lib /kit/cornerHBT.lib hbt_typ_mismatch\n")
    assert units.has_mismatch(".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n")
    assert not units.has_mismatch(".lib /kit/cornerHBT.lib hbt_typ\n.lib /kit/cornerMOSlv.lib mos_tt\n")


def corner_files(monkeypatch, tmp_path, section):
    header, netlist, folder = tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run"
    header.write_text(f".lib /kit/cornerHBT.lib {section}\n")
    netlist.write_text(NETLIST)
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", folder)):
        monkeypatch.setenv(name, str(path))
    return netlist


def test_a_corner_without_mismatch_gets_the_merged_netlist(monkeypatch, tmp_path, capsys):
    netlist = corner_files(monkeypatch, tmp_path, "hbt_typ")
    _, used, folder = ngspice.signoff_files(merge_units=True)
    assert used == folder / "units_merged.spice" and used != netlist
    assert "m=3" in used.read_text()
    assert "7 npn13G2 units of cells.spice simulated as 4 instances" in capsys.readouterr().out


@pytest.mark.parametrize("merge, section", [(True, "hbt_typ_mismatch"), (False, "hbt_typ")])
def test_a_sample_or_a_bench_without_the_merge_keeps_the_netlist(monkeypatch, tmp_path, merge, section):
    netlist = corner_files(monkeypatch, tmp_path, section)
    assert ngspice.signoff_files(merge_units=merge)[1] == netlist
