import json
import math

import numpy as np
import pytest

from meissa.measure import density_difference_pct
from model import loop, parameters, spectrum

RATE = loop.CLOCK


def values(gain=1e9, noise=1e-9):
    """A parameter table with near-ideal blocks, as the block simulations write it."""
    amplifier = {"offset_v": 0.0, "gain": gain, "gbw_hz": 1e9, "loop_ugf_hz": 7e8, "beta": 0.7,
                 "slew_rise_v_per_s": 1e12, "slew_fall_v_per_s": 1e12}
    return {"corner": "tt_1p20V_25C", "temperature_c": 25.0,
            "ota": {**amplifier, "noise_hz": [0.1, 1e8], "noise_v_per_rthz": [noise, noise],
                    "output_noise_v_per_rthz": [noise, noise]},
            "ota2": dict(amplifier),
            "comparator": {"offset_v": 0.0, "hysteresis_v": 0.0, "band_v": 0.0}}


def band_noise(bits, osr, tone_hz):
    return spectrum.analyse(2.0 * bits - 1.0, RATE, tone_hz, (1.0, RATE / 2 / osr))["noise_rms"]


def test_ideal_density_follows_dc_input_on_both_sides():
    for vin in (-0.2, -0.05, 0.07, 0.25):
        density = loop.dc_density(None, vin, warmup=64, counted=4096)
        assert density == pytest.approx(0.5 + vin / 0.6, abs=1e-3)
    assert loop.dc_density(None, -0.2, 64, 4096) < 0.5 < loop.dc_density(None, 0.2, 64, 4096)


def test_ideal_floor_falls_15_db_per_octave_of_osr():
    count = 2 ** 16
    tone = 61 * RATE / count
    bits = loop.run(0.15 * np.sin(2 * np.pi * tone * np.arange(count) / RATE)).bits
    floors = [20 * math.log10(band_noise(bits, osr, tone)) for osr in (64, 128, 256, 512)]
    slope = (floors[0] - floors[-1]) / 3
    assert 12 < slope < 18


def test_finite_gain_leaks_and_raises_the_floor():
    count = 2 ** 16
    tone = 61 * RATE / count
    u = 0.15 * np.sin(2 * np.pi * tone * np.arange(count) / RATE)
    floors = [20 * math.log10(band_noise(loop.run(u, parameters.from_dict(values(gain=gain)), noise=False).bits,
                                         512, tone)) for gain in (1e6, 100, 30)]
    assert floors[0] < floors[1] < floors[2]
    assert floors[2] - floors[0] > 10


def test_parameters_round_trip(tmp_path):
    path = tmp_path / parameters.FILE
    parameters.write(path, values(gain=4000))
    assert parameters.load(path).ota.gain == 4000


def test_missing_or_garbled_parameters_raise(tmp_path):
    with pytest.raises(OSError):
        parameters.load(tmp_path / "absent.json")
    path = tmp_path / parameters.FILE
    path.write_text('{"corner": "tt_1p20V_25C", "ota": {')
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)
    table = values()
    del table["ota2"]["beta"]
    path.write_text(json.dumps(table))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)
    table = values()
    table["ota"]["gain"] = "4k"
    path.write_text(json.dumps(table))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


def test_spectrum_of_a_known_sine_and_noise():
    count = 2 ** 18
    tone = 205 * RATE / count
    sigma = 1e-2
    record = 0.5 * np.sin(2 * np.pi * tone * np.arange(count) / RATE)
    record += np.random.default_rng(3).standard_normal(count) * sigma
    figures = spectrum.analyse(record, RATE, tone, (0.5, 250))
    noise = sigma * math.sqrt(249.5 / (RATE / 2))
    assert figures["noise_rms"] == pytest.approx(noise, rel=0.1)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(0.125 / noise ** 2), abs=0.8)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)


def test_density_difference():
    assert density_difference_pct(0.55, 0.5525) == pytest.approx(0.25)
    assert density_difference_pct(0.5525, 0.55) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        density_difference_pct(1.2, 0.5)


def test_slewing_leaves_more_than_linear_settling():
    settling = loop.Settling(100e-9, 1e6, 1e6, time=1e-6)
    assert settling.error(0.01) == pytest.approx(0.01 * math.exp(-10))
    assert settling.error(-1.0) < -1.0 * math.exp(-10)
    assert settling.error(1.0) > 1.0 * math.exp(-10)
