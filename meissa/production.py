"""The production trim of core: one ITEST reading at 25 C and 1.20 V, and the code it gives."""

import math
import numbers

from meissa import spice
from meissa.trim import RESET_CODE, TARGET_AMPS, code_for

TEST_VDD = 1.20
TEST_TEMP = 25
VCM = 0.55

# a bias that has not started, or an operating point that landed elsewhere, falls outside
SANE_AMPS = (0.3e-6, 3.0e-6)

# ITEST is held at the voltage of the op-amp's own bias diode (its gate is IB1)
DIODE_NODE = "v(xdut.ib1)"

# Every run on this circuit shares it word for word, so a mismatch sample draws the same
# devices each time. Only the .control part differs.
CIRCUIT = f"""
.options method=gear reltol=1e-4
VDD VDD 0 {{vdd}}
VTRIM3 TRIM3 0 0
VTRIM2 TRIM2 0 0
VTRIM1 TRIM1 0 0
VTRIM0 TRIM0 0 0
VVCM VCMSRC 0 {VCM}
RVCM VCMSRC INP 100
XDUT VDD 0 INP OUT OUT TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST core
VAM2 IB2 IB2D 0
XLOAD2 IB2D IB2D 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VTEST ITEST 0 0.3
"""


def settings(vdd, code):
    """Control lines that set the supply and the trim bits."""
    lines = [f"alter VDD dc = {vdd}"]
    for bit in range(4):
        level = vdd if code >> bit & 1 else 0.0
        lines.append(f"alter VTRIM{bit} dc = {level}")
    return "\n".join(lines)


def trim_sources(code, vdd):
    """Netlist lines that hold the trim bits at a code, for benches of their own."""
    return "\n".join(f"VTRIM{bit} TRIM{bit} 0 {vdd if code >> bit & 1 else 0.0}" for bit in range(4))


def sane(name, amps):
    low, high = SANE_AMPS
    if not low <= amps <= high:
        raise spice.SimulationError(f"{name} is {amps:.4g} A, outside {low:.3g} to {high:.3g} A: "
                                    "the bias has not started or the operating point is wrong")


def reading_deck():
    return CIRCUIT + f"""
.control
{settings(TEST_VDD, RESET_CODE)}
option temp={TEST_TEMP}
op
let diode = {DIODE_NODE}
alter VTEST dc = $&diode
op
let itest = i(VTEST)
let diode = {DIODE_NODE}
echo "reading_amps = $&itest"
echo "pin_volts = $&diode"
.endc
"""


def read_itest():
    """The tester's one reading of ITEST, in amperes, with core at code 8."""
    figures, _ = spice.run(reading_deck(), "trim_read")
    reading = figures["reading_amps"]
    sane("ITEST at code 8", reading)
    return reading


def trim_at_25c():
    """The code that the production procedure picks, and the reading it came from."""
    reading = read_itest()
    return code_for(reading, target_amps=TARGET_AMPS, read_code=RESET_CODE), reading


def saturation_margin(points):
    """The smallest Vds - Vdsat over a set of devices, and where it was found.

    points maps a label (a device at a temperature) to its (vds, vdsat) pair in
    volts, both as the PSP model reports them, which is positive for PMOS too.
    Returns (margin in volts, label). An empty set, a missing or non-finite
    value, or a Vdsat that is not positive raises ValueError.
    """
    if not points:
        raise ValueError("no devices to take a saturation margin over")
    worst = None
    for label, pair in points.items():
        try:
            vds, vdsat = pair
        except (TypeError, ValueError):
            raise ValueError(f"{label}: expected a (vds, vdsat) pair, got {pair!r}") from None
        for name, value in (("vds", vds), ("vdsat", vdsat)):
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ValueError(f"{label}: {name} is {value!r}, not a finite number")
        if vdsat <= 0.0:
            raise ValueError(f"{label}: vdsat is {vdsat!r}, which is not positive")
        margin = vds - vdsat
        if worst is None or margin < worst[0]:
            worst = (margin, label)
    return worst
