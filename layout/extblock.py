"""Add the EXTBlock layer that Magic leaves out of rppd resistors, in place."""

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    polyres = layout.find_layer(*POLYRES)
    if psd is None or polyres is None:
        print(f"{path}: no rppd to mark", file=sys.stderr)
        return 1
    extblock = layout.layer(*EXTBLOCK)
    added = 0
    for cell in layout.each_cell():
        # the pSD of an rppd lies 0.18 um outside its poly, which is what Rppd.d asks of EXTBlock
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        blocks = db.Region(cell.shapes(psd)).interacting(bodies)
        cell.shapes(extblock).insert(blocks)
        added += blocks.count()
    if not added:
        print(f"{path}: no rppd to mark", file=sys.stderr)
        return 1
    layout.write(path)
    return 0


if __name__ == "__main__":
    # klayout -zz -r passes the file as -rd gds=PATH
    sys.exit(main(globals().get("gds") or sys.argv[1]))
