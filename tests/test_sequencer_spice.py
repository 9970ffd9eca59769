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
    cells = sequencer_spice.kit_cells(CASES / "sequencer_cells.spice")
    lines, _ = sequencer_spice.subcircuit(instances, cells)
    return lines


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


def test_devices_are_counted_per_cell():
    cells = sequencer_spice.kit_cells(CASES / "sequencer_cells.spice")
    assert cells["sg13g2_dfrbp_1"] == {"ports": ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"], "devices": 2}
    assert cells["sg13g2_nand2b_1"]["devices"] == 1
    assert cells["sg13g2_buf_1"]["devices"] == 1
    assert cells["sg13g2_antennanp"]["devices"] == 2
    assert cells["sg13g2_fill_1"]["devices"] == 0
    assert cells["sg13g2_fill_2"]["devices"] == 0


def test_fill_is_skipped_and_counted():
    instances = sequencer_spice.read_netlist(CASES / "sequencer_routed.v")
    lines, skipped = sequencer_spice.subcircuit(instances, sequencer_spice.kit_cells(CASES / "sequencer_cells.spice"))
    assert skipped == {"sg13g2_fill_1": 1, "sg13g2_fill_2": 2}
    assert not any("fill" in line for line in lines)


def test_transistor_and_diode_cells_are_kept():
    lines = convert("sequencer_routed.v")
    assert "xinput1 nnet1 en vdd vss sg13g2_buf_1" in lines
    assert "xstage_0___dff_pn0_ nstage_0_ nstage_0___dff_pn0__q_n clk nnet2 nnet1 vdd vss sg13g2_dfrbp_1" in lines
    assert "xoutput2 valid nnet1 nstage_0_ vdd vss sg13g2_nand2b_1" in lines
    assert "xantenna_1 clk vdd vss sg13g2_antennanp" in lines
    assert len([line for line in lines if line.startswith("x")]) == 5


def test_skipped_cells_are_reported(tmp_path, capsys, monkeypatch):
    output = tmp_path / "sequencer.sp"
    monkeypatch.setattr("sys.argv", ["sequencer_spice.py", str(CASES / "sequencer_routed.v"),
                                     str(CASES / "sequencer_cells.spice"), str(output)])
    sequencer_spice.main()
    printed = capsys.readouterr().out
    assert "kept 5 cells: 1 sg13g2_antennanp, 1 sg13g2_buf_1, 1 sg13g2_dfrbp_1, 1 sg13g2_nand2b_1, 1 sg13g2_tiehi" in printed
    assert "skipped 3 cells without devices: 1 sg13g2_fill_1, 2 sg13g2_fill_2" in printed
    assert "xinput1 nnet1 en vdd vss sg13g2_buf_1" in output.read_text()


@pytest.mark.parametrize("netlist, edit, message", [
    ("sequencer_routed.v", ("sg13g2_fill_1 FILLER_0_4", "sg13g2_fill_4 FILLER_0_4"), "sg13g2_fill_4 is not in the kit"),
    ("sequencer_routed.v", ("sg13g2_buf_1 input1", "sg13g2_buf_2 input1"), "sg13g2_buf_2 is not in the kit"),
])
def test_cells_missing_from_the_kit_fail(netlist, edit, message, tmp_path):
    text = (CASES / netlist).read_text()
    assert edit[0] in text
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(edit[0], edit[1]))
    with pytest.raises(SystemExit) as error:
        sequencer_spice.subcircuit(sequencer_spice.read_netlist(bad),
                                   sequencer_spice.kit_cells(CASES / "sequencer_cells.spice"))
    assert message in str(error.value)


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
                                   sequencer_spice.kit_cells(CASES / "sequencer_cells.spice"))
    assert message in str(error.value)


def test_missing_netlist_fails():
    with pytest.raises((SystemExit, FileNotFoundError)) as error:
        convert("missing.v")
    assert "No such file" in str(error.value)
