import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from model import folding  # noqa: E402

RATE = folding.RATE
BAND = folding.BAND
IN_BAND = BAND[1] - BAND[0]


def white(density=20e-9, bandwidth=50e6, skirt=4, decades=2):
    """White up to bandwidth, then falling as f^-skirt in power; variance d^2 B (1 + 1 / (skirt - 1))."""
    frequency = np.concatenate([np.geomspace(0.1, bandwidth, 400), np.geomspace(bandwidth, bandwidth * 10 ** decades, 81)[1:]])
    power = np.where(frequency <= bandwidth, density ** 2, density ** 2 * (bandwidth / frequency) ** skirt)
    return frequency, np.sqrt(power), density ** 2 * bandwidth * (1 + 1 / (skirt - 1))


def pole(level=1e-16, corner=100e3, stop=None):
    frequency = np.geomspace(0.1, stop or 1e3 * corner, 1200)
    return frequency, np.sqrt(level / (1 + (frequency / corner) ** 2))


def pole_aliased(level, corner, frequency):
    ratio = 2 * math.pi * corner / RATE
    return level * (math.pi * corner / RATE) * np.sinh(ratio) / (np.cosh(ratio) - np.cos(2 * math.pi * frequency / RATE))


def test_white_variance_and_in_band_part():
    frequency, density, variance = white()
    parts = folding.parts(frequency, density)
    assert parts["sample"] == pytest.approx(variance, rel=1e-3)
    # flat over 0 to RATE / 2 after sampling, so the band holds its share of the variance
    assert parts["baseband"] + parts["folded"] == pytest.approx(variance * 2 * IN_BAND / RATE, rel=0.01)
    assert parts["baseband"] == pytest.approx(20e-9 ** 2 * IN_BAND, rel=1e-3)


def test_single_pole_variance_and_aliased_spectrum():
    level, corner = 1e-16, 100e3
    frequency, density = pole(level, corner)
    parts = folding.parts(frequency, density)
    assert parts["sample"] == pytest.approx(level * math.pi / 2 * corner, rel=2e-3)

    points = np.array([1.0, 100.0, 30e3, 100e3, 127e3])
    baseband, folded = folding.aliased(*folding.checked(frequency, density), points)
    assert baseband + folded == pytest.approx(pole_aliased(level, corner, points), rel=2e-3)

    fine = np.linspace(*BAND, 20001)
    assert parts["baseband"] + parts["folded"] == pytest.approx(np.trapezoid(pole_aliased(level, corner, fine), fine),
                                                                rel=2e-3)


def test_sweep_short_of_the_fall_off_or_the_band_fails():
    with pytest.raises(folding.SpectrumError):
        folding.parts(*pole(corner=100e3, stop=1e6))
    frequency, density, _ = white(decades=0)
    with pytest.raises(folding.SpectrumError):
        folding.parts(frequency[:400], density[:400])
    frequency, density = pole(corner=1e3, stop=1e5)
    with pytest.raises(folding.SpectrumError):
        folding.parts(frequency, density)
    frequency, density = pole()
    with pytest.raises(folding.SpectrumError):
        folding.parts(frequency[frequency > 1.0], density[frequency > 1.0])
    with pytest.raises(folding.SpectrumError):
        folding.parts(frequency, np.where(frequency > 1e3, np.nan, density))


def test_sequence_has_the_variance_and_the_in_band_power():
    frequency = np.geomspace(0.1, 1e9, 1000)
    flicker, thermal, corner = 1e-12, 1e-16, 5e6
    density = np.sqrt(flicker / frequency + thermal / (1 + (frequency / corner) ** 2))
    count = 2 ** 18
    samples = folding.sequence(frequency, density, np.random.default_rng(5).standard_normal(count))
    parts = folding.parts(frequency, density)
    assert np.var(samples) == pytest.approx(parts["sample"], rel=0.05)
    spectrum = np.abs(np.fft.rfft(samples)) ** 2 * 2 / (count * RATE)
    grid = np.fft.rfftfreq(count, 1 / RATE)
    inside = (grid >= BAND[0]) & (grid <= BAND[1])
    assert np.sum(spectrum[inside]) * RATE / count == pytest.approx(parts["baseband"] + parts["folded"], rel=0.15)


RAW = """Title: network
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xint1.xcore.xm1.nsg13_lv_nmos\tvoltage-density
\t3\tonoise_n.xint1.xcore.xm1.nsg13_lv_nmos_flicker\tvoltage-density
\t4\tonoise_n.xint1.xs5.xmn.nsg13_lv_nmos\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0
\t1.0
\t3.0e-9
\t2.0e-9
\t4.0e-9
\t5.0e-9
 1\t10.0
\t1.0
\t6.0e-9
\t1.0e-9
\t8.0e-9
\t1.0e-8
"""


def test_network_file_gives_the_op_amps_share(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    spectra = blocks.network_spectra(path, "xint1.xcore.")
    assert spectra["noise_hz"] == [1.0, 10.0]
    assert spectra["total_v_per_rthz"] == pytest.approx([5e-9, 1e-8])
    assert spectra["opamp_v_per_rthz"] == pytest.approx([3e-9, 6e-9])
    assert blocks.network_spectra(path, "xint1.xs5.")["opamp_v_per_rthz"] == pytest.approx([4e-9, 8e-9])


def test_missing_or_garbled_network_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    with pytest.raises(OSError):
        blocks.network_spectra(path, "xint1.xcore.")
    for garbled in (RAW.replace("6.0e-9", "6.0e-9x"), RAW.replace("No. Points: 2", "No. Points: 3"),
                    RAW[:-12], RAW.replace("\t5.0e-9", "\t9.0e-9"), RAW.replace("real", "complex"),
                    RAW.replace("\t1.0e-8", "\tinf")):
        path.write_text(garbled)
        with pytest.raises(ValueError):
            blocks.network_spectra(path, "xint1.xcore.")
    path.write_text(RAW)
    with pytest.raises(ValueError):
        blocks.network_spectra(path, "xint1.xbias.")


def test_int1_nodes_follow_the_cell():
    text = (ROOT / "cells" / "int1.spice").read_text()
    nodes = blocks.int1_nodes(text)
    assert (nodes["plate"], nodes["other"], nodes["summing"], nodes["out"]) == ("CSR", "CSL", "SUM", "OUT")
    moved = text.replace("XCS1 CSR CSL", "XCS1 CSR CSM").replace("XCORE VDD VSS VCM SUM OUT", "XCORE VDD VSS VCM SJ OUT")
    nodes = blocks.int1_nodes(moved)
    assert (nodes["other"], nodes["summing"]) == ("CSM", "SJ")
    with pytest.raises(ValueError):
        blocks.int1_nodes(text.replace("XCS1", "XCSA"))
