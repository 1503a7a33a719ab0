"""Generates the datasheet's plots (doc/datasheet_*.png) from a signoff run's build folder."""

import argparse
import contextlib
import csv
import json
import math
import os
import pathlib
import sys
import textwrap

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402
import ota  # noqa: E402
import sndr  # noqa: E402
import trim_bench  # noqa: E402
from meissa import measure, modulator, production, spice, trim  # noqa: E402
from model import loop, parameters, spectrum  # noqa: E402

TYPICAL = "tt_1p20V_25C"
TRIM_FOLDER = "{corner}_temp_25"
DC_INPUTS = (-0.24, 0.03, 0.24)
LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -15, -10, -6, -5, -4, -3, -2, -1)
MAIN_LEVEL_DBFS = -6.0

# The plots recompute some of the run's own figures, which its logs print to four or five
# digits; each must come back within its printed rounding.
RELATIVE_TOLERANCE = 1e-3
SNDR_TOLERANCE_DB = 0.002

# Log-spaced bins for the spectrum, narrow enough that the tone's lobe keeps one FFT bin
# (0.244 Hz) to a point: 0.46 % wide.
SPECTRUM_BINS = 2900

WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.2, 100
FOOTER_SPACE = 0.07
COLOURS = {"tt_1p20V_25C": "tab:blue", "ss_1p08V_85C": "tab:red", "ss_1p08V_m20C": "tab:purple",
           "ff_1p32V_m20C": "tab:green"}


class RunError(RuntimeError):
    pass


# reading the run

def folder(path, what):
    path = pathlib.Path(path)
    if not path.is_dir():
        raise RunError(f"{what} {path} is missing")
    return path


def file(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{what} {path} is missing")
    return path


def read_report(path):
    """The run's report.json, checked to be a signoff report with figures."""
    path = file(path, "report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"report {path} is not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise RunError(f"report {path} holds no figures")
    return report


def report_figure(report, row):
    value = report["figures"].get(f"spec.{row}")
    if not measure.is_number(value) or not math.isfinite(value):
        raise RunError(f"the report has no figure for the row {row}")
    return float(value)


def read_values(path):
    """The run's values.csv as {(row, where): value}."""
    path = file(path, "table of values")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RunError(f"{path}: expected the columns row, where and value, got {reader.fieldnames}")
        for number, line in enumerate(reader, start=2):
            try:
                found[(line["row"], line["where"])] = float(line["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}: line {number} has no number in its value column") from None
    return found


def value(values, row, where):
    try:
        return values[(row, where)]
    except KeyError:
        raise RunError(f"the table of values has no {row} at {where}") from None


def printed(path, name):
    """A figure that a bench printed as 'name = value' into its log."""
    path = file(path, "bench log")
    found = spice.values(path.read_text())
    if name not in found:
        raise RunError(f"{path} does not print {name}")
    return found[name]


def open_loop(path):
    """Frequency and the open-loop gain -v(out)/v(inn) from the ota bench's AC file."""
    path = file(path, "AC response")
    try:
        data = ota.read_ac(path)
    except ValueError as error:
        raise RunError(str(error)) from None
    for vector in ("v(out)", "v(inn)"):
        if vector not in data:
            raise RunError(f"{path}: vector {vector} is missing")
    return data["frequency"], -data["v(out)"] / data["v(inn)"]


def waveform_column(data, name, path):
    try:
        return measure.column(data, name)
    except ValueError as error:
        raise RunError(f"{path}: {error}") from None


def agrees(found, expected, what, relative=RELATIVE_TOLERANCE, absolute=0.0):
    """Stop unless a recomputed figure matches the run's own, within relative or absolute."""
    if not math.isclose(found, expected, rel_tol=relative, abs_tol=absolute):
        raise RunError(f"{what}: {found:.6g} here against {expected:.6g} in the run")


class Run:
    """The meissa configuration of a signoff build folder."""

    def __init__(self, build):
        self.build = folder(build, "build folder")
        self.top = folder(self.build / "meissa", "configuration folder")
        self.report = read_report(self.top / "report.json")
        self.values = read_values(self.top / "spec" / "values.csv")
        self.corners = list(spice.corners())

        # the report's worst figure must be the table's, or the two come from different runs
        sndr_values = [value(self.values, "sndr", corner) for corner in self.corners]
        agrees(report_figure(self.report, "sndr"), min(sndr_values), "worst SNDR of the report and of the table")

    def run_folder(self, bench, name):
        return folder(self.top / "spec" / bench / name, "run folder")

    def check(self):
        """Every input of every plot, so that a missing one stops the script before any run."""
        for corner in self.corners:
            file(self.run_folder("ota", corner) / "ota" / "ac_mid.txt", "AC response")
            file(self.run_folder("ota", corner) / "command.log", "bench log")
            trimmed = self.run_folder("trim", TRIM_FOLDER.format(corner=corner))
            for name in ("header.spice", "cells.spice", "command.log"):
                file(trimmed / name, "trim run file")
        sndr_folder = self.run_folder("sndr", TYPICAL)
        file(sndr_folder / "model" / parameters.FILE, "model parameters")
        file(sndr_folder / "command.log", "bench log")
        file(self.run_folder("ramp", TYPICAL) / "ramp" / "modulator.txt", "ramp waveform")
        for vin in DC_INPUTS:
            file(self.run_folder("dc", f"{TYPICAL}_vin_{vin:g}") / "command.log", "bench log")


# signal processing

def running_sinc3(samples, ratio=64):
    """The sinc3 decimator's output at every sample, where its whole response lies inside the record.

    Element i is the output after input i + 3 * ratio - 3, so every ratio-th element is
    one of measure.sinc3_decimate's outputs.
    """
    return measure.sinc3_decimate(samples, ratio, stride=1)


def amplitude_spectrum(samples, rate):
    """One-sided spectrum in dB of full scale: a sine of amplitude A on a bin peaks at 20 log10(A).

    Blackman-Harris window with the windowed mean taken out, as the sndr bench does.
    """
    samples = measure.finite_vector(samples, "samples")
    rate = measure.positive(rate, "rate")
    window = spectrum.blackman_harris(samples.size)
    centred = samples - np.sum(window * samples) / np.sum(window)
    amplitude = 2.0 * np.abs(np.fft.rfft(window * centred)) / np.sum(window)
    frequency = np.fft.rfftfreq(samples.size, 1.0 / rate)
    return frequency[1:], 20.0 * np.log10(np.maximum(amplitude[1:], 1e-12))


def log_bins(frequency, level_db, count):
    """Mean power in count log-spaced bins, each point at the mean frequency of its members.

    Empty bins are left out, so where the bins are narrower than the points every point
    stands as it is.
    """
    frequency = measure.finite_vector(frequency, "frequency")
    level_db = measure.finite_vector(level_db, "level_db")
    if frequency.size != level_db.size:
        raise ValueError(f"frequency ({frequency.size}) and level_db ({level_db.size}) differ in length")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increasing")
    count = measure.whole(count, "count", 1)
    edges = np.geomspace(frequency[0], frequency[-1], count + 1)
    index = np.clip(np.searchsorted(edges, frequency, side="right") - 1, 0, count - 1)
    members = np.bincount(index, minlength=count)
    used = members > 0
    centres = np.bincount(index, weights=frequency, minlength=count)[used] / members[used]
    power = np.bincount(index, weights=10.0 ** (level_db / 10.0), minlength=count)[used] / members[used]
    return centres, 10.0 * np.log10(power)


# ngspice runs on the run's netlist

@contextlib.contextmanager
def signoff_setting(header, netlist, workdir):
    """The environment under which the meissa modules take signoff's header and netlist."""
    setting = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(workdir)}
    saved = {key: os.environ.get(key) for key in setting}
    os.environ.update(setting)
    try:
        yield
    finally:
        for key, old in saved.items():
            if old is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = old


def code_sweep_deck(netlist, vdd):
    """IB1 at every trim code, at 25 C and the given supply, read as the trim bench reads it."""
    block, name, nets = trim_bench.DIODE
    paths = trim_bench.instances(netlist, block, name, nets)
    diode = " + ".join(f"@n.{path}.nsg13_lv_nmos[ids]" for path in paths)
    lines = [f"option temp={production.TEST_TEMP}"]
    for code in trim.CODES:
        lines += [production.settings(vdd, code), "op", f"let ib1 = {diode}", f'echo "ib1_amps_{code} = $&ib1"']
    return production.CIRCUIT + "\n.control\n" + "\n".join(lines) + "\n.endc\n"


def code_sweep(run, corner, workdir):
    """IB1 in amperes at codes 0..15 for one corner, and the code that the run's trim picked."""
    trimmed = run.run_folder("trim", TRIM_FOLDER.format(corner=corner))
    netlist = trimmed / "cells.spice"
    vdd = float(spice.corners()[corner]["vdd"])
    with signoff_setting(trimmed / "header.spice", netlist, workdir / corner):
        figures, _ = spice.run(code_sweep_deck(netlist.read_text(), vdd), "code_sweep")
    currents = []
    for code in trim.CODES:
        key = f"ib1_amps_{code}"
        if key not in figures:
            raise RunError(f"the code sweep at {corner} printed no {key}")
        production.sane(f"IB1 at code {code}", figures[key])
        currents.append(figures[key])

    log = trimmed / "command.log"
    chosen = int(printed(log, "code"))
    agrees(currents[chosen] * 1e6, printed(log, "ib1_ua"), f"IB1 at {corner}, code {chosen}")
    return np.array(currents), chosen


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def corner_label(name):
    corner = spice.corners()[name]
    return f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} °C"


def save(plt, figure, path, footer, generator="doc/datasheet_plots.py"):
    figure.tight_layout(rect=(0, FOOTER_SPACE, 1, 1))
    figure.text(0.01, 0.008, textwrap.fill(footer, 125), fontsize=6.5, color="0.35", va="bottom")
    metadata = {"Software": None, "Description": f"generated by {generator}; {footer}"}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def model_parameters(run):
    return parameters.load(run.run_folder("sndr", TYPICAL) / "model" / parameters.FILE)


def model_figures(values, level):
    result = loop.run(sndr.sine(level), values, seed=loop.SEED)
    samples = 2.0 * result.bits - 1.0
    return samples, spectrum.analyse(samples, loop.CLOCK, sndr.TONE, sndr.BAND)


def spectrum_figure(plt, samples, figures, corner="tt 1.20 V 25 °C"):
    """The model's output spectrum over the band and beyond, with its SNDR in the title."""
    frequency, level = log_bins(*amplitude_spectrum(samples, loop.CLOCK), SPECTRUM_BINS)
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axes.axvspan(*sndr.BAND, color="0.9", label="signal band, 0.5 to 250 Hz")
    axes.semilogx(frequency, level, lw=0.6, color="tab:blue", label="model output")
    axes.set_xlim(frequency[0], loop.CLOCK / 2)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(f"Level (dBFS, {loop.CLOCK / samples.size:.3f} Hz bins)")
    axes.set_title(f"Model output, {MAIN_LEVEL_DBFS:g} dBFS at {sndr.TONE:.2f} Hz, {corner}: "
                   f"SNDR {figures['sndr_db']:.1f} dB", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc="lower right", fontsize=8)
    return figure


def plot_spectrum(plt, run, values, out, label):
    samples, figures = model_figures(values, MAIN_LEVEL_DBFS)
    agrees(figures["sndr_db"], value(run.values, "sndr", TYPICAL), "SNDR at -6 dBFS on the model at tt",
           relative=0.0, absolute=SNDR_TOLERANCE_DB)
    save(plt, spectrum_figure(plt, samples, figures), out / "datasheet_spectrum.png",
         f"Model (parameters from block simulations on the extracted core), seed {loop.SEED}, 2^20 clocks, "
         f"Blackman-Harris window; power averaged in log-spaced bins 0.46 % wide. Run: {label}")
    return figures


def plot_sndr_levels(plt, run, values, out, label):
    sweep = []
    for level in LEVELS_DBFS:
        _, figures = model_figures(values, level)
        sweep.append(figures["sndr_db"])
        print(f"model at tt, {level:g} dBFS: SNDR {figures['sndr_db']:.2f} dB")
    logged = printed(run.run_folder("sndr", TYPICAL) / "command.log", "sndr_m20dbfs_db")
    agrees(sweep[LEVELS_DBFS.index(-20)], logged, "SNDR at -20 dBFS on the model at tt",
           relative=0.0, absolute=SNDR_TOLERANCE_DB)

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axes.plot(LEVELS_DBFS, sweep, "o-", ms=3.5, color="tab:blue", label="model, tt 1.20 V 25 °C")
    main = sweep[LEVELS_DBFS.index(MAIN_LEVEL_DBFS)]
    axes.plot([MAIN_LEVEL_DBFS], [main], "s", ms=7, mfc="none", color="tab:red",
              label=f"{MAIN_LEVEL_DBFS:g} dBFS: {main:.1f} dB (row sndr, at least 74 dB)")
    axes.axhline(74, color="tab:red", lw=0.8, ls="--")
    axes.set_xlim(-85, 0)
    axes.set_xlabel("Input level (dBFS, full scale 0.3 V peak about VCM)")
    axes.set_ylabel("SNDR, 0.5 to 250 Hz (dB)")
    axes.set_title(f"SNDR against input level, {sndr.TONE:.2f} Hz sine, model at tt", fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(plt, figure, out / "datasheet_sndr_level.png",
         f"Model (parameters from block simulations on the extracted core), seed {loop.SEED} at every level, "
         f"2^20 clocks each. Run: {label}")
    return dict(zip(LEVELS_DBFS, sweep))


def plot_open_loop(plt, run, out, label):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN * 1.25))
    for corner in run.corners:
        folder_path = run.run_folder("ota", corner)
        frequency, gain = open_loop(folder_path / "ota" / "ac_mid.txt")
        ugf, margin = measure.ugf_pm(frequency, gain)
        log = folder_path / "command.log"
        agrees(ugf / 1e6, printed(log, "ugf_mhz_mid"), f"op-amp UGF at {corner}")
        agrees(margin, printed(log, "pm_deg_mid"), f"op-amp phase margin at {corner}")

        colour = COLOURS.get(corner)
        gain_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), lw=1.0, color=colour,
                           label=f"{corner_label(corner)}: {ugf / 1e6:.2f} MHz, {margin:.1f}°")
        phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), lw=1.0, color=colour)
    gain_axes.axhline(0, color="0.3", lw=0.6)
    gain_axes.set_ylabel("Open-loop gain (dB)")
    gain_axes.set_ylim(-40, 90)
    gain_axes.set_yticks(range(-40, 100, 20))
    gain_axes.set_title("First-integrator op-amp, open loop with its integrating-phase load, output at VCM",
                        fontsize=9)
    gain_axes.legend(loc="lower left", fontsize=7, title="corner: UGF, phase margin", title_fontsize=7)
    phase_axes.axhline(-180, color="0.3", lw=0.6)
    phase_axes.set_ylabel("Phase (degrees)")
    phase_axes.set_ylim(-270, 10)
    phase_axes.set_yticks([-270, -225, -180, -135, -90, -45, 0])
    phase_axes.set_xlabel("Frequency (Hz)")
    phase_axes.set_xlim(frequency[0], frequency[-1])
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", lw=0.3)
    save(plt, figure, out / "datasheet_ota_open_loop.png",
         f"Extracted core, ota bench after the 25 °C trim, -v(out)/v(inn) at the output at VCM. Run: {label}")


def supply_groups(corners):
    """The corners grouped by process and supply, each group under a label that names them.

    The trim runs are all at 25 C, so the two ss corners give one curve.
    """
    groups = {}
    for name in corners:
        corner = spice.corners()[name]
        groups.setdefault((corner["process"], corner["vdd"]), []).append(name)
    return {f"{process}, {vdd:.2f} V ({', '.join(names)})": names for (process, vdd), names in groups.items()}


def plot_trim(plt, run, out, label, workdir):
    sweeps = {corner: code_sweep(run, corner, workdir) for corner in run.corners}

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    codes = np.array(trim.CODES)
    target = trim.TARGET_AMPS * 1e6
    axes.axhspan(0.95 * target, 1.05 * target, color="0.9", label="target 1.00 µA, ±5 % (row bias_trim)")
    for label_text, names in supply_groups(run.corners).items():
        currents, chosen = sweeps[names[0]]
        for other in names[1:]:
            if sweeps[other][1] != chosen or not np.allclose(sweeps[other][0], currents, rtol=RELATIVE_TOLERANCE):
                raise RunError(f"the trim runs of {names[0]} and {other} differ, so they cannot share a curve")
        corner = names[0]
        colour = COLOURS.get(corner)
        axes.plot(codes, currents * 1e6, "o-", ms=3, lw=1.0, color=colour,
                  label=f"{label_text}, code {chosen}")
        axes.plot([chosen], [currents[chosen] * 1e6], "s", ms=8, mfc="none", color=colour)
    axes.set_xticks(codes)
    axes.set_xlabel("Trim code (TRIM3..TRIM0)")
    axes.set_ylabel("IB1, bias current into the first op-amp (µA)")
    axes.set_title("Bias current against trim code at 25 °C and the corner's supply", fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(loc="upper left", fontsize=7)
    save(plt, figure, out / "datasheet_trim_sweep.png",
         f"Extracted core, ngspice at codes 0 to 15 on the trim runs' header and netlist; squares: the code that "
         f"the 25 °C trim picked. Run: {label}")
    return sweeps


def ramp_points(run):
    """The ramp run's bits and input about VCM at each decision, and the loop's delay in bits."""
    path = run.run_folder("ramp", TYPICAL) / "ramp" / "modulator.txt"
    try:
        data = measure.read_wrdata(path)
    except ValueError as error:
        raise RunError(str(error)) from None
    for name in ("time", "v(q)", "v(dout)", "v(vin)", "v(vcm)", "v(vdd)"):
        waveform_column(data, name, path)

    count, _ = convert.source("ramp")
    first = modulator.WARMUP * modulator.PERIOD + convert.STROBE
    result = convert.judged(data, count, "v(dout)")
    agrees(result["error_pct"], value(run.values, "ramp", TYPICAL), "worst decimated deviation of the ramp",
           absolute=1e-4)

    times = measure.column(data, "time")
    instants = measure.strobe_times(first, modulator.PERIOD, count)
    vdd = float(np.mean(measure.column(data, "v(vdd)")))
    bits = measure.bits_from_levels(measure.sample_at(times, measure.column(data, "v(q)"), instants), vdd)
    vin = measure.sample_at(times, measure.column(data, "v(vin)") - measure.column(data, "v(vcm)"), instants)
    return bits, vin, convert.LOOP_DELAY


def dc_densities(run):
    """The dc runs' densities at tt, by input, each checked against its row in the table of values."""
    found = {}
    for vin in DC_INPUTS:
        density = printed(run.run_folder("dc", f"{TYPICAL}_vin_{vin:g}") / "command.log", "density")
        error = measure.density_error_pct(density, vin)
        agrees(error, value(run.values, "modulator_dc", f"{TYPICAL} vin={vin:g}"),
               f"density error of the dc run at {vin:g} V", absolute=1e-4)
        found[vin] = density
    return found


def plot_ramp(plt, run, out, label):
    bits, vin, delay = ramp_points(run)
    count = bits.size
    bits, vin = bits[delay:], vin[:-delay]
    density, level = running_sinc3(bits), running_sinc3(vin)
    decimated, decimated_level = measure.sinc3_decimate(bits), measure.sinc3_decimate(vin)
    ideal = measure.ideal_density(level)
    dc = dc_densities(run)

    figure, (density_axes, error_axes) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN * 1.25),
                                                      gridspec_kw={"height_ratios": (3, 2)})
    span = np.linspace(-measure.FULL_SCALE, measure.FULL_SCALE, 3)
    density_axes.plot(span, measure.ideal_density(span), color="0.6", lw=0.8, ls="--",
                      label="ideal, 0.5 + vin / 0.6 V")
    density_axes.plot(level, density, color="tab:blue", lw=1.0, label="ramp, sinc3 by 64 at every clock")
    density_axes.plot(decimated_level, decimated, "o", ms=4, color="tab:blue", label="ramp, decimated outputs")
    density_axes.plot(list(dc), list(dc.values()), "s", ms=7, mfc="none", color="tab:red",
                      label="dc runs, 512 counted cycles")
    density_axes.set_ylabel("Bitstream density")
    density_axes.set_ylim(0, 1)
    density_axes.set_title("Transistor modulator: density against DC input, tt 1.20 V 25 °C", fontsize=9)
    density_axes.legend(loc="upper left", fontsize=7)

    error_axes.plot(level, (density - ideal) * 100, color="tab:blue", lw=1.0)
    error_axes.plot(decimated_level, (decimated - measure.ideal_density(decimated_level)) * 100, "o", ms=4,
                    color="tab:blue")
    dc_errors = [(density_dc - measure.ideal_density(vin_dc)) * 100 for vin_dc, density_dc in dc.items()]
    error_axes.plot(list(dc), dc_errors, "s", ms=7, mfc="none", color="tab:red")
    error_axes.axhline(0, color="0.6", lw=0.8, ls="--")
    error_axes.set_ylabel("Error (% of span)")
    error_axes.set_xlabel("Input about VCM (V), decimated like the bitstream for the ramp")
    error_axes.set_xlim(-measure.FULL_SCALE, measure.FULL_SCALE)
    for axes in (density_axes, error_axes):
        axes.grid(True, lw=0.3)
    save(plt, figure, out / "datasheet_ramp_density.png",
         f"Extracted core, ramp run ({count} cycles, over ±0.27 V in {convert.RAMP_CYCLES} of them, "
         f"its ends held) and the dc runs at tt, trim code 8. Run: {label}")
    return dc


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default="build/signoff", help="signoff's build folder (build/signoff)")
    parser.add_argument("--run", help="the run's name as the plots print it (the build folder if not given)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs (doc)")
    parser.add_argument("--work", default=str(ROOT / "build" / "datasheet"), help="folder for the ngspice runs")
    arguments = parser.parse_args(argv)
    label = arguments.run or arguments.build

    try:
        run = Run(arguments.build)
        run.check()
        out = folder(arguments.out, "output folder")
        plt = pyplot()
        values = model_parameters(run)
        plot_open_loop(plt, run, out, label)
        plot_ramp(plt, run, out, label)
        plot_trim(plt, run, out, label, pathlib.Path(arguments.work))
        plot_spectrum(plt, run, values, out, label)
        plot_sndr_levels(plt, run, values, out, label)
    except (RunError, spice.SimulationError, trim.TrimError, ValueError, OSError, ImportError) as failure:
        print(f"datasheet_plots: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
