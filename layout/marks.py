"""Add the EXTBlock and pSD that Magic leaves off its rppd resistors (marks.py IN.gds OUT.gds)."""

import os
import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
PSD = (14, 0)
GROW_UM = 0.18


def main(args):
    if len(args) != 2:
        sys.exit("usage: marks.py IN.gds OUT.gds")
    source, target = args
    if not os.path.isfile(source):
        sys.exit(f"marks.py: no such file: {source}")

    layout = db.Layout()
    try:
        layout.read(source)
        top = layout.top_cell()
    except RuntimeError as error:
        sys.exit(f"marks.py: cannot read {source}: {error}")
    if top is None:
        sys.exit(f"marks.py: {source} holds no cell")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    # a resistor is its polyres body joined with the gatpoly heads it touches
    body = region(POLYRES)
    poly = (body + region(GATPOLY)).merged()
    resistors = poly.interacting(body)
    marks = resistors.sized(round(GROW_UM / layout.dbu))

    for layer in (EXTBLOCK, PSD):
        top.shapes(layout.layer(*layer)).insert(marks)
    try:
        layout.write(target)
    except RuntimeError as error:
        sys.exit(f"marks.py: cannot write {target}: {error}")
    print(f"marks.py: {resistors.count()} rppd marked in {top.name}")


if __name__ == "__main__":
    main(sys.argv[1:])
