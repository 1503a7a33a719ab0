"""meissa_ctrl in Icarus: the self-checking testbench and the reset test."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "meissa_ctrl.sv"
BENCH = ROOT / "tests" / "logic" / "meissa_ctrl_tb.sv"
RESET_TEST = ROOT / "tests" / "logic" / "meissa_ctrl_reset_tb.sv"
SEED = 1
TIMEOUT = 300

BENCH_LINE = re.compile(r"meissa_ctrl_tb: checks=(\d+) failures=(\d+) seed=(-?\d+)")
RESET_LINE = re.compile(r"meissa_ctrl_reset_tb: checks=(\d+) unknown_outputs=(\d+) unknown_in_reset=(\d+)")


class BenchError(Exception):
    pass


def result_line(text, pattern, what):
    """The one line of text that matches pattern in full, as a tuple of ints."""
    found = [pattern.fullmatch(line.strip()) for line in text.splitlines() if line.strip().startswith(what + ":")]
    if not found:
        raise BenchError(f"{what}: no result line")
    if len(found) > 1:
        raise BenchError(f"{what}: {len(found)} result lines")
    if found[0] is None:
        raise BenchError(f"{what}: result line not understood")
    return tuple(int(value) for value in found[0].groups())


def parse_bench(text):
    checks, failures, seed = result_line(text, BENCH_LINE, "meissa_ctrl_tb")
    if checks == 0:
        raise BenchError("meissa_ctrl_tb: made no checks")
    if failures > checks:
        raise BenchError(f"meissa_ctrl_tb: {failures} failures in {checks} checks")
    return {"checks": checks, "failures": failures, "seed": seed}


def parse_reset(text):
    checks, unknown, in_reset = result_line(text, RESET_LINE, "meissa_ctrl_reset_tb")
    if checks == 0:
        raise BenchError("meissa_ctrl_reset_tb: made no checks")
    if unknown > 5 or in_reset > 5:
        raise BenchError("meissa_ctrl_reset_tb: more unknown bits than meissa_ctrl has outputs")
    return {"checks": checks, "unknown_outputs": unknown, "unknown_in_reset": in_reset}


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def simulate(folder, name, sources, plusargs=()):
    """Compile sources with iverilog and run them in vvp; returns vvp's output."""
    image = folder / f"{name}.vvp"
    compile_run = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                                 capture_output=True, text=True, timeout=TIMEOUT)
    (folder / f"{name}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"{name}: iverilog failed\n{compile_run.stderr.strip()}")

    run = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True,
                         timeout=TIMEOUT)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {run.returncode}\n{run.stderr.strip()}")
    return run.stdout


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    seed = int(os.environ.get("LOGIC_SEED", SEED))

    bench = parse_bench(simulate(folder, "meissa_ctrl_tb", [RTL, BENCH], [f"+seed={seed}"]))
    reset = parse_reset(simulate(folder, "meissa_ctrl_reset_tb", [RTL, RESET_TEST]))

    mismatches = [line for line in (folder / "meissa_ctrl_tb.log").read_text().splitlines()
                  if line.startswith("mismatch")]
    for line in mismatches[:5]:
        print(line)
    print(f"random sequence seed: {bench['seed']}")
    print(f"checks = {bench['checks']}")
    print(f"failures = {bench['failures']}")
    print(f"reset_checks = {reset['checks']}")
    print(f"unknown_in_reset = {reset['unknown_in_reset']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"{os.path.basename(__file__)}: {failure}", file=sys.stderr)
        sys.exit(1)
