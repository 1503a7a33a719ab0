"""Bias trim as in production: one ITEST reading at 25 C and 1.20 V, then IB1 at the corner's supply."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meissa import measure, production, spice  # noqa: E402
from meissa.trim import TARGET_AMPS, TrimError  # noqa: E402

DRIFT_TEMPS = (-20, 85)

# Bias devices that must stay saturated, by their nets in the bias block (model, gate, drain,
# source): cascodes, mirror outputs and the cascode-gate branches. Diode-connected devices
# (XMN1, XMCP, XMCU) are left out because their Vds is their own Vgs.
SATURATED = {
    "xmn2": ("nmos", "nbias", "ndrain", "rsource"), "xmn2c": ("nmos", "ncas", "pbias", "ndrain"),
    "xmp3": ("pmos", "pbias", "p3", "VDD"), "xmp3c": ("pmos", "pcas", "pbias", "p3"),
    "xmp4": ("pmos", "pbias", "p4", "VDD"), "xmp4c": ("pmos", "pcas", "nbias", "p4"),
    "xmcn": ("nmos", "nbias", "pcasn", "VSS"), "xmcnc": ("nmos", "ncas", "pcas", "pcasn"),
    "xmcs": ("pmos", "pbias", "ncas", "VDD"),
    "xmt0": ("nmos", "nbias", "trimsum", "VSS"), "xmtc": ("nmos", "ncas", "mirror", "trimsum"),
    "xmq": ("pmos", "mirror", "pq", "VDD"), "xmqc": ("pmos", "pcas", "mirror", "pq"),
    "xmo1": ("pmos", "mirror", "po1", "VDD"), "xmo1c": ("pmos", "pcas", "IB1", "po1"),
    "xmo2": ("pmos", "mirror", "po2", "VDD"), "xmo2c": ("pmos", "pcas", "IB2", "po2"),
    "xmo3": ("pmos", "mirror", "po3", "VDD"), "xmo3c": ("pmos", "pcas", "ITEST", "po3"),
}

# trim segments by bit, saturated only while their switch is on
SEGMENTS = {3: ("xmt8", "seg8"), 2: ("xmt4", "seg4"), 1: ("xmt2", "seg2"), 0: ("xmt1", "seg1")}

# the op-amp's bias diode, which carries IB1
DIODE = ("xota", "xmb", ("nmos", "IB1", "IB1", "VSS"))

# nets of core itself, which keep their names in an extraction
CORE_NETS = {"vdd", "vss", "ib1", "ib2", "itest"}


def saturated_devices(code):
    devices = dict(SATURATED)
    for bit, (name, segment) in SEGMENTS.items():
        if code >> bit & 1:
            devices[name] = ("nmos", "nbias", segment, "VSS")
    return devices


def instances(netlist, block, name, nets):
    """ngspice paths of a device of core, in the schematic or in its flat extraction.

    In the schematic the device is XDUT's block instance's own.  An extraction is flat,
    numbers its devices anew and names an inner net of a block BLOCK_NET, so there the
    device is every finger with the same model and nets.
    """
    lines = measure.subckt_lines(netlist, "core")[1:]
    if any(line.split()[0].lower() == block for line in lines):
        return [f"xdut.{block}.{name}"]
    model, gate, *ends = nets
    flat = [net if net.lower() in CORE_NETS else f"{block}_{net}" for net in (gate, *ends)]
    found = measure.mos_fingers(netlist, "core", model, *flat)
    if not found:
        raise spice.SimulationError(f"no {model} {name.upper()} (gate {flat[0]}, channel {flat[1]} to {flat[2]}) "
                                    "in the extracted core")
    return [f"xdut.{instance}" for instance in found]


def trimmed_deck(netlist, vdd, code):
    devices = {name: (nets[0], instances(netlist, "xbias", name, nets))
               for name, nets in saturated_devices(code).items()}
    block, name, nets = DIODE
    diode = " + ".join(f"@n.{path}.nsg13_lv_nmos[ids]" for path in instances(netlist, block, name, nets))
    lines = [production.settings(vdd, code)]
    for index, temp in enumerate((production.TEST_TEMP, *DRIFT_TEMPS)):
        lines += [f"option temp={temp}", "op", f"let ib1 = {diode}", f'echo "ib1_amps_{index} = $&ib1"']
        for name, (kind, paths) in devices.items():
            for finger, path in enumerate(paths):
                for quantity in ("vds", "vdss"):
                    lines += [f"let {quantity} = @n.{path}.nsg13_lv_{kind}[{quantity}]",
                              f'echo "{quantity}_{name}_{finger}_{index} = $&{quantity}"']
    return production.CIRCUIT + "\n.control\n" + "\n".join(lines) + "\n.endc\n", devices


def main():
    vdd = float(spice.corner_setting("vdd"))
    code, reading = production.trim_at_25c()

    deck, devices = trimmed_deck(spice.netlist(), vdd, code)
    figures, _ = spice.run(deck, "trim_check")
    temps = (production.TEST_TEMP, *DRIFT_TEMPS)
    currents = [figures[f"ib1_amps_{index}"] for index in range(len(temps))]
    for temp, amps in zip(temps, currents):
        production.sane(f"IB1 at {temp} C", amps)

    at_trim = currents[0]
    error = abs(at_trim - TARGET_AMPS) / TARGET_AMPS * 100
    drift = max(abs(amps - at_trim) for amps in currents[1:]) / at_trim * 100

    # a device that the log lacks raises KeyError, so the bench fails
    points = {}
    for index, temp in enumerate(temps):
        for name, (_, paths) in devices.items():
            for finger in range(len(paths)):
                key = f"{name}_{finger}_{index}"
                label = f"{name.upper()} at {temp} C" + (f" (finger {finger})" if len(paths) > 1 else "")
                points[label] = (figures[f"vds_{key}"], figures[f"vdss_{key}"])
    margin, worst = production.saturation_margin(points)

    print(f"itest_ua = {reading * 1e6:.5g}")
    print(f"code = {code}")
    print(f"ib1_ua = {at_trim * 1e6:.5g}")
    print(f"error_pct = {error:.4g}")
    print(f"drift_pct = {drift:.4g}")
    print(f"cascode_margin_mv = {margin * 1e3:.4g}")
    print(f"smallest saturation margin: {worst}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, TrimError, KeyError, ValueError) as failure:
        print(f"trim bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
