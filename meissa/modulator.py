"""Whole-modulator transients in the chip setting of benches/modulator.inc."""

import os
import pathlib
import re
import resource
import shutil
import subprocess

import numpy as np

from meissa import measure, spice

PERIOD = 3.90625e-6
WARMUP = 64
TMAX = 50e-9

# the settings whose bitstream is the circuit's (Modulator transient settings)
OPTIONS = "method=trap reltol=5e-4 klu rshunt=1e15"

COMPOSITES = ("int1", "int2", "meissa_analog")

# probes every modulator run writes, by the names that loop_health and retimed_bits read
PROBES = {
    "v(q)": "v(q)", "v(vcm)": "v(vcm)", "v(vdd)": "v(vdd)",
    "lat": "v(xdut.lat)", "x1": "v(xdut.x1)", "x2": "v(xdut.x2)",
    "v(clk)": "v(clk)", "v(dout)": "v(dout)",
    "v(trim3)": "v(trim3)", "v(trim2)": "v(trim2)", "v(trim1)": "v(trim1)", "v(trim0)": "v(trim0)",
}

# control logic and the kit's cells that drive the trim pins
RTL = spice.ROOT / "rtl" / "meissa_ctrl.sv"
IMAGE = "meissa_ctrl.vvp"
NETLIST = "meissa_ctrl_gates.v"
LIBERTY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# The kit's cell models hold specify blocks that Icarus reports as unsupported and skips.
# The run is without delays, so only the cells' functions matter.
CELL_MODELS = ["$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
               "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"]
STANDARD_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_CELLS = ("sg13g2_inv_1",)

# ngspice lowers trtol from 7 to 1 in any deck that holds an XSPICE device, which
# would change the settings the modulator benches were chosen with. xtrtol keeps
# the options' own value (ngspice's default 7 unless they set one).
TRTOL = 7

# d_cosim and the Icarus shim report a failure to load or a lost event as a message
# and carry on, with the logic's outputs left low
COSIM_FAILURES = re.compile(r"d_cosim failed|XSPICE/co-simulator|Icarus shim|Cannot open shared library"
                            r"|Unable to open input file|time reversal|impossible delay|event is in the past"
                            r"|output in the past|behind vtime|Reducing trtol", re.IGNORECASE)

DECK = """
{cells}
.include benches/modulator.inc
.options {options}
VVIN VINI 0 {source}
.save {saved}
.tran {tmax} {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
set xtrtol={trtol}
run
rusage totiter traniter tranpoints trancuts
{lets}
wrdata modulator.txt {written}
.endc
"""


# ngspice's time-out: a signoff run shares each core among three simulations, so a run
# may take several times its time on an idle core (a 578-cycle dc run about 25 minutes)
MINUTES = 230


def simulate(name, source, cycles, probes=(), options=OPTIONS, tmax=TMAX, corner_name=None, minutes=MINUTES,
             switches=None, merge=True):
    """Run meissa_analog for cycles clock periods with VINI driven by source.

    The leaves' parallel fingers are merged (spice.merged_fingers) unless merge is False.
    meissa_ctrl is synthesised and compiled into the run's folder and acts through d_cosim;
    a run whose co-simulation failed raises SimulationError.

    probes adds nodes or currents to the written vectors.  Returns read_wrdata's
    result, with the standard probes under their short names.
    """
    written = {**PROBES, **{probe: probe for probe in probes}}
    lets = "\n".join(f"let {short} = {vector}" for short, vector in written.items() if short != vector)
    deck = DECK.format(cells=kit_cells(), options=options, source=source, saved=" ".join(written.values()),
                       tmax=tmax, tstop=cycles * PERIOD, trtol=trtol(options), lets=lets, written=" ".join(written))
    compile_logic(spice.workdir(name))
    before = child_cpu_seconds()
    _, log = spice.run(deck, name, composites=COMPOSITES, corner_name=corner_name, minutes=minutes,
                       gate_current=False, switches=switches, merge=merge)
    cpu = child_cpu_seconds() - before
    failures = cosim_failures(log)
    if failures:
        raise spice.SimulationError(f"{name}: co-simulation of meissa_ctrl failed: " + "; ".join(failures[:3]))
    data = measure.read_wrdata(spice.workdir(name) / "modulator.txt")
    print_cost(log, cycles, cpu)
    return data


def child_cpu_seconds():
    """User and system time of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_cost(log, cycles, cpu_seconds):
    """Newton iterations and time points a clock cycle, from ngspice's log, and the CPU-minutes of the run."""
    found = {}
    for key, pattern in (("iterations", r"Transient iterations\s*=\s*(\d+)"),
                         ("points", r"Transient timepoints\s*=\s*(\d+)")):
        match = re.search(pattern, log)
        if match is None:
            raise spice.SimulationError(f"ngspice's log holds no '{key}' count")
        found[key] = int(match.group(1))
    if cycles <= 0:
        raise ValueError(f"{cycles} clock cycles")
    return {"newton_per_clock": found["iterations"] / cycles, "points_per_clock": found["points"] / cycles,
            "cpu_minutes": cpu_seconds / 60}


def print_cost(log, cycles, cpu_seconds):
    """Print run_cost's figures, the clock by which settings and designs are compared."""
    for key, value in run_cost(log, cycles, cpu_seconds).items():
        print(f"{key} = {value:.2f}")


def cosim_failures(log):
    """The lines of an ngspice log that show that the co-simulation of meissa_ctrl failed."""
    return [line.strip() for line in log.splitlines() if COSIM_FAILURES.search(line)]


def compile_logic(folder):
    """meissa_ctrl synthesised onto the kit's cells and compiled by iverilog into the run folder, for d_cosim."""
    netlist = synthesise(folder)
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise spice.SimulationError("iverilog is not installed")
    image = folder / IMAGE
    image.unlink(missing_ok=True)
    models = [os.path.expandvars(path) for path in CELL_MODELS]
    done = subprocess.run([iverilog, "-g2012", "-o", str(image), str(netlist), *models], capture_output=True,
                          text=True, timeout=300)
    (folder / "meissa_ctrl.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise spice.SimulationError(f"iverilog failed on {netlist.name}: {done.stderr.strip()[-2000:]}")
    return image


def synthesise(folder):
    """The gate netlist of meissa_ctrl on the kit's typical library, written by Yosys into the run folder."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise spice.SimulationError("yosys is not installed")
    netlist = folder / NETLIST
    netlist.unlink(missing_ok=True)
    liberty = os.path.expandvars(LIBERTY)
    script = (f"read_slang {RTL}; synth -top meissa_ctrl -flatten; dfflibmap -liberty {liberty}; "
              f"abc -liberty {liberty}; opt_clean -purge; "
              f"hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; "
              f"write_verilog -noattr -noexpr {netlist}")
    done = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True, timeout=300)
    (folder / "meissa_ctrl.synth.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not netlist.is_file():
        raise spice.SimulationError(f"yosys failed on {RTL.name}: {done.stderr.strip()[-2000:]}")

    # Yosys writes no timescale, and a module without one would run in Icarus's default
    # of seconds beside the kit's cells, which d_cosim takes as events in the past
    text = netlist.read_text()
    netlist.write_text("`timescale 1ns / 1ps\n" + text)

    # every instance must be a kit cell, or Icarus would simulate Yosys's own models
    cells = instance_cells(text)
    foreign = sorted({cell for cell in cells if not cell.startswith("sg13g2_")})
    if not cells or foreign:
        raise spice.SimulationError(f"synthesised meissa_ctrl holds cells that are not the kit's: {foreign or 'none'}")
    return netlist


def instance_cells(text):
    """The cell of every instance in a netlist that Yosys wrote, one per instance."""
    return re.findall(r"^\s*([A-Za-z_$\\][^\s(]*)\s+[^\s(]+\s*\($", text, re.MULTILINE)


def kit_cells():
    """The kit's standard cells that the deck uses, as the kit's netlist defines them."""
    text = pathlib.Path(os.path.expandvars(STANDARD_CELLS)).read_text()
    return "".join("\n".join(measure.subckt_lines(text, cell)) + "\n.ends\n" for cell in KIT_CELLS)


def trtol(options):
    """The trtol that options set, else ngspice's default, as the whole number that xtrtol takes."""
    found = re.findall(r"\btrtol\s*=\s*(\S+)", options, re.IGNORECASE)
    value = float(found[-1]) if found else TRTOL
    if value != int(value) or value < 1:
        raise ValueError(f"trtol {value} is not a whole number of at least 1, which xtrtol needs")
    return int(value)


def decision_strobes(data, vdd, first, count):
    """Instants 50 ns before the LAT rises first + 1 .. first + count, where Q holds decisions first ..."""
    edges = measure.crossings(measure.column(data, "time"), measure.column(data, "lat"), vdd / 2, +1)
    if edges.size < first + count + 1:
        raise ValueError(f"only {edges.size} comparator clocks, {first + count + 1} needed")
    return edges[first + 1:first + 1 + count] - 50e-9


def bits(data, vdd, first, count):
    """The decisions first .. first + count - 1 as 0/1."""
    strobes = decision_strobes(data, vdd, first, count)
    levels = measure.sample_at(measure.column(data, "time"), measure.column(data, "q"), strobes)
    return measure.bits_from_levels(levels, vdd)


def print_health(data, vdd, first, count):
    """Print the loop-health figures of a run and return them."""
    figures = measure.loop_health(data, vdd, first, count)
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return figures


def mean_power(data, vdd, start, stop, current="i(vsup)"):
    """Supply power between two instants from the supply source's current."""
    time = measure.column(data, "time")
    span = (time >= start) & (time <= stop)
    supply = measure.column(data, current)
    return -vdd * np.trapezoid(supply[span], time[span]) / (time[span][-1] - time[span][0])
