"""Tests of the KLayout-PEX extraction script"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "pex.py"
spec = importlib.util.spec_from_file_location("pex", SCRIPT)
pex = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pex)

SCHEMATIC = """* two gates
.subckt pair a b y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn y a mid vss sg13_lv_nmos w=0.5u
+ l=0.13u
xmn2 mid b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends pair
"""

EXTRACTED = """* extracted
.SUBCKT pair vss y a b vdd
X$1 y a vdd vdd sg13_lv_pmos w=1.5e-06 l=1.3e-07
Cext_1 y vss 1.5f
Cext_2 a y 0.25f
Cext_3 vdd vss 8f
Cext_4 vss vdd 2f
.ENDS pair
"""


# M cards, one a finger
def test_fingers_become_parallel_devices_of_equal_width():
    lines = pex.m_cards(SCHEMATIC).splitlines()
    pmos = [line for line in lines if line.startswith("Mmp")]
    assert pmos == ["Mmp_f1 y a vdd vdd sg13_lv_pmos w=1.5e-06 l=0.13u",
                    "Mmp_f2 y a vdd vdd sg13_lv_pmos w=1.5e-06 l=0.13u"]


def test_single_finger_and_continued_lines_keep_their_size():
    lines = pex.m_cards(SCHEMATIC).splitlines()
    assert "Mmn y a mid vss sg13_lv_nmos w=5e-07 l=0.13u" in lines
    assert "Mmn2 mid b vss vss sg13_lv_nmos w=5e-07 l=0.13u" in lines
    assert not any(line.startswith("x") for line in lines)


def test_multiplied_device_fails():
    with pytest.raises(pex.PexError):
        pex.m_cards(".subckt c a vss\nxm a a vss vss sg13_lv_nmos w=1u l=0.13u m=2\n.ends c\n")


# port order
def test_ports_take_the_schematic_order():
    text = pex.reordered(EXTRACTED, "pair", ["a", "b", "y", "vdd", "vss"])
    assert ".subckt pair a b y vdd vss" in text.splitlines()
    assert "X$1 y a vdd vdd sg13_lv_pmos w=1.5e-06 l=1.3e-07" in text.splitlines()


def test_a_missing_port_fails():
    with pytest.raises(pex.PexError):
        pex.reordered(EXTRACTED, "pair", ["a", "b", "y", "vdd", "vss", "en"])
    with pytest.raises(pex.PexError):
        pex.reordered(EXTRACTED, "other", ["a"])


# capacitance
def test_capacitance_with_and_without_rail_to_rail():
    total, wiring = pex.capacitance_ff(EXTRACTED)
    assert total == pytest.approx(11.75)
    assert wiring == pytest.approx(1.75)


def test_garbled_capacitor_fails():
    with pytest.raises(pex.PexError):
        pex.capacitance_ff("Cext_1 a vss 2p\n")
    with pytest.raises(pex.PexError):
        pex.capacitance_ff("Cext_1 a vss\n")


# LVS verdict
def test_lvs_verdict():
    assert pex.lvs_matched("...\nINFO : Congratulations! Netlists match.\n")
    assert not pex.lvs_matched("...\nERROR : Netlists don't match\n")
    with pytest.raises(pex.PexError):
        pex.lvs_matched("LVS stopped\n")
