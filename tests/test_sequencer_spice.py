"""Tests of the sequencer's SPICE netlist generator"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "sequencer_spice.py"
spec = importlib.util.spec_from_file_location("sequencer_spice", SCRIPT)
sequencer_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer_spice)


def convert(netlist):
    instances = sequencer_spice.read_netlist(CASES / netlist)
    ports = sequencer_spice.cell_ports(CASES / "sequencer_cells.spice")
    return sequencer_spice.subcircuit(instances, ports)


def test_pins_follow_the_kit_order():
    lines = convert("sequencer_netlist.v")
    assert lines[0] == ".subckt sequencer clk en valid vdd vss"
    assert lines[-1] == ".ends sequencer"
    assert "x_2_ n_0_ vdd vss sg13g2_tiehi" in lines
    assert "xstage_0___dff_pn0_ nstage_0_ nstage_0___dff_pn0__q_n clk n_0_ en vdd vss sg13g2_dfrbp_1" in lines
    assert "x_3_ n_1_ en nstage_0_ vdd vss sg13g2_nand2b_1" in lines


def test_assign_joins_the_output_port():
    lines = convert("sequencer_netlist.v")
    assert "x_4_ valid n_1_ vdd vss sg13g2_buf_1" in lines
    assert not any("nout" in line for line in lines)


def test_inner_nets_get_wiring_and_ports_do_not():
    capacitors = [line.split()[1] for line in convert("sequencer_netlist.v") if line.startswith("cw")]
    assert capacitors == ["n_0_", "n_1_", "nstage_0_"]


@pytest.mark.parametrize("edit, message", [
    (("    .D(_0_),", "    .D(1'b1),"), "constant"),
    (("    .A_N(en),", ""), "unconnected"),
    (("  sg13g2_buf_1 _4_ (", "  sg13g2_buf_16 _4_ ("), "not in the kit"),
])
def test_bad_netlists_fail(edit, message, tmp_path):
    text = (CASES / "sequencer_netlist.v").read_text()
    assert edit[0] in text
    netlist = tmp_path / "bad.v"
    netlist.write_text(text.replace(edit[0], edit[1]))
    with pytest.raises(SystemExit) as error:
        sequencer_spice.subcircuit(sequencer_spice.read_netlist(netlist),
                                   sequencer_spice.cell_ports(CASES / "sequencer_cells.spice"))
    assert message in str(error.value)


def test_missing_netlist_fails():
    with pytest.raises((SystemExit, FileNotFoundError)) as error:
        convert("missing.v")
    assert "No such file" in str(error.value)
