"""DAC transfer rebuilt from one dc sweep of the transistors, and the segment estimator's error against it."""

import dataclasses
import functools

import numpy as np

from lirladder import branches, estimate
from lirladder.linearity import FIRST, SweepError, linearity
from lirladder.network import CODES, Ladder

# the buffer's line is fitted from the ladder's output at this code up, clear of its bend near code 32
LINE_FIRST = 160
NOISE_LSB = 0.5


@dataclasses.dataclass(frozen=True, eq=False)
class Model:
    """Solved ladder, and the buffer as vout = offset + gain * out + bend(out), offset and bend at the output,
    taken from the replica buffer's own sweep."""

    ladder: Ladder
    offset: float
    gain: float
    bend_input: np.ndarray
    bend: np.ndarray
    range_gain: int

    @classmethod
    def from_sweep(cls, sweep, vref, source, gain):
        """Model of one dc sweep: the ladder's nets at every code (arrays indexed by code, volts and amperes),
        and the replica buffer's input and output at every point."""
        for name in ("vout", "buffer_input", "buffer_output"):
            if name not in sweep:
                raise SweepError(f"the sweep has no {name}")
        out, vout = (np.asarray(sweep[name], dtype=float) for name in ("OUT", "vout"))
        if out.shape != (CODES,) or vout.shape != (CODES,):
            raise SweepError(f"a sweep has {CODES} codes, and this one has {out.size} of OUT and {vout.size} of vout")
        if not (np.all(np.isfinite(out[FIRST:])) and np.all(np.isfinite(vout[FIRST:]))):
            raise SweepError(f"OUT or vout is not finite between codes {FIRST} and {CODES - 1}")
        if gain <= 0:
            raise SweepError(f"the range gain must be positive, not {gain}")
        ladder = branches.solve(sweep, vref, source)
        offset, slope, bend_input, bend = buffer_transfer(sweep["buffer_input"], sweep["buffer_output"], out)
        return cls(ladder, offset, slope, bend_input, bend, gain)

    def buffer(self, out):
        """Buffer output for a ladder output within the replica's sweep."""
        return self.offset + self.gain * out + np.interp(out, self.bend_input, self.bend)

    @functools.cached_property
    def ladder_transfer(self):
        """Ladder output and reference current at every code, the source drop included."""
        return self.ladder.transfer()

    def transfer(self):
        """DAC output at every code."""
        return self.buffer(self.ladder_transfer[0])


def buffer_transfer(inputs, outputs, out):
    """Offset, gain and bend table of the replica buffer's sweep, which must cover the ladder's output
    from code 32 up. The bend is what the sweep leaves off the line at every point."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.shape != (CODES,) or outputs.shape != (CODES,):
        raise SweepError(f"the replica buffer's sweep has {CODES} points, and this one has {inputs.size} inputs "
                         f"and {outputs.size} outputs")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise SweepError("the replica buffer's sweep is not finite")
    order = np.argsort(inputs, kind="stable")
    inputs, outputs = inputs[order], outputs[order]
    if not np.all(np.diff(inputs) > 0):
        raise SweepError(f"the replica buffer's input repeats {inputs[np.argmin(np.diff(inputs))]:.6g} V")
    low, high = float(np.min(out[FIRST:])), float(np.max(out[FIRST:]))
    if inputs[0] > low or inputs[-1] < high:
        raise SweepError(f"the replica buffer's input spans {inputs[0]:.6g} to {inputs[-1]:.6g} V, "
                         f"short of the ladder's output from {low:.6g} to {high:.6g} V")

    # buffer line
    line = inputs >= out[LINE_FIRST]
    design = np.column_stack([np.ones(np.count_nonzero(line)), inputs[line]])
    (offset, slope), *_ = np.linalg.lstsq(design, outputs[line], rcond=None)

    # bend at every point of the sweep, since a buffer fault can bend the transfer well above code LINE_FIRST
    bend = outputs - offset - slope * inputs
    return float(offset), float(slope), inputs, bend


def _worst(estimated, truth):
    if not np.all(np.isfinite(estimated)):
        raise SweepError("the estimator gave no INL for a noise seed")
    return float(np.max(np.abs(estimated - truth)))


def noisy_fits(transfer, lsb, free=False):
    """The estimator's fit of one noisy reading of every code, for each noise seed."""
    return [estimate.fit(transfer + NOISE_LSB * lsb * estimate.reading_noise(seed), NOISE_LSB, free=free)
            for seed in estimate.NOISE_SEEDS]


def figures(model, sweep):
    """Estimator errors over the noise seeds, model against transistors, and the solved parameters."""
    transfer = model.transfer()
    truth = linearity(transfer)
    transistors = linearity(np.asarray(sweep["vout"], dtype=float))
    noiseless = estimate.fit(transfer, NOISE_LSB)

    # a flagged seed still counts, with the INL of its fit
    structured, free = noisy_fits(transfer, truth.lsb), noisy_fits(transfer, truth.lsb, free=True)
    errors = {"structured": max(_worst(result.inl, truth.inl) for result in structured),
              "free": max(_worst(result.inl, truth.inl) for result in free),
              "noise": max(_worst(result.inl, noiseless.inl) for result in structured)}
    flagged = {"structured": sum(result.flagged for result in structured),
               "free": sum(result.flagged for result in free)}

    # ladder output against the transistors' own, in LSB of the ladder
    ladder_out, reference = model.ladder_transfer
    ladder_lsb = linearity(ladder_out).lsb
    ladder_error = np.max(np.abs(ladder_out[FIRST:] - np.asarray(sweep["OUT"], dtype=float)[FIRST:])) / ladder_lsb

    ladder = model.ladder
    units = np.r_[ladder.upper, ladder.lower, ladder.arm, ladder.termination[:2]]
    return {
        "est_error_lsb": errors["structured"],
        "est_free_error_lsb": errors["free"],
        "est_noise_error_lsb": errors["noise"],
        "agreement_lsb": abs(truth.peak_inl[0] - transistors.peak_inl[0]),
        "agreement_code_lsb": float(np.max(np.abs(truth.inl - transistors.inl))),
        "model_inl_lsb": truth.peak_inl[0],
        "transistor_inl_lsb": transistors.peak_inl[0],
        "flagged_seeds": flagged["structured"],
        "flagged_free_seeds": flagged["free"],
        "ladder_error_lsb": float(ladder_error),
        "iref_peak_ua": float(np.max(sweep["iref"])) * 1e6,
        "iref_model_peak_ua": float(np.max(reference)) * 1e6,
        "unit_mean_ohm": float(np.mean(units)),
        "unit_spread_pct": float(np.std(units, ddof=1) / np.mean(units)) * 100,
        "reference_switch_ohm": float(np.mean(ladder.reference_switch)),
        "ground_switch_ohm": float(np.mean(ladder.ground_switch)),
        # the replica's offset at its input, as the offset bench reads the DAC's own buffer
        "replica_offset_mv": model.offset / model.range_gain * 1e3,
        "replica_gain_error_pct": (model.gain / model.range_gain - 1) * 100,
    }
