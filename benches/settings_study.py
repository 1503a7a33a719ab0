"""Short modulator runs under several simulator settings, for choosing the modulator benches' settings (outside CI)."""

import argparse
import concurrent.futures
import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meissa import measure, modulator, spice  # noqa: E402

CORNERS = ["tt_1p20V_25C", "ss_1p08V_85C", "ss_1p08V_m20C", "ff_1p32V_m20C"]

# name: (options, maximum step, PSP switches beyond the gate current)
QUIET = {"swigate": 0, "swign": 0, "swimpact": 0, "swgidl": 0}
SETTINGS = {
    "r3": ("method=gear reltol=1e-3", 50e-9, None),
    "r4": ("method=gear reltol=1e-4", 50e-9, None),
    "r5": ("method=gear reltol=1e-5", 50e-9, None),
    "r3s": ("method=gear reltol=1e-3", 5e-9, None),
    "r4s": ("method=gear reltol=1e-4", 5e-9, None),
    "r4t20": ("method=gear reltol=1e-4 trtol=20", 50e-9, None),
    "r4t50": ("method=gear reltol=1e-4 trtol=50", 50e-9, None),
    "r4trap": ("method=trap reltol=1e-4", 50e-9, None),
    "r4trap20": ("method=trap reltol=1e-4 trtol=20", 50e-9, None),
    "r4trapk": ("method=trap reltol=1e-4 klu", 50e-9, None),
    "r4trapk100": ("method=trap reltol=1e-4 klu", 100e-9, None),
    "r4trapkr": ("method=trap reltol=1e-4 klu rshunt=1e15", 50e-9, None),
    "r4trapkri": ("method=trap reltol=1e-4 klu rshunt=1e15 itl4=40", 50e-9, None),
    "r2e4trapkr": ("method=trap reltol=2e-4 klu rshunt=1e15", 50e-9, None),
    "r3e4trapkr": ("method=trap reltol=3e-4 klu rshunt=1e15", 50e-9, None),
    "r5e4trapkr": ("method=trap reltol=5e-4 klu rshunt=1e15", 50e-9, None),
    "r1e3trapkr": ("method=trap reltol=1e-3 klu rshunt=1e15", 50e-9, None),
    "r5kr": ("method=gear reltol=1e-5 klu rshunt=1e15", 50e-9, None),
    "r4q": ("method=gear reltol=1e-4", 50e-9, QUIET),
    "r4c": ("method=gear reltol=1e-4 chgtol=1e-13", 50e-9, None),
}
# the same settings on the leaves as signoff gives them, every finger its own instance
UNMERGED = {"r4u": "r4", "r4trapu": "r4trap"}

CYCLES = 64
FIRST = 16


def one(corner, setting, vin, cycles, first=FIRST):
    options, tmax, switches = SETTINGS[UNMERGED.get(setting, setting)]
    name = f"study-{corner}-{setting}-{vin:+.2f}"
    vdd = float(spice.corners()[corner]["vdd"])
    start = time.time()
    data = modulator.simulate(name, f"{{vcm+{vin}}}", cycles, probes=("i(vsup)",), options=options, tmax=tmax,
                              corner_name=corner, minutes=120, switches=switches,
                              merge=setting not in UNMERGED)
    seconds = time.time() - start
    log = (spice.workdir(name) / f"{name}.log").read_text()
    iterations = int(re.search(r"Transient iterations\s*=\s*(\d+)", log).group(1))
    points = int(re.search(r"Transient timepoints\s*=\s*(\d+)", log).group(1))
    count = cycles - first - 2
    row = {"corner": corner, "setting": setting, "vin": vin, "seconds": seconds,
           "iterations": iterations, "points": points}
    row.update(measure.loop_health(data, vdd, first, count))
    row["density"] = float(modulator.bits(data, vdd, first, count).mean())
    strobes = modulator.decision_strobes(data, vdd, first, count)
    row["power_uw"] = modulator.mean_power(data, vdd, strobes[0], strobes[-1]) * 1e6
    row.update(measure.integrator_steps(data, vdd, first, count - 1))
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--settings", default=",".join(SETTINGS))  # or names of UNMERGED
    parser.add_argument("--vin", default="0.03")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--parallel", type=int, default=3)
    parser.add_argument("--first", type=int, default=FIRST, help="decisions left out at the start")
    args = parser.parse_args()
    jobs = [(corner, setting, float(vin), args.cycles, args.first) for corner in args.corners.split(",")
            for setting in args.settings.split(",") for vin in args.vin.split(",")]

    columns = ["corner", "setting", "vin", "seconds", "iterations", "points", "q_flips", "wrong_decisions",
               "x1_swing_v", "x2_swing_v", "density", "power_uw", "x1_offset_v", "x1_bit_v", "x2_x1_gain",
               "x2_bit_v", "x1_residual_v", "x2_residual_v"]
    print(",".join(columns), flush=True)
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(args.parallel) as pool:
        futures = {pool.submit(one, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                row = future.result()
            except (spice.SimulationError, ValueError, AttributeError) as failure:
                failed += 1
                print(f"# {futures[future]} failed: {failure}", flush=True)
                continue
            print(",".join(f"{row[key]:.6g}" if isinstance(row[key], float) else str(row[key])
                           for key in columns), flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
