import dataclasses

import pytest

from lirladder.network import Ladder


@pytest.fixture(scope="session")
def planted_units():
    """A ladder with a few units off by 0.1 to 0.3 %, 40 ohm switches and the 2 ohm source."""
    ladder = Ladder.uniform(switch=40.0, source=2.0)
    upper, lower, arm = ladder.upper.copy(), ladder.lower.copy(), ladder.arm.copy()
    upper[9] *= 1.003
    lower[9] *= 1.002
    arm[8] *= 0.997
    lower[7] *= 0.998
    upper[5] *= 1.001
    return dataclasses.replace(ladder, upper=upper, lower=lower, arm=arm)
