import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import demo  # noqa: E402
from meissa import modulator  # noqa: E402

PERIOD = modulator.PERIOD
VDD = 1.2
VCM = 0.55


def waveforms(cycles=24, step=20e-9):
    time = np.arange(0, cycles * PERIOD, step)
    phase = np.mod(time, PERIOD)
    lat = np.where((phase < PERIOD / 2) & (time >= PERIOD / 2), VDD, 0.0)
    bits = np.arange(cycles) % 3 == 0
    dout = VDD * bits[(time // PERIOD).astype(int)]
    x1 = VCM + 0.1 * np.sin(2 * np.pi * time / (7 * PERIOD))
    x2 = VCM + 0.05 * np.cos(2 * np.pi * time / (5 * PERIOD))
    return {"time": time, "lat": lat, "v(dout)": dout, "x1": x1, "x2": x2, "v(vcm)": np.full(time.size, VCM)}


def test_waveforms_are_plotted(tmp_path):
    plt = demo.plots.pyplot()
    figure = demo.waveform_figure(plt, waveforms(), VDD, 4, "test")
    states = figure.axes[0].lines
    assert [line.get_label() for line in states] == ["x1 - VCM", "x2 - VCM"]
    assert np.max(states[0].get_ydata()) == pytest.approx(0.1, abs=1e-3)
    assert np.max(states[1].get_ydata()) == pytest.approx(0.05, abs=1e-3)
    # the start-up span ends at the fifth comparator clock, the first at one period
    assert figure.axes[0].patches[0].get_bbox().x1 == pytest.approx(5 * PERIOD * 1e6, abs=0.02)
    demo.plots.save(plt, figure, tmp_path / "modulator.png", "test", generator="tests")
    assert (tmp_path / "modulator.png").read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("name", ["x1", "x2", "v(dout)", "lat"])
def test_missing_waveform_fails(name):
    data = waveforms()
    del data[name]
    with pytest.raises(ValueError):
        demo.waveform_figure(demo.plots.pyplot(), data, VDD, 4, "test")


def test_too_few_clocks_fail():
    with pytest.raises(ValueError, match="clocks"):
        demo.waveform_figure(demo.plots.pyplot(), waveforms(cycles=3), VDD, 4, "test")


def test_input_beyond_full_scale_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        demo.main(["--vin", "0.3", "--out", str(tmp_path)])
