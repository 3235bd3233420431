"""Cuts that a cell's script draws alone: every layer change drawn in the top cell must be an array of two or more."""

import sys
from pathlib import Path

import klayout.db as db

# each cut layer with the reach that joins the cuts of one array, half its largest spacing in an array and a margin
CUTS = {"cont": ((6, 0), 0.2), "via1": ((19, 0), 0.17), "via2": ((29, 0), 0.17), "via3": ((49, 0), 0.17),
        "via4": ((66, 0), 0.17), "topvia1": ((125, 0), 0.25)}


def lone_cuts(layout):
    """(layer, x, y) in um of every top-cell cut that no other cut of its layer joins into an array."""
    top = layout.top_cell()
    found = []
    for name, ((layer, datatype), reach) in CUTS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        every = db.Region(top.begin_shapes_rec(index))
        every.merged_semantics = False
        drawn = db.Region(top.shapes(index))
        drawn.merged_semantics = False
        for group in every.sized(int(round(reach / layout.dbu))).merged().each():
            area = db.Region(group)
            if every.interacting(area).count() == 1 and drawn.interacting(area).count() == 1:
                centre = group.bbox().center()
                found.append((name, centre.x * layout.dbu, centre.y * layout.dbu))
    return found


def read_cell(path):
    """The layout of a GDS file that holds one top cell, or None after saying why it can't be judged."""
    path = Path(path)
    if not path.is_file():
        print(f"{path}: no such file", file=sys.stderr)
        return None
    layout = db.Layout()
    layout.read(str(path))
    if len(layout.top_cells()) != 1:
        print(f"{path}: {len(layout.top_cells())} top cells, not one", file=sys.stderr)
        return None
    return layout


def main(path):
    layout = read_cell(path)
    if layout is None:
        return 1
    found = lone_cuts(layout)
    for name, x, y in found:
        print(f"{path}: a single {name} cut at ({x:.3f}, {y:.3f}) um", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    # klayout -zz -r passes the file as -rd gds=PATH
    sys.exit(main(globals().get("gds") or sys.argv[1]))
