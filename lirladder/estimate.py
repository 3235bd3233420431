"""INL of a 1024-code sweep with one noisy reading per code, fitted under the ladder's 4-3-3 segment structure."""

import argparse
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


def reading_noise(seed):
    """One standard normal draw for every code from 0 to 1023, in code order."""
    return np.random.default_rng(seed).normal(size=CODES)


def _structured_terms():
    bits = [(CODE >> k & 1).astype(float) for k in range(BITS)]

    # a bow across the MSB segments, one LSB high at segments 7 and 8 and zero at both ends
    bow = MSB * (15 - MSB) / 56.0
    return np.column_stack(bits + [bow])


def _segment_terms():
    # entry 0 of every table is held at zero, since the offset carries it
    tables = [(MSB, 16), (MIDDLE, 8), (LSB, 8)]
    return np.column_stack([(index == entry).astype(float) for index, size in tables for entry in range(1, size)])


STRUCTURED = _structured_terms()
SEGMENTS = _segment_terms()


@dataclasses.dataclass(frozen=True)
class Estimate:
    """INL at codes 32 to 1023 in LSB of the line through the fit's own end points, and the fit's residual."""

    inl: np.ndarray
    lsb: float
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

    def summary(self):
        """The fit's residual figures against their limits, in LSB."""
        last = self.worst_block + BLOCK - 1
        return (f"residual {self.residual_lsb:.3f} LSB rms (limit {RMS_LIMIT * self.noise_lsb:.3f}), "
                f"worst code {self.worst_code} at {self.worst_code_lsb:+.3f} LSB "
                f"(limit {CODE_LIMIT * self.noise_lsb:.3f}), "
                f"worst block codes {self.worst_block} to {last} at {self.worst_block_lsb:+.3f} LSB mean "
                f"(limit {BLOCK_LIMIT * self.noise_lsb:.3f})")


def check_readings(volts):
    """Refuse a sweep with a reading far outside the range of the others, or one that falls with the code."""
    low, high = np.percentile(volts, RANGE_PERCENTILES)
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
    """Fit the readings at codes 32 to 1023 (volts indexed by code) and flag what the structure can't express.

    A sweep is flagged when its rms residual exceeds twice noise_lsb, any code's residual five times
    noise_lsb, or the mean residual of any 32 consecutive codes five times noise_lsb over the root of 32.
    """
    volts = np.asarray(volts, dtype=float)
    if volts.shape != (CODES,):
        raise SweepError(f"a sweep has {CODES} readings, and this one has {volts.size}")
    if not np.all(np.isfinite(volts)):
        raise SweepError(f"the reading at code {int(np.argmin(np.isfinite(volts)))} is not finite")
    if not (math.isfinite(noise_lsb) and noise_lsb > 0):
        raise SweepError(f"the noise must be a positive number of LSB, not {noise_lsb}")

    # the end points only set the scale, so that the bounds are in LSB
    scale = abs(volts[LAST] - volts[FIRST]) / (LAST - FIRST)
    terms = SEGMENTS if free else STRUCTURED
    if scale == 0:
        nothing = np.full(CODES - FIRST, np.nan)
        return Estimate(nothing, 0.0, math.inf, noise_lsb, free, True,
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
    return Estimate(inl, float(step * scale), residual, noise_lsb, free, bool(reasons), ", and ".join(reasons),
                    volts[FIRST] + (fitted - FIRST) * scale, solution.x[1:], residuals, FIRST + worst,
                    float(residuals[worst]), FIRST + block, float(means[block]))


def read_sweep(path):
    """Readings indexed by code from a CSV with the header code,volts and one row for every code, in any order.

    A sweep with an overload, or one that does not rise with the code, is refused.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8-sig")
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: {getattr(error, 'strerror', None) or error}") from None

    lines = text.splitlines()
    if not lines:
        raise SweepError(f"{path} is empty")
    if [field.strip() for field in lines[0].split(",")] != ["code", "volts"]:
        raise SweepError(f"{path}: the header must be code,volts, not {lines[0].strip()[:40]}")

    volts = np.full(CODES, np.nan)
    seen = np.zeros(CODES, dtype=bool)
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 2:
            raise SweepError(f"{path}, line {number}: {len(fields)} fields, not 2")
        try:
            code, value = int(fields[0]), float(fields[1])
        except ValueError:
            raise SweepError(f"{path}, line {number}: {line.strip()[:40]} does not parse") from None
        if not 0 <= code < CODES:
            raise SweepError(f"{path}, line {number}: code {code} is outside 0 to {LAST}")
        if seen[code]:
            raise SweepError(f"{path}, line {number}: code {code} is repeated")
        if not math.isfinite(value):
            raise SweepError(f"{path}, line {number}: the reading at code {code} is not finite")
        volts[code], seen[code] = value, True

    if not seen.all():
        raise SweepError(f"{path} lacks code {int(np.argmin(seen))} and {CODES - int(seen.sum()) - 1} more")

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


def main(argv=None):
    parser = _Parser(prog="lirladder-estimate",
                     description="Print the INL at codes 32 to 1023 of a sweep with one reading per code.")
    parser.add_argument("sweep", metavar="SWEEP", help="CSV with the header code,volts")
    parser.add_argument("--noise-lsb", required=True, metavar="SIGMA", help="rms noise of one reading, in LSB")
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
    except SweepError as error:
        print(f"estimate: {error}", file=sys.stderr)
        return 2

    if result.flagged:
        print(f"estimate: sweep flagged, {result.reason}", file=sys.stderr)
        return 3
    lines = ["code,inl_lsb"] + [f"{code},{value:.4f}" for code, value in zip(CODE, result.inl)]
    _write("\n".join(lines) + "\n")
    print(f"estimate: {result.summary()}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
