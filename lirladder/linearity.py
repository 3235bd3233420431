"""Endpoint-fit INL and DNL of a DAC transfer, in LSB of the fitted line."""

import dataclasses
from pathlib import Path

import numpy as np

CODES = 1024
FIRST = 32
LAST = CODES - 1


class SweepError(ValueError):
    """A transfer that can't be judged: missing, cut off, garbled or out of code order."""


@dataclasses.dataclass(frozen=True)
class Linearity:
    first: int
    lsb: float
    inl: np.ndarray
    dnl: np.ndarray

    @property
    def peak_inl(self):
        """(magnitude, code) of the largest INL."""
        return _peak(self.inl, self.first)

    @property
    def peak_dnl(self):
        """(magnitude, lower code of the step) of the largest DNL."""
        return _peak(self.dnl, self.first)


def _peak(values, first):
    index = int(np.argmax(np.abs(values)))
    return abs(float(values[index])), first + index


def linearity(volts, first=FIRST, last=LAST):
    """INL at codes first to last and DNL of each step between them, against the line through both end points."""
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or len(volts) != CODES:
        raise SweepError(f"a transfer has {CODES} codes, and this one has {volts.size}")
    if not np.all(np.isfinite(volts)):
        raise SweepError(f"the transfer is not finite at code {int(np.argmin(np.isfinite(volts)))}")
    if not 0 <= first < last < CODES:
        raise SweepError(f"codes {first} to {last} are not a range within 0 to {CODES - 1}")

    span = volts[first:last + 1]
    lsb = (span[-1] - span[0]) / (last - first)
    if not lsb > 0:
        raise SweepError(f"the transfer does not rise from code {first} to code {last}")

    line = span[0] + lsb * np.arange(last - first + 1)
    return Linearity(first, lsb, (span - line) / lsb, np.diff(span) / lsb - 1)


def read_columns(path, code=None):
    """Columns of an ngspice wrdata file (wr_vecnames, wr_singlescale) by vector name, and ordered by the
    column that holds the code where one is named, in which case every code must appear once."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SweepError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise SweepError(f"{path}, line {number}: {len(row)} fields under a header of {len(header)}")
    try:
        table = np.array([[float(word) for word in row] for row in rows]).reshape(len(rows), len(header))
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    if code is None:
        return dict(zip(header, table.T))

    if code not in header[1:]:
        raise SweepError(f"{path} has no column {code}; its columns are {' '.join(header)}")
    if len(rows) != CODES:
        raise SweepError(f"{path} holds {len(rows)} codes, not {CODES}")
    codes = table[:, header.index(code)]
    rounded = np.rint(codes)
    if np.any(np.abs(codes - rounded) > 1e-3):
        line = int(np.argmax(np.abs(codes - rounded)))
        raise SweepError(f"{path}, line {line + 2}: {code} reads {codes[line]:g}, which is no code")
    order = np.argsort(rounded, kind="stable")
    if np.any(rounded[order] != np.arange(CODES)):
        missing = sorted(set(range(CODES)) - set(rounded.astype(int)))
        raise SweepError(f"{path} lacks code {missing[0]}")
    return dict(zip(header, table[order].T))


def read_transfer(path, vector, code="v(code)"):
    """One vector of an ngspice wrdata file, ordered by the column that holds the code."""
    columns = read_columns(path, code)
    if vector not in columns or vector == next(iter(columns)):
        raise SweepError(f"{path} has no column {vector}; its columns are {' '.join(columns)}")
    return columns[vector]
