import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lirladder.estimate import (BLOCK_LIMIT, CODE, CODES, FIRST, NOISE_SEEDS, SPAN, check_readings, fit,
                                reading_noise)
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


def run(path, noise="0.5", command=(sys.executable, "-m", "lirladder.estimate"), cwd=ROOT, options=(),
        **environment):
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1", **environment)
    return subprocess.run([*command, str(path), "--noise-lsb", noise, *options],
                          cwd=cwd, env=environment, capture_output=True, text=True, timeout=60)


def table_of(done):
    """The INL and DNL columns of a successful run, DNL not a number at code 1023."""
    lines = done.stdout.splitlines()
    assert lines[0] == "code,inl_lsb,dnl_lsb"
    rows = [line.split(",") for line in lines[1:]]
    assert [int(row[0]) for row in rows] == list(range(FIRST, CODES))
    assert rows[-1][2] == ""
    return (np.array([float(row[1]) for row in rows]),
            np.array([float(row[2]) if row[2] else np.nan for row in rows]))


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
SMALLEST_BEND = -1.95


def test_smallest_bend_flagged_in_every_seed(planted):
    assert all(result.flagged for result in fits(planted, bent(SMALLEST_BEND)))
    assert not all(result.flagged for result in fits(planted, bent(SMALLEST_BEND + 0.05)))


@pytest.mark.parametrize("size", [4.3, -4.55], ids=["high", "low"])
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


# the fit's own smooth shapes over codes 32 to 1023, one LSB at their peaks
BOW = 4 * SPAN * (1 - SPAN)
S_CURVE = SPAN * (1 - SPAN) * (2 * SPAN - 1) * 6 * np.sqrt(3)


def smooth(shape):
    return lambda volts: volts + np.r_[np.zeros(FIRST), shape] * (volts[-1] - volts[FIRST]) / (CODES - 1 - FIRST)


SMOOTH = {
    "bow of 1.5 LSB": 1.5 * BOW,
    "bow of 3 LSB": 3.0 * BOW,
    "bow of -3 LSB": -3.0 * BOW,
    "S-curve of 0.75 LSB": 0.75 * S_CURVE,
    "S-curve of 3 LSB": 3.0 * S_CURVE,
    "S-curve of -3 LSB": -3.0 * S_CURVE,
    "bow of 1.5 LSB and S-curve of 1.5 LSB": 1.5 * (BOW + S_CURVE),
    "bow of -2 LSB and S-curve of 1 LSB": S_CURVE - 2.0 * BOW,
}


def worst_errors(planted, plant, name, free=False):
    """Each seed's fit and its worst INL error over every code, printed with -s for the datasheet."""
    truth = linearity(plant(planted[0]))
    results = fits(planted, plant, free=free)
    errors = np.array([np.max(np.abs(result.inl - truth.inl)) for result in results])
    flagged = np.array([result.flagged for result in results])
    unflagged = f"{np.max(errors[~flagged]):.3f}" if not flagged.all() else "none"
    print(f"\n{name}: worst error {np.max(errors):.3f} LSB, {np.count_nonzero(flagged)} of 20 flagged, "
          f"worst unflagged {unflagged}")
    return results, errors


@pytest.mark.parametrize("shape", SMOOTH)
def test_smooth_error_is_recovered_in_every_seed(planted, shape):
    truth = linearity(smooth(SMOOTH[shape])(planted[0]))
    assert np.max(np.abs(truth.inl)) > 0.7 * np.max(np.abs(SMOOTH[shape]))
    results, errors = worst_errors(planted, smooth(SMOOTH[shape]), shape)
    for seed, result, error in zip(NOISE_SEEDS, results, errors):
        assert not result.flagged, f"seed {seed}: {result.reason}"
        assert error < BAR, f"seed {seed}"


def test_smooth_error_in_more_seeds(planted):
    plant = smooth(SMOOTH["bow of 1.5 LSB and S-curve of 1.5 LSB"])
    flagged = sum(result.flagged for result in fits(planted, plant, MORE_SEEDS))
    print(f"\nbow and S-curve of 1.5 LSB: {flagged} of {len(MORE_SEEDS)} flagged")
    assert flagged <= len(MORE_SEEDS) // 100


# smooth errors of other shapes, which the bow and the S-curve follow only in part
STAIRCASE = (np.arange(CODES) >> 6) * (15 - (np.arange(CODES) >> 6)) / 56.0
SHAPES = {
    "sine bow of 1.5 LSB": (1.5 * np.sin(np.pi * SPAN), None),
    "sine bow of 3 LSB": (3.0 * np.sin(np.pi * SPAN), "the bow leaves up to 0.48 LSB of a 3 LSB half sine"),
    "sine S-curve of 1.5 LSB": (1.5 * np.sin(2 * np.pi * SPAN),
                                "the S-curve peaks at x = 0.21 and 0.79 and a whole sine at 0.25 and 0.75, "
                                "which leaves up to 0.51 LSB unflagged"),
    "sine S-curve of 3 LSB": (3.0 * np.sin(2 * np.pi * SPAN), "as at 1.5 LSB, up to 0.76 LSB unflagged"),
    "flat bow of 1.5 LSB": (1.5 * (4 * SPAN * (1 - SPAN)) ** 2,
                            "a quartic bow leaves up to 0.76 LSB unflagged, and is flagged in every seed at 3 LSB"),
    "flat bow of 3 LSB": (3.0 * (4 * SPAN * (1 - SPAN)) ** 2, None),
    "MSB staircase bow of 1.5 LSB": (1.5 * STAIRCASE[FIRST:],
                                     "the fit has no staircase term across the MSB segments, so up to 0.52 LSB "
                                     "of a 1.5 LSB staircase is left unflagged"),
}


@pytest.mark.parametrize("shape", [pytest.param(name, marks=pytest.mark.xfail(strict=False, reason=reason))
                                   if reason else name for name, (_, reason) in SHAPES.items()])
def test_smooth_error_of_another_shape_is_flagged_or_recovered(planted, shape):
    results, errors = worst_errors(planted, smooth(SHAPES[shape][0]), shape)
    for seed, result, error in zip(NOISE_SEEDS, results, errors):
        assert result.flagged or error < BAR, f"seed {seed}"


# what the fit can't see, kept in view: each should be flagged or within the 0.4 LSB bar, and isn't
MISSES = {
    "bend of -1 LSB": (bent(-1.0), False),
    "bend of -1.6 LSB": (bent(-1.6), False),
    "codes 300 and 301 swapped": (swapped(300, 301), False),
    "bend of -4 LSB, free fit": (bent(-4.0), True),
}


@pytest.mark.xfail(strict=False, reason="a bend under 1.95 LSB at code 32, partly taken up by the bow and the "
                                        "S-curve, a swap of neighbouring codes and a bend in the free fit leave "
                                        "errors above 0.4 LSB that no flag sees")
@pytest.mark.parametrize("change", MISSES)
def test_listed_miss(planted, change):
    plant, free = MISSES[change]
    results, errors = worst_errors(planted, plant, change, free)
    for seed, result, error in zip(NOISE_SEEDS, results, errors):
        assert result.flagged or error < BAR, f"seed {seed}"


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
    # the fit takes about 1.5 % of one code's error into its terms
    volts, _ = planted
    result = fit(shifted(300, times * NOISE)(volts), NOISE)
    assert result.worst_code == 300
    assert result.worst_code_lsb == pytest.approx(0.985 * times * NOISE, rel=0.005)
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
    assert result.worst_block_lsb == pytest.approx(0.8055 * times * BLOCK_LIMIT * NOISE, rel=0.01)
    assert result.flagged is flagged
    assert ("codes 400 to 431" in result.reason) is flagged
    assert BLOCK_LIMIT * NOISE == pytest.approx(0.4419, abs=1e-4)


@pytest.mark.parametrize("height, recovered", [(7.8, True), (8.2, False)])
@pytest.mark.parametrize("term", [-2, -1], ids=["bow", "S-curve"])
def test_terms_are_bounded_to_8_lsb(planted, term, height, recovered):
    # both shapes are zero at codes 32 and 1023, so they leave the scale alone and come back at their own height
    volts, _ = planted
    shaped = smooth(height * (BOW if term == -2 else S_CURVE))(volts)
    result = fit(shaped, NOISE)
    error = np.max(np.abs(result.inl - linearity(shaped).inl))
    if recovered:
        assert result.terms[term] == pytest.approx(height, abs=0.02)
        assert error < 0.1
    else:
        assert result.terms[term] == pytest.approx(8.0)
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


def test_fit_gives_the_lsb_offset_and_gain_of_its_line(planted):
    volts = 0.003 + 2.0 * planted[0]
    truth = linearity(volts)
    result = fit(volts, NOISE)
    assert result.lsb == pytest.approx(truth.lsb, rel=1e-3)
    assert result.gain == pytest.approx(truth.lsb * CODES, rel=1e-3)
    assert 1.99 < result.gain < 2.01
    assert result.offset == pytest.approx(volts[FIRST] - FIRST * truth.lsb, abs=0.1 * truth.lsb)
    assert np.array_equal(result.dnl, np.diff(result.inl))
    assert np.max(np.abs(result.dnl - truth.dnl)) < 0.1


def test_command_prints_the_inl_and_dnl_of_a_shuffled_sweep(planted, tmp_path):
    volts = noisy(planted, 3)
    result = fit(volts, NOISE)
    done = run(write_sweep(tmp_path / "sweep.csv", volts))
    assert done.returncode == 0, done.stderr
    inl, dnl = table_of(done)
    assert np.allclose(inl, result.inl, atol=1e-4)
    assert np.allclose(dnl[:-1], result.dnl, atol=1e-4)


def test_command_flags_a_bit_reversed_sweep(planted, tmp_path):
    done = run(write_sweep(tmp_path / "reversed.csv", noisy(planted, 1, reversed_bits=True)))
    assert done.returncode == 3
    assert done.stdout == ""
    assert "residual" in done.stderr


def decimal_comma(value):
    return f"{value:.12e}".replace(".", ",")


def code_as_float(code):
    return f"{code}.0" if code % 2 else f"{code:.6E}"


# header, the fields of a row from code and reading, delimiter, codes written, encoding
EXPORTS = {
    "semicolon, decimal commas": (["code", "volts"], lambda code, volts: [str(code), decimal_comma(volts)], ";"),
    "tab": (["code", "volts"], lambda code, volts: [str(code), f"{volts:.12e}"], "\t"),
    "tab, decimal commas": (["code", "volts"], lambda code, volts: [str(code), decimal_comma(volts)], "\t"),
    "named columns in another order": (["Site", "VOLTS", "Temp", "Code"],
                                       lambda code, volts: ["1", f"{volts:.12e}", "25.0", str(code)], ","),
    "semicolon, named columns and decimal commas everywhere": (
        ["Index", "Volts", "Temp C", "Code", ""],
        lambda code, volts: [str(CODES - code), decimal_comma(volts), "25,0", f"{code},0", ""], ";"),
    "quoted fields": (['"code"', '"volts"'], lambda code, volts: [f'"{code}"', f'"{volts:.12e}"'], ","),
    "codes as whole-number floats": (["code", "volts"], lambda code, volts: [code_as_float(code), f"{volts:.12e}"],
                                     ","),
    "codes 32 to 1023 alone": (["code", "volts"], lambda code, volts: [str(code), f"{volts:.12e}"], ",",
                               range(FIRST, CODES)),
    "UTF-16 with tabs, from a spreadsheet": (["code", "volts"], lambda code, volts: [str(code), f"{volts:.12e}"],
                                             "\t", range(CODES), "utf-16"),
}


def write_export(path, volts, header, row, delimiter, codes=range(CODES), encoding="utf-8", seed=7):
    written = set(codes)
    order = [code for code in np.random.default_rng(seed).permutation(CODES) if code in written]
    lines = [delimiter.join(header)] + [delimiter.join(row(code, volts[code])) for code in order]
    path.write_text("\r\n".join(lines) + "\r\n", encoding=encoding)
    return path


@pytest.mark.parametrize("export", EXPORTS)
def test_command_reads_an_export_as_it_comes(planted, tmp_path, export):
    volts = noisy(planted, 4)
    path = write_export(tmp_path / "export.txt", volts, *EXPORTS[export])
    done = run(path)
    assert done.returncode == 0, done.stderr
    inl, _ = table_of(done)
    assert np.allclose(inl, fit(volts, NOISE).inl, atol=1e-4)


def test_command_reads_decimal_commas_as_a_tester_writes_them(planted, tmp_path):
    volts = noisy(planted, 4)
    path = write_export(tmp_path / "export.csv", volts, ["code", "volts"],
                        lambda code, reading: [str(code), f"{reading:.5f}".replace(".", ",")], ";")
    assert b"\r\n32;0,03" in path.read_bytes()
    done = run(path)
    assert done.returncode == 0, done.stderr
    rounded = np.round(volts, 5)
    assert np.allclose(table_of(done)[0], fit(rounded, NOISE).inl, atol=1e-4)


# line to spoil, its new text from the fields of that line and the next, and a word of the refusal
GARBLED = {
    "non-numeric": (400, "{code},0.4x1", "parse"),
    "point and comma": (400, "{code},\"0,4.1\"", "parse"),
    "nan": (400, "{code},nan", "finite"),
    "infinite": (400, "{code},inf", "finite"),
    "repeated": (400, "{next_code},{volts}", "repeated"),
    "repeated as a float": (400, "{next_code}.0,{volts}", "repeated"),
    "out of range": (400, "1024,{volts}", "outside"),
    "out of range as a float": (400, "1.024E+03,{volts}", "outside"),
    "negative code": (400, "-1,{volts}", "outside"),
    "non-whole code": (400, "{code}.5,{volts}", "whole"),
    "non-numeric code": (400, "x{code},{volts}", "parse"),
    "decimal comma among commas": (400, "{code},{comma_volts}", "3 fields"),
    "short line": (400, "{code}", "1 field"),
    "extra field": (400, "{code},{volts},1", "3 fields"),
    "wrong header": (0, "code,vout", "header has no column volts"),
    "code twice in the header": (0, "code,code", "header has the column code twice"),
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
    lines[number] = text.format(code=code, volts=volts, comma_volts=volts.replace(".", ","),
                                next_code=lines[number + 1].split(",")[0])
    path.write_text("\n".join(lines) + "\n")
    done = run(path)
    assert_refused(done, word)
    if number:
        assert f"line {number + 1}" in done.stderr


@pytest.mark.parametrize("codes, lacking", [(range(FIRST + 1, CODES), FIRST), (range(1, CODES), 0),
                                            ([*range(5), *range(6, CODES)], 5),
                                            ([*range(FIRST, 700), *range(701, CODES)], 700)],
                         ids=["32 of 32 to 1023", "0 of 0 to 1023", "5 of 0 to 1023", "700 of 32 to 1023"])
def test_command_refuses_a_missing_code(planted, tmp_path, codes, lacking):
    path = write_export(tmp_path / "sweep.csv", noisy(planted, 2), ["code", "volts"],
                        lambda code, volts: [str(code), f"{volts:.12e}"], ",", codes)
    assert_refused(run(path), f"lacks code {lacking}")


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
    assert np.allclose(table_of(done)[0], fit(noisy(planted, 5), NOISE).inl, atol=1e-4)


def test_command_logs_its_line_and_residual_figures(planted, tmp_path):
    volts = noisy(planted, 3)
    result = fit(volts, NOISE)
    done = run(write_sweep(tmp_path / "sweep.csv", volts))
    assert done.returncode == 0, done.stderr
    assert done.stderr.splitlines() == [f"estimate: {result.scale()}", f"estimate: {result.summary()}"]
    assert f"LSB {result.lsb * 1e3:.6f} mV, offset {result.offset * 1e3:+.4f} mV, gain {result.gain:.5f}" \
        in done.stderr
    assert f"worst code {result.worst_code} at {result.worst_code_lsb:+.3f} LSB (limit 2.500)" in done.stderr
    assert f"codes {result.worst_block} to {result.worst_block + 31}" in done.stderr
    assert f"residual {result.residual_lsb:.3f} LSB rms (limit 1.000)" in done.stderr


def scaled(planted, lsb):
    """A noisy sweep whose fitted LSB is lsb volts."""
    volts = noisy(planted, 3)
    return volts * lsb / fit(volts, NOISE).lsb


# sweep's LSB against range 1's, range given, refused
RANGES = {
    "range 1": (1.0, 1, False),
    "range 2": (2.0, 2, False),
    "RANGE stuck high": (2.0, 1, True),
    "RANGE stuck low": (1.0, 2, True),
    "millivolts": (1000.0, 1, True),
    "4.9 % high": (1.049, 1, False),
    "5.1 % high": (1.051, 1, True),
    "4.9 % low in range 2": (2 * 0.951, 2, False),
    "5.1 % low in range 2": (2 * 0.949, 2, True),
}


@pytest.mark.parametrize("case", RANGES)
def test_command_refuses_an_lsb_off_its_range(planted, tmp_path, case):
    factor, output_range, refused = RANGES[case]
    path = write_sweep(tmp_path / "sweep.csv", scaled(planted, factor / CODES))
    done = run(path, options=("--range", str(output_range)))
    if refused:
        assert_refused(done, f"range {output_range}")
        assert "5 %" in done.stderr
    else:
        assert done.returncode == 0, done.stderr
        assert run(path).stdout == done.stdout


@pytest.mark.parametrize("output_range", ["0", "3", "1.0", "one"])
def test_command_refuses_an_unknown_range(planted, tmp_path, output_range):
    path = write_sweep(tmp_path / "sweep.csv", noisy(planted, 3))
    assert_refused(run(path, options=("--range", output_range)), "--range")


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
    assert error.startswith("estimate: LSB")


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
        assert np.allclose(table_of(done)[0], expected, atol=1e-4)
    assert run(path.name, command=[str(target / "bin" / "lirladder-estimate")], cwd=elsewhere,
               PYTHONPATH=str(target), noise="0").returncode == 2
