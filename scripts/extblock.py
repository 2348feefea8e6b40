# ----------------------------------------------------------------------------
# extblock.py
# EXTBlock over the rppd resistors of a Magic GDS
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

from gds import top_cell

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Rppd.d wants 0.18 um of EXTBlock around the resistor poly, and EXTB.b a
# space of 0.31 um, so the gaps between segments side by side are filled.
ENCLOSURE_UM = 0.18
GAP_UM = 0.31


def flat(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def extblock(layout, top):
    # Body as the kit's LVS finds it: PolyRes with pSD and SalBlock, and no nSD (rhigh)
    body = flat(layout, top, POLYRES) & flat(layout, top, PSD) & flat(layout, top, SALBLOCK)
    body -= flat(layout, top, NSD)
    if body.is_empty():
        return db.Region()

    # Whole resistor poly, heads included
    poly = (flat(layout, top, GATPOLY) + flat(layout, top, POLYRES)).merged()
    resistors = poly.interacting(body)

    grow = round(ENCLOSURE_UM / layout.dbu)
    close = round(GAP_UM / layout.dbu / 2)
    block = resistors.sized(grow).sized(close).sized(-close)
    return block - flat(layout, top, EXTBLOCK)


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: $PYTHON_EXE scripts/extblock.py CELL.gds")
    path = arguments[0]
    if not os.path.isfile(path):
        sys.exit(f"error: cannot read {path}")

    layout = db.Layout()
    layout.read(path)
    top = top_cell(layout, path)

    added = extblock(layout, top)
    if added.is_empty():
        print(f"{path}: no rppd without EXTBlock")
        return

    top.shapes(layout.layer(*EXTBLOCK)).insert(added.merged())
    layout.write(path)
    print(f"{path}: EXTBlock over {added.merged().count()} rppd area(s) in {top.name}")


if __name__ == "__main__":
    main(sys.argv[1:])
