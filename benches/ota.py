"""Op-amp open-loop response, PSRR, noise and pole-zero placement with its integrating-phase load, after a 25 C trim."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meissa import measure, production, spice  # noqa: E402

VCM = 0.55

# Integrating-phase (phi2) loads, as int1 and int2 connect them, with both reference switches
# of the DAC bit on the sampling capacitor's free plate and one of them on (BITS). In the integrator the summing
# node is the op-amp's own inverting gate, but here that gate is driven through the injection
# source, so XCIN stands for its capacitance on SUM: Cgb + Cgs/2 of the 400 um2 input device
# is about 0.78 pF at tt (0.71 pF at ss, -20 C). ota2's input device adds about 30 fF, which
# is left out.
LOADS = {
    "ota": """
XCI SUM LOADOUT cap_cmim w=103.2u l=103.2u
XCIN SUM 0 cap_cmim w=22.8u l=22.8u
XS5 CSR SUM VDD 0 VDD 0 tgate
XCS CSR CSL cap_cmim w=51.6u l=51.6u
XRS CSW CSL 0 rppd w=0.5u l=24u b=3
XS2 VREFP CSW ENP ENPB VDD 0 tgate
XS3 VREFN CSW ENN ENNB VDD 0 tgate
XW1 CSL 0 cparasitic c=60f
XW5 CSW 0 cparasitic c=20f
XCL LOADOUT 0 cap_cmim w=29.95u l=29.95u
XW2 CSR 0 cparasitic c=10f
XW3 SUM 0 cparasitic c=10f
XW4 LOADOUT 0 cparasitic c=50f
""",
    "ota2": """
XCI SUM LOADOUT cap_cmim w=36.5u l=36.5u
XS12 C2R SUM VDD 0 VDD 0 tgate
XCS C2R C2L cap_cmim w=18.2u l=18.2u
XCD C2R CDL cap_cmim w=12.85u l=12.85u
XS7 VCM C2L VDD 0 VDD 0 tgate
XS9 VREFP CDL ENP ENPB VDD 0 tgate
XS10 VREFN CDL ENN ENNB VDD 0 tgate
XCMP VDD 0 LOADOUT VCM 0 CQ CQB comparator
XW1 C2L 0 cparasitic c=10f
XW2 CDL 0 cparasitic c=5f
XW3 C2R 0 cparasitic c=8f
XW4 SUM 0 cparasitic c=8f
XW5 LOADOUT 0 cparasitic c=30f
XCL2 LOADOUT 0 cap_cmim w=25.8u l=25.8u
""",
}

# the op-amp under test, with the bias block in core
AMPLIFIERS = {
    "ota": ("XCORE VDD 0 VCM INN OUT TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST core\n"
            "XLOAD2 IB2 IB2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u\n",
            "xcore.xota"),
    "ota2": ("XCORE VDD 0 VCM CORESUM COREOUT TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST core\n"
             "RCORE COREOUT CORESUM 1k\n"
             "XAMP VDD 0 VCM INN OUT IB2 ota2\n",
             "xamp"),
}

# Where the compensation sits: the cell, the nets of the Miller capacitor and of the load-pole
# node, and the devices on that node. Each amplifier takes the first row whose cell holds a
# cap_cmim between those nets. A drawn core, whose extracted netlist is flat, gets a row of
# its own (cell core, path xcore, its own net and device names) ahead of the schematic's.
# Its devices are numbered anew on every extraction, so they are given by their nets as
# (model, gate, one channel end, the other) and every finger that matches is taken.
EXTRACTED_CORE = dict(cell="core", path="xcore", output="OUT", nulling="xota_nc", gate="xota_n1",
                      stage=("pmos", "xota_n1", "OUT", "VDD"),
                      resistor=("pmos", "xota_g9", "xota_n1", "xota_nc"),
                      mirror=("pmos", "xota_d1", "xota_n1", "VDD"),
                      diode=("pmos", "xota_d1", "xota_d1", "VDD"),
                      copy=("pmos", "xota_g13", "xota_g13", "VDD"),
                      pair=("nmos", "INP", "xota_n1", "xota_tail"),
                      sink=("nmos", "ib1", "xota_g9", "VSS"),
                      replica="xota_g9")
COMPENSATION = {
    "ota": [EXTRACTED_CORE,
            dict(cell="ota", path="xcore.xota", output="OUT", nulling="NC", gate="N1",
                 stage="xm6", resistor="xm9", mirror="xm4", diode="xm3", copy="xm13", pair="xm2",
                 sink="xm8", replica="G9")],
    "ota2": [dict(cell="ota2", path="xamp", output="OUT", nulling="NC", gate="N1",
                  stage="xm6", resistor="xm9", mirror="xm4", diode="xm3", copy="xm13", pair="xm2",
                  sink="xm8", replica="G9")],
}
DEVICES = ("stage", "resistor", "mirror", "diode", "copy", "pair", "sink")

# output levels, x1's range about VCM
SWING = 0.26
OUTPUTS = {"low": -SWING, "mid": 0.0, "high": SWING}

# The reference bit picks the switch in the load. The VREFN switch has 0.6 to 1.6 kOhm over
# the corners against 2.6 to 6.3 kOhm for VREFP, so it loads the load pole more, and both
# bits are judged.
BITS = {"": "VREFP", "_refn": "VREFN"}
LEVELS = {f"{output}{suffix}": (shift, reference) for suffix, reference in BITS.items()
          for output, shift in OUTPUTS.items()}

# the amplifier with its load and the sources; the feedback (VINJ) is left to the deck
CIRCUIT = """
.param vcm={vcm}
.options method=gear
VDD VDD 0 {vdd}
VVCM VCM 0 {{vcm}} ac 1
VREFP VREFP 0 {{vcm+0.3}}
VREFN VREFN 0 {{vcm-0.3}}
VENP ENP 0 {vdd}
VENPB ENPB 0 0
VENN ENN 0 0
VENNB ENNB 0 {vdd}
VTEST ITEST 0 0.3
{trim}
{amplifier}
VLOAD OUT LOADOUT 0
{load}
RSUM SUM VCM 1T
"""

DECK = CIRCUIT + """
* Unity feedback through a voltage injection into the inverting input's gate, which
* draws no current, so -v(out)/v(inn) is the open-loop gain with the DC point held.
* Its DC value moves the output away from VCM while the input pair stays at VCM.
VINJ INN OUT 0 ac 1
.control
set wr_singlescale
set wr_vecnames

* input-referred noise at VCM, integrated over the signal band
noise v(out) VVCM dec 20 0.5 250
setplot noise2
print inoise_total onoise_total
alter VVCM acmag = 0
{levels}
.endc
"""

LEVEL = """
* output at {name}
alter VINJ dc = {shift}
alter VENP dc = {enp}
alter VENPB dc = {enpb}
alter VENN dc = {enn}
alter VENNB dc = {ennb}
alter VINJ acmag = 1
alter VDD acmag = 0
op
{values}
ac dec 40 100 1g
wrdata ac_{name}.txt v(out) v(inn) v(sum) i(vload)
alter VINJ acmag = 0
alter VDD acmag = 1
ac dec 20 100 1meg
wrdata psrr_{name}.txt v(out)
"""

# operating-point values, each printed as 'name = value': a vector, or a device's parameter
# summed over its fingers (averaged where marked)
OPERATING = [
    ("vout", "v(out)"),
    ("vds8", "v({path}.{replica})"),
    ("vdsat8", [("sink", "nmos", "vdss", "mean")]),
    ("gm6", [("stage", "pmos", "gm", "sum")]),
    ("gds9", [("resistor", "pmos", "gds", "sum")]),
    ("supply", [("diode", "pmos", "ids", "abs"), ("mirror", "pmos", "ids", "abs"),
                ("stage", "pmos", "ids", "abs"), ("copy", "pmos", "ids", "abs")]),
]
# load-pole node: M6's whole gate, the mirror's and the pair's drains, M9's side of its gate
NODE_CAPACITANCES = [
    ("stage", "pmos", ["cgg", "cgsol", "cgdol"]),
    ("mirror", "pmos", ["cdd", "cjd", "cgdol"]),
    ("pair", "nmos", ["cdd", "cjd", "cgdol"]),
    ("resistor", "pmos", ["cgd", "cgdol"]),
]

def read_ac(path):
    """wrdata of an AC run: frequency and complex vectors, by name.

    With wr_singlescale each vector takes two columns, real and imaginary, and
    its name heads both.
    """
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names, rows = lines[0], np.array(lines[1:], dtype=float)
    vectors = names[1::2]
    if rows.ndim != 2 or rows.shape[1] != len(names) or names[2::2] != vectors:
        raise ValueError(f"{path}: columns {names} do not pair up")
    result = {"frequency": rows[:, 0]}
    for index, name in enumerate(vectors):
        result[name.lower()] = rows[:, 1 + 2 * index] + 1j * rows[:, 2 + 2 * index]
    return result


def at(frequency, values, target):
    """A complex response at one frequency, interpolated in log f."""
    return np.interp(np.log(target), np.log(frequency), values.real) + \
        1j * np.interp(np.log(target), np.log(frequency), values.imag)


def compensation(amplifier, netlist):
    """The amplifier's compensation row whose cell holds the Miller capacitor, and the capacitor's names."""
    tried = []
    for row in COMPENSATION[amplifier]:
        try:
            found = measure.instances_between(netlist, row["cell"], row["output"], row["nulling"], "cap_cmim")
        except ValueError as error:
            tried.append(str(error))
            continue
        if found:
            return row, found
        tried.append(f"no cap_cmim between {row['output']} and {row['nulling']} in {row['cell']}")
    raise SystemExit("Miller capacitor not found in the simulated netlist: " + "; ".join(tried))


def fingers(netlist, row):
    """Instance names of each device of a compensation row, every finger of a device given by its nets."""
    found = {}
    for field in DEVICES:
        spec = row[field]
        if isinstance(spec, str):
            found[field] = [spec.lower()]
            continue
        model, gate, *ends = (word.lower() for word in spec)
        names = measure.mos_fingers(netlist, row["cell"], model, gate, *ends)
        if not names:
            raise SystemExit(f"no {model} with gate {gate} between {ends[0]} and {ends[1]} in {row['cell']}")
        found[field] = names
    return found


def plain_capacitance(netlist, cell, net):
    """The sum of the plain C elements with one end on a net, in farads (an extraction's wiring)."""
    total = 0.0
    for line in measure.subckt_lines(netlist, cell)[1:]:
        words = line.split()
        if words[0][0].lower() == "c" and net.lower() in (word.lower() for word in words[1:3]):
            if len(words) < 4:
                raise ValueError(f"capacitor without a value: {line}")
            total += spice.spice_number(words[3])
    return total


def parameter(row, devices, field, kind, name, combine):
    """A device parameter from the simulator, summed over the device's fingers."""
    terms = [f"@n.{row['path']}.{instance}.nsg13_lv_{kind}[{name}]" for instance in devices[field]]
    text = " + ".join(terms)
    if combine == "mean":
        return f"({text}) / {len(terms)}"
    return f"abs({text})" if combine == "abs" else f"({text})"


def level_lines(row, devices, capacitors, wiring, wiring_farads):
    """Control lines that print the operating point's values for one output level."""
    lines = []
    for name, vector in OPERATING:
        if isinstance(vector, str):
            vector = vector.format(**row)
        else:
            vector = " + ".join(parameter(row, devices, *probe) for probe in vector)
        lines.append(f"let {name} = {vector}")
        lines.append(f'echo "{name} = $&{name}"')
    node = []
    for field, kind, parameters in NODE_CAPACITANCES:
        node += [parameter(row, devices, field, kind, name, "sum") for name in parameters]
    node += [f"@c.{row['path']}.{name.lower()}.c1[capacitance]" for name in wiring]
    node.append(f"{wiring_farads:.6e}")
    lines.append("let c1 = " + " + ".join(node))
    lines.append("let cc = " + " + ".join(f"@c.{row['path']}.{name.lower()}.c1[capacitance]" for name in capacitors))
    lines += ['echo "c1 = $&c1"', 'echo "cc = $&cc"']
    return "\n".join(lines)


def level_values(log):
    """The operating-point values of each level, in the order the levels ran."""
    names = [name for name, _ in OPERATING] + ["c1", "cc"]
    found = {name: [float(value) for value in re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)]
             for name in names}
    counts = {name: len(values) for name, values in found.items()}
    if set(counts.values()) != {len(LEVELS)}:
        raise SystemExit(f"operating point values missing: {counts}")
    return [{name: found[name][index] for name in names} for index in range(len(LEVELS))]


def pole_load(op, rc, frequency, admittance, ugf):
    """The load and the load pole read at 100 kHz, at the unity-gain frequency and at the pole.

    The switches in series with the sampling capacitors make the load's capacitance
    fall and its conductance rise between 100 kHz and the load pole, so the pole is
    found with the load read at it (measure.load_pole).  The pole recomputed with
    the load at the unity-gain frequency is printed beside it as a cross-check.
    Returns the readings and None, or the readings at 100 kHz and at the unity-gain
    frequency and the reason the pole was not found.  Garbled data raises ValueError.
    """
    arguments = (op["gm6"], rc, op["cc"], op["c1"])
    _, capacitance = measure.load_reading(frequency, admittance, 1e5)
    zero, pole_100k, _ = measure.pole_zero(*arguments, capacitance)
    conductance_ugf, capacitance_ugf = measure.load_reading(frequency, admittance, ugf)
    _, pole_ugf, _ = measure.pole_zero(*arguments, capacitance_ugf, conductance_ugf)
    reading = dict(capacitance_100k=capacitance, pole_100k=pole_100k, zero=zero, pole_ugf=pole_ugf)
    try:
        found = measure.load_pole(*arguments, frequency, admittance)
    except ValueError as error:
        return reading, str(error)
    return dict(reading, **found), None


def enables(reference, vdd):
    """Gate levels of the two reference switches with the one to reference on."""
    on = reference == "VREFP"
    return dict(enp=vdd if on else 0.0, enpb=0.0 if on else vdd, enn=0.0 if on else vdd, ennb=vdd if on else 0.0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("amplifier", choices=sorted(AMPLIFIERS))
    amplifier = parser.parse_args().amplifier
    vdd = float(spice.corner_setting("vdd"))
    netlist = spice.netlist()
    row, capacitors = compensation(amplifier, netlist)
    devices = fingers(netlist, row)
    wiring = measure.instances_between(netlist, row["cell"], row["gate"], "VSS", "cparasitic")
    wiring_farads = plain_capacitance(netlist, row["cell"], row["gate"])

    code, reading = production.trim_at_25c()
    print(f"trim reading {reading * 1e6:.4f} uA, code {code}")
    instance, path = AMPLIFIERS[amplifier]
    values = level_lines(row, devices, capacitors, wiring, wiring_farads)
    levels = "".join(LEVEL.format(name=name, shift=-shift, values=values, **enables(reference, vdd))
                     for name, (shift, reference) in LEVELS.items())
    common = dict(vcm=VCM, vdd=vdd, trim=production.trim_sources(code, vdd), amplifier=instance,
                  load=LOADS[amplifier], levels=levels)

    _, log = spice.run(DECK.format(**common), amplifier)
    noise = measure.noise_total(log)
    figures = {}
    unsettled = {}
    for (name, (shift, _)), op in zip(LEVELS.items(), level_values(log)):
        # A failed operating point can land on a railed or dead state: refuse it.
        target = VCM + shift
        if abs(op["vout"] - target) > 0.02 or op["gm6"] < 20e-6:
            raise SystemExit(f"operating point at {name} is not the follower's: out {op['vout']:.4f} V "
                             f"against {target:.4f} V, gm6 {op['gm6'] * 1e6:.2f} uS")
        if not 0.05e-12 < op["cc"] < 5e-12:
            raise SystemExit(f"Miller capacitance {op['cc']:.4g} F read from the simulator is implausible")

        # open loop with the phi2 load
        data = read_ac(spice.workdir(amplifier) / f"ac_{name}.txt")
        frequency = data["frequency"]
        gain = -data["v(out)"] / data["v(inn)"]
        loop = gain * data["v(sum)"] / data["v(out)"]
        ugf, pm = measure.ugf_pm(frequency, gain)
        loop_ugf, loop_pm = measure.ugf_pm(frequency, loop)
        rc = 1.0 / op["gds9"]
        admittance = data["i(vload)"] / data["v(out)"]

        # follower with VDD ripple
        ripple = read_ac(spice.workdir(amplifier) / f"psrr_{name}.txt")
        figures[name] = dict(
            ugf_mhz=ugf / 1e6, pm_deg=pm, loop_ugf_mhz=loop_ugf / 1e6, loop_pm_deg=loop_pm,
            a0_db=20 * np.log10(abs(gain[0])),
            psrr_1k_db=measure.psrr_db(at(ripple["frequency"], ripple["v(out)"], 1e3)),
            psrr_100k_db=measure.psrr_db(at(ripple["frequency"], ripple["v(out)"], 1e5)),
            # headroom rule: VDD >= Vsg6 + Vsg9 + Vds(sink) + 50 mV, read as the sink's spare Vds
            headroom_mv=(op["vds8"] - op["vdsat8"] - 0.05) * 1e3,
            supply_ua=op["supply"] * 1e6, cc_pf=op["cc"] * 1e12, c1_pf=op["c1"] * 1e12,
            rc_kohm=rc / 1e3, gm6_us=op["gm6"] * 1e6, rc_gm6=rc * op["gm6"])

        # the load and the load pole, read at 100 kHz and at the pole
        try:
            load, error = pole_load(op, rc, frequency, admittance, ugf)
        except ValueError as garbled:
            raise SystemExit(f"load at {name}: {garbled}")
        figures[name].update(load_100k_pf=load["capacitance_100k"] * 1e12, fz_mhz=load["zero"] / 1e6,
                             fp2_100k_mhz=load["pole_100k"] / 1e6, fp2_ugf_mhz=load["pole_ugf"] / 1e6)
        if error:
            unsettled[name] = error
            continue
        figures[name].update(
            load_pf=load["capacitance"] * 1e12, load_us=load["conductance"] * 1e6,
            cc_over_cl=op["cc"] / load["capacitance"], fp2_mhz=load["pole"] / 1e6, pz_ratio=load["ratio"])

    print(f"code = {code}")
    print("noise: an estimate from .noise, input-referred, output at VCM, 0.5 to 250 Hz")
    print(f"noise_uvrms = {noise * 1e6:.3f}")
    sides = dict(ugf_mhz="min", pm_deg="min", loop_ugf_mhz="min", loop_pm_deg="min", a0_db="min",
                 psrr_1k_db="min", psrr_100k_db="min", headroom_mv="min", load_100k_pf="min")
    if not unsettled:
        sides.update(load_pf="min", cc_over_cl="max", pz_ratio="ratio")
    for figure, side in sides.items():
        per_level = {name: values[figure] for name, values in figures.items()}
        level, value = measure.worst(per_level, side)
        print(f"{figure} = {value:.4f}")
        for name in LEVELS:
            print(f"{figure}_{name} = {per_level[name]:.4f}")
    # current from VDD into the op-amp's own branches; its bias diode is fed by the bias block
    print(f"supply_ua = {figures['mid']['supply_ua']:.4f}")
    for figure in ("supply_ua", "cc_pf", "c1_pf", "rc_kohm", "gm6_us", "rc_gm6", "fz_mhz", "fp2_100k_mhz",
                   "fp2_ugf_mhz"):
        for name in LEVELS:
            print(f"{figure}_{name} = {figures[name][figure]:.4f}")

    # Without the load pole at every level the pole-zero and Cc/CL figures are left out,
    # so that their rows fail, while the figures of the AC runs still print.
    if unsettled:
        for name, error in unsettled.items():
            print(f"load pole at {name}: {error}", file=sys.stderr)
        return
    ratios = [values["pz_ratio"] for values in figures.values()]
    print(f"pz_ratio_min = {min(ratios):.4f}")
    print(f"pz_ratio_max = {max(ratios):.4f}")
    for figure in ("load_us", "fp2_mhz"):
        for name in LEVELS:
            print(f"{figure}_{name} = {figures[name][figure]:.4f}")


if __name__ == "__main__":
    main()
