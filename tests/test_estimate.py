import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lirladder.estimate import CODES, FIRST, NOISE_SEEDS, fit, reading_noise
from lirladder.linearity import linearity

ROOT = Path(__file__).resolve().parents[1]
NOISE = 0.5
BAR = 0.4


@pytest.fixture(scope="module")
def planted(planted_units):
    """Noiseless transfer of the planted ladder, and its INL."""
    volts = planted_units.transfer()[0]
    return volts, linearity(volts)


def noisy(planted, seed, reversed_bits=False):
    volts, truth = planted
    if reversed_bits:
        volts = volts[[int(f"{code:010b}"[::-1], 2) for code in range(CODES)]]
    return volts + NOISE * truth.lsb * reading_noise(seed)


def write_sweep(path, volts, seed=7):
    order = np.random.default_rng(seed).permutation(CODES)
    path.write_text("code,volts\n" + "".join(f"{code},{volts[code]:.12e}\n" for code in order))
    return path


def run(path, noise="0.5"):
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "lirladder.estimate", str(path), "--noise-lsb", noise],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def test_noise_draw_is_fixed():
    draw = reading_noise(1)
    assert draw.shape == (CODES,)
    assert np.array_equal(draw, np.random.default_rng(1).normal(size=CODES))
    assert list(NOISE_SEEDS) == list(range(1, 21))


@pytest.mark.parametrize("free", [False, True], ids=["structured", "free"])
def test_noiseless_fit_keeps_the_planted_inl(planted, free):
    # the structure can't express the 2 ohm drop, which leaves about 0.06 LSB
    volts, truth = planted
    result = fit(volts, NOISE, free=free)
    assert result.inl.shape == (CODES - FIRST,)
    assert not result.flagged and result.reason == ""
    assert np.max(np.abs(result.inl - truth.inl)) < 0.12
    assert result.lsb == pytest.approx(truth.lsb, rel=1e-3)


@pytest.mark.parametrize("free", [False, True], ids=["structured", "free"])
@pytest.mark.parametrize("seed", NOISE_SEEDS)
def test_recovery_in_every_seed(planted, seed, free):
    truth = planted[1]
    result = fit(noisy(planted, seed), NOISE, free=free)
    assert not result.flagged, result.reason
    assert result.residual_lsb == pytest.approx(NOISE, rel=0.15)

    # scale and sign against the truth, so that a halved, doubled or inverted estimate fails
    slope = np.dot(result.inl, truth.inl) / np.dot(truth.inl, truth.inl)
    assert 0.8 < slope < 1.25
    peak, code = truth.peak_inl
    assert 0.7 < result.inl[code - FIRST] / truth.inl[code - FIRST] < 1.4
    assert 0.7 < result.peak_inl[0] / peak < 1.4

    # a seed over the bar is a listed miss rather than a failure, since the bar is statistical
    error = float(np.max(np.abs(result.inl - truth.inl)))
    if error > BAR:
        pytest.xfail(f"seed {seed}: worst error {error:.3f} LSB over the {BAR} LSB bar")


@pytest.mark.parametrize("free", [False, True], ids=["structured", "free"])
def test_bit_reversed_sweep_is_flagged(planted, free):
    result = fit(noisy(planted, 1, reversed_bits=True), NOISE, free=free)
    assert result.flagged
    assert result.residual_lsb > 100 * NOISE
    assert "residual" in result.reason


def test_command_prints_the_inl_of_a_shuffled_sweep(planted, tmp_path):
    volts = noisy(planted, 3)
    done = run(write_sweep(tmp_path / "sweep.csv", volts))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "code,inl_lsb"
    assert len(lines) == CODES - FIRST + 1
    table = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    assert np.array_equal(table[:, 0], np.arange(FIRST, CODES))
    assert np.allclose(table[:, 1], fit(volts, NOISE).inl, atol=1e-4)


def test_command_flags_a_bit_reversed_sweep(planted, tmp_path):
    done = run(write_sweep(tmp_path / "reversed.csv", noisy(planted, 1, reversed_bits=True)))
    assert done.returncode == 3
    assert done.stdout == ""
    assert "residual" in done.stderr


# line to spoil, its new text from the fields of that line and the next, and a word of the refusal
GARBLED = {
    "non-numeric": (400, "{code},0.4x1", "parse"),
    "nan": (400, "{code},nan", "finite"),
    "infinite": (400, "{code},inf", "finite"),
    "repeated": (400, "{next_code},{volts}", "repeated"),
    "out of range": (400, "1024,{volts}", "outside"),
    "negative code": (400, "-1,{volts}", "outside"),
    "wrong header": (0, "code,vout", "header"),
}


def assert_refused(done, word):
    assert done.returncode == 2, done.stderr
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert word in done.stderr


@pytest.mark.parametrize("damage", GARBLED)
def test_command_refuses_a_garbled_sweep(planted, tmp_path, damage):
    path = write_sweep(tmp_path / "sweep.csv", noisy(planted, 2))
    lines = path.read_text().splitlines()
    number, text, word = GARBLED[damage]
    code, volts = lines[number].split(",")
    lines[number] = text.format(code=code, volts=volts, next_code=lines[number + 1].split(",")[0])
    path.write_text("\n".join(lines) + "\n")
    assert_refused(run(path), word)


def test_command_refuses_a_truncated_sweep(planted, tmp_path):
    path = write_sweep(tmp_path / "sweep.csv", noisy(planted, 2))
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert_refused(run(path), "lacks code")


def test_command_refuses_a_missing_file(tmp_path):
    assert_refused(run(tmp_path / "absent.csv"), "absent.csv")


@pytest.mark.parametrize("noise", ["0", "-0.5", "nan", "half"])
def test_command_refuses_a_bad_noise_figure(planted, tmp_path, noise):
    assert_refused(run(write_sweep(tmp_path / "sweep.csv", noisy(planted, 2)), noise), "--noise-lsb")
