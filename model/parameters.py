"""The block-simulation parameters that the model runs on, as one JSON file."""

import json
import math
import pathlib
from dataclasses import dataclass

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
    noise_hz: tuple
    noise_v_per_rthz: tuple
    output_noise_v_per_rthz: tuple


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


def spectrum(values):
    part = section(values, "ota")
    names = ("noise_hz", "noise_v_per_rthz", "output_noise_v_per_rthz")
    lists = [part.get(name) for name in names]
    if not all(isinstance(found, list) for found in lists) or len({len(found) for found in lists}) != 1 \
            or len(lists[0]) < 2:
        raise ParameterError("ota." + ", ota.".join(names) + " must be lists of one length, two or more")
    frequency, density, output = ([number(value, f"ota.{name}", positive=True) for value in found]
                                  for name, found in zip(names, lists))
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise ParameterError("ota.noise_hz does not increase")
    return tuple(frequency), tuple(density), tuple(output)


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
    frequency, density, output = spectrum(values)
    temperature = number(values.get("temperature_c"), "temperature_c")
    if temperature < -273.15:
        raise ParameterError(f"temperature_c: {temperature} is below absolute zero")
    return Parameters(corner=corner, temperature_c=temperature,
                      ota=amplifier(values, "ota"), ota2=amplifier(values, "ota2"),
                      comparator_offset_v=number(comparator["offset_v"], "comparator.offset_v"),
                      comparator_hysteresis_v=number(comparator["hysteresis_v"], "comparator.hysteresis_v"),
                      comparator_band_v=number(comparator["band_v"], "comparator.band_v"),
                      noise_hz=frequency, noise_v_per_rthz=density, output_noise_v_per_rthz=output)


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
