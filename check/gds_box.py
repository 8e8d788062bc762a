"""Bounding box in um of a cell in GDS files, one line of four numbers a file"""

import argparse
import os
import sys

import klayout.db as db

# Pin and label shapes of li and met1 to met5 are on no mask, and signoff leaves them out of a
# cell's box
UNPRINTED_LAYERS = range(67, 73)
UNPRINTED_TYPES = (5, 16)

GDS_HEADER = bytes([0, 6, 0, 2])


def fail(message):
    sys.exit(f"gds_box: {message}")


def cell_box(path, name):
    if not os.path.isfile(path):
        fail(f"{path} does not exist")

    # KLayout guesses the format, and would measure a Magic or CIF file under a .gds name, so
    # the stream must open with a GDS HEADER record
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            fail(f"{path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path} cannot be read: {str(error).removesuffix(' in Layout.read')}")

    if name:
        if not layout.has_cell(name):
            tops = ", ".join(cell.name for cell in layout.top_cells()) or "none"
            fail(f"{path} holds no cell {name}; its top cells are {tops}")
        cell = layout.cell(name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]

    # A Region takes no texts, so they stay out of the box
    box = db.Box()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in UNPRINTED_LAYERS and info.datatype in UNPRINTED_TYPES:
            continue
        box += db.Region(cell.begin_shapes_rec(index)).bbox()
    if box.empty():
        fail(f"{path}: cell {cell.name} holds no shapes")

    # Scale here and print each number in its shortest exact form, so that the caller reads
    # back the same doubles as coordinate times database unit
    return [edge * layout.dbu for edge in (box.left, box.bottom, box.right, box.top)]


def main():
    parser = argparse.ArgumentParser(description="Bounding box in um of a cell in GDS files")
    parser.add_argument("--cell", help="cell to measure; by default the single top cell")
    parser.add_argument("paths", nargs="+", metavar="GDS")
    arguments = parser.parse_args()
    for path in arguments.paths:
        print(" ".join(repr(value) for value in cell_box(path, arguments.cell)))


if __name__ == "__main__":
    main()
