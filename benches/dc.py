"""Modulator from power-up with a DC input: bitstream density over 512 counted cycles."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meissa import measure, spice  # noqa: E402

PERIOD = 3.90625e-6
WARMUP = 64
COUNTED = 512
RAMP = 10e-6
TMAX = 50e-9

DECK = """
.include benches/modulator.inc
VVIN VINI 0 {{vcm+{vin}}}
.save v(q) v(xdut.lat) v(vdd) i(vsup) i(vtest) v(xdut.x1) v(xdut.x2)
.tran {tmax} {tstop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
run
wrdata dc.txt v(q) v(xdut.lat) v(vdd) i(vsup) i(vtest) v(xdut.x1) v(xdut.x2)
.endc
"""


def rising_edges(times, values, level):
    """Instants where a waveform crosses level going up, linearly interpolated."""
    above = values >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def main():
    vin = float(os.environ.get("SIGNOFF_VIN", "0.03"))
    vdd = float(spice.corner_setting("vdd"))
    cycles = WARMUP + COUNTED + 2
    body = DECK.format(vin=vin, tstop=cycles * PERIOD, tmax=TMAX)
    spice.run(body, "dc", composites=("int1", "int2", "meissa_analog"), minutes=60, gate_current=False)
    data = measure.read_wrdata(spice.workdir("dc") / "dc.txt")
    time = measure.column(data, "time")

    # one decision a LAT rise; read Q just before the next one
    edges = rising_edges(time, measure.column(data, "v(xdut.lat)"), vdd / 2)
    if edges.size < cycles - 2:
        raise SystemExit(f"only {edges.size} comparator clocks in {cycles} cycles")
    strobes = edges[WARMUP + 1:WARMUP + 1 + COUNTED] - 50e-9
    bits = measure.bits_from_levels(measure.sample_at(time, measure.column(data, "v(q)"), strobes), vdd)
    density = measure.density(bits)
    error = measure.density_error_pct(density, vin)

    # supply power over the counted cycles
    counted = (time >= strobes[0]) & (time <= strobes[-1])
    supply = measure.column(data, "i(vsup)")
    power = -vdd * np.trapezoid(supply[counted], time[counted]) / (time[counted][-1] - time[counted][0])

    # start-up: test-pin current within 2 % of its final value, from VDD up
    test = -measure.column(data, "i(vtest)")
    final = np.mean(test[counted])
    outside = np.flatnonzero(np.abs(test - final) > 0.02 * abs(final))
    startup = max(time[outside[-1]] - RAMP, 0.0) if outside.size else 0.0

    print(f"counted cycles: {COUNTED}, ones: {int(bits.sum())}")
    print(f"density = {density:.6f}")
    print(f"density_error_pct = {error:.4f}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"startup_us = {startup * 1e6:.2f}")


if __name__ == "__main__":
    main()
