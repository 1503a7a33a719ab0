import math

import pytest

from meissa.production import saturation_margin


# known answers

def test_single_device_margin_is_vds_minus_vdsat():
    margin, label = saturation_margin({"XMQ at 25 C": (0.30, 0.22)})
    assert margin == pytest.approx(0.08)
    assert label == "XMQ at 25 C"


def test_device_out_of_saturation_gives_a_negative_margin():
    margin, _ = saturation_margin({"XMP3C at 85 C": (0.124, 0.171)})
    assert margin == pytest.approx(-0.047)


@pytest.mark.parametrize("points", [
    {"XMP3C at 85 C": (0.20, 0.14), "XMQ at -20 C": (0.25, 0.22)},
    {"XMQ at -20 C": (0.25, 0.22), "XMP3C at 85 C": (0.20, 0.14)},
])
def test_smallest_margin_wins_in_either_order(points):
    margin, label = saturation_margin(points)
    assert label == "XMQ at -20 C"
    assert margin == pytest.approx(0.03)


def test_vds_and_vdsat_are_not_swapped():
    # 0.5 V across a device with 0.1 V of Vdsat is 0.4 V of margin, not -0.4 V
    margin, _ = saturation_margin({"XMO1C at 25 C": (0.5, 0.1), "XMN2 at 25 C": (0.3, 0.1)})
    assert margin == pytest.approx(0.2)


# missing or garbled input

def test_no_devices_fails():
    with pytest.raises(ValueError):
        saturation_margin({})


@pytest.mark.parametrize("pair", [
    (None, 0.1), (0.3, None), (math.nan, 0.1), (0.3, math.inf), ("0.3", 0.1), (0.3,), 0.3, (True, 0.1),
])
def test_missing_or_garbled_value_fails(pair):
    with pytest.raises(ValueError):
        saturation_margin({"XMQ at 25 C": (0.3, 0.2), "XMP3 at 85 C": pair})


def test_vdsat_that_is_not_positive_fails():
    with pytest.raises(ValueError, match="not positive"):
        saturation_margin({"XMQC at 85 C": (0.2, 0.0)})
    with pytest.raises(ValueError, match="not positive"):
        saturation_margin({"XMQC at 85 C": (-0.2, -0.1)})


def trim_bench():
    import importlib.util
    import pathlib
    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "trim_bench.py"
    spec = importlib.util.spec_from_file_location("trim_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_only_switched_in_trim_segments_are_held_to_saturation():
    bench = trim_bench()
    devices = bench.saturated_devices(0b1101)
    assert {"xmt8", "xmt4", "xmt1"} <= devices.keys()
    assert "xmt2" not in devices
    assert not {"xmt8", "xmt4", "xmt2", "xmt1"} & bench.saturated_devices(0).keys()
    assert devices["xmqc"][0] == "pmos" and devices["xmn2c"][0] == "nmos"
    assert devices["xmt8"] == ("nmos", "nbias", "seg8", "VSS")
