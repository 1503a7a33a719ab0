import numpy as np
import pytest

from meissa.measure import crossings, integrator_steps, loop_health

PERIOD = 3.90625e-6
VDD = 1.2
VCM = 0.55


def run(x2_levels, bits, flips=(), x1_peak=0.1, step=2e-9):
    """A loop's waveforms: LAT rises at k periods, Q settles 5 ns later to bits[k]."""
    cycles = len(bits)
    time = np.arange(0, (cycles + 1) * PERIOD, step)
    phase = np.mod(time, PERIOD)
    cycle = np.minimum((time // PERIOD).astype(int), cycles - 1)
    lat = np.where(phase < PERIOD / 2, VDD, 0.0)
    lat[time < PERIOD / 2] = 0.0
    # Q takes bit k 5 ns after LAT's k-th rise (the rise at k periods, k >= 1)
    decided = np.where(phase >= 5e-9, cycle, cycle - 1)
    q = np.where(np.asarray(bits)[np.clip(decided, 0, cycles - 1)] > 0, VDD, 0.0)
    for at in flips:
        q[(time >= at) & (time < at + 40e-9)] = VDD - q[(time >= at) & (time < at + 40e-9)]
    x2 = VCM + np.asarray(x2_levels)[np.minimum(((time + PERIOD / 2) // PERIOD).astype(int), cycles - 1)]
    x1 = VCM + x1_peak * np.sin(2 * np.pi * time / (7 * PERIOD))
    return {"time": time, "v(q)": q, "lat": lat, "x1": x1, "x2": x2, "v(vcm)": np.full_like(time, VCM)}


def test_crossings_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, values, 0.25, +1).tolist() == [0.25, 2.25]
    assert crossings(time, values, 0.25, -1).tolist() == [1.75]
    assert crossings(time, values, 0.25).tolist() == [0.25, 1.75, 2.25]


def test_healthy_loop():
    bits = [0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0]
    levels = [0.1 if bit else -0.1 for bit in bits]
    figures = loop_health(run(levels, bits), VDD, 2, 8)
    assert figures["q_flips"] == 0
    assert figures["wrong_decisions"] == 0
    assert figures["x1_swing_v"] == pytest.approx(0.1, abs=2e-3)
    assert figures["x2_swing_v"] == pytest.approx(0.1, abs=1e-9)


def test_wrong_decisions_counted_only_beyond_20_mv():
    bits = [0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0]
    levels = [0.1 if bit else -0.1 for bit in bits]
    levels[4] = -0.05      # decided 1 against -50 mV: wrong
    levels[6] = -0.3       # wrong by far
    levels[7] = 0.015      # decided 0 at +15 mV: too close to judge
    figures = loop_health(run(levels, bits), VDD, 2, 8)
    assert figures["wrong_decisions"] == 2
    assert figures["x2_swing_v"] == pytest.approx(0.3, abs=1e-9)


def test_flip_away_from_a_decision():
    bits = [0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0]
    levels = [0.1 if bit else -0.1 for bit in bits]
    # one flip and back at LAT's fall, and one that starts 30 ns after a rise (a slow
    # decision, allowed) but returns 70 ns after it (counted)
    data = run(levels, bits, flips=(4 * PERIOD + PERIOD / 2 + 1e-9, 6 * PERIOD + 30e-9))
    figures = loop_health(data, VDD, 2, 8)
    assert figures["q_flips"] == 3


def test_change_just_past_the_decision_window_counts():
    bits = [0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0]
    levels = [0.1 if bit else -0.1 for bit in bits]
    late = loop_health(run(levels, bits, flips=(6 * PERIOD + 55e-9,)), VDD, 2, 8)
    slow = loop_health(run(levels, bits, flips=(6 * PERIOD + 45e-9,)), VDD, 2, 8)
    assert late["q_flips"] == 2
    assert slow["q_flips"] == 1


def test_swing_is_taken_about_vcm_both_ways():
    bits = [0, 1] * 6
    up = loop_health(run([0.1, -0.1] * 6, bits, x1_peak=0.25), VDD, 2, 8)
    down = loop_health(run([0.1, -0.1] * 6, bits, x1_peak=-0.25), VDD, 2, 8)
    assert up["x1_swing_v"] == pytest.approx(0.25, abs=3e-3)
    assert down["x1_swing_v"] == pytest.approx(up["x1_swing_v"])


def test_missing_vector_fails():
    bits = [0, 1] * 6
    data = run([0.1, -0.1] * 6, bits)
    del data["x2"]
    with pytest.raises(ValueError, match="x2"):
        loop_health(data, VDD, 2, 8)


def test_too_few_clocks_fails():
    bits = [0, 1] * 6
    with pytest.raises(ValueError, match="comparator clocks"):
        loop_health(run([0.1, -0.1] * 6, bits), VDD, 2, 20)


def ideal_loop(cycles, vin=0.03, a1=0.25, a2=0.25, step=5e-9):
    """Waveforms of an ideal Boser-Wooley loop: x1, x2 change at each LAT rise minus 1 us."""
    x1 = x2 = 0.0
    states, decisions = [], []
    for _ in range(cycles):
        bit = 1 if x2 > 0 else 0
        v = 0.3 if bit else -0.3
        decisions.append(bit)
        states.append((x1, x2))
        x2 = x2 + a2 * x1 - 2 * a1 * a2 * v
        x1 = x1 + a1 * (vin - v)
    time = np.arange(0, (cycles + 1) * PERIOD, step)
    phase = np.mod(time, PERIOD)
    lat = np.where((phase < PERIOD / 2) & (time > PERIOD / 2), VDD, 0.0)
    index = np.clip(((time + 1e-6) // PERIOD).astype(int), 0, cycles - 1)
    held = np.array(states)[index]
    decided = np.where(phase >= 5e-9, np.minimum(time // PERIOD, cycles - 1), time // PERIOD - 1).astype(int)
    q = np.where(np.array(decisions)[np.clip(decided, 0, cycles - 1)] > 0, VDD, 0.0)
    return {"time": time, "v(q)": q, "lat": lat, "x1": VCM + held[:, 0], "x2": VCM + held[:, 1],
            "v(vcm)": np.full_like(time, VCM)}


def test_steps_of_an_ideal_loop():
    steps = integrator_steps(ideal_loop(60), VDD, 4, 50)
    assert steps["x1_bit_v"] == pytest.approx(-0.075, abs=1e-9)
    assert steps["x1_offset_v"] == pytest.approx(0.25 * 0.03, abs=1e-9)
    assert steps["x2_x1_gain"] == pytest.approx(0.25, abs=1e-9)
    assert steps["x2_bit_v"] == pytest.approx(-0.0375, abs=1e-9)
    assert steps["x1_residual_v"] < 1e-9


def test_steps_follow_the_coefficients():
    steps = integrator_steps(ideal_loop(60, a1=0.125, a2=0.5), VDD, 4, 50)
    assert steps["x1_bit_v"] == pytest.approx(-0.0375, abs=1e-9)
    assert steps["x2_x1_gain"] == pytest.approx(0.5, abs=1e-9)


def test_edge_kick_counts_in_the_swing_but_not_in_the_settled_states():
    bits = [0, 1] * 6
    data = run([0.1, -0.1] * 6, bits, x1_peak=0.0)
    time = data["time"]
    # a 40 ns kick of -0.35 V at the start of phi2 in cycle 5, and +0.2 V in cycle 7
    for cycle, kick in ((5, -0.35), (7, 0.2)):
        start = cycle * PERIOD + PERIOD / 2 + 10e-9
        data["x1"] = np.where((time >= start) & (time < start + 40e-9), VCM + kick, data["x1"])
    figures = loop_health(data, VDD, 2, 8)
    assert figures["x1_swing_v"] == pytest.approx(0.35, abs=1e-9)
    assert figures["x1_settled_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["x2_settled_v"] == pytest.approx(0.1, abs=1e-9)


def test_settled_states_are_read_at_both_phase_ends():
    bits = [0, 1] * 6
    data = run([0.1, -0.1] * 6, bits, x1_peak=0.0)
    time = data["time"]
    # x1 sits at +0.25 V through the end of phi1 in cycle 4 only
    phase_end = 4 * PERIOD + PERIOD / 2
    data["x1"] = np.where((time > phase_end - 200e-9) & (time < phase_end), VCM + 0.25, data["x1"])
    assert loop_health(data, VDD, 2, 8)["x1_settled_v"] == pytest.approx(0.25, abs=1e-9)


def test_settling_ignores_the_clock_ripple():
    from meissa.measure import settling_time
    time = np.arange(0, 100 * PERIOD, 5e-9)
    # rises with a 3-period time constant, with 5 % ripple at the clock
    level = 1e-6 * (1 - np.exp(-time / (3 * PERIOD)))
    ripple = 0.05e-6 * np.sin(2 * np.pi * time / PERIOD)
    settled = settling_time(time, level + ripple, PERIOD, 50 * PERIOD)
    # within 2 % after about ln(50) = 3.9 time constants
    assert 11 * PERIOD < settled < 14 * PERIOD
    assert settling_time(time, 1e-6 + ripple, PERIOD, 50 * PERIOD) == 0.0


def test_settling_needs_a_final_span():
    from meissa.measure import settling_time
    time = np.arange(0, 10 * PERIOD, 5e-9)
    with pytest.raises(ValueError):
        settling_time(time, np.ones_like(time), PERIOD, 20 * PERIOD)
    with pytest.raises(ValueError):
        settling_time(time[:10], np.ones(10), PERIOD, 0.0)
