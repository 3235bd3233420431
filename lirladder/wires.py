"""Wire, contact and via resistance of the drawn ladder, and its share of the endpoint-fit INL and DNL."""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from lirladder import tables
from lirladder.linearity import CODES, linearity

BITS = 10
KIT = "ihp-sg13g2"
RULES = Path("libs.tech/magic/ihp-sg13g2-extract.tech")

# variant of the kit's Magic extraction style, "" being the nominal one
STYLES = {"nominal": "", "high": "hrhc"}

# rppd sheet resistance at res typ, wcs and bcs, which the locked corners pair with tt, ss and ff
PROCESSES = {"tt": ("nominal", 260.0), "ss": ("high", 286.0), "ff": ("nominal", 234.0)}

# the skewed MOS corners sf and fs run only as crossings, with typical passives
SKEWED = {"sf": "tt", "fs": "tt"}

UNIT_OHMS = 20e3
UNIT_SHEET = 260.0
SOURCE_OHMS = 2.0
VREF = 1.0

# the switches' sizing bound, 0.1 % of 2R (44 kohm) at ss, 3.0 V, 125 C (lirladder architecture, Blocks),
# taken at every corner because the share moves with 2R + r and hardly with r itself
SWITCH_OHMS = 44.0

BUS_LIMIT = 0.5

METALS = tuple(f"metal{n}" for n in range(1, 6))
VIAS = tuple(f"via{n}" for n in range(1, 5))
CUTS = ("cont",) + VIAS

# a cont row may land on diffusion or on poly, so it takes the larger of the two
CONTACTS = ("alldiffcont", "pc")

# a leg's own rows serve both states. Its _ref rows (reference switch and VREF tap) are in series only while
# its bit is high, and its _gnd rows (ground switch and VSS tap) only while it is low
LEGS = tuple(f"leg{k}" for k in range(BITS))
REFERENCE_SIDES = tuple(f"leg{k}_ref" for k in range(BITS))
GROUND_SIDES = tuple(f"leg{k}_gnd" for k in range(BITS))
ARMS = tuple(f"arm{k}" for k in range(BITS - 1))
VREF_BUS = tuple(f"vref{k}" for k in reversed(range(BITS)))
VSS_BUS = tuple(f"vss{k}" for k in reversed(range(BITS))) + ("vss_term",)
BRANCHES = ("term",) + LEGS + REFERENCE_SIDES + GROUND_SIDES + ARMS + VREF_BUS + VSS_BUS

HEADER = ["branch", "layer", "length_um", "width_um", "cuts"]


class WireError(ValueError):
    """A wire table, rule file or corner that can't be used."""


@dataclasses.dataclass(frozen=True)
class Rules:
    style: str
    sheet: dict
    cut: dict


@dataclasses.dataclass(frozen=True)
class Piece:
    branch: str
    layer: str
    length: float
    width: float
    cuts: int


@dataclasses.dataclass(frozen=True)
class Resistance:
    metal: float
    cuts: float

    @property
    def total(self):
        return self.metal + self.cuts


@dataclasses.dataclass(frozen=True)
class Ladder:
    unit: float
    switch: float = SWITCH_OHMS
    source: float = SOURCE_OHMS
    vref: float = VREF


@dataclasses.dataclass(frozen=True)
class Share:
    """INL and DNL that the wires add, in LSB with their sign, codes 32 to 1023."""
    inl: np.ndarray
    dnl: np.ndarray
    via_inl: np.ndarray
    via_dnl: np.ndarray

    @property
    def peaks(self):
        return {name: peak(getattr(self, name)) for name in ("inl", "dnl", "via_inl", "via_dnl")}


def peak(values):
    return float(np.max(np.abs(values)))


# kit rules

def rules_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WireError("PDK_ROOT is not set, so the kit's extraction rules can't be found")
    return Path(root) / KIT / RULES


def read_rules(path, style):
    """Sheet resistance of metal1 to metal5 and resistance of one cut of cont and via1 to via4, in ohm."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WireError(f"{path}: {error.strerror}") from None
    variant = STYLES[style]
    wanted = set(METALS) | set(VIAS) | set(CONTACTS)

    found = {}
    active = {"*"}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "variants":
            active = {name.strip("()") for name in "".join(words[1:]).split(",")}
            continue
        if words[0] not in ("resist", "contact") or not ({"*", variant} & active) or len(words) < 2:
            continue
        layer = words[1].split("/")[-1] if words[0] == "resist" else words[1]
        if layer not in wanted:
            continue
        try:
            if len(words) != 3:
                raise ValueError
            value = float(words[2]) / 1000
        except ValueError:
            raise WireError(f"{path}, line {number}: can't read '{line.strip()}'") from None
        if layer in found and found[layer] != value:
            raise WireError(f"{path}, line {number}: {layer} is given twice in the {style} style")
        found[layer] = value

    missing = sorted(wanted - set(found))
    if missing:
        raise WireError(f"{path} gives no {' '.join(missing)} in the {style} style")
    sheet = {layer: found[layer] for layer in METALS}
    cut = {layer: found[layer] for layer in VIAS}
    cut["cont"] = max(found[name] for name in CONTACTS)
    return Rules(style, sheet, cut)


# wire table

def read_table(path, branches=BRANCHES):
    path = Path(path)
    pieces = [piece(path, number, *row, branches=branches) for number, row in tables.rows(path, HEADER, WireError)]

    missing = [branch for branch in branches if branch not in {item.branch for item in pieces}]
    if missing:
        raise WireError(f"{path} has no row for {' '.join(missing)}")
    return pieces


def piece(path, number, branch, layer, length, width, cuts, branches=BRANCHES):
    where = f"{path}, line {number}"
    if branch not in branches:
        raise WireError(f"{where}: unknown branch {branch}")
    if layer not in METALS + CUTS:
        raise WireError(f"{where}: unknown layer {layer}")
    try:
        length, width, count = float(length), float(width), float(cuts)
    except ValueError as error:
        raise WireError(f"{where}: {error}") from None
    if not all(np.isfinite([length, width, count])):
        raise WireError(f"{where}: a figure is not finite")
    if layer in METALS and not (length > 0 and width > 0 and count == 0):
        raise WireError(f"{where}: a {layer} wire needs a length and width above zero and no cuts")
    if layer in CUTS and not (length == 0 and width == 0 and count >= 1 and count == int(count)):
        raise WireError(f"{where}: a {layer} array needs a whole number of cuts and no length or width")
    return Piece(branch, layer, length, width, int(count))


def resistances(pieces, rules, branches=BRANCHES):
    """Metal and cut resistance of every branch, in ohm."""
    metal = dict.fromkeys(branches, 0.0)
    cuts = dict.fromkeys(branches, 0.0)
    for item in pieces:
        if item.layer in METALS:
            metal[item.branch] += rules.sheet[item.layer] * item.length / item.width
        else:
            cuts[item.branch] += rules.cut[item.layer] / item.cuts
    return {branch: Resistance(metal[branch], cuts[branch]) for branch in branches}


def buses(resistance):
    """End-to-end resistance of the VREF bus (pin to leg 0) and the VSS bus (pin to the termination)."""
    return {"vref": sum(resistance[name].total for name in VREF_BUS),
            "vss": sum(resistance[name].total for name in VSS_BUS)}


# nodal solution

def outputs(ladder, wire):
    """Voltage at OUT for every code, with wire[branch] ohm in series with each branch."""
    fixed = {"vsource": ladder.vref, "vss": 0.0}
    resistors = [("vsource", "vref", ladder.source), ("vref", "vref_tap9", wire["vref9"]),
                 ("vss", "vss_tap9", wire["vss9"]), ("vss_tap0", "vss_tap_term", wire["vss_term"]),
                 ("n0", "vss_tap_term", 2 * ladder.unit + ladder.switch + wire["term"])]
    for k in range(BITS - 1):
        resistors += [(f"vref_tap{k + 1}", f"vref_tap{k}", wire[f"vref{k}"]),
                      (f"vss_tap{k + 1}", f"vss_tap{k}", wire[f"vss{k}"]),
                      (f"n{k}", f"n{k + 1}", ladder.unit + ladder.switch / 2 + wire[f"arm{k}"])]
    high = [2 * ladder.unit + ladder.switch + wire[f"leg{k}"] + wire[f"leg{k}_ref"] for k in range(BITS)]
    low = [2 * ladder.unit + ladder.switch + wire[f"leg{k}"] + wire[f"leg{k}_gnd"] for k in range(BITS)]
    if min(ohms for *_, ohms in resistors) < 0 or min(high + low) < 0:
        raise WireError("a branch has a negative resistance")

    # a bus piece of zero ohm joins its two taps into one node
    merged = {}

    def node(name):
        while name in merged:
            name = merged[name]
        return name

    for first, second, ohms in resistors:
        if ohms == 0:
            first, second = node(first), node(second)
            if first in fixed and second in fixed and first != second:
                raise WireError(f"{first} and {second} are shorted")
            if first != second:
                merged[second if first in fixed else first] = first if first in fixed else second

    names = {f"n{k}" for k in range(BITS)} | {f"vref_tap{k}" for k in range(BITS)}
    names |= {f"vss_tap{k}" for k in range(BITS)} | {"vref", "vss_tap_term"}
    free = sorted({node(name) for name in names} - set(fixed))
    index = {name: i for i, name in enumerate(free)}
    conductance = np.zeros((CODES, len(free), len(free)))
    current = np.zeros((CODES, len(free)))

    def stamp(codes, first, second, ohms):
        first, second = node(first), node(second)
        if ohms == 0 or first == second:
            return
        for one, other in ((first, second), (second, first)):
            if one in fixed:
                continue
            conductance[codes, index[one], index[one]] += 1 / ohms
            if other in fixed:
                current[codes, index[one]] += fixed[other] / ohms
            else:
                conductance[codes, index[one], index[other]] -= 1 / ohms

    every = np.ones(CODES, dtype=bool)
    for first, second, ohms in resistors:
        stamp(every, first, second, ohms)

    code = np.arange(CODES)
    for k in range(BITS):
        bit = (code >> k) & 1 == 1
        stamp(bit, f"n{k}", f"vref_tap{k}", high[k])
        stamp(~bit, f"n{k}", f"vss_tap{k}", low[k])

    volts = np.linalg.solve(conductance, current[..., None])[..., 0]
    return volts[:, index[node("n9")]]


def ladder_at(process):
    _, sheet = PROCESSES[process]
    return Ladder(unit=UNIT_OHMS * sheet / UNIT_SHEET)


def share(resistance, ladder):
    """What the branch resistances add to the INL and DNL of the endpoint fit, whole and cuts alone."""
    ideal = linearity(outputs(ladder, dict.fromkeys(BRANCHES, 0.0)))
    whole = linearity(outputs(ladder, {branch: part.total for branch, part in resistance.items()}))
    cuts = linearity(outputs(ladder, {branch: part.cuts for branch, part in resistance.items()}))
    return Share(whole.inl - ideal.inl, whole.dnl - ideal.dnl, cuts.inl - ideal.inl, cuts.dnl - ideal.dnl)


def process_of(option=None):
    process = option or os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise WireError("no process: give --process, or run under signoff, which sets SIGNOFF_PROCESS")
    process = SKEWED.get(process, process)
    if process not in PROCESSES:
        raise WireError(f"process {process} is none of {' '.join(PROCESSES)} {' '.join(SKEWED)}")
    return process


def share_at(table, process, rules=None):
    """The share at one process corner, with the extraction style that belongs to it."""
    style, _ = PROCESSES[process]
    resistance = resistances(read_table(table), read_rules(rules or rules_path(), style))
    return share(resistance, ladder_at(process))


# report

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the resistance of every ladder branch and bus from the wire table, "
                                                 "and its share of INL and DNL at each process corner.")
    parser.add_argument("table", help="wire table written by the layout build")
    parser.add_argument("--rules", help="the kit's Magic extraction rules, by default from PDK_ROOT")
    args = parser.parse_args(argv)
    try:
        pieces = read_table(args.table)
        path = args.rules or rules_path()
        styles = {style: resistances(pieces, read_rules(path, style)) for style in STYLES}
    except WireError as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1

    print(f"{'branch':<10}" + "".join(f"{style + '_' + part:>19}" for style in STYLES
                                      for part in ("metal_ohm", "cut_ohm", "ohm")))
    for branch in BRANCHES:
        print(f"{branch:<10}" + "".join(f"{value:>19.4f}" for style in STYLES for part in [styles[style][branch]]
                                        for value in (part.metal, part.cuts, part.total)))
    print()

    over = []
    for style, resistance in styles.items():
        for bus, ohms in buses(resistance).items():
            print(f"{bus}_bus_{style}_ohm = {ohms:.4g}")
            if ohms >= BUS_LIMIT:
                over.append(f"the {bus} bus is {ohms:.3g} ohm end to end in the {style} style")
    for process, (style, _) in PROCESSES.items():
        for name, value in share(styles[style], ladder_at(process)).peaks.items():
            print(f"{process}_wire_{name}_lsb = {value:.4g}")

    if over:
        print(f"wires: {', and '.join(over)}, and must stay under {BUS_LIMIT} ohm", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
