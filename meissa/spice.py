"""ngspice runs for the command benches and for runs outside signoff."""

import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# leaves as signoff lists them; a run outside signoff includes their files itself
LEAVES = ["core", "ota2", "comparator", "clkgen", "tgate", "dacsel"]

VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def corners():
    """Corners of the locked limits file, by name."""
    with open(ROOT / "signoff" / "meissa.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


def header(corner_name=None):
    """The model header: signoff's own when it runs us, else one built from the limits file."""
    if corner_name is None and os.environ.get("SIGNOFF_HEADER"):
        return pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    name = corner_name or os.environ.get("SIGNOFF_CORNER") or "tt_1p20V_25C"
    corner = corners()[name]
    process = corner["process"]
    res = {"tt": "typ"}.get(process, corner.get("res", "typ"))
    cap = {"tt": "typ"}.get(process, corner.get("cap", "typ"))
    models = os.path.expandvars(KIT_MODELS)
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def netlist():
    """The leaf cells: signoff's netlist when it runs us, else the schematics."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "".join(expand(ROOT / "cells" / f"{leaf}.spice") for leaf in LEAVES)


def expand(path):
    """A cell file with its own .include lines resolved."""
    path = pathlib.Path(path)
    return resolve(path.read_text(), path.parent)


def resolve(text, folder):
    """Deck text with its .include lines replaced by the files, relative to folder."""
    lines = []
    for line in text.splitlines(keepends=True):
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        lines.append(expand(pathlib.Path(folder) / match.group(1)) if match else line)
    return "".join(lines)


def corner_setting(key, default=None):
    """SIGNOFF_<KEY> from the environment, else the corner's own value."""
    value = os.environ.get(f"SIGNOFF_{key.upper()}")
    if value not in (None, ""):
        return value
    name = os.environ.get("SIGNOFF_CORNER") or "tt_1p20V_25C"
    return corners()[name].get(key.lower(), default)


def workdir(name):
    """A run folder: signoff's own, or one under build/sim."""
    base = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "sim")
    path = pathlib.Path(base) / name
    path.mkdir(parents=True, exist_ok=True)
    spiceinit = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    models = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    spiceinit += [f"osdi {models}/{osdi}" for osdi in OSDI]
    (path / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    return path


def run(body, name, composites=(), corner_name=None, minutes=30, gate_current=True, switches=None,
        merge=False):
    """Run one deck made of the header, the leaves, the composites and a body.

    Returns the figures printed as 'name = value' and the whole log.  Any error
    line, a non-zero exit or a time-out raises SimulationError.  With
    gate_current=False every kit MOS of the deck has its gate-current model
    switched off before the body's control block runs.  With merge=True the
    leaves' parallel fingers are merged first (merged_fingers).
    """
    path = workdir(name)
    leaves = netlist()
    if merge:
        leaves = merged_fingers(leaves)
    parts = [f"{name}\n", header(corner_name), leaves]
    parts += [expand(ROOT / "cells" / f"{cell}.spice") for cell in composites]
    body = resolve(body, ROOT)
    if not gate_current:
        body = without_gate_current(body, "".join(parts) + body, switches)
    parts.append(body)
    deck = path / f"{name}.sp"
    deck.write_text("".join(parts) + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=path, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out") from error
    log = done.stdout + done.stderr
    (path / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"\berror\b|singular matrix|timestep too small", line, re.IGNORECASE)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({done.returncode}): " + "; ".join(bad[:3]))
    return values(log), log


# The kit's PSP gate-current model (swigate) makes ngspice's matrix singular at some
# switching instants of the whole modulator, and the transient then stops with
# "timestep too small". The gate currents are picoamperes (15 pA into the input pair's
# gate at VCM), so the modulator transients run with that model off.
MOS_CELLS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWITCHES_OFF = {"swigate": 0}


def statements(text):
    """A netlist's statements: continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def mos_devices(text):
    """ngspice names of every kit MOS that the top level of a deck instantiates, at any depth."""
    lines = statements(text)

    cells, top, current = {}, [], None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1].lower()
            cells[current] = []
        elif word == ".ends":
            current = None
        elif word.startswith("x"):
            (cells[current] if current else top).append(line)

    def walk(instances, prefix):
        for line in instances:
            words = [word.lower() for word in line.split() if "=" not in word]
            instance, cell = words[0], words[-1]
            if cell in MOS_CELLS:
                yield f"n.{prefix}{instance}.n{cell}"
            elif cell in cells:
                yield from walk(cells[cell], f"{prefix}{instance}.")

    return list(walk(top, ""))


# An extracted netlist has one instance for every finger that the layout draws, and
# dummies whose four terminals sit on one net.  A dummy of that kind carries no current
# and has no charge that any node sees, and N fingers with the same nets and sizes are
# one device of multiplicity N with their junction areas and perimeters added (the kit's
# subcircuit hands m to PSP's MULT, which scales currents, charges and junctions alike).
# Merging them changes no node of the circuit and cuts the PSP evaluations of the
# extracted core by about seven times.  Under mismatch the merged device draws once, with
# the kit's sigma / sqrt(m W L), which is the distribution of the N fingers' mean.
JUNCTION = ("as", "ad", "ps", "pd")


def logical_lines(text):
    """The lines of a netlist with '+' continuations joined, comments kept as they are."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


def spice_number(text):
    """A SPICE value such as 2.5e-16, 3.1f or 0.2p, in base units."""
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE[match.group(2)]


def merged_fingers(text):
    """The netlist with every all-one-net kit MOS dropped and parallel fingers merged.

    Fingers merge when they sit in one subcircuit with the same model, gate, bulk and
    drain-source pair and the same parameters apart from m and the junction geometry.
    A finger given as = 0 has its junctions computed by the kit from its drain and source
    order, so it merges only with fingers of the same order; given junctions are added,
    each to the terminal that it belongs to.  The merged instance keeps the first
    finger's name and nets.  Every other line is returned as it is.
    """
    out, groups, order = [], {}, []

    def flush():
        for key in order:
            first, members = groups[key]
            words = first.split()
            nets, model = words[1:5], words[5]
            params = [word for word in words[6:] if word.split("=")[0].lower() not in JUNCTION + ("m",)]
            count = sum(weight for weight, _ in members)
            line = " ".join([words[0], *nets, model, *params])
            if key[-1]:  # junctions computed by the kit
                line += " as=0"
            else:
                totals = {name: sum(weight * area[name] for weight, area in members) / count for name in JUNCTION}
                line += " " + " ".join(f"{name}={totals[name]:.12g}" for name in JUNCTION)
            out.append(f"{line} m={count:g}")
        groups.clear()
        order.clear()

    for line in logical_lines(text):
        words = line.split(";")[0].split()
        head = words[0].lower() if words else ""
        if head in (".subckt", ".ends"):
            flush()
        if len(words) < 6 or not head.startswith("x") or words[5].lower() not in MOS_CELLS:
            out.append(line)
            continue
        drain, gate, source, bulk = words[1:5]
        if drain == gate == source == bulk:
            continue
        values = {}
        for word in words[6:]:
            name, _, value = word.partition("=")
            values[name.lower()] = value
        weight = spice_number(values.get("m", "1"))
        area = {name: spice_number(values.get(name, "0")) for name in JUNCTION}
        computed = area["as"] <= 1e-50
        params = tuple(sorted((name, value) for name, value in values.items() if name not in JUNCTION + ("m",)))
        if computed:
            pair = (drain, source)
        else:
            pair = tuple(sorted((drain, source)))
            if pair[0] != drain:  # this finger's source is the merged drain
                area = {"ad": area["as"], "as": area["ad"], "pd": area["ps"], "ps": area["pd"]}
        key = (words[5].lower(), gate, bulk, pair, params, computed)
        if key not in groups:
            order.append(key)
            if computed:
                groups[key] = (line, [])
            else:
                ordered = words[:]
                ordered[1], ordered[3] = pair
                groups[key] = (" ".join(ordered), [])
        groups[key][1].append((weight, area))
    flush()
    return "\n".join(out) + "\n"


def without_gate_current(body, deck, switches=None):
    """The body with altermod lines, one per MOS of the deck, at the top of its control block.

    switches are the PSP model switches to set, SWITCHES_OFF unless given.
    """
    devices = mos_devices(deck)
    if not devices:
        raise SimulationError("no kit MOS found to switch the gate current off in")
    lines = body.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            settings = " ".join(f"{name}={value}" for name, value in (switches or SWITCHES_OFF).items())
            changes = "".join(f"altermod {device} {settings}\n" for device in devices)
            return "".join(lines[:index + 1]) + changes + "".join(lines[index + 1:])
    raise SimulationError("the deck has no .control block for the gate-current change")


def values(text):
    """Every 'name = number' line of a log, the last one winning."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
