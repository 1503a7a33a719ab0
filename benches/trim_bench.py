"""Bias trim as in production: one ITEST reading at 25 C and 1.20 V, then IB1 at the corner's supply."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meissa import production, spice  # noqa: E402
from meissa.trim import TARGET_AMPS, TrimError  # noqa: E402

DRIFT_TEMPS = (-20, 85)
IB1_CURRENT = "@n.xdut.xota.xmb.nsg13_lv_nmos[ids]"

# Bias devices that must stay saturated: cascodes, mirror outputs and the cascode-gate
# branches. Diode-connected devices (XMN1, XMCP, XMCU) are left out because their Vds is
# their own Vgs.
SATURATED = {
    "xmn2": "nmos", "xmn2c": "nmos",
    "xmp3": "pmos", "xmp3c": "pmos", "xmp4": "pmos", "xmp4c": "pmos",
    "xmcn": "nmos", "xmcnc": "nmos", "xmcs": "pmos",
    "xmt0": "nmos", "xmtc": "nmos",
    "xmq": "pmos", "xmqc": "pmos",
    "xmo1": "pmos", "xmo1c": "pmos", "xmo2": "pmos", "xmo2c": "pmos", "xmo3": "pmos", "xmo3c": "pmos",
}

# trim segments by bit, saturated only while their switch is on
SEGMENTS = {3: "xmt8", 2: "xmt4", 1: "xmt2", 0: "xmt1"}


def saturated_devices(code):
    devices = dict(SATURATED)
    for bit, name in SEGMENTS.items():
        if code >> bit & 1:
            devices[name] = "nmos"
    return devices


def trimmed_deck(vdd, code):
    devices = saturated_devices(code)
    lines = [production.settings(vdd, code)]
    for index, temp in enumerate((production.TEST_TEMP, *DRIFT_TEMPS)):
        lines += [f"option temp={temp}", "op", f"let ib1 = {IB1_CURRENT}", f'echo "ib1_amps_{index} = $&ib1"']
        for name, kind in devices.items():
            for quantity in ("vds", "vdss"):
                lines += [f"let {quantity} = @n.xdut.xbias.{name}.nsg13_lv_{kind}[{quantity}]",
                          f'echo "{quantity}_{name}_{index} = $&{quantity}"']
    return production.CIRCUIT + "\n.control\n" + "\n".join(lines) + "\n.endc\n"


def main():
    vdd = float(spice.corner_setting("vdd"))
    code, reading = production.trim_at_25c()

    figures, _ = spice.run(trimmed_deck(vdd, code), "trim_check")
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
        for name in saturated_devices(code):
            points[f"{name.upper()} at {temp} C"] = (figures[f"vds_{name}_{index}"], figures[f"vdss_{name}_{index}"])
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
