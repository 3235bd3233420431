import numpy as np
import pytest

from lirladder import branches
from lirladder.linearity import SweepError, linearity
from lirladder.network import CODES, NETS, Ladder

UNIT_FIELDS = ("upper", "lower", "arm")
SWITCH_FIELDS = ("reference_switch", "ground_switch")


@pytest.fixture(scope="module")
def ladder():
    """Units off by 0.1 % rms, and switches that differ from leg to leg."""
    rng = np.random.default_rng(5)
    uniform = Ladder.uniform(switch=40.0)

    def spread(values):
        return values * (1 + 1e-3 * rng.normal(size=values.size))

    return Ladder(spread(uniform.upper), spread(uniform.lower), spread(uniform.arm), rng.uniform(18.0, 24.0, 9),
                  rng.uniform(36.0, 48.0, 10), rng.uniform(32.0, 44.0, 10), (20.02e3, 19.98e3, 41.5), 2.0, 1.0)


def sweep_of(ladder, noise=0.0, seed=2):
    """Net voltages and reference current at the solution codes, the rest of the codes left unknown."""
    rng = np.random.default_rng(seed)
    sweep = {name: np.full(CODES, np.nan) for name in NETS + ["iref"]}
    for code in branches.SOLUTION_CODES:
        volts, current = ladder.solve(code)
        for net in NETS:
            sweep[net][code] = volts[net] + noise * rng.normal()
        sweep["iref"][code] = current
    return sweep


def relative_errors(solved, ladder, fields):
    return np.concatenate([getattr(solved, name) / getattr(ladder, name) - 1 for name in fields])


def test_exact_sweep_gives_back_every_branch(ladder):
    solved = branches.solve(sweep_of(ladder), ladder.vref, ladder.source)
    units = np.r_[relative_errors(solved, ladder, UNIT_FIELDS),
                  np.array(solved.termination[:2]) / np.array(ladder.termination[:2]) - 1]
    switches = np.r_[relative_errors(solved, ladder, SWITCH_FIELDS + ("arm_switch",)),
                     solved.termination[2] / ladder.termination[2] - 1]
    assert np.max(np.abs(units)) < 1e-6
    assert np.max(np.abs(switches)) < 1e-4
    assert (solved.source, solved.vref) == (ladder.source, ladder.vref)


def test_microvolt_noise_keeps_the_units(ladder):
    # a microvolt is a thousandth of a switch's drop, so the switches come back far looser than the units
    solved = branches.solve(sweep_of(ladder, noise=1e-6), ladder.vref, ladder.source)
    assert np.max(np.abs(relative_errors(solved, ladder, UNIT_FIELDS))) < 1e-3
    assert np.max(np.abs(relative_errors(solved, ladder, SWITCH_FIELDS))) < 1e-2
    assert np.max(np.abs(relative_errors(solved, ladder, ("arm_switch",)))) < 5e-2


def test_solved_ladder_rebuilds_the_transfer(ladder):
    original = ladder.transfer()[0]
    rebuilt = branches.solve(sweep_of(ladder), ladder.vref, ladder.source).transfer()[0]
    lsb = linearity(original).lsb
    assert np.max(np.abs(rebuilt - original)) / lsb < 1e-3


def test_too_few_codes_are_refused(ladder):
    with pytest.raises(SweepError, match="without current|fix only"):
        branches.solve(sweep_of(ladder), ladder.vref, ladder.source, codes=(0, CODES - 1))


def test_missing_net_is_refused(ladder):
    sweep = sweep_of(ladder)
    del sweep["term_sw"]
    with pytest.raises(SweepError, match="term_sw"):
        branches.solve(sweep, ladder.vref, ladder.source)


def test_unknown_code_is_refused(ladder):
    with pytest.raises(SweepError, match="code 3"):
        branches.solve(sweep_of(ladder), ladder.vref, ladder.source, codes=branches.SOLUTION_CODES + (3,))
