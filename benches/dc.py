"""Modulator from power-up with a DC input: density of dout over 512 counted cycles, and the loop's health."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import blocks  # noqa: E402
from meissa import measure, modulator, spice  # noqa: E402
from model import loop, parameters  # noqa: E402

COUNTED = 512
RAMP = 10e-6


def main():
    # A signoff run starts the seventeen dc runs before the ramp and the sine, whose runs
    # are one and two dc runs long. The dc runs yield the cores to them, so that the sine
    # is not last to start and the whole run ends with the dc runs.
    os.nice(10)
    vin = float(os.environ.get("SIGNOFF_VIN", "0.03"))
    vdd = float(spice.corner_setting("vdd"))
    first = modulator.WARMUP

    # the model first, so that a failing block simulation ends the run before the transient
    model_density = loop.dc_density(parameters.load(blocks.simulate()), vin, first, COUNTED)

    # one cycle beyond the last decision, for the clock fall that ends dout's hold of it
    data = modulator.simulate("dc", f"{{vcm+{vin}}}", first + COUNTED + 3, probes=("i(vsup)", "i(vtest)"))

    density = print_figures(data, vdd, vin, first, COUNTED)
    print(f"model_density = {model_density:.6f}")
    print(f"model_delta_pct = {measure.density_difference_pct(model_density, density):.4f}")


def print_figures(data, vdd, vin, first, count):
    """Print a run's figures from dout over decisions first .. first + count - 1, and return its density."""
    # Decision k is counted from dout just before the clock's fall that follows LAT rise k + 1,
    # the fall at which meissa_ctrl takes decision k + 1; Q gives the same decision 50 ns
    # before LAT rise k + 1.
    q_bits, bits = measure.retimed_bits(data, vdd, first, count)
    density = measure.density(bits)

    strobes = modulator.decision_strobes(data, vdd, first, count)
    power = modulator.mean_power(data, vdd, strobes[0], strobes[-1])
    trim = measure.trim_code(data, vdd, strobes[0], strobes[-1])

    # start-up: test-pin current, averaged over each clock period, within 2 % of its final
    # value, counted from the end of the VDD ramp
    time = measure.column(data, "time")
    test = -measure.column(data, "i(vtest)")
    startup = max(measure.settling_time(time, test, modulator.PERIOD, strobes[0]) - RAMP, 0.0)

    print(f"counted cycles: {count}, ones: {int(bits.sum())}")
    print(f"density = {density:.6f}")
    print(f"density_error_pct = {measure.density_error_pct(density, vin):.4f}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"startup_us = {startup * 1e6:.2f}")
    print(f"dout_mismatches = {int((bits != q_bits).sum())}")
    print(f"trim_code = {trim}")
    modulator.print_health(data, vdd, first, count)
    return density


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as failure:
        print(f"{os.path.basename(__file__)}: {failure}", file=sys.stderr)
        sys.exit(1)
