"""Adds the EXTBlock marker that Magic leaves out of each rppd it writes to GDS."""

import sys

import klayout.db as db

EXTBLOCK = (111, 0)
GATPOLY = (5, 0)

# the kit's rule Rppd.d: EXTBlock encloses the resistor's poly by 0.18 um
ENCLOSURE_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.find_layer(*GATPOLY)
    marker = layout.layer(*EXTBLOCK)
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    if poly is None or not resistors:
        print(f"extblock: no rppd in {path}", file=sys.stderr)
        return 1
    for cell in resistors:
        outline = db.Region(cell.begin_shapes_rec(poly)).bbox()
        cell.shapes(marker).insert(outline.enlarged(round(ENCLOSURE_UM / layout.dbu)))
    layout.write(path)
    print(f"extblock: {len(resistors)} rppd cell(s) marked in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
