"""Writes the datasheet's figure tables (doc/datasheet_figures.rst) from one signoff run's build folder."""

import argparse
import itertools
import math
import pathlib
import re
import sys
import tomllib
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_plots  # noqa: E402
import ota  # noqa: E402
from datasheet_plots import RunError, file, folder, read_report  # noqa: E402

GENERATOR = "doc/datasheet_figures.py"
CONFIGURATIONS = ("signoff/meissa.toml", "signoff/core.toml")
TYPICAL = datasheet_plots.TYPICAL

# A log line that starts like a figure must hold exactly one number, or the log is garbled.
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
EXTRACTED = re.compile(r"^\* (\w+), extracted\b", re.MULTILINE)

# benches whose figures do not come from a transistor netlist
SOURCES = {"sndr": "model", "logic": "RTL", "flow": "routed", "drc_rules": "layout"}

# the op-amp benches print each figure at three output levels with either reference bit
LEVELS = {f"_{output}{suffix}": f"output {output}, {reference} bit"
          for suffix, reference in ota.BITS.items() for output in ota.OUTPUTS}

UNITS = {"pct": "%", "mv": "mV", "v": "V", "us": "us", "ns": "ns", "uw": "uW", "ua": "uA", "pf": "pF",
         "mhz": "MHz", "db": "dB", "dbc": "dBc", "dbfs": "dBFS", "deg": "deg", "kohm": "kOhm",
         "uvrms": "uVrms", "v_per_us": "V/us"}

# a conductance whose suffix reads like a time
NAMED_UNITS = {"load_us": "uS"}

NOISE_BUDGET = {
    "noise_opamp_band_uvrms": "first op-amp, in-band noise",
    "noise_opamp_folded_uvrms": "first op-amp, wideband noise that int1's phi2 network samples, folded",
    "noise_switches_uvrms": "int1's phi2 switches and resistors",
    "noise_phi1_uvrms": "int1's phi1 network, from .noise",
    "noise_int1_uvrms": "first integrator, from .noise of its phi2 and phi1 networks",
    "noise_uvrms": "total in-band input noise",
    "sndr_db": "SNDR at -6 dBFS",
}
NOISE_BENCH = "sndr"


@dataclass
class Designer:
    """A figure that a bench prints and no row judges."""

    bench: str
    name: str
    caption: str
    like: str
    levels: bool = False
    typical_only: bool = False


# Each designer figure is read at the places of the row named by like, so that its corners
# and inputs follow the configuration.
DESIGNER = {
    "meissa": [
        Designer("dc", "power_uw", "Power from VDD at every corner", "modulator_dc"),
        Designer("ramp", "x1_swing_v", "x1's largest excursion in the ramp run", "ramp"),
        Designer("ramp", "x2_swing_v", "x2's largest excursion in the ramp run", "ramp"),
        Designer("ramp", "x1_settled_v", "x1 at the ends of the phases in the ramp run", "ramp"),
        Designer("ramp", "x2_settled_v", "x2 at the ends of the phases in the ramp run", "ramp"),
        Designer("ramp", "judged_high_v", "Ramp judged up to", "ramp"),
        Designer("sine", "x1_swing_v", "x1's largest excursion in the sine run", "sine"),
        Designer("sine", "x2_swing_v", "x2's largest excursion in the sine run", "sine"),
        Designer("sine", "x1_settled_v", "x1 at the ends of the phases in the sine run", "sine"),
        Designer("sine", "x2_settled_v", "x2 at the ends of the phases in the sine run", "sine"),
        Designer("ota", "ugf_mhz", "Unity-gain frequency", "ota_pm", levels=True),
        Designer("ota", "pm_deg", "Phase margin", "ota_pm", levels=True),
        Designer("ota", "a0_db", "DC gain", "ota_pm", levels=True),
        Designer("ota", "load_pf", "Load capacitance at the load pole", "ota_pm", levels=True),
        Designer("ota", "load_us", "Load conductance at the load pole", "ota_pm", levels=True),
        Designer("ota", "load_100k_pf", "Load capacitance at 100 kHz", "ota_pm", levels=True),
        Designer("ota", "fp2_mhz", "Load pole", "ota_pm", levels=True),
        Designer("ota", "fz_mhz", "Zero of the nulling resistor", "ota_pm", levels=True),
        Designer("ota", "pz_ratio", "Zero over load pole", "ota_pm", levels=True),
        Designer("ota", "rc_kohm", "Nulling resistance (M9)", "ota_pm", levels=True),
        Designer("ota", "cc_pf", "Miller capacitance", "ota_pm", levels=True),
        Designer("ota", "headroom_mv", "Headroom of the nulling-resistor branch", "ota_pm", levels=True),
        Designer("ota", "supply_ua", "Current from VDD in the ota bench", "ota_pm", levels=True),
        Designer("ota2", "ugf_mhz", "Unity-gain frequency", "ota2_pm", levels=True),
        Designer("ota2", "a0_db", "DC gain", "ota2_pm", levels=True),
        Designer("ota2", "load_pf", "Load capacitance at the load pole", "ota2_pm", levels=True),
        Designer("ota2", "load_us", "Load conductance at the load pole", "ota2_pm", levels=True),
        Designer("ota2", "load_100k_pf", "Load capacitance at 100 kHz", "ota2_pm", levels=True),
        Designer("ota2", "fp2_mhz", "Load pole", "ota2_pm", levels=True),
        Designer("ota2", "fz_mhz", "Zero of the nulling resistor", "ota2_pm", levels=True),
        Designer("ota2", "rc_kohm", "Nulling resistance (XM9)", "ota2_pm", levels=True),
        Designer("ota2", "psrr_1k_db", "PSRR from VDD at 1 kHz", "ota2_pm", levels=True),
        Designer("ota2", "supply_ua", "Current from VDD in the ota2 bench", "ota2_pm", levels=True),
        Designer("trim", "itest_ua", "ITEST reading at code 8, 25 C and 1.20 V", "bias_trim"),
        Designer("trim", "code", "Trim code", "bias_trim"),
        Designer("trim", "ib1_ua", "IB1 after the trim, 25 C and the corner's supply", "bias_trim"),
        Designer("clkgen", "power_uw", "Power of clkgen", "clock_gap"),
        Designer("comparator", "power_uw", "Power of the comparator", "comparator_decision"),
        Designer("dacsel", "overlap_ns", "Overlap of the reference enables", "dacsel_function"),
        Designer("sndr", "sndr_m20dbfs_db", "SNDR at -20 dBFS", "sndr"),
        Designer("sndr", "noise_m20dbfs_uvrms", "In-band input noise at -20 dBFS", "sndr"),
        Designer("sndr", "largest_tone_dbc", "Largest in-band tone", "sndr"),
        Designer("sndr", "x1_peak_v", "x1's largest state on the model", "sndr"),
        Designer("sndr", "x2_peak_v", "x2's largest state on the model", "sndr"),
        Designer("sndr", "ota_gain_db", "First op-amp's gain, as the model takes it", "sndr"),
        Designer("sndr", "ota_loop_ugf_mhz", "First op-amp's loop unity-gain frequency in int1", "sndr"),
        Designer("sndr", "ota_slew_fall_v_per_us", "First op-amp's falling slew rate", "sndr"),
        Designer("sndr", "ota2_loop_ugf_mhz", "Second op-amp's loop unity-gain frequency in int2", "sndr"),
        Designer("sndr", "comparator_offset_mv", "Comparator offset, as the model takes it", "sndr"),
        Designer("logic", "checks", "Checks of meissa_ctrl's self-checking testbench", "logic_bench"),
        Designer("flow", "setup_slack_slow_ns", "Setup slack, slow library", "logic_setup"),
        Designer("flow", "setup_slack_fast_ns", "Setup slack, fast library", "logic_setup"),
        Designer("flow", "hold_slack_slow_ns", "Hold slack, slow library", "logic_hold"),
        Designer("flow", "hold_slack_fast_ns", "Hold slack, fast library", "logic_hold"),
    ],
    "core": [
        Designer("core_ac", "ugf_mhz", "Unity-gain frequency of core alone", "core_pm"),
        Designer("core_ac", "a0_db", "DC gain of core alone", "core_pm"),
    ],
}

# figures of the report itself rather than of a bench
REPORT_FIGURES = {"core": [("core.area_um2", "Area of the drawn core", "um²", "layout")]}

TITLES = {
    "dc": "Conversion at DC inputs and the integrator states",
    "ramp": "Ramp", "sine": "Sine", "startup": "Bias start-up",
    "ota": "First-integrator op-amp", "ota2": "Second-integrator op-amp", "trim": "Bias and trim",
    "clkgen": "Clock generator", "comparator": "Comparator", "tgate": "Switches", "dacsel": "Reference selection",
    "sndr": "The model", "logic": "Control logic, RTL", "flow": "Control logic, routed",
    "core_ac": "core alone", "drc_rules": "Own rule counts on the drawn core",
}


# the configurations

def load_toml(path):
    path = file(path, "configuration")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path} is not TOML ({error})") from None


class Configuration:
    """A signoff configuration with its included limits: corners, benches and rows."""

    def __init__(self, path):
        path = pathlib.Path(path)
        own = load_toml(path if path.is_absolute() else ROOT / path)
        root = (path if path.is_absolute() else ROOT / path).resolve().parent.parent
        includes = own.get("include", [])
        parts = [load_toml(root / name) for name in ([includes] if isinstance(includes, str) else includes)]
        parts.append(own)
        self.path = path
        self.name = own.get("name", path.stem)
        self.corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
        self.benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
        self.rows = [row for part in parts for row in part.get("spec", [])]
        if not self.corners:
            raise RunError(f"{path} names no corner")
        for row in self.rows:
            if row["figure"].split(".")[0] not in self.benches:
                raise RunError(f"{path}: row {row['name']} reads {row['figure']}, whose bench is not configured")

    def row(self, name):
        for row in self.rows:
            if row["name"] == name:
                return row
        raise RunError(f"{self.path} has no row {name}")

    def logs(self, bench):
        entry = self.benches[bench]
        if "command" in entry:
            return ["command.log"]
        return ["run.log"] + (["post.log"] if "post" in entry else [])


@dataclass(frozen=True)
class Place:
    corner: str
    at: tuple = ()
    sample: int = 0

    @property
    def folder(self):
        name = self.corner + "".join(f"_{key}_{number(value)}" for key, value in self.at)
        return name + (f"_sample_{self.sample}" if self.sample else "")

    @property
    def typical(self):
        return self.corner == TYPICAL and not self.sample

    def label(self, level=""):
        words = [self.corner] + [f"{key} {number(value)}" for key, value in self.at]
        if self.sample:
            words.append(f"sample {self.sample}")
        if level:
            words.append(LEVELS[level])
        return ", ".join(words)


def number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def places(row, corners):
    """Every run folder that a row is judged on: corners, then its inputs, then its samples."""
    samples = row.get("samples", 0)
    row_corners = row.get("corners", corners[:1] if samples else corners)
    at = row.get("at", {})
    keys = list(at)
    choices = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
    found = []
    for corner in row_corners:
        for combination in itertools.product(*choices):
            pairs = tuple(zip(keys, combination))
            if samples:
                found += [Place(corner, pairs, sample) for sample in range(1, samples + 1)]
            else:
                found.append(Place(corner, pairs))
    return found


# the run

def log_figures(paths):
    """Every 'name = number' line of a bench's logs; a garbled or contradicting line stops."""
    found = {}
    for path in paths:
        path = file(path, "bench log")
        for count, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            name, text = match.groups()
            if not NUMBER.fullmatch(text):
                raise RunError(f"{path}, line {count}: unparsed figure line {line.strip()!r}")
            value = float(text)
            if name in found and found[name] != value:
                raise RunError(f"{path}, line {count}: {name} printed as {found[name]:g} and as {value:g}")
            found[name] = value
    return found


class Build:
    """One configuration's part of a signoff build folder."""

    def __init__(self, build, configuration):
        self.configuration = configuration
        self.top = folder(pathlib.Path(build) / configuration.name, "configuration folder")
        self.report = read_report(self.top / "report.json")
        if self.report.get("not_run"):
            raise RunError(f"{self.top}: the run left out {self.report['not_run']}, so it is not a whole run")
        items = self.report.get("checks", {}).get("spec", {}).get("items")
        if not isinstance(items, list):
            raise RunError(f"{self.top / 'report.json'} holds no spec items")
        self.items = {item["name"]: item for item in items}
        self.cache = {}

    def folder(self, bench, place):
        return folder(self.top / "spec" / bench / place.folder, "run folder")

    def figures(self, bench, place):
        key = (bench, place)
        if key not in self.cache:
            run = self.folder(bench, place)
            self.cache[key] = log_figures([run / name for name in self.configuration.logs(bench)])
        return self.cache[key]

    def figure(self, bench, place, name):
        figures = self.figures(bench, place)
        if name not in figures:
            logs = " and ".join(self.configuration.logs(bench))
            raise RunError(f"{self.folder(bench, place) / logs} prints no {name}")
        return figures[name]

    def source(self, bench, place, name):
        if bench in SOURCES:
            return SOURCES[bench]
        cells = file(self.folder(bench, place) / "cells.spice", "netlist of the bench's cells")
        source = "extracted" if EXTRACTED.search(cells.read_text(errors="replace")) else "schematic"
        return f"model and {source}" if name.startswith("model_") else source


# the tables

@dataclass
class Line:
    caption: str
    unit: str
    values: list = field(default_factory=list)
    sources: list = field(default_factory=list)
    low: float = None
    high: float = None
    limited: bool = False
    met: str = "reported"


def unit_of(name):
    if name in NAMED_UNITS:
        return NAMED_UNITS[name]
    for suffix in sorted(UNITS, key=len, reverse=True):
        if name.endswith("_" + suffix):
            return UNITS[suffix]
    return ""


def gather(build, bench, name, row_places, levels=False):
    values, sources = [], []
    for place in row_places:
        for level in (LEVELS if levels else [""]):
            values.append((place, level, build.figure(bench, place, name + level)))
        sources.append(build.source(bench, place, name))
    return values, sources


def judge(row, worst):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return "reported"
    met = (low is None or worst[0] >= low) and (high is None or worst[1] <= high)
    return "yes" if met else "no"


def spec_line(build, row):
    bench, name = row["figure"].split(".", 1)
    values, sources = gather(build, bench, name, places(row, build.configuration.corners))
    line = Line(f"{row.get('about', row['name'])} ({row['name']})", row.get("unit", ""), values, sources,
                row.get("min"), row.get("max"), "min" in row or "max" in row)
    numbers = [value for _, _, value in values]
    line.met = judge(row, (min(numbers), max(numbers)))

    # a stretch row is a note of the report rather than an item
    item = build.items.get(row["name"], {})
    if not item and not row.get("stretch"):
        raise RunError(f"the report of {build.configuration.name} has no item for the row {row['name']}")
    reported = build.report["figures"].get(f"spec.{row['name']}")
    if not isinstance(reported, (int, float)) or not any(math.isclose(reported, value, rel_tol=1e-6, abs_tol=1e-9)
                                                       for value in numbers):
        raise RunError(f"the report's figure for {row['name']} ({reported}) is none of the logs' values, "
                       "so the logs and the report come from different runs")
    if line.limited and not row.get("stretch") and (item["status"] == "pass") != (line.met == "yes"):
        raise RunError(f"row {row['name']}: {line.met} here against {item['status']} in the report")
    if row.get("stretch"):
        line.met += ", stretch"
    if "pending" in item:
        line.met += ", pending"
    return line


def designer_line(build, figure):
    row = build.configuration.row(figure.like)
    values, sources = gather(build, figure.bench, figure.name, places(row, build.configuration.corners),
                             figure.levels)
    return Line(f"{figure.caption} ({figure.bench}.{figure.name})", unit_of(figure.name), values, sources)


def show(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1e3:
        return f"{value:.0f}"
    return f"{value:.4g}"


def extreme(values, pick):
    """The smallest or largest value with the places that hold it."""
    best = pick(value for _, _, value in values)
    if len(values) == 1:
        return show(best)
    where = [place.label(level) for place, level, value in values if value == best]
    where = list(dict.fromkeys(either_bit(label, where) for label in where))
    if len(values) > 1 and len(where) == len(values):
        return f"{show(best)} (all {len(values)})"
    if len(where) > 2:
        return f"{show(best)} ({len(where)} of {len(values)})"
    return f"{show(best)} ({'; '.join(where)})"


def either_bit(label, labels):
    """One label for a place that holds the same value with both reference bits."""
    for one, other in itertools.permutations(ota.BITS.values()):
        if label.endswith(f"{one} bit") and label[:-len(f"{one} bit")] + f"{other} bit" in labels:
            return label[:-len(f"{one} bit")] + "either bit"
    return label


def typical(values):
    found = sorted(value for place, _, value in values if place.typical)
    if not found:
        return "n/a"
    if show(found[0]) == show(found[-1]):
        return show(found[0])
    return f"{show(found[0])} to {show(found[-1])}"


def limit(line):
    if not line.limited:
        return "none"
    if line.low is not None and line.high is not None:
        return f"= {show(line.low)}" if line.low == line.high else f"{show(line.low)} to {show(line.high)}"
    return f"≥ {show(line.low)}" if line.low is not None else f"≤ {show(line.high)}"


def cells(line):
    sources = list(dict.fromkeys(line.sources))
    return [line.caption, typical(line.values), extreme(line.values, min), extreme(line.values, max),
            line.unit, limit(line), line.met, ", ".join(sources)]


def list_table(header, rows, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            out.append(f"   {'*' if index == 0 else ' '} - {cell}" if cell != "" else f"   {'*' if index == 0 else ' '} -")
    return out


def section(title, lines):
    header = ["Figure", "Typ", "Min", "Max", "Unit", "Limit", "Met", "Source"]
    return [title, "~" * len(title), ""] + list_table(header, [cells(line) for line in lines],
                                                      (30, 10, 17, 17, 6, 7, 7, 6)) + [""]


def noise_budget(build, skip):
    row = build.configuration.row(NOISE_BENCH)
    row_places = places(row, build.configuration.corners)
    if skip:
        printed = all(name in build.figures(NOISE_BENCH, place) for place in row_places for name in NOISE_BUDGET)
        state = "prints it" if printed else "does not print it"
        return ["Noise budget", "~~~~~~~~~~~~", "",
                f"The noise budget is left out of this file (--without-noise-budget), and this run's "
                f"{NOISE_BENCH} bench {state}.", ""]
    rows = []
    for name, caption in NOISE_BUDGET.items():
        figures = []
        for place in row_places:
            if name not in build.figures(NOISE_BENCH, place):
                raise RunError(f"the {NOISE_BENCH} bench at {place.folder} prints no {name} for the noise budget "
                               "(--without-noise-budget leaves the budget out)")
            figures.append(show(build.figure(NOISE_BENCH, place, name)))
        rows.append([f"{caption} ({name})", unit_of(name)] + figures)
    header = ["Figure", "Unit"] + [place.label() for place in row_places]
    text = ["Noise budget", "~~~~~~~~~~~~", "",
            f"From the {NOISE_BENCH} bench at each corner ({SOURCES[NOISE_BENCH]}).", ""]
    return text + list_table(header, rows, [36, 8] + [14] * len(row_places)) + [""]


def document(builds, run, skip_budget, command):
    verdicts = "; ".join(f"``signoff run {build.configuration.path}``, SIGNOFF {build.report.get('verdict')}"
                         for build in builds)
    out = [f".. Generated by {GENERATOR} from the build folder of the {run}; do not edit.",
           f"   Regenerate with: {command}",
           "",
           f"These tables are generated by ``{GENERATOR}`` from the build folder of the {run} ({verdicts}).",
           f"Typ is {TYPICAL}. Min and Max are over every corner, input, output level, reference bit and sample "
           "that the bench ran, each with the place that holds it. n/a marks a mismatch row, whose samples are "
           "all at the typical corner. Met is judged against the limit read from the configuration, and "
           "pending marks a row that stands in signoff/pending.",
           ""]
    for build in builds:
        configuration = build.configuration
        order = list(dict.fromkeys([row["figure"].split(".")[0] for row in configuration.rows]
                                   + list(configuration.benches)))
        lines = {bench: [] for bench in order}
        for row in configuration.rows:
            lines[row["figure"].split(".")[0]].append(spec_line(build, row))
        for figure in DESIGNER.get(configuration.name, []):
            if figure.bench not in configuration.benches:
                raise RunError(f"{configuration.path} has no bench {figure.bench}")
            lines[figure.bench].append(designer_line(build, figure))
        for bench in order:
            if lines[bench]:
                out += section(TITLES.get(bench, bench), lines[bench])
        report_lines = []
        for name, caption, unit, source in REPORT_FIGURES.get(configuration.name, []):
            value = build.report["figures"].get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RunError(f"the report of {configuration.name} has no figure {name}")
            report_lines.append(Line(f"{caption} ({name})", unit, [(Place(TYPICAL), "", value)], [source]))
        if report_lines:
            out += section(f"Figures of the {configuration.name} report", report_lines)
        if NOISE_BENCH in configuration.benches:
            out += noise_budget(build, skip_budget)
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="signoff's build folder of a whole run (build/signoff)")
    parser.add_argument("--run", required=True, help='the run and its revision, e.g. "clean-clone CI of abc1234"')
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet_figures.rst"), help="the generated file")
    parser.add_argument("--config", action="append", help="a configuration (signoff/meissa.toml and signoff/core.toml)")
    parser.add_argument("--without-noise-budget", action="store_true",
                        help="leave the sndr bench's noise budget out, and say so in the file")
    arguments = parser.parse_args(argv)

    command = f'python3 {GENERATOR} BUILD_FOLDER --run "..."'
    try:
        configurations = [Configuration(path) for path in (arguments.config or CONFIGURATIONS)]
        builds = [Build(arguments.build, configuration) for configuration in configurations]
        text = document(builds, arguments.run, arguments.without_noise_budget, command)
    except (RunError, KeyError, OSError) as failure:
        print(f"datasheet_figures: {failure}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
