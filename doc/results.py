"""Write doc/results.rst, the datasheet's table of rows and its figures, from one signoff run of lirladder."""

import argparse
import csv
import datetime
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from lirladder.bench import BenchError, read_sweep, sweep_of

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUN = "build/signoff/lirladder"
TYPICAL = "tt_3v3_27c"
BLOCKS = ("buffer", "gainnet", "bias")
CELLS = ("ladder",) + BLOCKS

SOURCES = {
    "model": "model",
    "dc": "extracted, with wire share",
}


class RunError(RuntimeError):
    """A run folder that lacks what the datasheet needs."""


def significant(value, digits=3):
    text = f"{value:#.{digits}g}"
    return text.rstrip(".") if "e" not in text else f"{value:.{digits}g}"


def rows_of(config):
    """Spec rows of a configuration, those of its included limits first."""
    path = ROOT / config
    table = tomllib.loads(path.read_text())
    rows = []
    if "include" in table:
        rows += rows_of(table["include"])
    return rows + table.get("spec", [])


def parse_where(text):
    """Corner and conditions of a values.csv place, as in 'tt_3v3_27c gain=1 sample 9'."""
    words = text.split()
    where = {"corner": words[0]}
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample":
            where["sample"] = int(words[index + 1])
            index += 1
        elif "=" in word:
            key, value = word.split("=", 1)
            where[key] = value
        index += 1
    return where


def describe_where(where):
    parts = [where["corner"]]
    if where.get("gain") == "both":
        parts.append("both ranges")
    elif "gain" in where:
        parts.append(f"range {where['gain']}")
    if "sample" in where:
        parts.append(f"seed {where['sample']}")
    if "ramp_us" in where:
        parts.append(f"{where['ramp_us']} us ramp")
    return ", ".join(parts)


class Run:
    """report.json and spec/values.csv of one configuration's signoff folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        report = self.folder / "report.json"
        values = self.folder / "spec" / "values.csv"
        for path in (report, values):
            if not path.is_file():
                raise RunError(f"{path} does not exist, so the run is missing or has not finished")
        self.report = json.loads(report.read_text())
        self.values = {}
        with open(values, newline="") as handle:
            for entry in csv.DictReader(handle):
                self.values.setdefault(entry["row"], []).append((parse_where(entry["where"]), float(entry["value"])))
        self.config = f"signoff/{self.report['name']}.toml"

    def figure(self, row):
        # a row that waits on a layout is judged on the schematic, under a name of its own
        figures = self.report["figures"]
        figure = figures.get(f"spec.{row}", figures.get(f"spec.{row}.schematic"))
        return None if figure is None else float(figure)

    def place(self, row):
        """Where the judged figure of a row falls, as the entry of values.csv closest to it."""
        figure = self.figure(row)
        entries = self.values.get(row)
        if figure is None or not entries:
            return None
        return self._merged(entries, min(entries, key=lambda entry: abs(entry[1] - figure)))[0]

    def worst(self, row, least=False):
        entries = self.values.get(row)
        if not entries:
            raise RunError(f"{self.folder}: values.csv has no row {row}")
        return self._merged(entries, (min if least else max)(entries, key=lambda entry: entry[1]))

    @staticmethod
    def _merged(entries, chosen):
        # a figure that is the same in both ranges, such as the wire share, is given for both
        where, value = chosen
        ties = [other for other, figure in entries if figure == value and other != where
                and {**other, "gain": None} == {**where, "gain": None}]
        return ({**where, "gain": "both"} if ties and "gain" in where else where), value

    def status(self, spec):
        """met, missed, not run, or the stretch row's verdict, as the report gives them."""
        checks = self.report["checks"].get("spec", {})
        name = spec["name"]
        if spec.get("stretch"):
            for note in checks.get("notes", []):
                if note.startswith(f"stretch row {name},"):
                    verdict = note.split(",", 1)[1].split()[0]
                    return "reported" if verdict == "measured" else f"stretch, {verdict}"
            return "stretch, not run"
        for item in checks.get("items", []):
            if item["name"] == name and "pending" in item:
                return "pending"
            if item["name"] == name:
                return {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
        return "not run"

    def bench_folder(self, bench, corner, gain=None, sample=None):
        # a sweep given on the command line names the gain as a float, a row's own sweep as the toml gives it
        gains = [None] if gain is None else [gain, f"{float(gain):g}", f"{float(gain):.1f}"]
        for each in gains:
            name = corner + (f"_gain_{each}" if each is not None else "") + (f"_sample_{sample}" if sample else "")
            folder = self.folder / "spec" / bench / name
            if folder.is_dir():
                return folder
        raise RunError(f"{folder} does not exist")


def run_name(folder):
    """`make signoff`, the commit of the clone that holds the run, and the date of its report."""
    folder = Path(folder).resolve()
    result = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short=7", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"{folder} is in no git clone, so give the run's name with --run-name")
    commit = result.stdout.strip()
    changed = subprocess.run(["git", "-C", str(folder), "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True).stdout.strip()
    stamp = (folder / "report.json").stat().st_mtime
    date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()
    return f"make signoff, commit {commit}{' with local changes' if changed else ''}, {date}"


def quoted(name):
    return name.replace("make signoff", "``make signoff``", 1)


def source_of(spec):
    bench, figure = spec["figure"].split(".", 1)
    if figure == "gmin_fallbacks":
        return "ngspice log"
    if figure.startswith(("gradient_", "wire_")):
        return "drawn geometry, computed"
    return SOURCES.get(bench, "extracted")


def shown(value, unit):
    # a count has no fraction
    if unit == "fallbacks":
        return f"{value:.0f} fallback" + "s" * (value != 1)
    return f"{significant(value)} {unit}"


def limit_of(spec):
    if "max" in spec:
        return f"at most {spec['max']:g} {spec['unit']}"
    if "min" in spec:
        return f"at least {spec['min']:g} {spec['unit']}"
    return "none"


def table_rows(run, prefix=""):
    rows = []
    for spec in rows_of(run.config):
        figure = run.figure(spec["name"])
        place = run.place(spec["name"])
        rows.append([
            f"{prefix}{spec['name']}",
            spec["about"][0].upper() + spec["about"][1:],
            limit_of(spec),
            "" if figure is None else shown(figure, spec["unit"]),
            "" if place is None else describe_where(place),
            source_of(spec),
            run.status(spec),
        ])
    return rows


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines


def areas(runs):
    """Area and wiring capacitance of every drawn cell, from the lvs and pex figures of the configurations."""
    rows = []
    for cell in CELLS:
        # a cell's own configuration first
        for each in sorted(runs, key=lambda run: run.report["name"] != cell):
            figures = each.report["figures"]
            if f"{cell}.area_um2" in figures and f"{cell}.wiring_fF" in figures:
                area, wiring = float(figures[f"{cell}.area_um2"]), float(figures[f"{cell}.wiring_fF"])
                rows.append([cell, f"{area:.0f} um2", f"{wiring:.0f} fF", each.config])
                break
        else:
            raise RunError(f"no configuration of the run gave the area and wiring of {cell}")
    return rows


def reference_current(run):
    """Peak reference current in the model bench's sweep at typical, range 1, and the codes that draw it."""
    sweep = sweep_of(read_sweep(run.bench_folder("model", TYPICAL, 1) / "sweep.txt"))
    current = sweep["iref"]
    peak = float(np.max(current))
    codes = np.flatnonzero(current >= peak * (1 - 1e-5))
    return peak * 1e6, [int(code) for code in codes]


def substitutions(run, name):
    """Figures that the datasheet's prose quotes, as reST substitutions."""
    lines = [f".. |run| replace:: {quoted(name)}"]

    iref = run.figure("reference_current")
    iref_place = run.place("reference_current")
    peak_ua, codes = reference_current(run)
    lines += [
        f".. |iref| replace:: {significant(iref)} uA",
        f".. |iref_where| replace:: {describe_where(iref_place)}",
        f".. |iref_codes| replace:: {' and '.join(map(str, codes))}",
        f".. |iref_sweep| replace:: {significant(peak_ua)} uA",
    ]

    for row, key in (("vref_peak_current", "iref_peak"), ("wire_share_inl", "wire_inl"),
                     ("wire_share_dnl", "wire_dnl")):
        high, low = run.worst(row), run.worst(row, least=True)
        unit = "mA" if row == "vref_peak_current" else "LSB"
        digits = 3 if row == "vref_peak_current" else 2
        lines += [
            f".. |{key}| replace:: {significant(high[1], digits)} {unit}",
            f".. |{key}_where| replace:: {describe_where(high[0])}",
            f".. |{key}_least| replace:: {significant(low[1], digits)} {unit}",
            f".. |{key}_least_where| replace:: {describe_where(low[0])}",
        ]

    lines += block_wires(run)
    lines += loop_gain(run)

    estimator = run.figure("estimator")
    free, free_where = free_fit(run)
    lines += [
        f".. |estimator| replace:: {significant(estimator)} LSB",
        f".. |estimator_where| replace:: {describe_where(run.place('estimator'))}",
        f".. |estimator_free| replace:: {significant(free)} LSB",
        f".. |estimator_free_where| replace:: {describe_where(free_where)}",
    ]
    return lines


def loop_gain(run):
    """Least dc loop gain that the loop bench printed over the run's corners and ranges."""
    found = []
    for log in sorted((run.folder / "spec" / "loop").glob("*/run.log")):
        for line in log.read_text().splitlines():
            name, equals, value = line.partition("=")
            if equals and name.strip() == "dc_gain_db":
                found.append(float(value))
    if not found:
        raise RunError(f"{run.folder}: no loop run printed dc_gain_db")
    return [f".. |loop_gain| replace:: {min(found):.0f} dB"]


def block_wires(run):
    """The drawn blocks' wire shares that the layout build of the run's clone computed, at their worst process."""
    path = run.folder.parent.parent / "layout" / "block_wires.txt"
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    printed = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise RunError(f"{path}: unreadable line {line!r}")
        printed[name] = float(value)

    lines = []
    for field, unit, key in (("offset_uv", "uV", "wire_offset"), ("gain_share_pct", "%", "wire_gain"),
                             ("gain_share_lsb", "LSB", "wire_gain_lsb"), ("output_ohm", "ohm", "wire_output"),
                             ("output_drop_mv", "mV", "wire_output_drop"), ("bias_share_pct", "%", "wire_bias")):
        values = {process: printed.get(f"{process}_{field}") for process in ("tt", "ss", "ff")}
        if None in values.values():
            raise RunError(f"{path} has no {field} for every process")
        process = max(values, key=lambda each: abs(values[each]))
        lines += [f".. |{key}| replace:: {significant(values[process], 2)} {unit} ({process})"]
    return lines


def free_fit(run):
    """Worst error of the free fit, which the model bench prints beside the judged one, over the estimator row's runs."""
    worst = (-1.0, None)
    for where, _ in run.values.get("estimator", []):
        log = run.bench_folder("model", where["corner"], where.get("gain"), where.get("sample")) / "command.log"
        for line in log.read_text().splitlines():
            key, _, value = line.partition("=")
            if key.strip() == "est_free_error_lsb" and float(value) > worst[0]:
                worst = (float(value), where)
    if worst[1] is None:
        raise RunError(f"{run.folder}: no model run printed est_free_error_lsb")
    return worst


def number_of(text):
    return f"{float(text):g}"


def log_figures(path):
    """Every 'name = number' line of a bench's log."""
    figures = {}
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        words = value.split()
        if equals and name.strip().isidentifier() and words:
            try:
                figures[name.strip()] = float(words[0])
            except ValueError:
                continue
    return figures


def corners_of(config):
    """Names and supplies of the corners of a configuration's included limits."""
    table = tomllib.loads((ROOT / config).read_text())
    corners = corners_of(table["include"]) if "include" in table else []
    return corners + [(corner["name"], corner["vdd"]) for corner in table.get("corner", [])]


def entries(run, row):
    """Every figure of a row in the run, by corner, range and seed."""
    found = {}
    for where, value in run.values.get(row, []):
        gain = number_of(where["gain"]) if "gain" in where else None
        found[(where["corner"], gain, where.get("sample"))] = value
    if not found:
        raise RunError(f"{run.folder}: values.csv has no row {row}")
    return found


def spread(values):
    """The least and largest figure of a set of seeds, each with its seed."""
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return f"{significant(values[low])} (seed {low}) to {significant(values[high])} (seed {high})"


def section(key, title, header, rows, widths):
    return [f".. section {key}", ""] + list_table(title, header, rows, widths) + ["", f".. end {key}", ""]


def dc_errors(run, name):
    rows_by = {row: entries(run, row) for row in ("zero_code", "offset_error", "gain_error", "full_scale_error")}
    seeded = {row: entries(run, f"{row}_mismatch") for row in rows_by}
    rows = []
    for corner, _ in corners_of(run.config):
        for gain in ("1", "2"):
            rows.append([corner, f"range {gain}"] + [significant(rows_by[row][(corner, gain, None)]) for row in rows_by])
    for gain in ("1", "2"):
        cells = []
        for row in rows_by:
            seeds = {sample: value for (corner, each, sample), value in seeded[row].items() if each == gain}
            cells.append(spread(seeds))
        rows.append([f"{TYPICAL}, ten seeds", f"range {gain}"] + cells)
    header = ["Corner", "Range", "Zero code (mV)", "Offset error (mV)", "Gain error (%)", "Full-scale error (%FS)"]
    return section("dc-errors", f"DC errors, {quoted(name)}", header, rows, [16, 8, 16, 16, 16, 16])


def drift(run, name):
    offsets, gains = entries(run, "offset_drift"), entries(run, "gain_drift")
    rows = [[f"range {gain}", significant(offsets[(TYPICAL, gain, None)]), significant(gains[(TYPICAL, gain, None)])]
            for gain in ("1", "2")]
    return section("drift", f"Drift from -40 to 125 C at {TYPICAL}, {quoted(name)}",
                   ["Range", "Offset drift (uV/C)", "Gain drift (ppm/C)"], rows, [20, 20, 20])


def supply(run, name):
    idd, iref = entries(run, "supply_current_corners"), entries(run, "reference_current_corners")
    rows = [[corner, significant(idd[(corner, None, None)]), significant(iref[(corner, None, None)])]
            for corner, _ in corners_of(run.config)]
    return section("supply", f"Supply and reference current, worst code and range, {quoted(name)}",
                   ["Corner", "Supply current (uA)", "Reference current (uA)"], rows, [20, 20, 20])


def inputs(run, name):
    rows = []
    for corner, vdd in corners_of(run.config):
        figures = log_figures(run.bench_folder("inputs", corner) / "run.log")
        try:
            levels = [figures[f"vth_{edge}_{pin}_v"] for pin in ("d", "range") for edge in ("rise", "fall")]
            codes = [figures[f"cin_d{bit}_ff"] for bit in range(10)]
            cin_range = figures["cin_range_ff"]
        except KeyError as missing:
            raise RunError(f"the inputs bench at {corner} printed no {missing}") from None
        rows.append([corner] + [f"{level:.3f} V ({level / vdd:.3f} VDD)" for level in levels]
                    + [f"{min(codes):.2f} to {max(codes):.2f}", f"{cin_range:.2f}"])
    header = ["Corner", "D9 rising", "D9 falling", "RANGE rising", "RANGE falling", "D0 to D9 (fF)", "RANGE (fF)"]
    return section("inputs", f"Input thresholds and capacitance, {quoted(name)}", header, rows,
                   [14, 14, 14, 14, 14, 12, 10])


def glitch(run, name):
    rows = []
    for corner, _ in corners_of(run.config):
        for gain in ("1", "2"):
            figures = log_figures(run.bench_folder("glitch", corner, gain) / "run.log")
            try:
                cells = [f"{figures['impulse_up_nvs']:.2f}", f"{figures['impulse_down_nvs']:.2f}",
                         f"{figures['peak_mv']:.1f}", f"{figures['bbm_margin_ns']:.3f}", f"{figures['iref_peak_ma']:.2f}"]
            except KeyError as missing:
                raise RunError(f"the glitch bench at {corner}, range {gain} printed no {missing}") from None
            rows.append([corner, f"range {gain}"] + cells)
    header = ["Corner", "Range", "511 to 512 (nV-s)", "512 to 511 (nV-s)", "Peak (mV)", "Margin (ns)", "VREF peak (mA)"]
    return section("glitch", f"Major-carry glitch, {quoted(name)}", header, rows, [14, 8, 12, 12, 10, 10, 10])


def render(run, blocks, name):
    header = ["Row", "Condition", "Limit", "Worst", "Where", "Source", "Status"]
    rows = table_rows(run)
    for block in blocks:
        rows += table_rows(block, prefix=f"{block.report['name']}: ")
    lines = [
        f".. generated by doc/results.py from the signoff folders of {name}",
        ".. do not edit, run make datasheet instead",
        "",
    ]
    lines += list_table(f"Rows of the specification, {quoted(name)}", header, rows, [12, 30, 10, 9, 14, 12, 8])
    lines += [""]
    lines += list_table(f"Drawn cells, {quoted(name)}", ["Cell", "Area", "Wiring capacitance", "From"],
                        areas(blocks), [10, 10, 12, 20])
    verdicts = [f"SIGNOFF {each.report['verdict']} on {each.config}" for each in blocks + [run]]
    lines += [
        "",
        "The run ended with " + ", ".join(verdicts[:-1]) + f" and {verdicts[-1]}.",
        "",
    ]
    pending = [(each, item) for each in blocks + [run]
               for item in each.report["checks"].get("spec", {}).get("items", []) if "pending" in item]
    if pending:
        lines += ["These rows were pending in that run, each judged on the schematic as its Worst column gives:", ""]
        lines += [f"* {each.report['name']}: {item['name']}, {item['pending']}" for each, item in pending]
        lines.append("")
    for each in blocks + [run]:
        names = {spec["name"] for spec in rows_of(each.config)}
        failed = [item for item in each.report["checks"].get("spec", {}).get("items", [])
                  if item["status"] == "fail" and item["name"] not in names]
        if failed:
            lines += [f"The spec check of {each.config} also failed on these items, which are not rows of the table:", ""]
            lines += [f"* {item['name']}: {item['text']}" for item in failed]
            lines.append("")
    lines += substitutions(run, name)
    lines.append("")

    # the datasheet includes the part above in its Results and each section below where its figures are described
    for table in (dc_errors, drift, supply, inputs, glitch):
        lines += table(run, name)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of rows from one signoff run.")
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN, help="signoff folder of signoff/lirladder.toml")
    parser.add_argument("--ladder", help="signoff folder of signoff/ladder.toml, by default beside the run; "
                        "the folders of the buffer, the gain network and the bias are beside the run")
    parser.add_argument("--run-name", help="name of the run, by default from the clone that holds it")
    parser.add_argument("--output", default=str(ROOT / "doc" / "results.rst"))
    args = parser.parse_args(argv)

    try:
        run = Run(args.run)
        blocks = [Run(args.ladder or Path(args.run).parent / "ladder")]
        blocks += [Run(Path(args.run).parent / block) for block in BLOCKS]
        name = args.run_name or run_name(args.run)
        text = render(run, blocks, name)
    except (RunError, OSError, KeyError, BenchError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
