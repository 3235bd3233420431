"""Draw the datasheet's figures from one signoff run of lirladder."""

import argparse
import io
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from lirladder import estimate, wires
from lirladder.bench import SOURCE_OHMS, BenchError, read_sweep, sweep_of
from lirladder.linearity import FIRST, LAST, SweepError, linearity, read_columns, read_transfer
from lirladder.model import NOISE_LSB, Model, noisy_fits
from results import DEFAULT_RUN, ROOT, TYPICAL, Run, RunError, rows_of, run_name

WIDTH = 6.4
DPI = 100
RANGES = (1, 2)
COLOURS = {1: "tab:blue", 2: "tab:orange"}


def corners(config):
    """Corners of a configuration by name, those of its included limits first."""
    table = tomllib.loads((ROOT / config).read_text())
    found = corners(table["include"]) if "include" in table else {}
    return found | {corner["name"]: corner for corner in table.get("corner", [])}


def figure(height, rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH, height), dpi=DPI, **options)


def finish(fig, name, output):
    fig.text(0.01, 0.005, f"Run: {name}", fontsize=7, color="0.35", ha="left", va="bottom")
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)

    # a palette of 64 colours keeps the dense DNL traces to a few tens of kB
    Image.open(buffer).convert("RGB").quantize(colors=64).save(output, optimize=True)


# INL and DNL

def linearity_at(run, corner, gain, process, table):
    transfer = read_transfer(run.bench_folder("dc", corner, gain) / "transfer.txt", "v(vout)")
    result = linearity(transfer)
    share = wires.share_at(table, process)
    return result.inl + share.inl, result.dnl + share.dnl


def plot_linearity(run, name, output, table, processes):
    worst = run.worst("inl")[0]["corner"]
    fig, axes = figure(4.6, 2, 2, sharex=True, sharey="row")
    codes = np.arange(FIRST, LAST + 1)
    shown = [TYPICAL] + [worst] * (worst != TYPICAL)
    for column, gain in enumerate(RANGES):
        for corner, style in zip(shown, ("-", "--")):
            inl, dnl = linearity_at(run, corner, gain, processes[corner], table)
            label = corner + (" (worst INL)" if corner == worst else "")
            axes[0, column].plot(codes, inl, style, lw=0.8, label=label)
            axes[1, column].plot(codes[:-1], dnl, style, lw=0.6, label=label)
        axes[0, column].set_title(f"Range {gain} (0 to {gain}.0 V)", fontsize=9)
        axes[1, column].set_xlabel("Code")
    axes[0, 0].set_ylabel("INL (LSB)")
    axes[1, 0].set_ylabel("DNL (LSB)")
    axes[0, 0].legend(fontsize=7, loc="best")
    for axis in axes.flat:
        axis.grid(True, lw=0.3)
        axis.tick_params(labelsize=8)
        axis.set_xlim(0, 1024)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    finish(fig, name, output)


# full-scale step

def plot_step(run, name, output):
    slowest = run.worst("settling")[0]["corner"]
    fig, (top, bottom) = figure(4.6, 2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for corner, style in ((TYPICAL, "-"), (slowest, "--")):
        for gain in RANGES:
            columns = read_columns(run.bench_folder("step", corner, gain) / "step.txt")
            time = columns["time"] * 1e6
            label = f"{corner}, range {gain}"
            top.plot(time, columns["v(vout)"], style, color=COLOURS[gain], lw=0.8, label=label)

            # the source's own current runs into its positive terminal, so the drawn current is its negative
            bottom.plot(time, -columns["i(vsource)"] * 1e3, style, color=COLOURS[gain], lw=0.6)
    top.set_ylabel("VOUT (V)")
    bottom.set_ylabel("VREF current (mA)")
    bottom.set_xlabel("Time (us), code 1023 at 5 us, code 32 at 10 us")
    top.legend(fontsize=7, loc="center right")
    top.set_xlim(4, 14)
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
        axis.tick_params(labelsize=8)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    finish(fig, name, output)


# loop gain

def plot_loop(run, name, output):
    least = run.worst("phase_margin", least=True)[0]["corner"]
    fig, (magnitude, phase) = figure(4.6, 2, 1, sharex=True)
    shown = [TYPICAL] + [least] * (least != TYPICAL)
    for corner, style in zip(shown, ("-", "--")):
        for gain in RANGES:
            columns = read_columns(run.bench_folder("loop", corner, gain) / "loop.txt")
            label = f"{corner}, range {gain}"
            magnitude.semilogx(columns["frequency"], 20 * np.log10(columns["loop_mag"]), style,
                               color=COLOURS[gain], lw=0.8, label=label)
            phase.semilogx(columns["frequency"], columns["loop_phase"], style, color=COLOURS[gain], lw=0.8)
    magnitude.axhline(0, color="0.3", lw=0.5)
    phase.axhline(-180, color="0.3", lw=0.5)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.legend(fontsize=7, loc="lower left")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", lw=0.3)
        axis.tick_params(labelsize=8)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    finish(fig, name, output)


# estimator over the noise seeds

def seed_errors(folder, vref):
    sweep = sweep_of(read_sweep(folder / "sweep.txt"))
    model = Model.from_sweep(sweep, vref=vref, source=SOURCE_OHMS, gain=1)
    transfer = model.transfer()
    truth = linearity(transfer)
    return {kind: np.array([float(np.max(np.abs(result.inl - truth.inl)))
                            for result in noisy_fits(transfer, truth.lsb, free=kind == "free")])
            for kind in ("structured", "free")}


def plot_estimator(run, name, output, limit, vref):
    errors = seed_errors(run.bench_folder("model", TYPICAL, 1), vref)
    seeds = np.array(estimate.NOISE_SEEDS)
    fig, axis = figure(3.2)
    axis.bar(seeds - 0.2, errors["structured"], 0.4, label="structured fit (judged)")
    axis.bar(seeds + 0.2, errors["free"], 0.4, label="free 4-3-3 fit", color="0.65")
    axis.axhline(limit, color="tab:red", lw=1.0, label=f"limit {limit:g} LSB")
    axis.set_xticks(seeds)
    axis.set_xlabel(f"Noise seed ({NOISE_LSB:g} LSB rms a reading), {TYPICAL}, range 1")
    axis.set_ylabel("Worst INL error (LSB)")
    axis.legend(fontsize=7, loc="upper right", ncol=3)
    axis.set_ylim(0, max(limit, errors["free"].max()) * 1.25)
    axis.grid(True, axis="y", lw=0.3)
    axis.tick_params(labelsize=8)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    finish(fig, name, output)
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's figures from one signoff run.")
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN, help="signoff folder of signoff/lirladder.toml")
    parser.add_argument("--wires", help="wire table of the run's layout, by default build/layout beside the run")
    parser.add_argument("--run-name", help="name of the run, by default from the clone that holds it")
    parser.add_argument("--output", default=str(ROOT / "doc"), help="folder of the PNGs")
    args = parser.parse_args(argv)

    run_folder = Path(args.run)
    table = Path(args.wires or run_folder.resolve().parent.parent / "layout" / "ladder_wires.csv")
    output = Path(args.output)
    try:
        run = Run(run_folder)
        name = args.run_name or run_name(run_folder)
        found = corners(run.config)
        processes = {corner: found[corner]["process"] for corner in found}
        limit = next(spec["max"] for spec in rows_of(run.config) if spec["name"] == "estimator")
        plot_linearity(run, name, output / "linearity.png", table, processes)
        plot_step(run, name, output / "step.png")
        plot_loop(run, name, output / "loop.png")
        errors = plot_estimator(run, name, output / "estimator.png", limit, found[TYPICAL]["params"]["vref"])
    except (RunError, OSError, wires.WireError, SweepError, BenchError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"estimator, {TYPICAL}, range 1: worst structured {errors['structured'].max():.4g} LSB, "
          f"worst free {errors['free'].max():.4g} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
