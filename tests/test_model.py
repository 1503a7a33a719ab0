import json
import math

import numpy as np
import pytest

from meissa.measure import density_difference_pct
from model import loop, parameters, spectrum

RATE = loop.CLOCK


def network(level=1e-9, corner=1e7):
    """A single-pole spectrum across Cs1, swept far past its corner."""
    frequency = np.geomspace(0.1, 1e3 * corner, 200)
    total = level / np.sqrt(1 + (frequency / corner) ** 2)
    return {"noise_hz": frequency.tolist(), "total_v_per_rthz": total.tolist(),
            "opamp_v_per_rthz": (0.5 * total).tolist()}


def values(gain=1e9, noise=1e-9):
    """A parameter table with near-ideal blocks, as the block simulations write it."""
    amplifier = {"offset_v": 0.0, "gain": gain, "gbw_hz": 1e9, "loop_ugf_hz": 7e8, "beta": 0.7,
                 "slew_rise_v_per_s": 1e12, "slew_fall_v_per_s": 1e12}
    return {"corner": "tt_1p20V_25C", "temperature_c": 25.0,
            "ota": dict(amplifier), "ota2": dict(amplifier),
            "comparator": {"offset_v": 0.0, "hysteresis_v": 0.0, "band_v": 0.0},
            "int1": {"phi2_refp": network(noise), "phi2_refn": network(noise), "phi1": network(noise)}}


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


def test_missing_garbled_or_short_networks_raise(tmp_path):
    path = tmp_path / parameters.FILE
    table = values()
    del table["int1"]["phi1"]
    path.write_text(json.dumps(table))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)
    table = values()
    table["int1"]["phi2_refn"]["total_v_per_rthz"][3] = "1n"
    path.write_text(json.dumps(table))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)
    table = values()
    table["int1"]["phi2_refp"]["opamp_v_per_rthz"].pop()
    path.write_text(json.dumps(table))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)
    table = values()
    short = network(corner=1e7)
    table["int1"]["phi1"] = {key: found[:120] for key, found in short.items()}
    path.write_text(json.dumps(table))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


def test_worse_reference_bit_is_taken_either_way():
    for loud in ("phi2_refp", "phi2_refn"):
        table = values()
        table["int1"][loud] = network(2e-9)
        name, network_found = parameters.from_dict(table).phi2()
        assert name == loud
        assert network_found.total_v_per_rthz[0] == pytest.approx(2e-9)


def test_int1_noise_reaches_the_model_from_both_phases():
    count = 2 ** 14
    silent = parameters.from_dict(values(noise=1e-15))
    quiet = loop.Noise.drawn(silent, count, loop.SEED)
    assert max(np.std(quiet.phi1), np.std(quiet.phi2_refp), np.std(quiet.phi2_refn)) < 1e-6
    loud = parameters.from_dict(values(noise=1e-9))
    sources = loop.Noise.drawn(loud, count, loop.SEED)
    expected = math.sqrt(1e-18 * math.pi / 2 * 1e7) / loop.VREF
    assert np.std(sources.phi1) == pytest.approx(expected, rel=0.05)
    assert np.std(sources.phi2_refp) == pytest.approx(expected, rel=0.05)
    assert abs(np.corrcoef(sources.phi1, sources.phi2_refp)[0, 1]) < 0.05
    table = values(noise=1e-9)
    table["int1"]["phi2_refn"] = network(2e-9)
    sources = loop.Noise.drawn(parameters.from_dict(table), count, loop.SEED)
    assert np.std(sources.phi2_refn) == pytest.approx(2 * np.std(sources.phi2_refp), rel=1e-3)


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
