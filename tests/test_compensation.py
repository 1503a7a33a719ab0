import math

import pytest

import numpy as np

from meissa.measure import instances_between, load_pole, load_reading, noise_total, pole_zero, subckt_lines, worst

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


# load read at the load pole

def rc_load(c0, cb, rb, frequency):
    """Admittance of c0 in parallel with cb behind rb."""
    s = 2j * math.pi * frequency
    return s * c0 + s * cb / (1 + s * rb * cb)


GM6, CC, C1, C0, CB = 150e-6, 0.4e-12, 0.4e-12, 1.5e-12, 1e-12
SWEEP = np.logspace(4, 9, 1001)


def settled_rc_load(rc=60e3):
    # With rb = 1/(w cb) at the pole, the load there is c0 + cb/2 with w cb/2 of
    # conductance, and the pole is the root of a quadratic in w.
    cl = C0 + CB / 2
    a = rc * CC * C1 * CB / 2
    b = C1 * cl + CC * (C1 + cl) - CB / 2 * (C1 + CC)
    omega = (-b + math.sqrt(b * b + 4 * a * GM6 * CC)) / (2 * a)
    return omega, 1 / (omega * CB)


def test_pole_zero_with_load_conductance():
    gl = 40e-6
    _, pole, _ = pole_zero(GM6, 60e3, CC, C1, 1.8e-12, gl)
    a1 = GM6 * CC + gl * (C1 + CC)
    a2 = C1 * 1.8e-12 + CC * (C1 + 1.8e-12) + 60e3 * CC * gl * C1
    assert pole == pytest.approx(a1 / (2 * math.pi * a2), rel=1e-12)
    assert pole == pytest.approx(7.380e6, rel=1e-3)
    # without the conductance it is the plain capacitor's pole, 6.0 MHz
    _, plain, _ = pole_zero(GM6, 60e3, CC, C1, 1.8e-12)
    assert plain == pytest.approx(GM6 * CC / (2 * math.pi * (C1 * 1.8e-12 + CC * (C1 + 1.8e-12))), rel=1e-12)
    assert plain == pytest.approx(5.968e6, rel=1e-3)


@pytest.mark.parametrize("gl", [-1e-6, math.nan, None, "1e-6"])
def test_pole_zero_refuses_bad_conductance(gl):
    with pytest.raises(ValueError):
        pole_zero(GM6, 60e3, CC, C1, 1.8e-12, gl)


def test_load_reading_of_an_rc_load():
    rb = 10e3
    frequency = 1 / (2 * math.pi * rb * CB)
    conductance, capacitance = load_reading(SWEEP, rc_load(C0, CB, rb, SWEEP), frequency)
    assert capacitance == pytest.approx(C0 + CB / 2, rel=1e-4)
    assert conductance == pytest.approx(1 / (2 * rb), rel=1e-4)
    assert load_reading(SWEEP, rc_load(C0, CB, rb, SWEEP), 1e4) == pytest.approx((0.0, C0 + CB), rel=1e-4, abs=1e-9)


def test_load_pole_of_an_rc_load_above_its_corner():
    omega, rb = settled_rc_load()
    found = load_pole(GM6, 60e3, CC, C1, SWEEP, rc_load(C0, CB, rb, SWEEP))
    assert found["pole"] == pytest.approx(omega / (2 * math.pi), rel=1e-4)
    assert found["pole"] == pytest.approx(6.176e6, rel=1e-3)
    assert found["capacitance"] == pytest.approx(C0 + CB / 2, rel=1e-4)
    assert found["conductance"] == pytest.approx(omega * CB / 2, rel=1e-4)
    zero = 1 / (2 * math.pi * CC * (60e3 - 1 / GM6))
    assert found["zero"] == pytest.approx(zero, rel=1e-12)
    assert found["ratio"] == pytest.approx(zero / found["pole"], rel=1e-12)
    # the 100 kHz reading sees all of cb and puts the pole lower
    _, low, _ = pole_zero(GM6, 60e3, CC, C1, C0 + CB)
    assert low == pytest.approx(GM6 * CC / (2 * math.pi * 2.16e-24), rel=1e-12)
    assert found["pole"] / low == pytest.approx(1.397, rel=1e-3)


def test_load_pole_of_a_plain_capacitor():
    found = load_pole(GM6, 60e3, CC, C1, SWEEP, rc_load(1.8e-12, 0.0, 1.0, SWEEP))
    assert found["pole"] == pytest.approx(pole_zero(GM6, 60e3, CC, C1, 1.8e-12)[1], rel=1e-6)
    assert found["capacitance"] == pytest.approx(1.8e-12, rel=1e-9)
    assert found["conductance"] == pytest.approx(0.0, abs=1e-12)


def test_load_pole_is_the_lowest_meeting_point():
    # a conductance bump near 30 MHz lifts the recomputed pole above f there, so a
    # second and third meeting point lie beyond the plain capacitor's pole
    bump = 1e-3 * np.exp(-np.log(SWEEP / 30e6) ** 2 / (2 * 0.1 ** 2))
    found = load_pole(GM6, 60e3, CC, C1, SWEEP, rc_load(1.8e-12, 0.0, 1.0, SWEEP) + bump)
    assert found["pole"] == pytest.approx(pole_zero(GM6, 60e3, CC, C1, 1.8e-12)[1], rel=1e-6)


def test_load_pole_that_does_not_settle_fails():
    omega, rb = settled_rc_load()
    with pytest.raises(ValueError, match="did not settle"):
        load_pole(GM6, 60e3, CC, C1, SWEEP, rc_load(C0, CB, rb, SWEEP), limit=2)


def test_load_pole_above_a_short_sweep_fails():
    short = SWEEP[SWEEP <= 1e6]
    with pytest.raises(ValueError, match="above the sweep"):
        load_pole(GM6, 60e3, CC, C1, short, rc_load(1.8e-12, 0.0, 1.0, short))


def garbled_loads():
    good = rc_load(C0, CB, 10e3, SWEEP)
    nan = good.copy()
    nan[500] = complex(math.nan, 0)
    return [
        (SWEEP, -good),                                # sign swapped: negative capacitance
        (SWEEP, -good.real + 1j * good.imag),          # negative conductance
        (SWEEP, nan),
        (SWEEP, good[:-1]),
        (SWEEP[::-1], good[::-1]),                     # falling frequencies
        (SWEEP[:1], good[:1]),
    ]


@pytest.mark.parametrize("frequency, admittance", garbled_loads())
def test_garbled_load_fails(frequency, admittance):
    with pytest.raises(ValueError):
        load_reading(frequency, admittance, 1e6)
    with pytest.raises(ValueError):
        load_pole(GM6, 60e3, CC, C1, frequency, admittance)


@pytest.mark.parametrize("target", [2e9, 1e3, 0.0, math.nan])
def test_load_reading_outside_the_sweep_fails(target):
    with pytest.raises(ValueError):
        load_reading(SWEEP, rc_load(C0, CB, 10e3, SWEEP), target)
