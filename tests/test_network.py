import numpy as np
import pytest

from lirladder.linearity import linearity
from lirladder.network import CODES, Ladder


def test_ideal_ladder_divides_exactly():
    output, current = Ladder.uniform(source=0.0).transfer()
    assert np.allclose(output, np.arange(CODES) / CODES, atol=1e-7)
    assert current[0] == pytest.approx(0.0, abs=1e-12)


def test_msb_alone_halves_the_reference():
    # the MSB leg (40 kohm) against the rest of the ladder, which is 40 kohm to ground from OUT
    volts, current = Ladder.uniform(source=0.0).solve(CODES // 2)
    assert volts["OUT"] == pytest.approx(0.5, abs=1e-7)
    assert current == pytest.approx(0.5 / 40e3, rel=1e-6)


def test_source_drop_bows_the_transfer():
    # the 2 ohm source alone; the reference current depends on the code, so the drop is not a gain error
    result = linearity(Ladder.uniform(source=2.0).transfer()[0])
    assert 0.04 < result.peak_inl[0] < 0.1


def test_long_msb_unit_shortens_the_mid_scale_step():
    ladder = Ladder.uniform()
    upper = ladder.upper.copy()
    upper[9] *= 1.002
    result = linearity(Ladder(upper, ladder.lower, ladder.arm, ladder.arm_switch, ladder.reference_switch,
                              ladder.ground_switch, ladder.termination, 0.0).transfer()[0])
    magnitude, code = result.peak_dnl
    assert code == 511
    assert result.dnl[511 - 32] < -0.3
