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


def run(body, name, composites=(), corner_name=None, minutes=30, gate_current=True, switches=None):
    """Run one deck made of the header, the leaves, the composites and a body.

    Returns the figures printed as 'name = value' and the whole log.  Any error
    line, a non-zero exit or a time-out raises SimulationError.  With
    gate_current=False every kit MOS of the deck has its gate-current model
    switched off before the body's control block runs.
    """
    path = workdir(name)
    parts = [f"{name}\n", header(corner_name), netlist()]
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


def mos_devices(text):
    """ngspice names of every kit MOS that the top level of a deck instantiates, at any depth."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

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
