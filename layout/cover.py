"""Metal cover of every rppd unit in a drawn cell of matched units (the ladder, the gain network), which must be the same on every unit."""

import sys
from pathlib import Path

import klayout.db as db

POLYRES = (128, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal1": (126, 0), "topmetal2": (134, 0)}

# covers closer than this count as equal, far below one grid step along a unit's length
TOLERANCE = 1e-6


class CoverError(ValueError):
    """A layout whose units can't be measured."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CoverError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CoverError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CoverError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def covers(layout, top):
    """(x, y) of each unit's body centre in um and the share of its body under each metal, left to right."""
    def region(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    bodies = region(POLYRES).merged()
    if bodies.is_empty():
        raise CoverError("the layout holds no rppd body (128/0)")
    metals = {name: region(spec).merged() for name, spec in METALS.items()}
    units = []
    for body in bodies.each():
        area = body.area()
        centre = body.bbox().center().to_dtype(layout.dbu)
        share = {name: (metal & db.Region(body)).area() / area for name, metal in metals.items()}
        units.append(((round(centre.x, 3), round(centre.y, 3)), share))
    return sorted(units)


def check(units):
    """Lines to print, and whether every unit has the same cover on every metal."""
    lines = [f"cover of {len(units)} rppd units, percent of each body under each metal"]
    lines.append("metal      " + "".join(f"{name:>11}" for name in METALS))
    lowest = {name: min(share[name] for _, share in units) for name in METALS}
    highest = {name: max(share[name] for _, share in units) for name in METALS}
    lines.append("lowest     " + "".join(f"{100 * lowest[name]:>11.4f}" for name in METALS))
    lines.append("highest    " + "".join(f"{100 * highest[name]:>11.4f}" for name in METALS))

    # units are named against the cover that most of them share
    def alike(one, other):
        return all(abs(one[name] - other[name]) <= TOLERANCE for name in METALS)

    usual = max((share for _, share in units), key=lambda share: sum(alike(share, other) for _, other in units))
    odd = [(place, share) for place, share in units if not alike(share, usual)]
    for (x, y), share in odd:
        differs = ", ".join(f"{name} {100 * share[name]:.4f} %" for name in METALS
                            if abs(share[name] - usual[name]) > TOLERANCE)
        lines.append(f"unit at x = {x:g} um, y = {y:g} um differs: {differs}")
    return lines, not odd


def main(path, report=None):
    try:
        units = covers(*read(path))
    except CoverError as error:
        print(f"cover: {error}", file=sys.stderr)
        return 1
    lines, equal = check(units)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if report:
        Path(report).write_text(text)
    if not equal:
        print(f"cover: {path}: the units are not covered alike", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # klayout -zz -r passes the file as -rd gds=PATH and the report as -rd report=PATH
    given = globals()
    sys.exit(main(given.get("gds") or sys.argv[1], given.get("report") or (sys.argv[2] if len(sys.argv) > 2 else None)))
