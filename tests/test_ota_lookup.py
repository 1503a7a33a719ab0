import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ota  # noqa: E402
from meissa import spice  # noqa: E402

# a flat core as an extraction writes it: numbered devices, drain and source in either order
EXTRACTED = """* core, extracted
.subckt core VDD VSS INP INN OUT TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST
X0 OUT xota_n1 VDD VDD sg13_lv_pmos w=5u l=1u
X1 VDD xota_n1 OUT VDD sg13_lv_pmos w=5u l=1u
X2 xota_nc xota_g9 xota_n1 xota_n1 sg13_lv_pmos w=4.65u l=1u
X3 xota_n1 xota_d1 VDD VDD sg13_lv_pmos w=10u l=16u
X4 xota_d1 xota_d1 VDD VDD sg13_lv_pmos w=10u l=16u
X5 VDD xota_g13 xota_g13 VDD sg13_lv_pmos w=5u l=1u
X6 xota_tail INP xota_n1 VSS sg13_lv_nmos w=10u l=10u
X7 xota_g9 ib1 VSS VSS sg13_lv_nmos w=4u l=16u
X8 VDD VDD VDD VDD sg13_lv_pmos w=5u l=1u
X9 OUT xota_nc cap_cmim l=15.2u w=15.2u
Cw0 VSS xota_n1 2.5e-16
Cw1 xota_n1 OUT 1.5f
Cw2 OUT VSS 9e-15
.ends
"""


def test_extracted_row_is_taken_first():
    row, capacitors = ota.compensation("ota", EXTRACTED)
    assert row is ota.EXTRACTED_CORE
    assert capacitors == ["X9"]


def test_schematic_row_when_the_core_holds_no_capacitor():
    schematic = (".subckt core VDD VSS INP INN OUT\nXOTA VDD VSS INP INN OUT IB1 ota\n.ends\n"
                 ".subckt ota VDD VSS INP INN OUT IB\nXCC OUT NC cap_cmim w=15.2u l=15.2u\n.ends\n")
    row, capacitors = ota.compensation("ota", schematic)
    assert row["cell"] == "ota" and capacitors == ["XCC"]


def test_fingers_found_by_their_nets_either_way_round():
    found = ota.fingers(EXTRACTED, ota.EXTRACTED_CORE)
    assert found["stage"] == ["x0", "x1"]
    assert found["resistor"] == ["x2"]
    assert found["mirror"] == ["x3"]
    assert found["diode"] == ["x4"]
    assert found["copy"] == ["x5"]
    assert found["pair"] == ["x6"]
    assert found["sink"] == ["x7"]


def test_named_devices_pass_through():
    row = ota.COMPENSATION["ota"][1]
    found = ota.fingers(".subckt ota A\n.ends\n", row)
    assert found["stage"] == ["xm6"] and found["copy"] == ["xm13"]


def test_missing_device_fails():
    without_sink = EXTRACTED.replace("X7 xota_g9 ib1 VSS VSS sg13_lv_nmos w=4u l=16u\n", "")
    with pytest.raises(SystemExit):
        ota.fingers(without_sink, ota.EXTRACTED_CORE)


def test_probe_sums_fingers():
    devices = {"stage": ["x0", "x1"], "sink": ["x7"]}
    total = ota.parameter(ota.EXTRACTED_CORE, devices, "stage", "pmos", "gm", "sum")
    assert total == "(@n.xcore.x0.nsg13_lv_pmos[gm] + @n.xcore.x1.nsg13_lv_pmos[gm])"
    mean = ota.parameter(ota.EXTRACTED_CORE, devices, "stage", "pmos", "vdss", "mean")
    assert mean.endswith("/ 2")


def test_plain_capacitance_on_the_node():
    # 0.25 fF to VSS and 1.5 fF to OUT; the 9 fF on OUT alone is not N1's
    assert ota.plain_capacitance(EXTRACTED, "core", "xota_n1") == pytest.approx(1.75e-15, rel=1e-12)
    assert ota.plain_capacitance(EXTRACTED, "core", "xota_g9") == 0.0


@pytest.mark.parametrize("text, value", [("2.5e-16", 2.5e-16), ("1.5f", 1.5e-15), ("0.2p", 2e-13),
                                         ("3meg", 3e6), (".5n", 5e-10)])
def test_spice_number(text, value):
    assert spice.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f", "1.5x", "abc", "1e"])
def test_garbled_number_fails(text):
    with pytest.raises(ValueError):
        spice.spice_number(text)


def test_capacitor_without_value_fails():
    with pytest.raises(ValueError):
        ota.plain_capacitance(".subckt core A B\nC1 A B\n.ends\n", "core", "A")


def test_mos_fingers_by_nets_either_way_round():
    from meissa.measure import mos_fingers
    netlist = """.subckt core VDD VSS IB1
X1 xbias_p3 xbias_pcas xbias_pbias xbias_p3 sg13_lv_pmos w=4u l=1u
X2 xbias_pbias xbias_pcas xbias_p3 xbias_p3 sg13_lv_pmos w=4u l=1u
X3 xbias_p4 xbias_pcas xbias_nbias xbias_p4 sg13_lv_pmos w=4u l=1u
X4 IB1 IB1 VSS VSS sg13_lv_nmos w=4u l=16u
.ends core
"""
    assert mos_fingers(netlist, "core", "pmos", "xbias_pcas", "xbias_pbias", "xbias_p3") == ["x1", "x2"]
    assert mos_fingers(netlist, "core", "nmos", "ib1", "ib1", "vss") == ["x4"]
    assert mos_fingers(netlist, "core", "nmos", "xbias_pcas", "xbias_pbias", "xbias_p3") == []
    with pytest.raises(ValueError):
        mos_fingers(netlist, "bias", "pmos", "xbias_pcas", "xbias_pbias", "xbias_p3")


# the load read at the load pole

SWEEP = np.logspace(2, 9, 1401)
OPERATING = dict(gm6=150e-6, cc=0.4e-12, c1=0.4e-12)


def rc_load(c0, cb, rb):
    s = 2j * np.pi * SWEEP
    return s * c0 + s * cb / (1 + s * rb * cb)


def test_pole_load_reads_the_rc_load_at_its_pole():
    # 1.5 pF beside 1 pF behind the resistor that puts its corner at the pole (see test_compensation)
    a = 60e3 * 0.4e-12 * 0.4e-12 * 0.5e-12
    b = 0.4e-12 * 2e-12 + 0.4e-12 * 2.4e-12 - 0.5e-12 * 0.8e-12
    omega = (-b + np.sqrt(b * b + 4 * a * 150e-6 * 0.4e-12)) / (2 * a)
    assert omega / (2 * np.pi) == pytest.approx(6.176e6, rel=1e-3)
    load, error = ota.pole_load(OPERATING, 60e3, SWEEP, rc_load(1.5e-12, 1e-12, 1 / (omega * 1e-12)), 3e6)
    assert error is None
    assert load["capacitance_100k"] == pytest.approx(2.5e-12, rel=1e-4)
    assert load["capacitance"] == pytest.approx(2e-12, rel=1e-4)
    assert load["conductance"] == pytest.approx(omega * 0.5e-12, rel=1e-4)
    assert load["pole"] == pytest.approx(omega / (2 * np.pi), rel=1e-4)
    assert load["pole_100k"] < load["pole_ugf"] < load["pole"]


def test_pole_load_that_is_not_found_is_reported():
    short = SWEEP[SWEEP <= 4e6]
    load, error = ota.pole_load(OPERATING, 60e3, short, 2j * np.pi * short * 1.8e-12, 3e6)
    assert "above the sweep" in error
    assert "pole" not in load and load["capacitance_100k"] == pytest.approx(1.8e-12, rel=1e-9)


@pytest.mark.parametrize("admittance", [-rc_load(1.5e-12, 1e-12, 10e3), np.full(SWEEP.size, np.nan + 0j)])
def test_pole_load_refuses_garbled_data(admittance):
    with pytest.raises(ValueError):
        ota.pole_load(OPERATING, 60e3, SWEEP, admittance, 3e6)


@pytest.mark.parametrize("text", [
    "frequency v(out) v(out) i(vload)\n1e2 1 0 1e-9\n",           # a vector with one column
    "frequency v(out) v(out)\n1e2 1 0\n2e2 1\n",                   # a short row
    "frequency v(out) v(out)\n1e2 1 x\n",                          # not a number
])
def test_read_ac_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "ac_mid.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        ota.read_ac(path)
