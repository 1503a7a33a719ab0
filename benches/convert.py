"""Modulator converting a slow ramp or a band-edge sine: worst decimated deviation from its input."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meissa import measure, spice  # noqa: E402

PERIOD = 3.90625e-6
WARMUP = 64
TMAX = 50e-9

# ramp over 90 % of full scale; one period of a -6 dBFS sine at 250 Hz
INPUTS = {
    "ramp": (512, "pwl(0 {{vcm-0.27}} {twarm} {{vcm-0.27}} {tend} {{vcm+0.27}})"),
    "sine": (1024, "sin({{vcm}} 0.15 250 {twarm})"),
}

DECK = """
.include benches/modulator.inc
VVIN VINI 0 {source}
.save v(q) v(vin) v(vcm) v(vdd)
.tran {tmax} {tstop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
run
wrdata conversion.txt v(q) v(vin) v(vcm) v(vdd)
.endc
"""

# Q holds the decision taken at the start of phi1, and the strobe falls 0.5 us into
# the phase before it. A bit then reflects the input sampled two cycles earlier.
STROBE = 0.5e-6
LOOP_DELAY = 2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", choices=sorted(INPUTS))
    name = parser.parse_args().name
    count, source = INPUTS[name]

    twarm = WARMUP * PERIOD
    tend = (WARMUP + count) * PERIOD
    source = source.format(twarm=twarm, tend=tend)
    body = DECK.format(source=source, tstop=tend + 2 * PERIOD, tmax=TMAX)
    spice.run(body, name, composites=("int1", "int2", "meissa_analog"), minutes=120, gate_current=False)

    data = measure.read_wrdata(spice.workdir(name) / "conversion.txt")
    result = measure.conversion_error(data, PERIOD, twarm + STROBE, count, LOOP_DELAY)
    print(f"{name}: {result['bits']} bits, {result['outputs']} decimated outputs, "
          f"density {result['density']:.4f}, supply {result['vdd']:.3f} V")
    print(f"error_pct = {result['error_pct']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as failure:
        print(f"{os.path.basename(__file__)}: {failure}", file=sys.stderr)
        sys.exit(1)
