"""Zero-code, offset, gain and full-scale error of a DAC transfer."""

import dataclasses
import math
import os

import numpy as np

from lirladder.linearity import CODES, FIRST, LAST, SweepError


class ConditionError(ValueError):
    """A gain or reference voltage that is missing or is no positive number."""


@dataclasses.dataclass(frozen=True)
class DcErrors:
    zero_code_mv: float
    offset_error_mv: float
    gain_error_pct: float
    full_scale_error_pct: float

    def figures(self):
        return dataclasses.asdict(self)


def dc_errors(volts, gain, vref, first=FIRST, last=LAST):
    """The errors against the ideal output of code times gain times vref over 1024, with offset and gain taken
    from the line through codes first and last."""
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or len(volts) != CODES:
        raise SweepError(f"a transfer has {CODES} codes, and this one has {volts.size}")
    for code in (0, first, last):
        if not math.isfinite(volts[code]):
            raise SweepError(f"the transfer is not finite at code {code}")
    full_scale = gain * vref
    slope = (volts[last] - volts[first]) / (last - first)
    offset = volts[first] - first * slope
    return DcErrors(zero_code_mv=1e3 * volts[0],
                    offset_error_mv=1e3 * offset,
                    gain_error_pct=100 * (slope * CODES / full_scale - 1),
                    full_scale_error_pct=100 * (volts[last] - last * full_scale / CODES) / full_scale)


def condition(name, given, variable, environment=None):
    """A positive number: the given value, or else the named variable of the environment."""
    environment = os.environ if environment is None else environment
    if given is None:
        if variable not in environment:
            raise ConditionError(f"the {name} is neither given nor set in {variable}")
        given = environment[variable]
    try:
        number = float(given)
    except ValueError:
        raise ConditionError(f"the {name} reads {given!r}, which is no number") from None
    if not (math.isfinite(number) and number > 0):
        raise ConditionError(f"the {name} reads {given!r}, which is no positive number")
    return number
