"""Production trim of the bias current from one ITEST reading at 25 C."""

import math
import numbers
import re

CODES = range(16)
RESET_CODE = 8
TARGET_AMPS = 1.0e-6

# the output mirror's gain is (OFFSET + code) / (OFFSET + RESET_CODE)
OFFSET = 14

PREFIXES = {"": 1.0, "m": 1.0e-3, "u": 1.0e-6, "\u00b5": 1.0e-6, "\u03bc": 1.0e-6, "n": 1.0e-9, "p": 1.0e-12}

READING = re.compile(
    r"^\s*(?:(?i:ITEST)\s*[=:]\s*)?"
    r"(?P<number>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
    r"\s*(?:(?P<prefix>[mun\u00b5\u03bcp]?)A)?\s*$"
)


class TrimError(ValueError):
    pass


def parse_reading(text):
    """A tester's ITEST reading in amperes.

    Accepted: a bare number in amperes ("1.02e-06"), or a number with a unit of
    A, mA, uA, nA or pA ("1.02 uA", "980 nA"), optionally after "ITEST =".
    A prefix without its A ("1.02 u"), any other unit or label, and a reading
    that is not a positive finite current raise TrimError.
    """
    if not isinstance(text, str):
        raise TrimError(f"reading must be text, got {type(text).__name__}")
    match = READING.match(text)
    if match is None:
        raise TrimError(f"unreadable ITEST reading {text!r}")
    scale = PREFIXES[match.group("prefix") or ""]
    amps = float(match.group("number")) * scale
    check_current(amps, text)
    return amps


def check_current(amps, shown):
    if not math.isfinite(amps) or amps <= 0.0:
        raise TrimError(f"ITEST reading {shown!r} is not a positive finite current")


def code_for(reading_amps, target_amps=TARGET_AMPS, read_code=RESET_CODE):
    """The trim code that brings the bias current nearest to target.

    reading_amps is ITEST measured while the chip holds read_code.  The current
    scales with OFFSET + code, so the code needed is
    (OFFSET + read_code) * target / reading - OFFSET, taken to the nearest
    integer (halves round up).  A code outside 0..15 raises TrimError.
    """
    if isinstance(reading_amps, bool) or not isinstance(reading_amps, numbers.Real):
        raise TrimError(f"reading must be a number of amperes, got {reading_amps!r}")
    check_current(float(reading_amps), reading_amps)
    if not (isinstance(target_amps, numbers.Real) and math.isfinite(target_amps) and target_amps > 0.0):
        raise TrimError(f"target {target_amps!r} is not a positive finite current")
    if isinstance(read_code, bool) or not isinstance(read_code, numbers.Integral) or read_code not in CODES:
        raise TrimError(f"read code {read_code!r} is not one of 0..15")

    exact = (OFFSET + read_code) * target_amps / float(reading_amps) - OFFSET
    code = math.floor(exact + 0.5)
    if code < CODES.start:
        raise TrimError(f"ITEST {reading_amps:.4g} A needs code {exact:.2f}, "
                        f"{CODES.start - code} below the lowest code {CODES.start}")
    if code > CODES[-1]:
        raise TrimError(f"ITEST {reading_amps:.4g} A needs code {exact:.2f}, "
                        f"{code - CODES[-1]} above the highest code {CODES[-1]}")
    return code


class TrimRegister:
    """The stored trim code, as the chip holds it (code 8 after reset).

    A reading is taken with the chip at the stored code, so a first trim after
    reset reads at code 8 and a later trim corrects from wherever it stands.
    """

    def __init__(self, target_amps=TARGET_AMPS):
        self.target_amps = target_amps
        self.code = RESET_CODE

    def reset(self):
        self.code = RESET_CODE

    def trim(self, reading):
        """Store and return the code for one reading (text or amperes).

        On any TrimError the stored code stays as it was.
        """
        if isinstance(reading, str):
            amps = parse_reading(reading)
        else:
            amps = reading
        self.code = code_for(amps, self.target_amps, self.code)
        return self.code
