import math
import pathlib

import numpy as np
import pytest

from meissa.measure import (bits_from_levels, column, conversion_error, density, density_error_pct,
                            psrr_db, read_wrdata, sample_at, sinc3_decimate, sinc3_ends, strobe_times, ugf_pm,
                            worst_deviation_pct)

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 3.90625e-6


def first_order(ideal):
    """Bits of a first-order modulator whose mean follows ideal (a density 0..1)."""
    state, bits = 0.0, []
    for value in ideal:
        bit = 1 if state >= 0.0 else 0
        state += value - bit
        bits.append(bit)
    return np.array(bits)


# density

def test_density():
    assert density([1, 1, 1, 0]) == 0.75
    assert density([0, 1, 1, 1]) == 0.75
    assert density([0, 0, 0, 1]) == 0.25
    assert density(np.array([True, False])) == 0.5


@pytest.mark.parametrize("bits", [[], [0, 2], [0.5, 1], [1, math.nan], [[0, 1], [1, 0]], ["a"]])
def test_density_refuses(bits):
    with pytest.raises(ValueError):
        density(bits)


# comparator levels

def test_bits_from_levels():
    bits = bits_from_levels([0.02, 1.18, 0.23, 0.97, 0.0, 1.2], 1.2)
    assert bits.tolist() == [0, 1, 0, 1, 0, 1]


@pytest.mark.parametrize("level", [0.25, 0.6, 0.95])
def test_undecided_level_fails(level):
    with pytest.raises(ValueError, match="undecided"):
        bits_from_levels([0.0, level, 1.2], 1.2)


def test_levels_judged_against_the_given_supply():
    # 0.5 V is low on a 1.32 V supply and undecided on 1.08 V
    assert bits_from_levels([0.2, 1.3], 1.32).tolist() == [0, 1]
    with pytest.raises(ValueError):
        bits_from_levels([0.5], 1.08)


@pytest.mark.parametrize("levels, vdd", [([], 1.2), ([0.0, math.nan], 1.2), ([0.0], 0.0), ([0.0], -1.2),
                                         ([0.0], math.inf)])
def test_bits_from_levels_refuses(levels, vdd):
    with pytest.raises(ValueError):
        bits_from_levels(levels, vdd)


# density error

@pytest.mark.parametrize("measured, vin, error", [
    (0.9, 0.24, 0.0),
    (0.1, -0.24, 0.0),
    (0.5, 0.03, 5.0),
    (0.6, 0.03, 5.0),
    (0.55, -0.03, 10.0),
    (0.75, 0.24, 15.0),
    (1.0, 0.3, 0.0),
])
def test_density_error(measured, vin, error):
    assert density_error_pct(measured, vin) == pytest.approx(error, abs=1e-9)


def test_density_error_full_scale():
    assert density_error_pct(0.75, 0.1, full_scale=0.2) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("measured, vin", [(0.24, 0.9), (1.2, 0.0), (-0.1, 0.0), (math.nan, 0.0),
                                           (0.5, math.nan), (0.5, 0.31)])
def test_density_error_refuses(measured, vin):
    with pytest.raises(ValueError):
        density_error_pct(measured, vin)


# sinc3 decimation

def test_constant_decimates_to_itself():
    out = sinc3_decimate(np.full(640, 0.75))
    assert out.size == 8
    assert np.allclose(out, 0.75, atol=1e-12)


def test_step_response_at_ratio_4():
    # kernel 1 3 6 10 12 12 10 6 3 1 over 64, outputs at the end of each block of 4
    samples = np.r_[np.zeros(8), np.ones(16)]
    out = sinc3_decimate(samples, ratio=4)
    assert np.allclose(out, [20 / 64, 60 / 64, 1.0, 1.0])


def test_first_order_bitstream_decimates_to_its_input():
    for level in [0.1234, 0.3, 0.6789, 0.9]:
        out = sinc3_decimate(first_order(np.full(1024, level)))
        assert out.size == 14
        assert np.max(np.abs(out - level)) < 1e-3


def test_decimation_length_limits():
    assert sinc3_decimate(np.zeros(192)).size == 1
    with pytest.raises(ValueError):
        sinc3_decimate(np.zeros(191))
    with pytest.raises(ValueError):
        sinc3_decimate([])


def test_decimation_at_every_clock_holds_the_decimated_outputs():
    samples = np.random.default_rng(3).random(700)
    every = sinc3_decimate(samples, stride=1)
    assert every.size == 700 - 189
    assert np.allclose(every[2::64][:8], sinc3_decimate(samples))
    assert np.array_equal(sinc3_ends(700, stride=1), np.arange(189, 700))
    with pytest.raises(ValueError):
        sinc3_decimate(np.zeros(189), stride=1)


@pytest.mark.parametrize("stride", [0, -1, 1.0, True])
def test_decimation_refuses_bad_stride(stride):
    with pytest.raises(ValueError):
        sinc3_decimate(np.zeros(640), stride=stride)


@pytest.mark.parametrize("ratio", [0, -64, 6.4, True])
def test_decimation_refuses_bad_ratio(ratio):
    with pytest.raises(ValueError):
        sinc3_decimate(np.zeros(640), ratio=ratio)


# worst deviation

def test_worst_deviation_known_answer():
    bits = np.tile([1, 1, 1, 0], 160)
    assert worst_deviation_pct(bits, np.full(640, 0.70)) == pytest.approx(5.0, abs=1e-9)
    assert worst_deviation_pct(bits, np.full(640, 0.80)) == pytest.approx(5.0, abs=1e-9)
    assert worst_deviation_pct(bits, np.full(640, 0.74)) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.02, -0.05), (-0.05, 0.02), (0.05, -0.02), (-0.02, 0.05)])
def test_worst_deviation_takes_the_larger_either_way(first, second):
    bits = np.tile([1, 1, 1, 0], 320)
    ideal = 0.75 - np.r_[np.full(640, first), np.full(640, second)]
    assert worst_deviation_pct(bits, ideal) == pytest.approx(5.0, abs=1e-9)


def test_delay_moves_the_bitstream_earlier():
    ideal = np.linspace(0.05, 0.95, 2048)
    lag = 32
    bits = first_order(np.r_[np.full(lag, ideal[0]), ideal[:-lag]])
    assert worst_deviation_pct(bits, ideal, delay=lag) < 0.2
    assert worst_deviation_pct(bits, ideal) > 1.0
    assert worst_deviation_pct(bits, ideal, delay=2 * lag) > 1.0


def test_worst_deviation_refuses():
    bits = np.tile([1, 0], 320)
    with pytest.raises(ValueError, match="length"):
        worst_deviation_pct(bits, np.full(639, 0.5))
    with pytest.raises(ValueError):
        worst_deviation_pct(np.full(640, 0.5), bits)
    with pytest.raises(ValueError):
        worst_deviation_pct(bits[:191], np.full(191, 0.5))
    with pytest.raises(ValueError):
        worst_deviation_pct(bits[:200], np.full(200, 0.5), delay=9)
    with pytest.raises(ValueError):
        worst_deviation_pct(bits, np.full(640, 0.5), delay=-1)
    with pytest.raises(ValueError):
        worst_deviation_pct(bits, np.r_[np.full(639, 0.5), math.nan])


# strobing

def test_sample_at():
    values = sample_at([0.0, 1.0, 2.0], [0.0, 10.0, 40.0], [0.5, 1.5, 2.0, 0.0])
    assert np.allclose(values, [5.0, 25.0, 40.0, 0.0])


@pytest.mark.parametrize("times, values, instants", [
    ([0.0, 1.0, 2.0], [0.0, 10.0, 40.0], [2.1]),
    ([0.0, 1.0, 2.0], [0.0, 10.0, 40.0], [-0.1]),
    ([0.0, 2.0, 1.0], [0.0, 10.0, 40.0], [0.5]),
    ([0.0, 1.0], [0.0, 10.0, 40.0], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 40.0], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, 10.0, 40.0], []),
])
def test_sample_at_refuses(times, values, instants):
    with pytest.raises(ValueError):
        sample_at(times, values, instants)


def test_strobe_times():
    assert np.allclose(strobe_times(1e-6, PERIOD, 3), [1e-6, 1e-6 + PERIOD, 1e-6 + 2 * PERIOD], rtol=0, atol=1e-18)
    assert strobe_times(0.0, PERIOD, 1001)[-1] == 1000 * PERIOD


@pytest.mark.parametrize("first, period, count", [(0.0, PERIOD, 0), (0.0, 0.0, 5), (0.0, -PERIOD, 5),
                                                  (math.nan, PERIOD, 5), (0.0, PERIOD, 2.5)])
def test_strobe_times_refuses(first, period, count):
    with pytest.raises(ValueError):
        strobe_times(first, period, count)


# loop response

FREQ = np.logspace(0, 8, 161)


def one_pole_delay(gain, pole_hz, delay_s):
    s = 2j * np.pi * FREQ
    return gain / (1 + s / (2 * np.pi * pole_hz)) * np.exp(-s * delay_s)


def expected_one_pole_delay(gain, pole_hz, delay_s):
    ugf = pole_hz * math.sqrt(gain**2 - 1)
    return ugf, 180 - math.degrees(math.atan(ugf / pole_hz)) - 360 * ugf * delay_s


@pytest.mark.parametrize("sign", [1, -1])
def test_ugf_pm_one_pole_plus_delay(sign):
    gain, pole, delay = 1000.0, 1.3e3, 30 / 360 / 1.3e6
    ugf, pm = ugf_pm(FREQ, sign * one_pole_delay(gain, pole, delay))
    ugf_expected, pm_expected = expected_one_pole_delay(gain, pole, delay)
    assert pm_expected == pytest.approx(60.06, abs=0.01)
    assert ugf == pytest.approx(ugf_expected, rel=2e-3)
    assert pm == pytest.approx(pm_expected, abs=0.2)


def test_ugf_pm_larger_delay_smaller_margin():
    gain, pole, delay = 300.0, 7.0e3, 50 / 360 / 2.1e6
    ugf, pm = ugf_pm(FREQ, one_pole_delay(gain, pole, delay))
    ugf_expected, pm_expected = expected_one_pole_delay(gain, pole, delay)
    assert ugf == pytest.approx(ugf_expected, rel=2e-3)
    assert pm == pytest.approx(pm_expected, abs=0.2)
    assert pm_expected == pytest.approx(40.2, abs=0.1)


def test_ugf_pm_unwraps_past_minus_180():
    # three coincident poles: the margin is negative and must not wrap to +287 deg
    s = 2j * np.pi * FREQ
    ugf, pm = ugf_pm(FREQ, 1000.0 / (1 + s / (2 * np.pi * 1e3)) ** 3)
    ratio = math.sqrt(100.0 - 1.0)
    assert ugf == pytest.approx(1e3 * ratio, rel=2e-3)
    assert pm == pytest.approx(180 - 3 * math.degrees(math.atan(ratio)), abs=0.3)


def test_ugf_pm_refuses():
    response = one_pole_delay(1000.0, 1.3e3, 60e-9)
    with pytest.raises(ValueError, match="below 1"):
        ugf_pm(FREQ, response * 1e-4)
    with pytest.raises(ValueError, match="never"):
        ugf_pm(FREQ[:80], response[:80])
    with pytest.raises(ValueError, match="90"):
        ugf_pm(FREQ, 1j * response)
    broken = response.copy()
    broken[40] = complex(math.nan, 0)
    with pytest.raises(ValueError):
        ugf_pm(FREQ, broken)
    with pytest.raises(ValueError):
        ugf_pm(FREQ[::-1], response[::-1])
    with pytest.raises(ValueError):
        ugf_pm(FREQ, response[:-1])


# PSRR

def test_psrr():
    assert psrr_db(1e-3) == pytest.approx(60.0)
    assert psrr_db(-1e-3j) == pytest.approx(60.0)
    assert psrr_db(1e-3, signal_gain=0.5) == pytest.approx(60.0 - 6.0206, abs=1e-4)
    assert psrr_db(1.0, signal_gain=1e-3) == pytest.approx(-60.0)


@pytest.mark.parametrize("supply, signal", [(0.0, 1.0), (1e-3, 0.0), (math.nan, 1.0), (math.inf, 1.0),
                                            (1e-3, complex(math.nan, 0))])
def test_psrr_refuses(supply, signal):
    with pytest.raises(ValueError):
        psrr_db(supply, signal)


# wrdata

def test_read_wrdata_case():
    data = read_wrdata(CASES / "wrdata_ramp.txt")
    assert list(data) == ["time", "v(q)", "v(vin)", "v(vcm)", "v(vdd)"]
    assert data["time"].size == 37
    assert np.all(data["v(vdd)"] == 1.2)
    assert sample_at(data["time"], data["v(vin)"], [3e-6])[0] == pytest.approx(0.43, abs=1e-9)
    levels = sample_at(data["time"], data["v(q)"], [2e-6, 7e-6])
    assert bits_from_levels(levels, 1.2).tolist() == [0, 1]


def test_column_lookup():
    data = {"time": np.zeros(1), "V(Q)": np.ones(1), "vcm": np.full(1, 2.0)}
    assert column(data, "v(q)")[0] == 1.0
    assert column(data, "q")[0] == 1.0
    assert column(data, "V(vcm)")[0] == 2.0
    with pytest.raises(ValueError, match="none"):
        column(data, "v(vin)")
    with pytest.raises(ValueError, match="several"):
        column({"q": np.zeros(1), "v(q)": np.zeros(1)}, "v(q)")


@pytest.mark.parametrize("text", [
    "",
    " time v(q)\n",
    " time v(q)\n 0 1\n 1e-9\n",
    " time v(q)\n 0 1\n 1e-9 1.2.3\n",
    " time v(q)\n 0 1\n 1e-9 nan\n",
    " time v(q) time v(vin)\n 0 1 0 2\n",
])
def test_read_wrdata_refuses(tmp_path, text):
    path = tmp_path / "conversion.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "conversion.txt")


# ramp conversion, as the post script sees it

def write_conversion(path, lag, count=1100, vdd=1.2, vcm=0.55, undecided_at=None):
    """A ramp run: Q changes 0.1 period into each cycle with 2 ns edges, VIN ramps over 90 % of full scale."""
    def ramp(t):
        return vcm - 0.27 + 0.54 * t / (PERIOD * count)

    strobes = 0.5 * PERIOD + PERIOD * np.arange(count)
    ideal = 0.5 + (ramp(strobes) - vcm) / 0.6
    bits = first_order(np.r_[np.full(lag, ideal[0]), ideal[:-lag]] if lag else ideal)
    levels = bits * vdd
    if undecided_at is not None:
        levels[undecided_at] = 0.5 * vdd

    times, q = [0.0], [levels[0]]
    for k in range(1, count):
        edge = k * PERIOD + 0.1 * PERIOD
        times += [edge, edge + 2e-9]
        q += [levels[k - 1], levels[k]]
    times.append(PERIOD * count)
    q.append(levels[-1])
    times = np.array(times)
    rows = np.column_stack([times, q, ramp(times), np.full(times.size, vcm), np.full(times.size, vdd)])
    lines = [" time v(q) v(vin) v(vcm) v(vdd)"] + [" ".join(f"{x:.9e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_conversion_error_ramp(tmp_path):
    write_conversion(tmp_path / "conversion.txt", lag=20)
    data = read_wrdata(tmp_path / "conversion.txt")
    aligned = conversion_error(data, PERIOD, 0.5 * PERIOD, 1100, delay=20)
    assert aligned["bits"] == 1100
    assert aligned["outputs"] == (1100 - 20) // 64 - 2
    assert aligned["error_pct"] < 0.2
    assert conversion_error(data, PERIOD, 0.5 * PERIOD, 1100)["error_pct"] > 1.0


def test_conversion_error_refuses(tmp_path):
    write_conversion(tmp_path / "conversion.txt", lag=0, undecided_at=500)
    data = read_wrdata(tmp_path / "conversion.txt")
    with pytest.raises(ValueError, match="undecided"):
        conversion_error(data, PERIOD, 0.5 * PERIOD, 1100)
    with pytest.raises(ValueError, match="outside"):
        conversion_error(data, PERIOD, 0.5 * PERIOD, 1101)
    with pytest.raises(ValueError, match="no settled output"):
        conversion_error(data, PERIOD, 0.5 * PERIOD, 150)
