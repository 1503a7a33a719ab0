"""Short benches at the crossings of the specification's corner ranges, run by hand outside CI."""

import argparse
import concurrent.futures
import csv
import dataclasses
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meissa import spice  # noqa: E402

ROOT = spice.ROOT
OUT = ROOT / "build" / "crossings"
CONFIG = ROOT / "signoff" / "meissa.toml"
LIMITS = ROOT / "signoff" / "meissa.limits.toml"

BENCHES = ["startup", "trim", "ota", "ota2", "clkgen", "comparator", "tgate", "dacsel"]

# printed beside the judged figures in the table
SHOWN = ["trim.itest_ua", "trim.code", "trim.drift_pct", "ota.rc_gm6_mid", "ota2.rc_gm6_mid"]

# other work shares the machine, and every run has one ngspice thread
PARALLEL = 2

FAILED = re.compile(r"\berror\b|singular matrix|timestep too small", re.IGNORECASE)


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    passives: str
    vdd: float
    temp: float
    reason: str


CROSSINGS = [
    Crossing("ss_bcs_1p08V_m20C", "ss", "bcs", 1.08, -20,
             "the headroom corner (slow, cold, low supply) with the lightest capacitive loads"),
    Crossing("ff_wcs_1p08V_85C", "ff", "wcs", 1.08, 85,
             "fast and hot at low supply, where leakage is highest, with the heaviest loads"),
    Crossing("ff_wcs_1p32V_m20C", "ff", "wcs", 1.32, -20,
             "the fast locked corner with high-ohm rppd, where the untrimmed bias current is lowest"),
    Crossing("ss_bcs_1p32V_85C", "ss", "bcs", 1.32, 85,
             "slow, hot transistors with the smallest capacitors, for the op-amps' phase margin"),
    Crossing("sf_typ_1p08V_m20C", "sf", "typ", 1.08, -20,
             "slow NMOS and fast PMOS, cold at low supply, for the switches and the comparator"),
    Crossing("fs_typ_1p08V_m20C", "fs", "typ", 1.08, -20,
             "fast NMOS and slow PMOS, cold at low supply, for the switches and the comparator"),
]


@dataclasses.dataclass
class Result:
    crossing: str
    bench: str
    figures: dict
    failure: str = ""
    seconds: float = 0.0


def load_config():
    """Benches by name and the rows that judge them, from both configuration files."""
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows = limits.get("spec", []) + config.get("spec", [])
    return benches, config.get("spice", {}), rows


def judging(rows):
    """Rows that a single run at a corner can judge: no stretch, no samples, no corner list."""
    chosen = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in BENCHES or row.get("stretch") or row.get("samples") or row.get("corners"):
            continue
        chosen.append(row)
    return chosen


def conditions(bench, rows):
    """The scalar 'at' values that the rows on one bench ask for (trim runs at 25 C)."""
    found = {}
    for row in rows:
        if row["figure"].split(".")[0] != bench:
            continue
        for key, value in row.get("at", {}).items():
            if isinstance(value, list):
                raise SystemExit(f"row {row['name']}: a list in 'at' is not handled here")
            if found.get(key, value) != value:
                raise SystemExit(f"bench {bench}: rows disagree on {key}")
            found[key] = value
    return found


def header(crossing, temp, options):
    models = os.path.expandvars(spice.KIT_MODELS)
    lines = [
        f"* {crossing.name}",
        f".lib {models}/cornerMOSlv.lib mos_{crossing.process}",
        f".lib {models}/cornerRES.lib res_{crossing.passives}",
        f".lib {models}/cornerCAP.lib cap_{crossing.passives}",
    ]
    if options.get("options"):
        lines.append(f".option {options['options']}")
    lines += [f".temp {temp}", f".param vdd={crossing.vdd}"]
    return "\n".join(lines) + "\n"


def printed(text):
    """Every 'name = number' line, as printed, the last one winning."""
    found = {}
    for line in text.splitlines():
        match = spice.VALUE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def deck_body(path):
    """A deck without its title line, its .end and its .include lines of leaf cells."""
    leaves = {f"cells/{leaf}.spice" for leaf in spice.LEAVES}
    kept = []
    for line in path.read_text().splitlines(keepends=True)[1:]:
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match and match.group(1) in leaves:
            continue
        if re.match(r"^\s*\.end\s*$", line, re.IGNORECASE):
            break
        kept.append(line)
    return spice.resolve("".join(kept), ROOT)


def run_deck(crossing, bench, folder, head, params, minutes):
    extra = "".join(f".param {key}={value}\n" for key, value in params.items())
    text = f"{bench['name']} at {crossing.name}\n" + head + extra + spice.netlist() + deck_body(ROOT / bench["deck"])
    deck = folder / "run.sp"
    deck.write_text(text + ".end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=60 * minutes)
    return done


def environment(crossing, folder, head_path, temp, params):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if os.environ.get("SIGNOFF_NETLIST"):
        env["SIGNOFF_NETLIST"] = os.environ["SIGNOFF_NETLIST"]
    env.update(SIGNOFF_HEADER=str(head_path), SIGNOFF_CORNER=crossing.name, SIGNOFF_PROCESS=crossing.process,
               SIGNOFF_VDD=str(crossing.vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_DIR=str(folder))
    env.update({f"SIGNOFF_{key.upper()}": str(value) for key, value in params.items()})
    return env


def run_command(crossing, bench, folder, head_path, temp, params, minutes):
    env = environment(crossing, folder, head_path, temp, params)
    return subprocess.run(bench["command"], shell=True, cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60 * minutes)


def run_post(crossing, bench, folder, head_path, temp, params, done):
    """A deck's post script on what the deck wrote, its figures added to the deck's own output."""
    env = environment(crossing, folder, head_path, temp, params)
    post = subprocess.run(bench["post"], shell=True, cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=600)
    return subprocess.CompletedProcess(done.args, done.returncode or post.returncode,
                                       done.stdout + post.stdout, done.stderr + post.stderr)


def run_one(crossing, bench, rows, options, wanted):
    name = bench["name"]
    folder = OUT / crossing.name / name
    params = conditions(name, rows)
    temp = params.pop("temp", crossing.temp)
    head = header(crossing, temp, options)
    head_path = folder / "header.spice"
    head_path.write_text(head)
    minutes = bench.get("minutes", 30)

    start = time.monotonic()
    try:
        if "deck" in bench:
            done = run_deck(crossing, bench, folder, head, params, minutes)
            if "post" in bench and done.returncode == 0:
                done = run_post(crossing, bench, folder, head_path, temp, params, done)
        else:
            done = run_command(crossing, bench, folder, head_path, temp, params, minutes)
    except subprocess.TimeoutExpired:
        return Result(crossing.name, name, {}, f"timed out after {minutes} min", time.monotonic() - start)
    seconds = time.monotonic() - start

    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    figures = printed(done.stdout)
    problems = []
    if done.returncode != 0:
        problems.append(f"exit {done.returncode}")
    if "deck" in bench:
        problems += [line.strip() for line in log.splitlines() if FAILED.search(line)][:3]
    elif done.returncode != 0:
        problems += [line.strip() for line in done.stderr.splitlines() if line.strip()][-2:]
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        problems.append("no " + ", ".join(missing))
    return Result(crossing.name, name, figures, "; ".join(problems), seconds)


def verdict(row, value):
    """None if the figure holds, else a few words on how it misses."""
    number = float(value)
    if "min" in row and number < row["min"]:
        return f"below {row['min']}"
    if "max" in row and number > row["max"]:
        return f"above {row['max']}"
    # as signoff does, a lone max is not met by a negative figure
    if "max" in row and "min" not in row and number < 0:
        return "negative against a lone max"
    return None


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " ".join(parts)


def table(results, crossings, rows):
    """An RST simple table: one line per figure, one column per crossing."""
    figures = [(row["figure"], limit_text(row)) for row in rows]
    figures += [(figure, "") for figure in SHOWN]
    figures.sort(key=lambda item: (BENCHES.index(item[0].split(".")[0]), item[0]))
    header_row = ["figure", "limit"] + [crossing.name for crossing in crossings]
    body = []
    for figure, limit in figures:
        bench, key = figure.split(".")
        cells = [figure, limit]
        for crossing in crossings:
            result = results[crossing.name, bench]
            cells.append(result.figures.get(key, "failed" if result.failure else "missing"))
        body.append(cells)
    widths = [max(len(line[column]) for line in [header_row] + body) for column in range(len(header_row))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header_row, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    lines.append(rule)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="crossings to run (default: all)")
    parser.add_argument("--leaves", help="the leaf cells as a signoff run handed them to a bench (its "
                        "cells.spice, with core extracted), in place of the schematics")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="simulations at a time")
    arguments = parser.parse_args()
    crossings = [crossing for crossing in CROSSINGS if not arguments.names or crossing.name in arguments.names]
    unknown = set(arguments.names) - {crossing.name for crossing in CROSSINGS}
    if unknown:
        parser.error("unknown crossing " + ", ".join(sorted(unknown)))

    # the leaves come from the schematics, or from the netlist named by --leaves, never from
    # a netlist that signoff left in the environment
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        del os.environ[key]
    if arguments.leaves:
        leaves = pathlib.Path(arguments.leaves).resolve()
        if not leaves.is_file():
            parser.error(f"{leaves}: no such netlist")
        os.environ["SIGNOFF_NETLIST"] = str(leaves)

    benches, options, rows = load_config()
    rows = judging(rows)
    wanted = {bench: [row["figure"].split(".")[1] for row in rows if row["figure"].split(".")[0] == bench]
              for bench in BENCHES}
    for figure in SHOWN:
        bench, key = figure.split(".")
        wanted[bench].append(key)

    # spice.workdir writes each folder's .spiceinit (one thread, the kit's OSDI models)
    for crossing in crossings:
        os.environ["SIGNOFF_DIR"] = str(OUT / crossing.name)
        for name in BENCHES:
            spice.workdir(name)
    del os.environ["SIGNOFF_DIR"]

    for crossing in crossings:
        print(f"{crossing.name:20s} {crossing.reason}")
    print(flush=True)

    start = time.monotonic()
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.parallel) as pool:
        jobs = [pool.submit(run_one, crossing, benches[name], rows, options, wanted[name])
                for crossing in crossings for name in BENCHES]
        for job in concurrent.futures.as_completed(jobs):
            result = job.result()
            results[result.crossing, result.bench] = result
            state = f"FAILED: {result.failure}" if result.failure else "done"
            print(f"{result.crossing:20s} {result.bench:11s} {result.seconds:7.1f} s  {state}", flush=True)
    wall = time.monotonic() - start

    with open(OUT / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "figure", "value"])
        for crossing in crossings:
            for name in BENCHES:
                result = results[crossing.name, name]
                for key, value in result.figures.items():
                    writer.writerow([crossing.name, name, key, value])

    # a bench that logged a failure is a miss even where it printed every figure
    misses = [f"{name} at {crossing.name}: {results[crossing.name, name].failure}"
              for crossing in crossings for name in BENCHES
              if results[crossing.name, name].failure and results[crossing.name, name].figures]
    for crossing in crossings:
        for row in rows:
            bench, key = row["figure"].split(".")
            result = results[crossing.name, bench]
            if key in result.figures:
                how = verdict(row, result.figures[key])
                if how:
                    misses.append(f"{row['name']} at {crossing.name}: {row['figure']} = {result.figures[key]}, {how}")
            else:
                misses.append(f"{row['name']} at {crossing.name}: {bench} did not run ({result.failure})")

    print()
    print(table(results, crossings, rows))
    print()
    print(f"{len(misses)} misses" if misses else "no misses")
    for miss in misses:
        print("  " + miss)
    print(f"wall time {wall:.0f} s, logs and figures.csv in {OUT.relative_to(ROOT)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
