"""Substrate ties of a drawn cell: every part of N+Activ outside NWell must lie within 20 um of a p-tap, as the kit's
rule LU.b states. The kit's deck grows the p-taps by 20 um and flags only an N+Activ shape that the grown taps do
not touch at all, so it passes a long finger whose ends lie near a tap while its middle lies farther. This check
flags every part of N+Activ outside the grown taps."""

import sys
from pathlib import Path

import klayout.db as db

# the cut check's reader of a one-cell GDS, found beside this file also when klayout -zz -r runs it
sys.path.insert(0, str(Path(__file__).parent))
from cuts import read_cell  # noqa: E402

# LU.b's reach, and the deck's growth of the taps in steps of 0.5 um with octagon corners
REACH = 20.0
STEP = 0.5
OCTAGON = 1

# the layers of the deck's derivations: N+Activ is Activ without pSD or an nSD block, a p-tap is Activ with pSD,
# and both are counted outside NWell and any p-well block
LAYERS = {"activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 21), "nwell": (31, 0), "pwell_block": (46, 21)}


def far_parts(layout):
    """Bounding boxes in um, (x1, y1, x2, y2), of every part of N+Activ outside NWell farther than REACH from a
    p-tap."""
    top = layout.top_cell()

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    activ = region("activ")
    pwell = db.Region(top.bbox()) - region("nwell") - region("pwell_block")
    n_activ = (activ - region("psd") - region("nsd_block")) & pwell
    grown = (activ & region("psd")) & pwell
    step = int(round(STEP / layout.dbu))
    for _ in range(int(round(REACH / STEP))):
        grown = grown.sized(step, step, OCTAGON)
    return [(box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
            for box in (part.bbox() for part in (n_activ - grown).each())]


def main(path):
    layout = read_cell(path)
    if layout is None:
        return 1
    found = far_parts(layout)
    for x1, y1, x2, y2 in found:
        print(f"{path}: N+Activ from ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) um lies more than {REACH:g} um "
              f"from a p-tap (LU.b)", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    # klayout -zz -r passes the file as -rd gds=PATH
    sys.exit(main(globals().get("gds") or sys.argv[1]))
