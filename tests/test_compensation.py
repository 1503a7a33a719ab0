import math

import pytest

from meissa.measure import instances_between, noise_total, pole_zero, subckt_lines, worst

NETLIST = """* two cells
.subckt other VDD VSS OUT NC
XCC OUT NC cap_cmim w=20u l=20u
.ends other
.subckt ota VDD VSS INP INN OUT IB
XM6 OUT N1 VDD VDD sg13_lv_pmos w=40u l=1u ng=8
+ as=13.6p ad=13.6p ps=80.68u pd=80.68u
* a comment with OUT NC cap_cmim in it
XCC OUT NC cap_cmim w=15.2u
+ l=15.2u
XCC2 nc out cap_cmim w=10u l=10u ; turned round
XCS OUT VSS cap_cmim w=10u l=10u
XW1 N1 VSS cparasitic c=3f
.ends ota
"""


def test_subckt_lines_joins_continuations():
    lines = subckt_lines(NETLIST, "ota")
    assert lines[0].startswith(".subckt ota")
    assert "XCC OUT NC cap_cmim w=15.2u l=15.2u" in lines
    assert not any(line.startswith("*") for line in lines)


def test_miller_capacitors_found_either_way_round():
    assert instances_between(NETLIST, "ota", "OUT", "NC", "cap_cmim") == ["XCC", "XCC2"]
    assert instances_between(NETLIST, "ota", "NC", "OUT", "cap_cmim") == ["XCC", "XCC2"]


def test_only_the_named_cell_and_kind():
    assert instances_between(NETLIST, "other", "OUT", "NC", "cap_cmim") == ["XCC"]
    assert instances_between(NETLIST, "ota", "N1", "VSS", "cparasitic") == ["XW1"]
    assert instances_between(NETLIST, "ota", "OUT", "N1", "cap_cmim") == []


@pytest.mark.parametrize("text, cell", [(NETLIST, "ota2"), (".subckt ota A B\nXC A B cap_cmim\n", "ota"), ("", "ota")])
def test_missing_cell_fails(text, cell):
    with pytest.raises(ValueError):
        instances_between(text, cell, "OUT", "NC", "cap_cmim")


def test_same_net_twice_fails():
    with pytest.raises(ValueError):
        instances_between(NETLIST, "ota", "OUT", "out", "cap_cmim")


def test_pole_zero_known_answer():
    # gm6 = 200 uS, Cc = 0.35 pF, C1 = 0.3 pF, CL = 1.7 pF
    gm6, cc, c1, cl = 200e-6, 0.35e-12, 0.3e-12, 1.7e-12
    cancelling = (1 + (cl + c1) / cc + c1 * cl / cc ** 2) / gm6
    zero, pole, ratio = pole_zero(gm6, cancelling, cc, c1, cl)
    assert pole == pytest.approx(gm6 * cc / (2 * math.pi * (c1 * cl + cc * (c1 + cl))), rel=1e-12)
    assert pole == pytest.approx(9.207e6, rel=1e-3)
    assert ratio == pytest.approx(1.0, rel=1e-12)
    assert zero == pytest.approx(pole, rel=1e-12)


def test_pole_zero_twice_the_resistor_beyond_1_over_gm6_halves_the_zero():
    _, _, single = pole_zero(100e-6, 60e3, 1e-12, 0.2e-12, 2e-12)
    _, _, double = pole_zero(100e-6, 110e3, 1e-12, 0.2e-12, 2e-12)
    assert single / double == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("arguments", [
    (100e-6, 5e3, 1e-12, 0.2e-12, 2e-12),      # Rc gm6 below 1: zero in the right half plane
    (100e-6, 10e3, 1e-12, 0.2e-12, 2e-12),     # Rc gm6 exactly 1
    (-100e-6, 50e3, 1e-12, 0.2e-12, 2e-12),
    (100e-6, 50e3, 0.0, 0.2e-12, 2e-12),
    (100e-6, 50e3, 1e-12, math.nan, 2e-12),
    (100e-6, 50e3, 1e-12, 0.2e-12, None),
])
def test_pole_zero_refuses(arguments):
    with pytest.raises(ValueError):
        pole_zero(*arguments)


@pytest.mark.parametrize("values", [{"low": 55.0, "mid": 61.0, "high": 64.0},
                                    {"low": 64.0, "mid": 61.0, "high": 55.0}])
def test_worst_lower_limit_either_order(values):
    name, value = worst(values, "min")
    assert value == 55.0
    assert values[name] == 55.0


@pytest.mark.parametrize("values", [{"low": 0.19, "mid": 0.23}, {"low": 0.23, "mid": 0.19}])
def test_worst_upper_limit_either_order(values):
    assert worst(values, "max")[1] == 0.23


@pytest.mark.parametrize("values, expected", [
    ({"low": 0.75, "mid": 1.0, "high": 1.25}, 0.75),   # 0.75 lies farther from 1 than 1.25 in log terms
    ({"low": 1.25, "mid": 1.0, "high": 0.75}, 0.75),
    ({"low": 0.8, "mid": 1.0, "high": 1.3}, 1.3),
    ({"low": 1.3, "mid": 1.0, "high": 0.8}, 1.3),
])
def test_worst_ratio_either_order(values, expected):
    assert worst(values, "ratio")[1] == expected


@pytest.mark.parametrize("values, side", [({}, "min"), ({"a": math.nan}, "min"), ({"a": "1"}, "max"),
                                          ({"a": 0.0}, "ratio"), ({"a": -1.0}, "ratio"), ({"a": 1.0}, "mean")])
def test_worst_refuses(values, side):
    with pytest.raises(ValueError):
        worst(values, side)


def test_noise_total_reads_the_log():
    log = "No. of Data Rows : 1\ninoise_total = 4.215000e-06\nonoise_total = 4.198000e-06\n"
    assert noise_total(log) == pytest.approx(4.215e-6)
    assert noise_total(log, "onoise_total") == pytest.approx(4.198e-6)


@pytest.mark.parametrize("log", ["", "inoise_total = 0\n", "inoise_total = -1e-6\n",
                                 "inoise_total = 1e-6\ninoise_total = 2e-6\n", "inoise_total = nan\n"])
def test_noise_total_refuses(log):
    with pytest.raises(ValueError):
        noise_total(log)
