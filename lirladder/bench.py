"""Model bench: one ngspice sweep of the whole DAC and of a replica buffer, then the model built from it."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from lirladder import fallbacks, probes
from lirladder.linearity import SweepError, read_columns
from lirladder.network import CODES, NETS

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model.sp"
SCHEMATIC = ROOT / "build" / "spice" / "ladder.spice"
SOURCE_OHMS = 2.0


class BenchError(RuntimeError):
    """A simulation that failed or left a sweep that can't be read."""


def vector(net):
    """wrdata's column name of a labelled ladder net in the bench."""
    if net == "OUT":
        return "xdut.xcore.vlad"
    if net == "VREF":
        return "vref"
    return f"xdut.xcore.xladder.{net}"


def write_deck(folder, header, netlist, extra=()):
    body = DECK.read_text().splitlines()
    control = body.index(".control")
    body = body[:control] + list(extra) + [""] + body[control:]

    # the title stays first, and the corner's models, parameters and cells come before the top level
    lines = [body[0], f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'lirladder.spice'}", f".include {ROOT / 'benches' / 'stimulus.spice'}"]
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines + body[1:]) + "\n")
    return deck


def simulate(folder, deck):
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice exited with {status}, see {folder / 'run.log'}")
    for line in text.splitlines():
        if line.lower().startswith("error") or "simulation interrupted" in line.lower():
            raise BenchError(f"ngspice: {line.strip()}")


def read_sweep(path):
    """Columns of sweep.txt by vector name, in code order."""
    try:
        return read_columns(path, code="code")
    except SweepError as error:
        raise BenchError(str(error)) from None


def sweep_of(columns):
    """The model's view of a sweep: labelled net voltages, the output, the reference current, and the
    replica buffer's input and output."""
    try:
        sweep = {net: columns[vector(net)] for net in NETS}
        sweep["vout"] = columns["vout"]
        sweep["buffer_input"] = columns["replica_in"]
        sweep["buffer_output"] = columns["replica_out"]
        # ngspice's current of the source runs into its positive terminal, so the drawn current is its negative
        sweep["iref"] = -columns["vsource#branch"]
    except KeyError as missing:
        raise BenchError(f"sweep.txt has no column {missing}") from None
    return sweep


def main():
    from lirladder.model import Model, figures

    folder = Path(os.environ["SIGNOFF_DIR"])
    gain = float(os.environ["SIGNOFF_GAIN"])
    vref = float(os.environ["SIGNOFF_VREF"])
    netlist = os.environ["SIGNOFF_NETLIST"]

    # device probes only where the ladder is the schematic's, since the extraction renumbers its devices
    devices = probes.ladder_devices(Path(netlist).read_text())
    branches = probes.assign(devices) if devices == probes.ladder_devices(SCHEMATIC.read_text()) else None
    try:
        deck = write_deck(folder, os.environ["SIGNOFF_HEADER"], netlist,
                          probes.save_lines(branches) if branches else ())
        simulate(folder, deck)
        fallback_count = fallbacks.count(folder / "run.log")
        columns = read_sweep(folder / "sweep.txt")
        sweep = sweep_of(columns)
        model = Model.from_sweep(sweep, vref=vref, source=SOURCE_OHMS, gain=gain)
        results = figures(model, sweep)
    except (BenchError, fallbacks.LogError, SweepError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    results["gmin_fallbacks"] = fallback_count
    if branches:
        results["probe_unit_error_pct"], results["probe_switch_error_pct"] = probes.compare(
            model.ladder, probed := probes.probed_ohms(branches, columns, sweep))
        solved, read = model.ladder_transfer[0], probes.probed_ladder(model.ladder, probed).transfer()[0]
        results["probe_ladder_error_lsb"] = float(np.max(np.abs(solved - read)) / (solved[-1] - solved[0]) * (CODES - 1))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
