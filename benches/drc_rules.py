"""Latch-up tie distance (LU.b) and the space beside wide lines, measured on a built GDS."""

import argparse
import os
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_FILE = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

TIE_REACH_UM = 20.0

# Corners of the circle that stands for the reach. The polygon lies inside the circle,
# so the check errs towards a violation by 20 um * (1 - cos(pi / 256)), about 2 nm.
CIRCLE_POINTS = 256

# layer, width above, parallel run above, least space (um)
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    *[(f"Metal{level}", 0.39, 1.0, 0.24) for level in range(2, 6)],
    *[(f"Metal{level}", 10.0, 10.0, 0.6) for level in range(2, 6)],
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(RuntimeError):
    pass


def layer_numbers(path=None):
    """Layer and datatype of each drawing layer, by the kit's layer names (Metal1, NWell, ...)."""
    path = pathlib.Path(os.path.expandvars(path or LAYER_FILE))
    if not path.is_file():
        raise RuleError(f"{path}: the kit's layer properties are missing")
    numbers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].strip().split("/")
        base, _, purpose = name.partition(".")
        if purpose == "drawing":
            numbers[base] = (int(layer), int(datatype))
        elif purpose == "block":
            numbers[name] = (int(layer), int(datatype))
    for needed in ["Activ", "pSD", "nSD.block", "NWell", "Cont", "Metal1", "TopMetal2"]:
        if needed not in numbers:
            raise RuleError(f"{path}: no layer {needed}")
    return numbers


def load(path, top):
    """The layout and its top cell; a missing or unreadable file, or a missing cell, is an error."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from error
    if not layout.has_cell(top):
        raise RuleError(f"{path}: no cell {top}")
    return layout, layout.cell(top)


def check_netlist(top):
    """Under signoff, the extracted netlist must hold the cell that the GDS is measured for."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        return
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such netlist")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(top)}\s", path.read_text(), re.IGNORECASE | re.MULTILINE):
        raise RuleError(f"{path}: no subcircuit {top}")


class Shapes:
    """Flat, merged regions of one cell, by layer name."""

    def __init__(self, layout, cell, numbers):
        self.layout, self.cell, self.numbers = layout, cell, numbers

    def __getitem__(self, name):
        layer, datatype = self.numbers[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def lu_b(shapes):
    """Pieces of N+ active outside the n-well that lie farther than the reach from every substrate tie."""
    layout = shapes.layout
    activ, nwell = shapes["Activ"], shapes["NWell"]
    n_plus = activ - shapes["pSD"] - shapes["nSD.block"] - nwell
    p_plus = (activ & shapes["pSD"]) - nwell

    # a tie counts only with a contact under Metal1
    ties = p_plus.interacting(shapes["Cont"] & shapes["Metal1"])

    radius = to_dbu(layout, TIE_REACH_UM)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    reach = db.Region()
    for tie in ties.each():
        reach.insert(db.Region(tie).minkowski_sum(circle))
    far = (n_plus - reach.merged()).merged()
    return n_plus.count(), ties.count(), [piece.bbox() for piece in far.each()]


def wide_spaces(shapes):
    """Edge pairs closer than the rule beside a wide line, with the rule that each breaks."""
    layout = shapes.layout
    found = []
    for name, width, run, space in WIDE_RULES:
        if name not in shapes.numbers:
            raise RuleError(f"no layer {name} in the kit's layer properties")
        metal = shapes[name]
        if metal.is_empty():
            continue
        half = to_dbu(layout, width / 2)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, to_dbu(layout, space), False, db.Metrics.Euclidian,
                                       None, to_dbu(layout, run) + 1, None)
        for pair in pairs.each():
            found.append((name, width, run, space, pair))
    return found


def report(path, top):
    check_netlist(top)
    layout, cell = load(path, top)
    shapes = Shapes(layout, cell, layer_numbers())
    n_plus, ties, far = lu_b(shapes)
    spaces = wide_spaces(shapes)

    for box in far:
        print(f"LU.b: N+ active at x {box.left * layout.dbu:.3f} to {box.right * layout.dbu:.3f}, "
              f"y {box.bottom * layout.dbu:.3f} to {box.top * layout.dbu:.3f} um "
              f"is over {TIE_REACH_UM:g} um from a substrate tie")
    for name, width, run, space, pair in spaces:
        box = pair.bbox()
        print(f"wide space: {name} {pair.distance() * layout.dbu:.3f} um apart at "
              f"x {box.center().x * layout.dbu:.3f}, y {box.center().y * layout.dbu:.3f} um, "
              f"under {space:g} um beside a line wider than {width:g} um over a run above {run:g} um")

    print(f"n_plus_areas = {n_plus}")
    print(f"substrate_ties = {ties}")
    print(f"lu_b_violations = {len(far)}")
    print(f"wide_space_violations = {len(spaces)}")
    return len(far), len(spaces)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("top")
    arguments = parser.parse_args(argv)
    try:
        report(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"drc_rules: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
