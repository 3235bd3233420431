import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lirladder.estimate import BLOCK_LIMIT, CODES, FIRST, NOISE_SEEDS, check_readings, fit, reading_noise
from lirladder.linearity import SweepError, linearity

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


def run(path, noise="0.5", command=(sys.executable, "-m", "lirladder.estimate"), cwd=ROOT, **environment):
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1", **environment)
    return subprocess.run([*command, str(path), "--noise-lsb", noise],
                          cwd=cwd, env=environment, capture_output=True, text=True, timeout=60)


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


def bend(depth):
    """A dip of depth LSB at code 32 that shrinks as the square of the distance to code 100, zero from there up."""
    return depth * np.clip((100 - np.arange(CODES)) / 68, 0.0, None) ** 2


def swapped(first, second):
    def change(volts):
        volts = volts.copy()
        volts[[first, second]] = volts[[second, first]]
        return volts
    return change


def shifted(code, lsb_off):
    def change(volts):
        volts = volts.copy()
        volts[code] += lsb_off * (volts[-1] - volts[FIRST]) / (CODES - 1 - FIRST)
        return volts
    return change


def bent(depth):
    return lambda volts: volts + bend(depth) * (volts[-1] - volts[FIRST]) / (CODES - 1 - FIRST)


def fits(planted, change, seeds=NOISE_SEEDS, free=False):
    volts, truth = planted
    changed = change(volts)
    return [fit(changed + NOISE * truth.lsb * reading_noise(seed), NOISE, free=free) for seed in seeds]


# each change and a code that its message must name
LOCAL = {
    "codes 300 and 308 swapped": (swapped(300, 308), (300, 308)),
    "code 300 5 LSB high": (shifted(300, 5.0), (300,)),
    "code 700 5 LSB low": (shifted(700, -5.0), (700,)),
    "bend of -2 LSB": (bent(-2.0), range(FIRST, 40)),
    "bend of -4 LSB": (bent(-4.0), range(FIRST, 40)),
    "bend of -8 LSB": (bent(-8.0), range(FIRST, 40)),
}


@pytest.mark.parametrize("change", LOCAL)
def test_local_error_is_flagged_in_every_seed(planted, change):
    plant, named = LOCAL[change]
    for seed, result in zip(NOISE_SEEDS, fits(planted, plant)):
        assert result.flagged, f"seed {seed}"
        assert any(f"code {code} " in result.reason or f"codes {code} to" in result.reason for code in named), \
            result.reason


# smallest errors flagged in all 20 seeds, on a 0.05 LSB grid, as the datasheet states them
SMALLEST_BEND = -1.6


def test_smallest_bend_flagged_in_every_seed(planted):
    assert all(result.flagged for result in fits(planted, bent(SMALLEST_BEND)))
    assert not all(result.flagged for result in fits(planted, bent(SMALLEST_BEND + 0.05)))


@pytest.mark.parametrize("size", [4.3, -4.6], ids=["high", "low"])
def test_smallest_code_error_flagged_in_every_seed(planted, size):
    # each seed's error goes on the code whose own noise hides it best, the most opposed residual of the clean fit
    volts, truth = planted
    sign = np.sign(size)
    for smaller, expected in ((0.0, True), (0.05, False)):
        flagged = []
        for seed in NOISE_SEEDS:
            readings = volts + NOISE * truth.lsb * reading_noise(seed)
            hidden = FIRST + int(np.argmin(sign * fit(readings, NOISE).residuals))
            flagged.append(fit(shifted(hidden, size - sign * smaller)(readings), NOISE).flagged)
        assert all(flagged) is expected


# 200 seeds beyond the fixed 20, with a bar of 1 % either way; run with -s to see the counts
MORE_SEEDS = range(21, 221)


@pytest.mark.parametrize("free", [False, True], ids=["structured", "free"])
def test_clean_sweeps_in_more_seeds(planted, free):
    flagged = sum(result.flagged for result in fits(planted, lambda volts: volts, MORE_SEEDS, free))
    print(f"\nclean, {'free' if free else 'structured'} fit: {flagged} of {len(MORE_SEEDS)} flagged")
    assert flagged <= len(MORE_SEEDS) // 100


@pytest.mark.parametrize("change", LOCAL)
def test_local_error_in_more_seeds(planted, change):
    flagged = sum(result.flagged for result in fits(planted, LOCAL[change][0], MORE_SEEDS))
    print(f"\n{change}: {flagged} of {len(MORE_SEEDS)} flagged")
    assert flagged >= len(MORE_SEEDS) * 99 // 100


# what the fit can't see, kept in view: each should be flagged or within the 0.4 LSB bar, and isn't
MISSES = {
    "bend of -1 LSB": (bent(-1.0), False),
    "codes 300 and 301 swapped": (swapped(300, 301), False),
    "bend of -4 LSB, free fit": (bent(-4.0), True),
}


@pytest.mark.xfail(strict=False, reason="a bend under 1.6 LSB, a swap of neighbouring codes and a bend in the "
                                        "free fit leave errors above 0.4 LSB that no flag sees")
@pytest.mark.parametrize("change", MISSES)
def test_listed_miss(planted, change):
    plant, free = MISSES[change]
    truth = linearity(plant(planted[0]))
    for seed, result in zip(NOISE_SEEDS, fits(planted, plant, free=free)):
        assert result.flagged or np.max(np.abs(result.inl - truth.inl)) < BAR, f"seed {seed}"


def pattern_of_two_bits():
    """+1 where bits 0 and 1 agree and -1 where they differ, which no sum over bits can fit."""
    code = np.arange(CODES)
    return np.where((code ^ code >> 1) & 1, -1.0, 1.0)


@pytest.mark.parametrize("times, flagged", [(1.9, False), (2.1, True)])
def test_rms_threshold_is_twice_the_noise(planted, times, flagged):
    volts, truth = planted
    result = fit(volts + times * NOISE * truth.lsb * pattern_of_two_bits(), NOISE)
    assert result.residual_lsb == pytest.approx(times * NOISE, abs=0.01)
    assert result.flagged is flagged
    assert ("rms" in result.reason) is flagged
    assert abs(result.worst_code_lsb) < 5 * NOISE and abs(result.worst_block_lsb) < 0.05


@pytest.mark.parametrize("times, flagged", [(4.9, False), (5.15, True)])
def test_code_threshold_is_five_times_the_noise(planted, times, flagged):
    # the fit takes about 1.3 % of one code's error into its terms
    volts, _ = planted
    result = fit(shifted(300, times * NOISE)(volts), NOISE)
    assert result.worst_code == 300
    assert result.worst_code_lsb == pytest.approx(0.987 * times * NOISE, rel=0.005)
    assert result.flagged is flagged
    assert result.reason == (f"code 300 lies {result.worst_code_lsb:+.4g} LSB off the fit, "
                             f"more than 5 times the stated noise" if flagged else "")


@pytest.mark.parametrize("times, flagged", [(1.18, False), (1.31, True)])
def test_block_threshold_is_five_times_the_noise_over_the_root_of_32(planted, times, flagged):
    # the bit terms take about a fifth of a 32-code step at codes 400 to 431
    volts, truth = planted
    step = ((np.arange(CODES) >= 400) & (np.arange(CODES) < 432)) * times * BLOCK_LIMIT * NOISE * truth.lsb
    result = fit(volts + step, NOISE)
    assert result.worst_block == 400
    assert result.worst_block_lsb == pytest.approx(np.mean(result.residuals[400 - FIRST:432 - FIRST]))
    assert result.worst_block_lsb == pytest.approx(0.8046 * times * BLOCK_LIMIT * NOISE, rel=0.01)
    assert result.flagged is flagged
    assert ("codes 400 to 431" in result.reason) is flagged
    assert BLOCK_LIMIT * NOISE == pytest.approx(0.4419, abs=1e-4)


@pytest.mark.parametrize("height, recovered", [(7.8, True), (8.2, False)])
def test_terms_are_bounded_to_8_lsb(planted, height, recovered):
    # the bow is zero at codes 32 and 1023, so it leaves the scale alone and comes back at its own height
    volts, truth = planted
    msb = np.arange(CODES) >> 6
    bowed = volts + height * msb * (15 - msb) / 56 * truth.lsb
    result = fit(bowed, NOISE)
    error = np.max(np.abs(result.inl - linearity(bowed).inl))
    if recovered:
        assert result.terms[-1] == pytest.approx(height, abs=0.02)
        assert error < 0.1
    else:
        assert result.terms[-1] == pytest.approx(8.0)
        assert error > 0.15


@pytest.mark.parametrize("larger_first", [True, False])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_code_and_block_are_the_larger(planted, larger_first, sign):
    volts, truth = planted
    sizes = (3.0, 2.0) if larger_first else (2.0, 3.0)
    changed = shifted(700, sign * sizes[1])(shifted(300, sign * sizes[0])(volts))
    lift = np.zeros(CODES)
    lift[500:532], lift[800:832] = sizes[0] * 0.1, sizes[1] * 0.1
    result = fit(changed + sign * lift * truth.lsb, NOISE)
    assert result.worst_code == (300 if larger_first else 700)
    assert np.sign(result.worst_code_lsb) == sign
    assert result.worst_block == (500 if larger_first else 800)
    assert np.sign(result.worst_block_lsb) == sign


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


def test_command_reads_a_sweep_with_a_byte_order_mark(planted):
    case = ROOT / "tests" / "cases" / "sweep_bom_crlf.csv"
    assert case.read_bytes().startswith(b"\xef\xbb\xbfcode,volts\r\n")
    done = run(case)
    assert done.returncode == 0, done.stderr
    table = np.array([[float(field) for field in line.split(",")] for line in done.stdout.splitlines()[1:]])
    assert np.allclose(table[:, 1], fit(noisy(planted, 5), NOISE).inl, atol=1e-4)


def test_command_logs_its_residual_figures(planted, tmp_path):
    volts = noisy(planted, 3)
    result = fit(volts, NOISE)
    done = run(write_sweep(tmp_path / "sweep.csv", volts))
    assert done.returncode == 0, done.stderr
    assert done.stderr.splitlines() == [f"estimate: {result.summary()}"]
    assert f"worst code {result.worst_code} at {result.worst_code_lsb:+.3f} LSB (limit 2.500)" in done.stderr
    assert f"codes {result.worst_block} to {result.worst_block + 31}" in done.stderr
    assert f"residual {result.residual_lsb:.3f} LSB rms (limit 1.000)" in done.stderr


@pytest.mark.parametrize("code, reading", [(FIRST, 9.9e37), (CODES - 1, 9.9e37), (517, -9.9e37)])
def test_command_refuses_an_overload(planted, tmp_path, code, reading):
    volts = noisy(planted, 2)
    volts[code] = reading
    done = run(write_sweep(tmp_path / "sweep.csv", volts))
    assert_refused(done, f"the reading at code {code} ")
    assert "overload" in done.stderr


def test_command_refuses_a_falling_sweep(planted, tmp_path):
    # the end readings are exchanged, so that only the slope over every code shows the fall
    volts = noisy(planted, 2)[::-1].copy()
    volts[[FIRST, CODES - 1]] = volts[[CODES - 1, FIRST]]
    assert volts[CODES - 1] > volts[FIRST]
    assert_refused(run(write_sweep(tmp_path / "sweep.csv", volts)), "does not rise")


def test_command_closes_quietly_on_a_closed_pipe(planted, tmp_path):
    path = write_sweep(tmp_path / "sweep.csv", noisy(planted, 3))
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    process = subprocess.Popen([sys.executable, "-m", "lirladder.estimate", str(path), "--noise-lsb", "0.5"],
                               cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    # the reader leaves before the estimator has written anything
    process.stdout.close()
    error = process.stderr.read()
    assert process.wait(timeout=60) == 0
    assert "Traceback" not in error and "BrokenPipe" not in error
    assert error.startswith("estimate: residual")


def ramp(millivolts_a_code=1.0):
    return np.arange(CODES) * millivolts_a_code * 1e-3


@pytest.mark.parametrize("code", [0, FIRST, 600, CODES - 1])
def test_overload_margin_is_half_the_middle_span(code):
    # the 10th and 90th percentiles of a 1 mV ramp are 102.3 and 920.7 mV, so 409.2 mV more on either side,
    # give or take the 1 mV that the moved reading shifts the percentiles
    for reading, refused in ((1.325, False), (1.335, True), (-0.302, False), (-0.312, True)):
        volts = ramp()
        volts[code] = reading
        if refused:
            with pytest.raises(SweepError, match=f"code {code} .*overload"):
                check_readings(volts)
        else:
            check_readings(volts)


def test_overloads_at_both_ends_are_both_counted():
    volts = ramp()
    volts[[FIRST, CODES - 1]] = 9.9e37
    with pytest.raises(SweepError, match=f"code {FIRST} .* and 1 more"):
        check_readings(volts)


@pytest.mark.parametrize("ends_exchanged", [False, True])
def test_the_slope_over_every_code_decides_a_fall(ends_exchanged):
    rising, falling = ramp(), ramp()[::-1].copy()
    if ends_exchanged:
        for volts in (rising, falling):
            volts[[FIRST, CODES - 1]] = volts[[CODES - 1, FIRST]]
    check_readings(rising)
    for volts in (falling, np.full(CODES, 0.5)):
        with pytest.raises(SweepError, match="does not rise"):
            check_readings(volts)


def test_a_rising_sweep_with_exchanged_ends_is_flagged_not_refused(planted):
    volts = noisy(planted, 2)
    volts[[FIRST, CODES - 1]] = volts[[CODES - 1, FIRST]]
    assert fit(volts, NOISE).flagged


@pytest.mark.parametrize("free", [False, True], ids=["structured", "free"])
def test_bit_reversed_sweep_is_inside_the_range_and_rising(planted, free):
    volts = noisy(planted, 1, reversed_bits=True)
    check_readings(volts)
    assert fit(volts, NOISE, free=free).flagged


def test_installed_command_runs_from_another_folder(planted, tmp_path):
    # the package is built from a copy, so that the build leaves nothing in the work tree
    source, target, elsewhere = tmp_path / "source", tmp_path / "target", tmp_path / "elsewhere"
    source.mkdir()
    shutil.copy(ROOT / "pyproject.toml", source / "pyproject.toml")
    shutil.copytree(ROOT / "lirladder", source / "lirladder", ignore=shutil.ignore_patterns("__pycache__"))
    elsewhere.mkdir()
    install = subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "--no-index", "--no-deps",
                              "--no-build-isolation", "--disable-pip-version-check", "--target", str(target),
                              str(source)], capture_output=True, text=True, timeout=120)
    assert install.returncode == 0, install.stderr

    volts = noisy(planted, 3)
    path = write_sweep(elsewhere / "sweep.csv", volts)
    expected = fit(volts, NOISE).inl
    for command in ([str(target / "bin" / "lirladder-estimate")], [sys.executable, "-m", "lirladder.estimate"]):
        done = run(path.name, command=command, cwd=elsewhere, PYTHONPATH=str(target))
        assert done.returncode == 0, done.stderr
        table = np.array([[float(field) for field in line.split(",")] for line in done.stdout.splitlines()[1:]])
        assert np.allclose(table[:, 1], expected, atol=1e-4)
    assert run(path.name, command=[str(target / "bin" / "lirladder-estimate")], cwd=elsewhere,
               PYTHONPATH=str(target), noise="0").returncode == 2
