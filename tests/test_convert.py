import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402
from meissa import measure, modulator  # noqa: E402
from test_measure import first_order  # noqa: E402

PERIOD = modulator.PERIOD
TWARM = modulator.WARMUP * PERIOD
VCM = 0.55
VDD = 1.2




def ramp_input(hold, cycles=convert.RAMP_CYCLES, sign=1.0):
    start = TWARM + hold * PERIOD
    stop = start + cycles * PERIOD
    return lambda t: sign * np.interp(t, [0.0, start, stop], [-0.27, -0.27, 0.27])


def sine_input(t):
    return np.where(t < TWARM, 0.0, 0.15 * np.sin(2 * np.pi * convert.SINE_HZ * (t - TWARM)))


def run(wave, count):
    """A run of count cycles after the warm-up: Q and dout hold each cycle's bit, which
    follows the input strobed two cycles earlier."""
    cycles = modulator.WARMUP + count + 2
    edges = np.arange(cycles) * PERIOD
    time = np.sort(np.r_[edges + 1e-10, edges + PERIOD - 1e-10])
    strobes = TWARM + convert.STROBE + PERIOD * np.arange(count)
    ideal = measure.ideal_density(wave(strobes))
    bits = first_order(np.r_[np.full(convert.LOOP_DELAY, ideal[0]), ideal[:-convert.LOOP_DELAY]])
    cycle = np.clip((time - TWARM) // PERIOD, 0, count - 1).astype(int)
    levels = VDD * bits[cycle]
    return {"time": time, "v(q)": levels, "v(dout)": levels.copy(), "v(vin)": VCM + wave(time),
            "v(vcm)": np.full(time.size, VCM), "v(vdd)": np.full(time.size, VDD)}


def test_ramp_source_holds_its_ends():
    count, source = convert.source("ramp")
    assert count == 103 + 512 + 106
    start = (modulator.WARMUP + 103) * PERIOD
    assert source == f"pwl(0 {{vcm-0.27}} {start} {{vcm-0.27}} {start + 512 * PERIOD} {{vcm+0.27}})"


def test_ramp_with_its_holds_is_judged_over_its_span():
    count, _ = convert.source("ramp")
    result = convert.judged(run(ramp_input(103), count), count)
    assert result["judged_low_v"] == pytest.approx(-0.26027, abs=2e-5)
    assert result["judged_high_v"] == pytest.approx(0.26038, abs=2e-5)
    assert result["outputs"] == count - 2 - 189
    assert result["error_pct"] < 0.5
    assert convert.shortfalls("ramp", result) == []


def test_ramp_without_holds_is_judged_short():
    result = convert.judged(run(ramp_input(0), 512), 512)
    assert result["judged_low_v"] == pytest.approx(-0.27 + 0.54 * (94.5 + 0.128) / 512, abs=2e-3)
    assert result["judged_high_v"] == pytest.approx(-0.27 + 0.54 * (509 - 94.5 + 0.128) / 512, abs=2e-3)
    assert len(convert.shortfalls("ramp", result)) == 2


@pytest.mark.parametrize("hold, short", [(0, "lowest"), (103 + 106, "highest")])
def test_ramp_short_at_one_end_either_way(hold, short):
    count = 103 + 512 + 106
    found = convert.shortfalls("ramp", convert.judged(run(ramp_input(hold), count), count))
    assert len(found) == 1 and found[0].startswith(short)


def test_falling_ramp_spans_the_same_inputs():
    count = 103 + 512 + 106
    result = convert.judged(run(ramp_input(103, sign=-1.0), count), count)
    assert result["judged_high_v"] > 0.26
    assert result["judged_low_v"] < -0.26


def test_dout_and_q_give_the_same_bits():
    count, _ = convert.source("ramp")
    data = run(ramp_input(103), count)
    assert np.array_equal(convert.judged(data, count)["bitstream"], convert.judged(data, count, "v(dout)")["bitstream"])


def test_sine_is_judged_over_one_period():
    result = convert.judged(run(sine_input, convert.SINE_CYCLES), convert.SINE_CYCLES)
    phases = convert.phases_deg(result["judged_centres"], convert.SINE_HZ, TWARM)
    step = 360 / 1024
    assert phases[0] == pytest.approx((94.5 + convert.STROBE / PERIOD) * step, abs=1e-6)
    assert phases[-1] - phases[0] == pytest.approx(360 - step, abs=1e-6)
    # the sinc3 by 64 passes 250 Hz at (sin(pi / 16) / (64 sin(pi / 1024))) ** 3
    gain = (math.sin(math.pi / 16) / (64 * math.sin(math.pi / 1024))) ** 3
    assert result["judged_high_v"] == pytest.approx(0.15 * gain, abs=2e-4)
    assert result["judged_low_v"] == pytest.approx(-0.15 * gain, abs=2e-4)
    assert convert.shortfalls("sine", result) == []


def test_sine_of_1024_cycles_is_judged_short():
    result = convert.judged(run(sine_input, 1024), 1024)
    phases = convert.phases_deg(result["judged_centres"], convert.SINE_HZ, TWARM)
    assert phases[-1] == pytest.approx((1021 - 94.5 + convert.STROBE / PERIOD) * 360 / 1024, abs=1e-6)
    assert len(convert.shortfalls("sine", result)) == 1


def test_report_prints_the_span_and_phases(capsys):
    result = convert.judged(run(sine_input, convert.SINE_CYCLES), convert.SINE_CYCLES)
    assert convert.report("sine", result, result, 8) == []
    printed = capsys.readouterr().out
    for name in ("error_pct", "judged_low_v", "judged_high_v", "judged_phase_low_deg", "judged_phase_high_deg",
                 "dout_mismatches", "trim_code"):
        assert f"\n{name} = " in "\n" + printed


def test_missing_input_fails():
    count = 103 + 512 + 106
    data = run(ramp_input(103), count)
    del data["v(vin)"]
    with pytest.raises(ValueError, match="v\\(vin\\)"):
        convert.judged(data, count)


def test_garbled_input_fails():
    count = 103 + 512 + 106
    data = run(ramp_input(103), count)
    data["v(vin)"][500] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        convert.judged(data, count)


def test_short_record_fails():
    count = 103 + 512 + 106
    with pytest.raises(ValueError, match="outside"):
        convert.judged(run(ramp_input(103), count - 10), count)


@pytest.mark.parametrize("key", ["judged_low_v", "judged_high_v"])
def test_span_that_is_not_a_number_fails(key):
    result = {"judged_low_v": -0.265, "judged_high_v": 0.265}
    assert convert.shortfalls("ramp", result) == []
    result[key] = math.nan
    assert len(convert.shortfalls("ramp", result)) == 1


def test_unknown_bench_fails():
    with pytest.raises(ValueError):
        convert.shortfalls("step", {"judged_low_v": -0.265, "judged_high_v": 0.265})
