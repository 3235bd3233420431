"""INL of a 1024-code sweep with one noisy reading per code, fitted under the ladder's 4-3-3 segment structure."""

import argparse
import dataclasses
import math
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

    @property
    def peak_inl(self):
        """(magnitude, code) of the largest INL."""
        index = int(np.argmax(np.abs(self.inl)))
        return abs(float(self.inl[index])), FIRST + index


def fit(volts, noise_lsb, free=False):
    """Fit the readings at codes 32 to 1023 (volts indexed by code) and flag a residual above twice noise_lsb."""
    volts = np.asarray(volts, dtype=float)
    if volts.shape != (CODES,):
        raise SweepError(f"a sweep has {CODES} readings, and this one has {volts.size}")
    if not np.all(np.isfinite(volts)):
        raise SweepError(f"the reading at code {int(np.argmin(np.isfinite(volts)))} is not finite")
    if not (math.isfinite(noise_lsb) and noise_lsb > 0):
        raise SweepError(f"the noise must be a positive number of LSB, not {noise_lsb}")

    # the end points only set the scale, so that the bounds are in LSB
    scale = abs(volts[LAST] - volts[FIRST]) / (LAST - FIRST)
    if scale == 0:
        nothing = np.full(CODES - FIRST, np.nan)
        return Estimate(nothing, 0.0, math.inf, noise_lsb, free, True,
                        f"the readings at codes {FIRST} and {LAST} are equal", nothing)
    readings = (volts[FIRST:] - volts[FIRST]) / scale + FIRST

    # the nominal weights carry the gain, because the code itself is a sum over the bits
    terms = SEGMENTS if free else STRUCTURED
    design = np.column_stack([np.ones(len(CODE)), terms])
    lower = np.r_[-np.inf, np.full(terms.shape[1], -BOUND)]
    upper = np.r_[np.inf, np.full(terms.shape[1], BOUND)]
    solution = lsq_linear(design, readings - CODE, bounds=(lower, upper), method="bvls")

    fitted = CODE + design @ solution.x
    residual = float(np.sqrt(np.mean((readings - fitted) ** 2)))
    step = (fitted[-1] - fitted[0]) / (LAST - FIRST)
    inl = (fitted - fitted[0] - step * (CODE - FIRST)) / step

    flagged = residual > 2 * noise_lsb
    reason = f"residual {residual:.4g} LSB rms is above twice the stated noise of {noise_lsb:g} LSB" if flagged else ""
    return Estimate(inl, float(step * scale), residual, noise_lsb, free, flagged, reason,
                    volts[FIRST] + (fitted - FIRST) * scale)


def read_sweep(path):
    """Readings indexed by code from a CSV with the header code,volts and one row for every code, in any order."""
    path = Path(path)
    try:
        text = path.read_text()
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
    return volts


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"estimate: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    parser = _Parser(prog="python -m lirladder.estimate",
                     description="Print the INL at codes 32 to 1023 of a sweep with one reading per code.")
    parser.add_argument("sweep", metavar="SWEEP", help="CSV with the header code,volts")
    parser.add_argument("--noise-lsb", required=True, metavar="SIGMA", help="rms noise of one reading, in LSB")
    parser.add_argument("--free", action="store_true", help="fit the 32 segment errors without the bit structure")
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
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
