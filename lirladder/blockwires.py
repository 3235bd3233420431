"""Wire, contact and via resistance of the drawn buffer, gain network and bias, and what it adds to the offset,
the gain in range 2 and the bias current."""

import argparse
import dataclasses
import sys

from lirladder import wires
from lirladder.wires import PROCESSES, STYLES, WireError

BUFFER = ("source_p1", "source_p2", "output")
GAINNET = ("out_upper", "upper_links", "fb_upper", "fb_lower", "lower_links", "lower_switch")
BIAS = ("resistor",)
UPPER = ("out_upper", "upper_links", "fb_upper")
LOWER = ("fb_lower", "lower_links", "lower_switch")

# the input pair's tail is six times the 5 uA bias current, split evenly at balance
TAIL_AMPS = 30e-6

# the feedback pair's current at full scale in range 2, 2 V across two units, the largest the output wire carries
OUTPUT_AMPS = 2.0 / (2 * wires.UNIT_OHMS)

# both feedback resistors have the ladder unit's geometry, and R1 is 50 squares
FEEDBACK_SQUARES = wires.UNIT_OHMS / wires.UNIT_SHEET
R1_SQUARES = 50.0


@dataclasses.dataclass(frozen=True)
class Figures:
    offset_uv: float
    output_ohm: float
    output_drop_mv: float
    gain_share_pct: float
    gain_share_lsb: float
    bias_share_pct: float


def total(resistance, branches):
    return sum(resistance[branch].total for branch in branches)


def figures(buffer, gainnet, bias, sheet):
    """Shares from the branch resistances of the three cells at an rppd sheet resistance in ohm per square."""
    offset = TAIL_AMPS / 2 * (buffer["source_p1"].total - buffer["source_p2"].total)
    output = buffer["output"].total

    # gain 1 + Rupper / Rlower in range 2, with and without the wires; the switch adds to both alike
    unit = FEEDBACK_SQUARES * sheet
    drawn = 1 + (unit + total(gainnet, UPPER)) / (unit + total(gainnet, LOWER))
    gain = drawn / 2.0 - 1

    r1 = R1_SQUARES * sheet
    bias_share = r1 / (r1 + bias["resistor"].total) - 1
    return Figures(1e6 * offset, output, 1e3 * OUTPUT_AMPS * output, 100 * gain, 2 ** wires.BITS * gain,
                   100 * bias_share)


def read(paths, rules_path):
    """Branch resistances of each cell in each extraction style."""
    tables = {name: wires.read_table(path, branches) for name, (path, branches) in paths.items()}
    result = {}
    for style in STYLES:
        rules = wires.read_rules(rules_path, style)
        result[style] = {name: wires.resistances(pieces, rules, paths[name][1]) for name, pieces in tables.items()}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the resistance of the judged connections of the drawn "
                                                 "buffer, gain network and bias, and their shares at each process corner.")
    parser.add_argument("buffer", help="buffer wire table written by the layout build")
    parser.add_argument("gainnet", help="gain network wire table")
    parser.add_argument("bias", help="bias wire table")
    parser.add_argument("--rules", help="the kit's Magic extraction rules, by default from PDK_ROOT")
    args = parser.parse_args(argv)
    paths = {"buffer": (args.buffer, BUFFER), "gainnet": (args.gainnet, GAINNET), "bias": (args.bias, BIAS)}
    try:
        styles = read(paths, args.rules or wires.rules_path())
    except WireError as error:
        print(f"block wires: {error}", file=sys.stderr)
        return 1

    for style, cells in styles.items():
        for name, resistance in cells.items():
            for branch, part in resistance.items():
                print(f"{name}_{branch}_{style}_ohm = {part.total:.4g}")
    for process, (style, sheet) in PROCESSES.items():
        cells = styles[style]
        for field, value in dataclasses.asdict(figures(cells["buffer"], cells["gainnet"], cells["bias"], sheet)).items():
            print(f"{process}_{field} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
