"""The block-simulation parameters that the model runs on, as one JSON file."""

import json
import math
import pathlib
from dataclasses import dataclass

from model import folding

FILE = "model_parameters.json"

AMPLIFIER_KEYS = ("offset_v", "gain", "gbw_hz", "loop_ugf_hz", "beta", "slew_rise_v_per_s", "slew_fall_v_per_s")


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Amplifier:
    offset_v: float
    gain: float
    gbw_hz: float
    loop_ugf_hz: float
    beta: float
    slew_rise_v_per_s: float
    slew_fall_v_per_s: float


@dataclass(frozen=True)
class Parameters:
    corner: str
    temperature_c: float
    ota: Amplifier
    ota2: Amplifier
    comparator_offset_v: float
    comparator_hysteresis_v: float
    comparator_band_v: float
    networks: dict

    def phi2(self):
        """The phi2 network of the reference bit with more in-band noise, and its name."""
        bits = {name: network for name, network in self.networks.items() if name.startswith("phi2")}
        name = max(bits, key=lambda key: bits[key].band_variance())
        return name, bits[name]


@dataclass(frozen=True)
class Network:
    """The .noise spectrum of the voltage across Cs1 in one phase of int1, one-sided, in V/rtHz."""
    noise_hz: tuple
    total_v_per_rthz: tuple
    opamp_v_per_rthz: tuple

    def parts(self, which="total"):
        return folding.parts(self.noise_hz, getattr(self, f"{which}_v_per_rthz"))

    def band_variance(self):
        found = self.parts()
        return found["baseband"] + found["folded"]


def number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: {value!r} is not a finite number")
    if positive and value <= 0:
        raise ParameterError(f"{where}: {value!r} is not positive")
    return float(value)


def section(values, key):
    part = values.get(key)
    if not isinstance(part, dict):
        raise ParameterError(f"{key}: missing or not a table")
    return part


def amplifier(values, name):
    part = section(values, name)
    missing = [key for key in AMPLIFIER_KEYS if key not in part]
    if missing:
        raise ParameterError(f"{name}: missing {', '.join(missing)}")
    found = {key: number(part[key], f"{name}.{key}", positive=key != "offset_v") for key in AMPLIFIER_KEYS}
    if found["gain"] <= 1:
        raise ParameterError(f"{name}.gain: {found['gain']!r} is not above 1")
    if found["beta"] > 1:
        raise ParameterError(f"{name}.beta: {found['beta']!r} is above 1")
    return Amplifier(**found)


NETWORKS = ("phi2_refp", "phi2_refn", "phi1")
NETWORK_KEYS = ("noise_hz", "total_v_per_rthz", "opamp_v_per_rthz")


def network(values, name):
    """One of int1's networks, with its sweep checked for the folding."""
    part = section(section(values, "int1"), name)
    where = f"int1.{name}"
    lists = [part.get(key) for key in NETWORK_KEYS]
    if not all(isinstance(found, list) for found in lists) or len({len(found) for found in lists}) != 1 \
            or len(lists[0]) < 2:
        raise ParameterError(f"{where}: " + ", ".join(NETWORK_KEYS) + " must be lists of one length, two or more")
    frequency, total, opamp = ([number(value, f"{where}.{key}", positive=key == "noise_hz") for value in found]
                               for key, found in zip(NETWORK_KEYS, lists))
    if any(value < 0 for value in total + opamp):
        raise ParameterError(f"{where}: a negative noise density")
    if any(part > whole * (1 + 1e-6) for part, whole in zip(opamp, total)):
        raise ParameterError(f"{where}: the op-amp's noise exceeds the whole")
    try:
        folding.checked(frequency, total)
    except folding.SpectrumError as error:
        raise ParameterError(f"{where}: {error}") from None
    return Network(tuple(frequency), tuple(total), tuple(opamp))


def from_dict(values):
    """Checked parameters from the file's contents."""
    if not isinstance(values, dict):
        raise ParameterError("the parameters are not a table")
    corner = values.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ParameterError("corner: missing")
    comparator = section(values, "comparator")
    for key in ("offset_v", "hysteresis_v", "band_v"):
        if key not in comparator:
            raise ParameterError(f"comparator: missing {key}")
    temperature = number(values.get("temperature_c"), "temperature_c")
    if temperature < -273.15:
        raise ParameterError(f"temperature_c: {temperature} is below absolute zero")
    return Parameters(corner=corner, temperature_c=temperature,
                      ota=amplifier(values, "ota"), ota2=amplifier(values, "ota2"),
                      comparator_offset_v=number(comparator["offset_v"], "comparator.offset_v"),
                      comparator_hysteresis_v=number(comparator["hysteresis_v"], "comparator.hysteresis_v"),
                      comparator_band_v=number(comparator["band_v"], "comparator.band_v"),
                      networks={name: network(values, name) for name in NETWORKS})


def write(path, values):
    """Check the values as load would, then write them."""
    from_dict(values)
    pathlib.Path(path).write_text(json.dumps(values, indent=1) + "\n")


def load(path):
    """The parameters in a file; a missing, unreadable or incomplete file raises."""
    path = pathlib.Path(path)
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    try:
        return from_dict(values)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
