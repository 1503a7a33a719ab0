"""Block simulations that give the model its parameters at the corner."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import ota  # noqa: E402
from meissa import measure, production, spice  # noqa: E402
from model import parameters  # noqa: E402

# The modulator benches hold the bias at its reset code, so the model's blocks do too.
CODE = production.RESET_CODE

# output step of the slew run, each way about VCM
STEP = 0.2
STEP_START = 1e-6
STEP_WIDTH = 3e-6

AMPLIFIER_DECK = """
* Unity feedback through the injection source as in the ota bench; its pulse steps the
* output between VCM + {step} V and VCM - {step} V for the slew run.
VINJ INN OUT dc 0 ac 1 pulse({low} {high} {start} 1n 1n {width} {period})
.control
set wr_singlescale
set wr_vecnames
{noise}
alter VVCM acmag = 0
op
let offset = v(inn) - v(vcm)
echo "offset_v = $&offset"
ac dec 40 100 1g
wrdata ac.txt v(out) v(inn) v(sum)
tran 0.5n {stop} 0 2n
wrdata step.txt v(out)
.endc
"""

# the follower's noise at VCM, input-referred and at its output, far past its bandwidth so
# that the model can fold the wideband part
NOISE = """noise v(out) VVCM dec 10 0.1 100meg
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
"""

# Comparator threshold: INP climbs and then falls about VCM, one step in the middle of each
# reset phase, and Q is read before the next decision. The steps are 0.1 mV within 1 mV of
# VCM and 1 mV out to 24 mV, which a mismatch sample's offset can reach.
FINE = np.linspace(-1e-3, 1e-3, 21)
COARSE = np.arange(2, 25) * 1e-3
THRESHOLD_LEVELS = np.concatenate([-COARSE[::-1], FINE, COARSE])
BAND_LIMIT = 1e-3
PERIOD = 3.90625e-6

# reltol 1e-4, tighter than the modulator benches, because the threshold steps are 0.1 mV
COMPARATOR_DECK = """
.param vcm={vcm}
.options method=gear reltol=1e-4
VDD VDD 0 {vdd}
VVCM VCMI 0 {{vcm}}
RVCM VCMI VCM 100
VINP INPI 0 pwl({ramp})
RINP INPI INP 10k
XCINP INP 0 cap_cmim w=18u l=18u
VCLK CLKI 0 pulse(0 {vdd} {half} 2n 2n {high} {period})
RCLK CLKI CLK 100
XDUT VDD 0 INP VCM CLK Q QB comparator
XWQ Q 0 cparasitic c=10f
XWQB QB 0 cparasitic c=10f
.control
set wr_singlescale
set wr_vecnames
tran 2n {stop} 0 20n
wrdata comparator.txt v(q) v(inp) v(vcm)
.endc
"""


def amplifier(name, vdd):
    """Offset, open-loop gain, bandwidths, feedback factor and slew rates of one op-amp with its phi2 load."""
    instance, _ = ota.AMPLIFIERS[name]
    circuit = ota.CIRCUIT.format(vcm=ota.VCM, vdd=vdd, trim=production.trim_sources(CODE, vdd),
                                 amplifier=instance, load=ota.LOADS[name])
    stop = STEP_START + 2 * STEP_WIDTH
    control = AMPLIFIER_DECK.format(step=STEP, low=-STEP, high=STEP, start=STEP_START, width=STEP_WIDTH,
                                    period=2 * STEP_WIDTH, stop=stop, noise=NOISE if name == "ota" else "")
    run = f"model_{name}"
    figures, _ = spice.run(circuit + control, run)
    if "offset_v" not in figures:
        raise spice.SimulationError(f"{run}: no offset in the log")
    folder = spice.workdir(run)

    data = ota.read_ac(folder / "ac.txt")
    frequency = data["frequency"]
    gain = -data["v(out)"] / data["v(inn)"]
    loop = gain * data["v(sum)"] / data["v(out)"]
    gbw, _ = measure.ugf_pm(frequency, gain)
    loop_ugf, _ = measure.ugf_pm(frequency, loop)
    result = {
        "offset_v": figures["offset_v"],
        "gain": float(abs(gain[0])),
        "gbw_hz": gbw,
        "loop_ugf_hz": loop_ugf,
        "beta": float(abs(data["v(sum)"][0] / data["v(out)"][0])),
    }
    result.update(slew_rates(measure.read_wrdata(folder / "step.txt"), ota.VCM))
    if name == "ota":
        spectrum = measure.read_wrdata(folder / "noise.txt")
        result["noise_hz"] = measure.column(spectrum, "frequency").tolist()
        result["noise_v_per_rthz"] = measure.column(spectrum, "inoise_spectrum").tolist()
        result["output_noise_v_per_rthz"] = measure.column(spectrum, "onoise_spectrum").tolist()
    return result


def slew_rates(data, vcm):
    """Fall and rise rates of the follower's output steps, from 20 % to 80 % of each step."""
    time = measure.column(data, "time")
    out = measure.column(data, "v(out)") - vcm
    rates = {}
    for key, start, sign in (("slew_fall_v_per_s", STEP_START, -1), ("slew_rise_v_per_s", STEP_START + STEP_WIDTH, +1)):
        span = (time >= start) & (time <= start + STEP_WIDTH)
        before, after = -sign * STEP, sign * STEP
        if abs(out[span][-1] - after) > 0.02 * STEP:
            raise ValueError(f"{key}: the output ends {out[span][-1]:.4f} V, not near {after:.4f} V")
        levels = [before + share * (after - before) for share in (0.2, 0.8)]
        instants = [measure.crossings(time[span], out[span], level, sign) for level in levels]
        if any(found.size == 0 for found in instants):
            raise ValueError(f"{key}: the step does not cross 20 % and 80 %")
        rates[key] = 0.6 * 2 * STEP / (instants[1][0] - instants[0][0])
    return rates


def comparator(vdd):
    """The input difference at which Q changes, mean of the rising and falling ramps, and its hysteresis."""
    # one decision ahead of the ramps lets the latch start up
    levels = np.concatenate([THRESHOLD_LEVELS[:1], THRESHOLD_LEVELS, THRESHOLD_LEVELS[::-1]])
    points = [f"0 {ota.VCM + levels[0]:.6f}"]
    for index in range(1, levels.size):
        edge = index * PERIOD
        points.append(f"{edge:.9e} {ota.VCM + levels[index - 1]:.6f} {edge + 1e-9:.9e} {ota.VCM + levels[index]:.6f}")
    stop = (levels.size + 1) * PERIOD
    deck = COMPARATOR_DECK.format(vcm=ota.VCM, vdd=vdd, ramp=" ".join(points), half=PERIOD / 2,
                                  high=PERIOD / 2 - 2e-9, period=PERIOD, stop=stop)
    # The gate-current model is off, as in the modulator benches, because with it ngspice
    # stops this run at a clock edge at ss_1p08V_m20C ("timestep too small").
    spice.run(deck, "model_comparator", gate_current=False)
    data = measure.read_wrdata(spice.workdir("model_comparator") / "comparator.txt")

    # Q after the decision at PERIOD / 2 + k PERIOD, read 50 ns before the next one
    time = measure.column(data, "time")
    reads = PERIOD / 2 + PERIOD * np.arange(1, levels.size + 1) - 50e-9
    difference = measure.sample_at(time, measure.column(data, "v(inp)") - measure.column(data, "v(vcm)"),
                                   reads - PERIOD)[1:]
    bits = measure.bits_from_levels(measure.sample_at(time, measure.column(data, "v(q)"), reads), vdd)[1:]
    ramp = THRESHOLD_LEVELS.size
    thresholds, bands = [], []
    for part, inputs, start in ((bits[:ramp], difference[:ramp], 0), (bits[ramp:], difference[ramp:], 1)):
        # Near the threshold a decision can depend on the one before, so Q may change more
        # than once. The threshold is the middle of that band, from the first decision of
        # the new value to the last of the old. A clean change has no band: its threshold
        # lies between two steps of the ramp, 1 mV apart outside +-1 mV.
        decided = ''.join(str(bit) for bit in part)
        if part[0] != start or part[-1] == start:
            raise ValueError(f"the comparator's decisions over +-{COARSE[-1] * 1e3:.0f} mV do not go from "
                             f"{start} to {1 - start}: {decided}")
        first = np.flatnonzero(part != start)[0]
        last = np.flatnonzero(part == start)[-1]
        band = abs(inputs[last] - inputs[first]) if last > first else 0.0
        if band > BAND_LIMIT:
            raise ValueError(f"the comparator's decisions are undecided over {band * 1e3:.2f} mV: {decided}")
        thresholds.append(0.5 * (inputs[first] + inputs[last]))
        bands.append(float(band))
    return {"offset_v": float(np.mean(thresholds)), "hysteresis_v": float(thresholds[0] - thresholds[1]),
            "band_v": max(bands)}


def simulate():
    """Every block simulation, and the parameters file that they give, in the run folder."""
    vdd = float(spice.corner_setting("vdd"))
    temp = float(spice.corner_setting("temp"))
    values = {
        "corner": os.environ.get("SIGNOFF_CORNER") or "tt_1p20V_25C",
        "temperature_c": temp,
        "ota": amplifier("ota", vdd),
        "ota2": amplifier("ota2", vdd),
        "comparator": comparator(vdd),
    }
    path = spice.workdir("model") / parameters.FILE
    parameters.write(path, values)
    return path
