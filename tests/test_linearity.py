import numpy as np
import pytest

from lirladder import linearity, post
from lirladder.linearity import CODES, SweepError, read_transfer

CODE = np.arange(CODES)
STEP = 1.0 / 1024


def straight(offset=0.0, step=STEP):
    return offset + step * CODE


def gray(index):
    return index ^ (index >> 1)


def write(path, rows, header="v-sweep v(code) v(xdut.xcore.vlad) v(vout)"):
    path.write_text(" " + header + "\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


def test_straight_line_has_no_error():
    result = linearity.linearity(straight(0.003, 1.9 / 1024))
    assert np.max(np.abs(result.inl)) < 1e-9
    assert np.max(np.abs(result.dnl)) < 1e-9
    assert result.lsb == pytest.approx(1.9 / 1024)


def test_one_raised_code():
    volts = straight()
    volts[500] += 0.3 * STEP
    result = linearity.linearity(volts)
    assert result.peak_inl == (pytest.approx(0.3, abs=1e-9), 500)
    assert result.inl[500 - 32] == pytest.approx(0.3, abs=1e-9)
    assert result.dnl[499 - 32] == pytest.approx(0.3, abs=1e-9)
    assert result.dnl[500 - 32] == pytest.approx(-0.3, abs=1e-9)


def test_lowered_code_keeps_its_sign():
    volts = straight()
    volts[200] -= 0.25 * STEP
    result = linearity.linearity(volts)
    assert result.inl[200 - 32] == pytest.approx(-0.25, abs=1e-9)
    assert result.peak_inl == (pytest.approx(0.25, abs=1e-9), 200)


def test_offset_and_gain_are_fitted_out():
    volts = 0.02 + 1.97 * straight()
    volts[700] += 0.4 * 1.97 * STEP
    assert linearity.linearity(volts).peak_inl == (pytest.approx(0.4, abs=1e-9), 700)


def test_step_at_one_code():
    volts = straight()
    volts[600:] += 0.5 * STEP
    result = linearity.linearity(volts)
    # the end points carry the step, so the fitted LSB is 991.5 / 991 of the true one
    assert result.lsb == pytest.approx(STEP * 991.5 / 991)
    assert result.peak_dnl == (pytest.approx(1.5 * 991 / 991.5 - 1, abs=1e-9), 599)
    assert result.inl[599 - 32] == pytest.approx(-(599 - 32) * 0.5 / 991.5, abs=1e-9)


@pytest.mark.parametrize("first, second, expected", [((300, 0.4), (700, -0.5), (0.5, 700)),
                                                     ((300, -0.5), (700, 0.4), (0.5, 300))])
def test_peak_inl_is_the_larger_magnitude_in_either_order(first, second, expected):
    volts = straight()
    for code, lsb in (first, second):
        volts[code] += lsb * STEP
    magnitude, code = linearity.linearity(volts).peak_inl
    assert (magnitude, code) == (pytest.approx(expected[0], abs=1e-9), expected[1])


@pytest.mark.parametrize("rise_first, expected", [(0.9, (0.9, 400)), (0.2, (0.7, 800))])
def test_peak_dnl_is_the_larger_magnitude_in_either_order(rise_first, expected):
    volts = straight()
    volts[401:] += rise_first * STEP
    volts[801:] -= 0.7 * STEP
    result = linearity.linearity(volts)
    magnitude, code = result.peak_dnl
    lsb = STEP * (991 + rise_first - 0.7) / 991
    sizes = {400: abs((1 + rise_first) * STEP / lsb - 1), 800: abs((1 - 0.7) * STEP / lsb - 1)}
    assert code == expected[1]
    assert magnitude == pytest.approx(sizes[code], abs=1e-9)
    assert magnitude > sizes[400 if code == 800 else 800]


def test_codes_below_32_are_not_judged():
    volts = straight()
    volts[:32] = 0.0
    volts[10] = 0.5
    result = linearity.linearity(volts)
    assert result.peak_inl[0] < 1e-9 and result.peak_dnl[0] < 1e-9


def test_falling_transfer_is_refused():
    with pytest.raises(SweepError, match="does not rise"):
        linearity.linearity(straight()[::-1])


def test_short_or_broken_transfer_is_refused():
    with pytest.raises(SweepError, match="1024 codes"):
        linearity.linearity(straight()[:1000])
    volts = straight()
    volts[90] = np.nan
    with pytest.raises(SweepError, match="not finite at code 90"):
        linearity.linearity(volts)


def test_reads_the_named_vector(tmp_path):
    volts = straight()
    path = write(tmp_path / "transfer.txt", np.column_stack([CODE, CODE, volts * 0.5, volts]))
    assert read_transfer(path, "v(vout)") == pytest.approx(volts)
    assert read_transfer(path, "v(xdut.xcore.vlad)") == pytest.approx(volts * 0.5)


def test_columns_without_a_code_keep_the_file_order(tmp_path):
    rows = np.column_stack([[0.0, 1e-9, 2e-9], [3.0, 1.0, 2.0], [0.5, 0.25, 0.0]])
    columns = linearity.read_columns(write(tmp_path / "step.txt", rows, "time v(vout) i(vsource)"))
    assert list(columns) == ["time", "v(vout)", "i(vsource)"]
    assert columns["v(vout)"] == pytest.approx([3.0, 1.0, 2.0])


def test_columns_by_code_are_put_in_code_order(tmp_path):
    volts = straight()
    order = np.random.default_rng(3).permutation(CODES)
    path = write(tmp_path / "sweep.txt", np.column_stack([order, order, volts[order]]), "v-sweep code vout")
    assert linearity.read_columns(path, code="code")["vout"] == pytest.approx(volts)


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(SweepError, match="No such file"):
        read_transfer(tmp_path / "absent.txt", "v(vout)")
    assert post.main([str(tmp_path / "absent.txt")]) == 1
    assert "No such file" in capsys.readouterr().err


def test_truncated_file_fails(tmp_path):
    rows = np.column_stack([CODE, CODE, straight(), straight()])[:700]
    with pytest.raises(SweepError, match="700 codes"):
        read_transfer(write(tmp_path / "short.txt", rows), "v(vout)")
    text = (tmp_path / "short.txt").read_text()
    (tmp_path / "cut.txt").write_text(text[:-20])
    with pytest.raises(SweepError, match="fields under a header"):
        read_transfer(tmp_path / "cut.txt", "v(vout)")


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "garbled.txt", np.column_stack([CODE, CODE, straight(), straight()]))
    lines = path.read_text().splitlines()
    lines[50] = " 4.9e+01 4.9e+01 0.04 volts"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SweepError, match="could not convert"):
        read_transfer(path, "v(vout)")
    assert post.main([str(path)]) == 1


def test_empty_file_and_wrong_vector_fail(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(SweepError, match="empty"):
        read_transfer(tmp_path / "empty.txt", "v(vout)")
    path = write(tmp_path / "transfer.txt", np.column_stack([CODE, CODE, straight(), straight()]))
    with pytest.raises(SweepError, match="no column v\\(out\\)"):
        read_transfer(path, "v(out)")


def test_gray_order_is_put_in_code_order(tmp_path):
    volts = straight()
    volts[300] += 0.2 * STEP
    codes = gray(CODE)
    path = write(tmp_path / "gray.txt", np.column_stack([CODE, codes, volts[codes] * 0.5, volts[codes]]))
    assert read_transfer(path, "v(vout)") == pytest.approx(volts)
    assert linearity.linearity(read_transfer(path, "v(vout)")).peak_inl == (pytest.approx(0.2, abs=1e-9), 300)


def test_repeated_or_broken_code_fails(tmp_path):
    codes = CODE.copy()
    codes[11] = 10
    path = write(tmp_path / "twice.txt", np.column_stack([CODE, codes, straight(), straight()]))
    with pytest.raises(SweepError, match="lacks code 11"):
        read_transfer(path, "v(vout)")
    codes = CODE.astype(float)
    codes[40] = 40.5
    path = write(tmp_path / "half.txt", np.column_stack([CODE, codes, straight(), straight()]))
    with pytest.raises(SweepError, match="line 42: v\\(code\\) reads 40.5, which is no code"):
        read_transfer(path, "v(vout)")
    path = write(tmp_path / "nocode.txt", np.column_stack([CODE, straight(), straight()]), "v-sweep v(xdut.xcore.vlad) v(vout)")
    with pytest.raises(SweepError, match="no column v\\(code\\)"):
        read_transfer(path, "v(vout)")


def test_command_prints_figures(tmp_path, capsys):
    volts = straight(0.001, 2.0 / 1024)
    volts[512:] -= 0.4 * 2.0 / 1024
    path = write(tmp_path / "transfer.txt", np.column_stack([CODE, CODE, volts / 2, volts]))
    assert post.main([str(path), "--ladder", "v(xdut.xcore.vlad)"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["dnl_code"] == "511" and printed["dnl_ladder_code"] == "511"
    assert float(printed["dnl_lsb"]) == pytest.approx(abs(0.6 * 991 / 990.6 - 1), abs=1e-5)
    assert float(printed["dnl_ladder_lsb"]) == pytest.approx(float(printed["dnl_lsb"]), abs=1e-5)


def test_bottom_peak_covers_only_the_low_codes(tmp_path, capsys):
    volts = straight()
    volts[100] += 0.3 * STEP
    volts[161] -= 0.6 * STEP
    path = write(tmp_path / "transfer.txt", np.column_stack([CODE, CODE, volts, volts]))
    assert post.main([str(path), "--bottom", "160"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["inl_bottom_lsb"]) == pytest.approx(0.3, abs=1e-6)
    assert float(printed["inl_lsb"]) == pytest.approx(0.6, abs=1e-6)
    assert post.main([str(path), "--bottom", "32"]) == 1
