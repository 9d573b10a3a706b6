# Bias-off bench tests

import pytest

from benches import bias_off
from synthetic import figures

CELLS = ("bias", "ring_core", "tune_vi", "fwd_buffer", "quad_buffer", "cml_div2", "cml_div2_light")


def raw_text(values):
    """ngspice ascii raw file of one operating point."""
    rows = ["Title: * bias off", "Date: today", "Plotname: Operating Point", "Flags: real",
            f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    rows += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(values)]
    rows.append("Values:")
    numbers = [f"{value:.15e}" for value in values.values()]
    rows.append(f" 0\t{numbers[0]}")
    rows += [f"\t{number}" for number in numbers[1:]]
    return "\n".join(rows) + "\n\n"


def mos(number, name, nodes, kind):
    return (f"   {number} : n.{name}.nsg13_{kind} {' '.join(nodes)} {name}:sg13g2_{kind}_psp w=    "
            "1.000000000000000e-06     l=    1.300000000000000e-07     nf=    1.000000000000000e+00")


def npn(number, name, nodes):
    return (f"  {number} : q.{name}.qnpn13g2 {' '.join(nodes)} {name}.s1 {name}.t {name}:npn13g2_nx_vbic "
            "dtemp=    0.000000000000000e+00     m=1")


LISTING = "\n".join([
    "   1 : * bias off",
    "  23 : .model xa.xm1:sg13g2_lv_nmos_psp psp103va type=+1 level=103.60",
    mos(291, "xa.xm1", ["na", "ga", "0", "0"], "lv_nmos"),
    mos(418, "xb.xm2", ["nb", "gb", "vdd", "vdd"], "lv_pmos"),
    mos(826, "xc.xm3", ["vcc", "0", "0", "0"], "hv_nmos"),
    npn(1372, "xq1", ["cq1", "bq1", "eq1"]),
    npn(1373, "xq2", ["cq2", "bq2", "0"]),
    "  1400 : xr1.r1 vcc na 10000",
]) + "\n"


def test_read_raw(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(raw_text({"v(vcc)": 1.89, "v(VDD)": 1.26, "v(na)": -0.012, "i(vcc)": -1e-6}))
    table = bias_off.read_raw(path)
    assert table == pytest.approx({"v(vcc)": 1.89, "v(vdd)": 1.26, "v(na)": -0.012, "i(vcc)": -1e-6})


def test_read_raw_of_garbled_files(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text(raw_text({"v(vcc)": 1.89, "v(vdd)": 1.26}).replace("\t1.260000000000000e+00", ""))
    with pytest.raises(bias_off.ngspice.SimulationError):
        bias_off.read_raw(path)
    path = tmp_path / "binary.raw"
    path.write_text("Title: * bias off\nVariables:\n\t0\tv(vcc)\tvoltage\nBinary:\n")
    with pytest.raises(bias_off.ngspice.SimulationError):
        bias_off.read_raw(path)
    path = tmp_path / "word.raw"
    path.write_text(raw_text({"v(vcc)": 1.89, "v(vdd)": 1.26}).replace("1.260000000000000e+00", "nan(ind)"))
    with pytest.raises(ValueError):
        bias_off.read_raw(path)
    with pytest.raises(FileNotFoundError):
        bias_off.read_raw(tmp_path / "absent.raw")


def test_devices_from_the_listing(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text(LISTING)
    found = bias_off.devices(path)
    assert found == [
        ("n.xa.xm1.nsg13_lv_nmos", "lv", ["na", "ga", "0", "0"]),
        ("n.xb.xm2.nsg13_lv_pmos", "lv", ["nb", "gb", "vdd", "vdd"]),
        ("n.xc.xm3.nsg13_hv_nmos", "hv", ["vcc", "0", "0", "0"]),
        ("q.xq1.qnpn13g2", "npn", ["cq1", "bq1", "eq1"]),
        ("q.xq2.qnpn13g2", "npn", ["cq2", "bq2", "0"]),
    ]


def test_devices_of_unreadable_lines_fail(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text(mos(291, "xa.xm1", ["na", "ga", "0"], "lv_nmos") + "\n")
    with pytest.raises(bias_off.ngspice.SimulationError):
        bias_off.devices(path)
    path.write_text("  291 : n.xa.xm1.nsg13_lv_nmos na ga 0 0 sg13g2_lv_nmos_psp w=1u l=0.13u\n")
    with pytest.raises(bias_off.ngspice.SimulationError):
        bias_off.devices(path)
    path.write_text(npn(1372, "xq1", ["cq1", "bq1"]).replace(" xq1.s1 xq1.t", "") + "\n")
    with pytest.raises(bias_off.ngspice.SimulationError):
        bias_off.devices(path)


def test_voltage_of_a_terminal():
    table = {"v(na)": 1.1, "v(vdd)": 1.26}
    assert bias_off.voltage(table, "0", "m1") == 0.0
    assert bias_off.voltage(table, "NA", "m1") == 1.1
    with pytest.raises(bias_off.ngspice.SimulationError):
        bias_off.voltage(table, "nb", "m1")


def test_subcircuits(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* cells\n.subckt bias vcc vdd vss en vbn icp_ref\n.ends\n  .SUBCKT Ring_Stage a b\n.ends\n"
                    "* .subckt commented a b\n")
    assert bias_off.subcircuits(path) == {"bias", "Ring_Stage"}
    with pytest.raises(FileNotFoundError):
        bias_off.subcircuits(tmp_path / "absent.spice")


def netlist(folder, cells):
    path = folder / "netlist.spice"
    path.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in cells))
    return path


def test_blocks_with_every_cell(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "ring.spice").write_text("* ring\n")
    monkeypatch.setattr(bias_off, "ROOT", tmp_path)
    lines, used = bias_off.blocks(netlist(tmp_path, CELLS))
    assert used == ["bias", "ring", "fwd_buffer", "quad_buffer x2", "cml_div2 x2", "cml_div2_light"]
    assert f".include {tmp_path / 'spice' / 'ring.spice'}" in lines
    assert "vbn ip in qp qn double_p double_n ring" in lines
    assert "xdoubler" not in lines
    assert "standin" not in lines


def test_blocks_stand_in_for_missing_cells(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "ring.spice").write_text("* ring\n")
    monkeypatch.setattr(bias_off, "ROOT", tmp_path)
    lines, used = bias_off.blocks(netlist(tmp_path, [cell for cell in CELLS if cell != "ring_core"]))
    assert used == ["bias", "fwd_buffer", "quad_buffer x2", "cml_div2 x2", "cml_div2_light"]
    assert bias_off.RING_STANDIN in lines
    assert bias_off.DOUBLER_STANDIN in lines
    assert "xring" not in lines


def off_states(changes):
    """Raw tables of the five off states: every node at rest except the changes {state: {node: volts}}."""
    rest = {"v(vcc)": 1.89, "v(vdd)": 1.26, "v(na)": 0.0, "v(ga)": 0.0, "v(nb)": 1.26, "v(gb)": 1.26,
            "v(cq1)": 1.2, "v(bq1)": 0.5, "v(eq1)": 0.5, "v(cq2)": 1.2, "v(bq2)": 0.4}
    return [rest | changes.get(state, {}) for state in range(len(bias_off.STATES))]


def run_main(monkeypatch, tmp_path, capsys, states, listing=LISTING, header_text=".temp 25\n"):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    monkeypatch.setattr(bias_off, "ROOT", tmp_path)
    monkeypatch.setattr(bias_off.ngspice, "signoff_files", lambda **_: (header, netlist(tmp_path, ["bias"]), tmp_path))

    def run(deck, folder, name, minutes=20):
        (folder / "devices.txt").write_text(listing)
        for index, values in enumerate(states):
            (folder / f"state{index}.raw").write_text(raw_text(values))
        return ""
    monkeypatch.setattr(bias_off.ngspice, "run", run)
    code = bias_off.main()
    return code, figures(capsys.readouterr().out)


@pytest.mark.parametrize("first, second", [(1.30, 1.31), (1.31, 1.30)])
def test_main_worst_lv_stress_in_both_orders(monkeypatch, tmp_path, capsys, first, second):
    states = off_states({2: {"v(na)": first}, 4: {"v(gb)": 1.26 - second}})
    code, found = run_main(monkeypatch, tmp_path, capsys, states)
    assert code == 0
    assert found["lv_max_v"] == pytest.approx(1.31, abs=1e-4)


@pytest.mark.parametrize("first, second", [(1.54, 1.50), (1.50, 1.54)])
def test_main_worst_vce_in_both_orders(monkeypatch, tmp_path, capsys, first, second):
    # Keep collector to base and base to emitter below either answer
    states = off_states({1: {"v(cq1)": 1.89, "v(bq1)": 0.9, "v(eq1)": 1.89 - first}, 3: {"v(cq2)": second}})
    code, found = run_main(monkeypatch, tmp_path, capsys, states)
    assert code == 0
    assert found["vce_max_v"] == pytest.approx(1.54, abs=1e-4)


def test_main_ignores_hv_devices(monkeypatch, tmp_path, capsys):
    # xm3 is an hv device with 1.89 V across it in every state
    code, found = run_main(monkeypatch, tmp_path, capsys, off_states({}))
    assert found["lv_max_v"] == pytest.approx(0.0, abs=1e-4)
    assert found["vce_max_v"] == pytest.approx(1.2, abs=1e-4)


def test_main_without_lv_devices_fails(monkeypatch, tmp_path, capsys):
    listing = "\n".join(line for line in LISTING.split("\n") if "lv_" not in line or ".model" in line)
    with pytest.raises(bias_off.ngspice.SimulationError):
        run_main(monkeypatch, tmp_path, capsys, off_states({}), listing=listing)


def test_main_without_a_temperature_fails(monkeypatch, tmp_path, capsys):
    with pytest.raises(bias_off.ngspice.SimulationError):
        run_main(monkeypatch, tmp_path, capsys, off_states({}), header_text="* no temperature\n")


def test_main_with_a_missing_node_fails(monkeypatch, tmp_path, capsys):
    states = off_states({})
    del states[3]["v(gb)"]
    with pytest.raises(bias_off.ngspice.SimulationError):
        run_main(monkeypatch, tmp_path, capsys, states)


@pytest.mark.parametrize("first, second", [(-12e-6, -3e-6), (-3e-6, -12e-6)])
def test_ring_current_takes_the_largest(first, second):
    tables = [{"i(vring)": first}, {"i(vring)": second}, {"i(vring)": -1e-9}]
    current, index = bias_off.ring_current(tables)
    assert current == pytest.approx(12e-6)
    assert index == (0 if first < second else 1)


def test_ring_current_without_the_supply_fails():
    with pytest.raises(bias_off.ngspice.SimulationError):
        bias_off.ring_current([{"i(vring)": -1e-6}, {"v(vcc)": 1.89}])
    with pytest.raises(bias_off.ngspice.SimulationError):
        bias_off.ring_current([])


def test_blocks_feed_the_ring_from_its_own_supply(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "ring.spice").write_text("* ring\n")
    monkeypatch.setattr(bias_off, "ROOT", tmp_path)
    lines, _ = bias_off.blocks(netlist(tmp_path, CELLS))
    assert "xring vcc_ring vdd 0 en vtune" in lines
    assert "vring vcc_ring 0 1.89" in bias_off.deck("header", "netlist", lines)
