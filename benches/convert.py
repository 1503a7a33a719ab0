"""Modulator converting a slow ramp or a band-edge sine: worst decimated deviation from its input."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meissa import measure, modulator, spice  # noqa: E402

# The ramp covers 90 % of full scale in 512 cycles. It holds its ends long enough that the
# sinc3's output, judged at every clock, reaches within 10 mV of them, since the input must
# not go further towards full scale, where the second-order loop overloads.
RAMP_CYCLES = 512
RAMP_HOLD = (103, 106)
JUDGED_SPAN_V = 0.26

# one period of a -6 dBFS sine at 250 Hz is 1024 cycles, and the judged outputs' centres
# cover it when the record holds the filter's length and the loop's delay more
SINE_HZ = 250.0
SINE_CYCLES = 1215

INPUTS = {
    "ramp": (sum(RAMP_HOLD) + RAMP_CYCLES,
             "pwl(0 {{vcm-0.27}} {start} {{vcm-0.27}} {stop} {{vcm+0.27}})"),
    "sine": (SINE_CYCLES, "sin({{vcm}} 0.15 250 {twarm})"),
}

# Q holds the decision taken at the start of phi1, and the strobe falls 0.5 us into
# the phase before it. A bit then reflects the input sampled two cycles earlier.
STROBE = 0.5e-6
LOOP_DELAY = 2

# meissa_ctrl takes that decision into dout at the clock's fall 0.5 us before the strobe
# and holds it until the next fall, so dout is read 50 ns before that one
DOUT_STROBE = modulator.PERIOD - 50e-9

# the sinc3 by 64 is judged at every clock
RATIO = 64
STRIDE = 1


def source(name):
    """The number of counted cycles and the VIN source of a bench."""
    count, text = INPUTS[name]
    twarm = modulator.WARMUP * modulator.PERIOD
    start = twarm + RAMP_HOLD[0] * modulator.PERIOD
    stop = start + RAMP_CYCLES * modulator.PERIOD
    return count, text.format(twarm=twarm, start=start, stop=stop)


def judged(data, count, stream="v(q)"):
    """conversion_error of a run over its counted cycles, from Q or from dout."""
    twarm = modulator.WARMUP * modulator.PERIOD
    stream_first = twarm + DOUT_STROBE if stream == "v(dout)" else None
    return measure.conversion_error(data, modulator.PERIOD, twarm + STROBE, count, LOOP_DELAY, RATIO,
                                    stream=stream, stream_first=stream_first, stride=STRIDE)


def phases_deg(centres, hertz, start):
    """The sine's phase in degrees at each judged centre, counted from its start."""
    return 360.0 * measure.positive(hertz, "hertz") * (measure.finite_vector(centres, "centres") - start)


def shortfalls(name, result):
    """What a bench judged short of what its row asks: the ramp's span, the sine's period."""
    found = []
    if name == "ramp":
        if not result["judged_low_v"] <= -JUDGED_SPAN_V:
            found.append(f"lowest judged input {result['judged_low_v']:.4f} V is above {-JUDGED_SPAN_V} V")
        if not result["judged_high_v"] >= JUDGED_SPAN_V:
            found.append(f"highest judged input {result['judged_high_v']:.4f} V is below {JUDGED_SPAN_V} V")
    elif name == "sine":
        phases = phases_deg(result["judged_centres"], SINE_HZ, modulator.WARMUP * modulator.PERIOD)
        step = 360.0 * SINE_HZ * modulator.PERIOD
        if not phases[-1] - phases[0] + step >= 360.0 - 1e-6:
            found.append(f"judged phases {phases[0]:.1f} to {phases[-1]:.1f} deg cover less than one period")
    else:
        raise ValueError(f"no bench {name!r}")
    return found


def report(name, result, decided, trim):
    """Print a run's figures; returns what it judged short of its row."""
    print(f"{name}: {result['bits']} bits of dout, {result['outputs']} outputs of the sinc3 by {RATIO} "
          f"at every clock, density {result['density']:.4f}, supply {result['vdd']:.3f} V")
    print(f"error_pct = {result['error_pct']:.4f}")
    print(f"judged_low_v = {result['judged_low_v']:.4f}")
    print(f"judged_high_v = {result['judged_high_v']:.4f}")
    if name == "sine":
        phases = phases_deg(result["judged_centres"], SINE_HZ, modulator.WARMUP * modulator.PERIOD)
        print(f"judged_phase_low_deg = {phases[0]:.2f}")
        print(f"judged_phase_high_deg = {phases[-1]:.2f}")
    print(f"dout_mismatches = {int((result['bitstream'] != decided['bitstream']).sum())}")
    print(f"trim_code = {trim}")
    return shortfalls(name, result)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", choices=sorted(INPUTS))
    name = parser.parse_args().name
    count, vin = source(name)
    vdd = float(spice.corner_setting("vdd"))

    warmup = modulator.WARMUP
    twarm = warmup * modulator.PERIOD
    tend = (warmup + count) * modulator.PERIOD
    data = modulator.simulate(name, vin, warmup + count + 2, probes=("v(vin)",))

    decided = judged(data, count)
    result = judged(data, count, "v(dout)")
    short = report(name, result, decided, measure.trim_code(data, vdd, twarm, tend))
    modulator.print_health(data, vdd, warmup, count)
    if short:
        raise ValueError(f"{name} judged less than its row asks: " + "; ".join(short))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as failure:
        print(f"{os.path.basename(__file__)}: {failure}", file=sys.stderr)
        sys.exit(1)
