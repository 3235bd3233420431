import dataclasses

import numpy as np
import pytest

from lirladder.estimate import NOISE_SEEDS
from lirladder.linearity import FIRST, SweepError
from lirladder.model import Model, figures
from lirladder.network import CODES, NETS

BAR = 0.4
OFFSET = 4e-3
GAIN_ERROR = 2e-3


@pytest.fixture(scope="module")
def planted(planted_units):
    """The planted ladder with switches that differ from leg to leg."""
    switches = np.linspace(36.0, 46.0, 10)
    return dataclasses.replace(planted_units, reference_switch=switches, ground_switch=switches[::-1].copy(),
                               arm_switch=np.linspace(19.0, 23.0, 9))


@pytest.fixture(scope="module")
def nets(planted):
    """Every net and the reference current at every code."""
    sweep = {name: np.empty(CODES) for name in NETS + ["iref"]}
    for code in range(CODES):
        volts, sweep["iref"][code] = planted.solve(code)
        for net in NETS:
            sweep[net][code] = volts[net]
    return sweep


def with_buffer(nets, gain, bend_lsb):
    """An ideal buffer with an offset, a gain error and a bend below code 100 that reaches bend_lsb at code 32."""
    out = nets["OUT"]
    lsb = gain * (out[-1] - out[FIRST]) / (CODES - 1 - FIRST)
    depth = np.clip((out[100] - out) / (out[100] - out[FIRST]), 0.0, None)
    vout = OFFSET + gain * (1 + GAIN_ERROR) * out + bend_lsb * lsb * depth ** 2
    return dict(nets, vout=vout), lsb


@pytest.fixture(scope="module")
def mild(nets):
    sweep, lsb = with_buffer(nets, 2, -0.2)
    model = Model.from_sweep(sweep, 1.0, 2.0, 2)
    return sweep, lsb, model, figures(model, sweep)


@pytest.fixture(scope="module")
def unbent(nets):
    sweep, _ = with_buffer(nets, 1, 0.0)
    model = Model.from_sweep(sweep, 1.0, 2.0, 1)
    return figures(model, sweep)


@pytest.fixture(scope="module")
def strong(nets):
    sweep, _ = with_buffer(nets, 1, -1.0)
    model = Model.from_sweep(sweep, 1.0, 2.0, 1)
    return figures(model, sweep)


def test_model_rebuilds_a_bent_transfer(mild):
    sweep, lsb, model, result = mild
    assert model.offset == pytest.approx(OFFSET, abs=1e-9)
    assert model.gain == pytest.approx(2 * (1 + GAIN_ERROR), rel=1e-9)
    assert np.max(np.abs(model.transfer()[FIRST:] - sweep["vout"][FIRST:])) / lsb < 1e-3
    assert result["agreement_lsb"] < 1e-3
    assert result["offset_mv"] == pytest.approx(OFFSET / 2 * 1e3, rel=1e-6)
    assert result["gain_error_pct"] == pytest.approx(GAIN_ERROR * 100, rel=1e-6)
    assert result["ladder_error_lsb"] < 1e-3
    assert result["iref_model_peak_ua"] == pytest.approx(result["iref_peak_ua"], rel=1e-6)


def test_unbent_transfer_is_estimated_within_the_bar(unbent, planted):
    units = np.r_[planted.upper, planted.lower, planted.arm, planted.termination[:2]]
    assert unbent["est_error_lsb"] < BAR
    assert unbent["est_noise_error_lsb"] < BAR
    assert unbent["agreement_lsb"] < 1e-3
    assert unbent["flagged_seeds"] == 0
    assert unbent["unit_mean_ohm"] == pytest.approx(20e3, rel=1e-3)
    assert unbent["unit_spread_pct"] == pytest.approx(np.std(units, ddof=1) / np.mean(units) * 100, rel=1e-6)


def test_strong_bend_fails_the_estimator_and_not_the_agreement(strong, unbent):
    # the segments can't express a bend inside the first MSB segment, while the model carries it exactly
    assert strong["est_error_lsb"] > BAR
    assert strong["agreement_lsb"] < 1e-3
    assert strong["model_inl_lsb"] > unbent["model_inl_lsb"]
    assert strong["est_noise_error_lsb"] == pytest.approx(unbent["est_noise_error_lsb"], abs=0.05)


def test_sweep_without_vout_is_refused(nets):
    with pytest.raises(SweepError, match="vout"):
        Model.from_sweep(nets, 1.0, 2.0, 1)


def test_flagged_seeds_are_counted_and_scored(nets):
    # a bend this deep leaves a residual above twice the noise in every fit
    sweep, _ = with_buffer(nets, 1, -40.0)
    result = figures(Model.from_sweep(sweep, 1.0, 2.0, 1), sweep)
    assert result["flagged_seeds"] == len(NOISE_SEEDS)
    assert result["flagged_free_seeds"] == len(NOISE_SEEDS)
    assert np.isfinite(result["est_error_lsb"]) and result["est_error_lsb"] > BAR
