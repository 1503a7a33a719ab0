"""Block simulations that give the model its parameters at the corner."""

import os
import pathlib
import re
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

# int1's phases as networks held at DC for .noise: the levels of its switch controls and of
# int2's sampling switches on x1, 1 for on
PHASES = {
    "phi2_refp": dict(P1=0, P1D=0, P2=1, P2D=1, RP=1, RN=0),
    "phi2_refn": dict(P1=0, P1D=0, P2=1, P2D=1, RP=0, RN=1),
    "phi1": dict(P1=1, P1D=1, P2=0, P2D=0, RP=0, RN=0),
}

# Sources through the modulator bench's impedances, the trim at the reset code, IB2 into a
# diode as in the ota bench, and x1 loaded by int2's sampling side and the route to it, with
# int2's summing node taken as VCM.
NETWORK_DECK = """
.param vcm={vcm}
VDD VDD 0 {vdd}
VVCM VCMI 0 {{vcm}}
RVCM VCMI VCM 100
VREFP VRPI 0 {{vcm+0.3}}
RREFP VRPI VREFP 100
VREFN VRNI 0 {{vcm-0.3}}
RREFN VRNI VREFN 100
VVIN VINI 0 {{vcm}} ac 1
RVIN VINI VIN 1k
VTEST ITEST 0 0.3
{trim}
XLOAD2 IB2 IB2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
{controls}
XINT1 VDD 0 VIN VCM VREFP VREFN X1 P1 P1B P1D P1DB P2 P2B RP RPB RN RNB
+ TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST int1
XS6 X1 C2L P1D P1DB VDD 0 tgate
XS7 VCM C2L P2D P2DB VDD 0 tgate
XS11 C2R VCM P1 P1B VDD 0 tgate
XS12 C2R VCM P2 P2B VDD 0 tgate
XCS2 C2R C2L cap_cmim w=18.2u l=18.2u
XWX1 X1 0 cparasitic c=30f
XWC2L C2L 0 cparasitic c=10f
XWC2R C2R 0 cparasitic c=8f
.control
op
let x1 = v(x1)
echo "x1_v = $&x1"
noise v({plate},{other}) VVIN dec {points} {start} {stop} 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
"""

# x1's largest distance from VCM at the operating point, and the sweep
X1_OFF_VCM = 0.05
NOISE_START = 0.1
NOISE_STOP = 3e9
NOISE_POINTS = 20

# DC feedback of the op-amp, so that both phases have an operating point with x1 near VCM.
# An inductor, because a resistor large enough to leave the band alone would carry the
# input pair's gate current into a drop of volts. Its reactance passes Ci1's at 0.05 Hz.
FEEDBACK = "LDCFEEDBACK {out} {summing} 1T\n"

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
                                    period=2 * STEP_WIDTH, stop=stop)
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


def int1_nodes(text):
    """int1's op-amp output and summing node, the nets of Cs1, and the op-amp's instance, from the cell."""
    lines = spice.statements(text)
    found = {}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower().startswith("x") and words[-1].lower() == "core":
            found["core"] = words[0]
            found["summing"], found["out"] = words[4], words[5]
        elif words[0].lower() == "xcs1":
            found["plate"], found["other"] = words[1], words[2]
    missing = {"core", "plate"} - set(found)
    if missing:
        raise ValueError(f"int1: no {' and no '.join(sorted(missing))} instance (core, XCS1) found")
    return found


def int1_cell():
    """int1 with the held op-amp's DC feedback added before its .ends, and its nodes."""
    text = spice.expand(spice.ROOT / "cells" / "int1.spice")
    nodes = int1_nodes(text)
    end = re.search(r"^\.ends\b", text, re.IGNORECASE | re.MULTILINE)
    if not end:
        raise ValueError("int1: no .ends")
    feedback = FEEDBACK.format(out=nodes["out"], summing=nodes["summing"])
    return text[:end.start()] + feedback + text[end.start():], nodes


def network(phase, vdd):
    """The .noise spectrum of the voltage across Cs1 in one phase: frequency, whole and the op-amp's part."""
    cell, nodes = int1_cell()
    levels = PHASES[phase]
    controls = "\n".join(f"V{pin} {pin} 0 {vdd if on else 0}\nV{pin}B {pin}B 0 {0 if on else vdd}"
                         for pin, on in levels.items())
    deck = cell + NETWORK_DECK.format(vcm=ota.VCM, vdd=vdd, trim=production.trim_sources(CODE, vdd),
                                      controls=controls, plate=f"xint1.{nodes['plate']}",
                                      other=f"xint1.{nodes['other']}", points=NOISE_POINTS,
                                      start=NOISE_START, stop=NOISE_STOP)
    run = f"model_int1_{phase}"
    figures, _ = spice.run(deck, run)
    if "x1_v" not in figures or abs(figures["x1_v"] - ota.VCM) > X1_OFF_VCM:
        raise spice.SimulationError(f"{run}: x1 is {figures.get('x1_v')} V at the operating point, not near VCM")
    return network_spectra(spice.workdir(run) / "noise.raw", f"xint1.{nodes['core']}.".lower())


def noise_columns(path):
    """The vectors of an ASCII raw file of a .noise run, as (name, array) in the file's order.

    ngspice names some noise sources twice (a model's two flicker terms), so the names
    are not made keys here. A missing file, a short or complex file, unreadable or
    infinite numbers raise.
    """
    lines = pathlib.Path(path).read_text().splitlines()
    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = index + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise ValueError(f"{path}: no variables")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no count of variables and points") from None
    if header.get("Flags") != "real" or count < 2 or points < 2:
        raise ValueError(f"{path}: not a real table of two or more variables and points")
    names = [line.split()[1].lower() if len(line.split()) >= 3 else "" for line in lines[start:start + count]]
    if "" in names or len(lines) <= start + count or lines[start + count].strip() != "Values:":
        raise ValueError(f"{path}: garbled list of variables")
    words = " ".join(lines[start + count + 1:]).split()
    if len(words) != points * (count + 1):
        raise ValueError(f"{path}: {len(words)} values, not {points} points of {count}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if np.any(table[:, 0] != np.arange(points)) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: points out of order or values that are not finite")
    return [(name, table[:, index + 1]) for index, name in enumerate(names)]


def network_spectra(path, opamp):
    """Frequency, whole density and the op-amp's density (V/rtHz) from a .noise file of every device.

    Each device's own column is taken, not its columns per noise source. The devices whose
    name holds opamp are the op-amp's. Their squares must add up to the whole.
    """
    columns = noise_columns(path)
    names = [name for name, _ in columns]
    frequency = [values for name, values in columns if name == "frequency"]
    whole = [values for name, values in columns if name == "onoise_spectrum"]
    if not frequency or len(whole) != 1:
        raise ValueError(f"{path}: no frequency or no single onoise_spectrum")
    frequency, whole = frequency[0], whole[0]
    parts = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {name for name in parts if not any(name.startswith(other + "_") for other in parts if other != name)}
    if not devices:
        raise ValueError(f"{path}: no device's own noise (pts_per_summary missing?)")
    if any(names.count(name) > 1 for name in devices):
        raise ValueError(f"{path}: a device's noise written twice")
    power = {name: values ** 2 for name, values in columns if name in devices}
    opamp_power = sum((value for name, value in power.items() if opamp in name), np.zeros(frequency.size))
    if not np.any(opamp_power > 0):
        raise ValueError(f"{path}: no noise from devices named {opamp}")
    if np.max(np.abs(sum(power.values()) - whole ** 2) / whole ** 2) > 0.01:
        raise ValueError(f"{path}: the devices' noise does not add up to the whole")
    return {"noise_hz": frequency.tolist(), "total_v_per_rthz": whole.tolist(),
            "opamp_v_per_rthz": np.sqrt(opamp_power).tolist()}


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
        "int1": {phase: network(phase, vdd) for phase in PHASES},
    }
    path = spice.workdir("model") / parameters.FILE
    parameters.write(path, values)
    return path
