"""Bias trim as in production: one ITEST reading at 25 C and 1.20 V, then IB1 at the corner's supply."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meissa import production, spice  # noqa: E402
from meissa.trim import TARGET_AMPS, TrimError  # noqa: E402

DRIFT_TEMPS = (-20, 85)
IB1_CURRENT = "@n.xdut.xota.xmb.nsg13_lv_nmos[ids]"


def trimmed_deck(vdd, code):
    lines = [production.settings(vdd, code)]
    for index, temp in enumerate((production.TEST_TEMP, *DRIFT_TEMPS)):
        lines += [f"option temp={temp}", "op", f"let ib1 = {IB1_CURRENT}", f'echo "ib1_amps_{index} = $&ib1"']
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

    print(f"itest_ua = {reading * 1e6:.5g}")
    print(f"code = {code}")
    print(f"ib1_ua = {at_trim * 1e6:.5g}")
    print(f"error_pct = {error:.4g}")
    print(f"drift_pct = {drift:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, TrimError, KeyError) as failure:
        print(f"trim bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
