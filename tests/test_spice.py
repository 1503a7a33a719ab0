import pytest

from meissa.spice import SimulationError, mos_devices, without_gate_current

DECK = """* two inverters in a cell, one used twice
.subckt inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; twice the NMOS
XC Y VSS cparasitic c=1f
.ends inv
.subckt pair A Y VDD VSS
X1 A M VDD VSS inv
X2 M Y VDD VSS inv
.ends pair
XTOP IN OUT VDD 0 pair
"""


def test_every_mos_below_the_top_is_named():
    assert mos_devices(DECK) == [
        "n.xtop.x1.xmn.nsg13_lv_nmos",
        "n.xtop.x1.xmp.nsg13_lv_pmos",
        "n.xtop.x2.xmn.nsg13_lv_nmos",
        "n.xtop.x2.xmp.nsg13_lv_pmos",
    ]


def test_uninstantiated_cells_give_nothing():
    assert mos_devices(DECK.replace("XTOP IN OUT VDD 0 pair", "")) == []


def test_altermod_lines_open_the_control_block():
    body = "XTOP IN OUT VDD 0 pair\n.tran 1n 1u\n.control\nrun\n.endc\n"
    lines = without_gate_current(body, DECK).splitlines()
    start = lines.index(".control")
    assert lines[start + 1] == "altermod n.xtop.x1.xmn.nsg13_lv_nmos swigate=0"
    assert lines[start + 4] == "altermod n.xtop.x2.xmp.nsg13_lv_pmos swigate=0"
    assert lines[start + 5] == "run"


def test_refuses_a_deck_without_control_or_devices():
    with pytest.raises(SimulationError, match="control"):
        without_gate_current("XTOP IN OUT VDD 0 pair\n", DECK)
    with pytest.raises(SimulationError, match="no kit MOS"):
        without_gate_current(".control\nrun\n.endc\n", "R1 A 0 1k\n")
