"""INL of a 1024-code sweep with one noisy reading per code, fitted under the ladder's 4-3-3 segment structure."""

import argparse
import codecs
import csv
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import lsq_linear

from lirladder.linearity import SweepError

BITS = 10
CODES = 2 ** BITS
FIRST = 32
LAST = CODES - 1
BOUND = 8.0
NOISE_SEEDS = range(1, 21)

# the gain printed is the LSB times 1024 over the nominal reference, so 1 in range 1 and 2 in range 2
REFERENCE = 1.0
RANGE_TOLERANCE = 0.05

# flags, in units of the stated noise
RMS_LIMIT = 2.0
CODE_LIMIT = 5.0
BLOCK = 32
BLOCK_LIMIT = 5.0 / math.sqrt(BLOCK)

# an overload lies more than half the span of the 10th to 90th percentile outside that span
RANGE_PERCENTILES = (10, 90)
RANGE_MARGIN = 0.5

CODE = np.arange(FIRST, CODES)
MSB = CODE >> 6
MIDDLE = CODE >> 3 & 7
LSB = CODE & 7
SPAN = (CODE - FIRST) / (LAST - FIRST)


def reading_noise(seed):
    """One standard normal draw for every code from 0 to 1023, in code order."""
    return np.random.default_rng(seed).normal(size=CODES)


def _structured_terms():
    bits = [(CODE >> k & 1).astype(float) for k in range(BITS)]

    # smooth bow and S-curve over the fitted codes, each scaled to a peak of one LSB so that the bound reads in LSB
    bow = 4 * SPAN * (1 - SPAN)
    s_curve = SPAN * (1 - SPAN) * (2 * SPAN - 1) * 6 * math.sqrt(3)
    return np.column_stack(bits + [bow, s_curve])


def _segment_terms():
    # entry 0 of every table is held at zero, since the offset carries it
    tables = [(MSB, 16), (MIDDLE, 8), (LSB, 8)]
    return np.column_stack([(index == entry).astype(float) for index, size in tables for entry in range(1, size)])


STRUCTURED = _structured_terms()
SEGMENTS = _segment_terms()


@dataclasses.dataclass(frozen=True)
class Estimate:
    """INL at codes 32 to 1023 and DNL of each step between them, in LSB of the line through the fit's own end
    points, that line's LSB and offset at code 0 in volts, and the fit's residual."""

    inl: np.ndarray
    dnl: np.ndarray
    lsb: float
    offset: float
    residual_lsb: float
    noise_lsb: float
    free: bool
    flagged: bool
    reason: str
    fitted: np.ndarray = dataclasses.field(repr=False)
    terms: np.ndarray = dataclasses.field(repr=False)
    residuals: np.ndarray = dataclasses.field(repr=False)
    worst_code: int
    worst_code_lsb: float
    worst_block: int
    worst_block_lsb: float

    @property
    def peak_inl(self):
        """(magnitude, code) of the largest INL."""
        index = int(np.argmax(np.abs(self.inl)))
        return abs(float(self.inl[index])), FIRST + index

    @property
    def gain(self):
        """Full scale over the nominal 1.0 V reference: 1 in range 1, 2 in range 2."""
        return self.lsb * CODES / REFERENCE

    def summary(self):
        """The fit's residual figures against their limits, in LSB."""
        last = self.worst_block + BLOCK - 1
        return (f"residual {self.residual_lsb:.3f} LSB rms (limit {RMS_LIMIT * self.noise_lsb:.3f}), "
                f"worst code {self.worst_code} at {self.worst_code_lsb:+.3f} LSB "
                f"(limit {CODE_LIMIT * self.noise_lsb:.3f}), "
                f"worst block codes {self.worst_block} to {last} at {self.worst_block_lsb:+.3f} LSB mean "
                f"(limit {BLOCK_LIMIT * self.noise_lsb:.3f})")

    def scale(self):
        """The fitted line: LSB and offset in mV, and the gain."""
        return (f"LSB {self.lsb * 1e3:.6f} mV, offset {self.offset * 1e3:+.4f} mV, "
                f"gain {self.gain:.5f} ({CODES} LSB over {REFERENCE:g} V)")


def check_readings(volts):
    """Refuse a sweep with a reading far outside the range of the others, or one that falls with the code.
    Codes below 32 may be missing (not a number)."""
    volts = np.asarray(volts, dtype=float)
    low, high = np.percentile(volts[np.isfinite(volts)], RANGE_PERCENTILES)
    margin = RANGE_MARGIN * (high - low)
    outside = np.flatnonzero((volts < low - margin) | (volts > high + margin))
    if outside.size:
        more = f" and {outside.size - 1} more" if outside.size > 1 else ""
        raise SweepError(f"the reading at code {outside[0]} ({volts[outside[0]]:.6g} V){more} lies far outside "
                         f"the sweep's range of {low - margin:.6g} to {high + margin:.6g} V (an overload)")

    # the slope over every fitted code, since one bad end reading must not turn a sweep round
    centred = CODE - CODE.mean()
    slope = np.dot(centred, volts[FIRST:] - volts[FIRST:].mean()) / np.dot(centred, centred)
    if not slope > 0:
        raise SweepError(f"the sweep does not rise with the code (least-squares slope {slope:.4g} V a code "
                         f"over codes {FIRST} to {LAST})")


def fit(volts, noise_lsb, free=False):
    """Fit the readings at codes 32 to 1023 (volts indexed by code, codes below 32 unused) and flag what the
    structure can't express.

    A sweep is flagged when its rms residual exceeds twice noise_lsb, any code's residual five times
    noise_lsb, or the mean residual of any 32 consecutive codes five times noise_lsb over the root of 32.
    """
    volts = np.asarray(volts, dtype=float)
    if volts.shape != (CODES,):
        raise SweepError(f"a sweep has {CODES} readings, and this one has {volts.size}")
    if not np.all(np.isfinite(volts[FIRST:])):
        raise SweepError(f"the reading at code {FIRST + int(np.argmin(np.isfinite(volts[FIRST:])))} is not finite")
    if not (math.isfinite(noise_lsb) and noise_lsb > 0):
        raise SweepError(f"the noise must be a positive number of LSB, not {noise_lsb}")

    # the end points only set the scale, so that the bounds are in LSB
    scale = abs(volts[LAST] - volts[FIRST]) / (LAST - FIRST)
    terms = SEGMENTS if free else STRUCTURED
    if scale == 0:
        nothing = np.full(CODES - FIRST, np.nan)
        return Estimate(nothing, nothing[1:], 0.0, math.nan, math.inf, noise_lsb, free, True,
                        f"the readings at codes {FIRST} and {LAST} are equal", nothing,
                        np.full(terms.shape[1], np.nan), nothing, FIRST, math.nan, FIRST, math.nan)
    readings = (volts[FIRST:] - volts[FIRST]) / scale + FIRST

    # the nominal weights carry the gain, because the code itself is a sum over the bits
    design = np.column_stack([np.ones(len(CODE)), terms])
    lower = np.r_[-np.inf, np.full(terms.shape[1], -BOUND)]
    upper = np.r_[np.inf, np.full(terms.shape[1], BOUND)]
    solution = lsq_linear(design, readings - CODE, bounds=(lower, upper), method="bvls")

    fitted = CODE + design @ solution.x
    step = (fitted[-1] - fitted[0]) / (LAST - FIRST)
    inl = (fitted - fitted[0] - step * (CODE - FIRST)) / step
    lsb = float(step * scale)
    start = volts[FIRST] + (fitted[0] - FIRST) * scale

    # residual over every code, at one code, and over every run of 32 codes
    residuals = readings - fitted
    residual = float(np.sqrt(np.mean(residuals ** 2)))
    worst = int(np.argmax(np.abs(residuals)))
    means = np.convolve(residuals, np.full(BLOCK, 1.0 / BLOCK), mode="valid")
    block = int(np.argmax(np.abs(means)))

    reasons = []
    if residual > RMS_LIMIT * noise_lsb:
        reasons.append(f"residual {residual:.4g} LSB rms is above twice the stated noise of {noise_lsb:g} LSB")
    if abs(residuals[worst]) > CODE_LIMIT * noise_lsb:
        reasons.append(f"code {FIRST + worst} lies {residuals[worst]:+.4g} LSB off the fit, "
                       f"more than {CODE_LIMIT:g} times the stated noise")
    if abs(means[block]) > BLOCK_LIMIT * noise_lsb:
        reasons.append(f"codes {FIRST + block} to {FIRST + block + BLOCK - 1} lie {means[block]:+.4g} LSB off "
                       f"the fit on average, more than {BLOCK_LIMIT * math.sqrt(BLOCK):g} times the stated noise "
                       f"over the root of {BLOCK}")
    return Estimate(inl=inl, dnl=np.diff(inl), lsb=lsb, offset=float(start - FIRST * lsb), residual_lsb=residual,
                    noise_lsb=noise_lsb, free=free, flagged=bool(reasons), reason=", and ".join(reasons),
                    fitted=volts[FIRST] + (fitted - FIRST) * scale, terms=solution.x[1:], residuals=residuals,
                    worst_code=FIRST + worst, worst_code_lsb=float(residuals[worst]), worst_block=FIRST + block,
                    worst_block_lsb=float(means[block]))


def _text(path):
    data = path.read_bytes()

    # spreadsheet "Unicode text" exports are UTF-16 with a byte-order mark
    if data.startswith((codecs.BOM_UTF16_LE, codecs.BOM_UTF16_BE)):
        return data.decode("utf-16")
    return data.decode("utf-8-sig")


def _number(field):
    """A field as a float, with a decimal comma read as a point, or None."""
    field = field.strip()
    if "," in field:
        if "." in field or field.count(",") > 1:
            return None
        field = field.replace(",", ".")
    try:
        return float(field)
    except ValueError:
        return None


def read_sweep(path):
    """Readings indexed by code (not a number where absent) from a tester's export.

    The export is delimited by tabs, semicolons or commas, the first of these that its header holds, and has
    columns named code and volts in any order among others. A number may carry a decimal comma. Every code from
    0 to 1023 appears once, or every code from 32 to 1023. A sweep with an overload, or one that does not rise
    with the code, is refused.
    """
    path = Path(path)
    try:
        text = _text(path)
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: {getattr(error, 'strerror', None) or error}") from None

    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.strip()), None)
    if start is None:
        raise SweepError(f"{path} is empty")
    delimiter = next((mark for mark in "\t;," if mark in lines[start]), ",")

    def fields(number, line):
        try:
            row = next(csv.reader([line], delimiter=delimiter, skipinitialspace=True))
        except csv.Error as error:
            raise SweepError(f"{path}, line {number}: {error}") from None
        row = [field.strip() for field in row]
        while row and not row[-1]:
            row.pop()
        return row

    header = [name.lower() for name in fields(start + 1, lines[start])]
    columns = {}
    for name in ("code", "volts"):
        if header.count(name) != 1:
            fault = f"the column {name} twice" if header.count(name) else f"no column {name}"
            raise SweepError(f"{path}: the header has {fault} ({lines[start].strip()[:60]})")
        columns[name] = header.index(name)
    needed = max(columns.values()) + 1

    volts = np.full(CODES, np.nan)
    found = {}
    for number, line in enumerate(lines[start + 1:], start=start + 2):
        if not line.strip():
            continue
        row = fields(number, line)
        if not needed <= len(row) <= len(header):
            count = f"{len(row)} field" + ("s" if len(row) != 1 else "")
            raise SweepError(f"{path}, line {number}: {count} under a header of {len(header)}")
        word, reading = row[columns["code"]], row[columns["volts"]]

        code = _number(word)
        if code is None:
            raise SweepError(f"{path}, line {number}: the code {word[:20]} does not parse")
        if not code.is_integer():
            raise SweepError(f"{path}, line {number}: the code {word[:20]} is not a whole number")
        if not 0 <= code < CODES:
            raise SweepError(f"{path}, line {number}: code {code:g} is outside 0 to {LAST}")
        code = int(code)
        if code in found:
            raise SweepError(f"{path}, line {number}: code {code} is repeated from line {found[code]}")

        value = _number(reading)
        if value is None:
            raise SweepError(f"{path}, line {number}: the reading {reading[:20]} at code {code} does not parse")
        if not math.isfinite(value):
            raise SweepError(f"{path}, line {number}: the reading at code {code} is not finite")
        volts[code], found[code] = value, number

    # the codes below 32 are unused, so a sweep may leave out all of them
    seen = np.isfinite(volts)
    first = 0 if seen[:FIRST].any() else FIRST
    lacking = first + np.flatnonzero(~seen[first:])
    if lacking.size:
        more = f" and {lacking.size - 1} more" if lacking.size > 1 else ""
        raise SweepError(f"{path} lacks code {lacking[0]}{more}")

    # a tester's file only, since the model's own transfers go straight to fit()
    check_readings(volts)
    return volts


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"estimate: {message}", file=sys.stderr)
        sys.exit(2)


def _write(text):
    """Write to standard output, and stop quietly when the reader has gone."""
    try:
        sys.stdout.write(text)
        sys.stdout.flush()
    except BrokenPipeError:
        # python flushes standard output once more at exit, so it is pointed at the null device
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())


def check_range(result, output_range):
    """Refuse a fitted LSB more than 5 % from the range's (1.0 V or 2.0 V over 1024)."""
    nominal = output_range * REFERENCE / CODES
    off = result.lsb / nominal - 1
    if not abs(off) <= RANGE_TOLERANCE:
        side = "above" if off > 0 else "below"
        raise SweepError(f"the fitted LSB of {result.lsb * 1e3:.6g} mV is {abs(off) * 100:.1f} % {side} the "
                         f"{nominal * 1e3:.6g} mV of range {output_range}, beyond {RANGE_TOLERANCE * 100:g} % "
                         f"(a stuck RANGE pin, or a file not in volts)")


def main(argv=None):
    parser = _Parser(prog="lirladder-estimate",
                     description="Print the INL and DNL at codes 32 to 1023 of a sweep with one reading per code.")
    parser.add_argument("sweep", metavar="SWEEP", help="export with columns code and volts")
    parser.add_argument("--noise-lsb", required=True, metavar="SIGMA", help="rms noise of one reading, in LSB")
    parser.add_argument("--range", type=int, choices=(1, 2), dest="output_range",
                        help="refuse a fitted LSB more than 5 %% from that of range 1 or 2")
    parser.add_argument("--free", action="store_true", help="fit the 29 segment errors without the bit structure")
    args = parser.parse_args(argv)

    try:
        noise = float(args.noise_lsb)
    except ValueError:
        noise = math.nan
    if not (math.isfinite(noise) and noise > 0):
        print(f"estimate: --noise-lsb takes a positive number of LSB, not {args.noise_lsb}", file=sys.stderr)
        return 2
    try:
        result = fit(read_sweep(args.sweep), noise, free=args.free)
        if args.output_range:
            check_range(result, args.output_range)
    except SweepError as error:
        print(f"estimate: {error}", file=sys.stderr)
        return 2

    if result.flagged:
        print(f"estimate: sweep flagged, {result.reason}", file=sys.stderr)
        return 3
    steps = [f"{value:.4f}" for value in result.dnl] + [""]
    lines = ["code,inl_lsb,dnl_lsb"] + [f"{code},{inl:.4f},{dnl}" for code, inl, dnl in zip(CODE, result.inl, steps)]
    _write("\n".join(lines) + "\n")
    print(f"estimate: {result.scale()}", file=sys.stderr)
    print(f"estimate: {result.summary()}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
