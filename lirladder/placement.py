"""Response of the drawn ladder's placement to a gradient of unit resistance across its row."""

import dataclasses
from pathlib import Path

import numpy as np

from lirladder import tables
from lirladder.linearity import linearity
from lirladder.network import BITS, UNIT, Ladder

GRADIENT = 1e-3
HEADER = ["branch", "unit", "slot", "x_um"]

# units that each branch must have, a leg's unit 1 carrying its node and unit 2 meeting its switch pair
UNITS = {"term": (1, 2), **{f"leg{k}": (1, 2) for k in range(BITS)}, **{f"arm{k}": (1,) for k in range(BITS - 1)}}


class PlacementError(ValueError):
    """A placement file that can't be used."""


@dataclasses.dataclass(frozen=True)
class Unit:
    branch: str
    unit: int
    slot: int
    x: float


# t runs from -1 to 1 between the outermost units, dummies included: the linear gradient rises by 0.1 % from
# one end to the other, and the bowl is zero at the centre and +0.1 % at both ends
def linear(t):
    return GRADIENT / 2 * t


def bowl(t):
    return GRADIENT * t ** 2


PROFILES = {"linear": linear, "bowl": bowl}


def read_placement(path):
    path = Path(path)
    units = []
    for number, (branch, unit, slot, x) in tables.rows(path, HEADER, PlacementError):
        if branch not in UNITS and branch != "dummy":
            raise PlacementError(f"{path}, line {number}: unknown branch {branch}")
        try:
            unit, slot, x = int(unit), int(slot), float(x)
        except ValueError as error:
            raise PlacementError(f"{path}, line {number}: {error}") from None
        if not np.isfinite(x):
            raise PlacementError(f"{path}, line {number}: x is not finite")
        units.append(Unit(branch, unit, slot, x))

    for key, name in ((lambda item: (item.branch, item.unit), "unit"), (lambda item: item.slot, "slot"),
                      (lambda item: item.x, "position")):
        seen = set()
        for item in units:
            if key(item) in seen:
                raise PlacementError(f"{path}: {item.branch} unit {item.unit} repeats a {name}")
            seen.add(key(item))
    for branch, wanted in UNITS.items():
        found = tuple(sorted(item.unit for item in units if item.branch == branch))
        if found != wanted:
            raise PlacementError(f"{path}: {branch} has units {list(found)}, not {list(wanted)}")
    return units


def ladder(units, profile):
    """The ladder whose units carry the profile at their place in the row, without switches or source
    resistance, so that its INL and DNL come from the gradient alone."""
    xs = np.array([item.x for item in units])
    centre, half = (xs.max() + xs.min()) / 2, (xs.max() - xs.min()) / 2
    if not half > 0:
        raise PlacementError("the units do not span a row")
    ohms = {(item.branch, item.unit): UNIT * (1 + profile((item.x - centre) / half)) for item in units}

    uniform = Ladder.uniform(switch=0.0, source=0.0)
    return dataclasses.replace(
        uniform,
        upper=np.array([ohms[f"leg{k}", 1] for k in range(BITS)]),
        lower=np.array([ohms[f"leg{k}", 2] for k in range(BITS)]),
        arm=np.array([ohms[f"arm{k}", 1] for k in range(BITS - 1)]),
        termination=(ohms["term", 1], ohms["term", 2], 0.0))


def figures(path):
    """Peak endpoint-fit INL and DNL in LSB for each gradient, by the names the dc post script prints."""
    units = read_placement(path)
    result = {}
    for name, profile in PROFILES.items():
        output, _ = ladder(units, profile).transfer()
        judged = linearity(output)
        result[f"gradient_{name}_inl_lsb"] = judged.peak_inl[0]
        result[f"gradient_{name}_dnl_lsb"] = judged.peak_dnl[0]
    return result
