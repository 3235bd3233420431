import numpy as np
import pytest

from lirladder import dcerrors, post
from lirladder.dcerrors import ConditionError, dc_errors
from lirladder.linearity import CODES, SweepError

CODE = np.arange(CODES)


def line(offset, gain_error, gain, vref, zero):
    """A transfer on a known line from code 1 up, with code 0 off the line as where the buffer can't follow."""
    volts = offset + CODE * gain * vref / CODES * (1 + gain_error)
    volts[0] = zero
    # bends between the end points, which the figures must not see
    volts[300] += 0.4 * gain * vref / CODES
    volts[700] -= 0.3 * gain * vref / CODES
    return volts


def expected(offset, gain_error, gain, vref, zero):
    full_scale = gain * vref
    return {"zero_code_mv": 1e3 * zero,
            "offset_error_mv": 1e3 * offset,
            "gain_error_pct": 100 * gain_error,
            "full_scale_error_pct": 100 * (offset + 1023 * full_scale / CODES * gain_error) / full_scale}


def write(path, volts):
    # Gray order, as the dc bench sweeps it
    codes = CODE ^ (CODE >> 1)
    rows = np.column_stack([CODE, codes, volts[codes] / 2, volts[codes]])
    path.write_text(" v-sweep v(code) v(xdut.xcore.vlad) v(vout)\n"
                    + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))
    return path


def printed(capsys):
    return {name: float(value) for name, value in (text.split(" = ") for text in capsys.readouterr().out.splitlines())}


# offset and gain error of either sign and of unlike size, at both gains and at another reference
CASES = [(3.0e-3, -2.7e-4, 1, 1.0, 3.25e-3), (-2.0e-3, 5.0e-4, 2, 1.0, 1.5e-3), (0.4e-3, -1.2e-3, 2, 1.2, -0.1e-3)]


@pytest.mark.parametrize("case", CASES)
def test_errors_of_a_known_line(case):
    figures = dc_errors(line(*case), *case[2:4]).figures()
    assert figures == pytest.approx(expected(*case), abs=1e-9)


@pytest.mark.parametrize("case", CASES)
def test_command_prints_the_errors(tmp_path, capsys, case):
    offset, gain_error, gain, vref, zero = case
    path = write(tmp_path / "transfer.txt", line(*case))
    assert post.main([str(path), "--errors", "--gain", str(gain), "--vref", str(vref)]) == 0
    values = printed(capsys)
    for name, value in expected(*case).items():
        assert values[name] == pytest.approx(value, rel=1e-5, abs=1e-6)


def test_command_reads_the_gain_and_reference_of_the_run(tmp_path, capsys, monkeypatch):
    case = CASES[1]
    path = write(tmp_path / "transfer.txt", line(*case))
    monkeypatch.setenv("SIGNOFF_GAIN", "2.0")
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    assert post.main([str(path), "--errors"]) == 0
    assert printed(capsys)["gain_error_pct"] == pytest.approx(100 * case[1], abs=1e-5)

    # the same line judged at gain 1 is 100 % high
    monkeypatch.setenv("SIGNOFF_GAIN", "1")
    assert post.main([str(path), "--errors"]) == 0
    assert printed(capsys)["gain_error_pct"] == pytest.approx(100 * (2 * (1 + case[1]) - 1), abs=1e-4)


def test_errors_are_printed_only_when_asked(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_GAIN", raising=False)
    path = write(tmp_path / "transfer.txt", line(*CASES[0]))
    assert post.main([str(path)]) == 0
    values = printed(capsys)
    assert "inl_lsb" in values
    assert not set(expected(*CASES[0])) & set(values)


@pytest.mark.parametrize("environment, message", [({"SIGNOFF_VREF": "1.0"}, "SIGNOFF_GAIN"),
                                                  ({"SIGNOFF_GAIN": "1"}, "SIGNOFF_VREF"),
                                                  ({"SIGNOFF_GAIN": "two", "SIGNOFF_VREF": "1.0"}, "no number"),
                                                  ({"SIGNOFF_GAIN": "1", "SIGNOFF_VREF": "0"}, "no positive number"),
                                                  ({"SIGNOFF_GAIN": "nan", "SIGNOFF_VREF": "1.0"}, "no positive number")])
def test_a_missing_or_garbled_condition_fails(tmp_path, capsys, monkeypatch, environment, message):
    for name in ("SIGNOFF_GAIN", "SIGNOFF_VREF"):
        monkeypatch.delenv(name, raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    path = write(tmp_path / "transfer.txt", line(*CASES[0]))
    assert post.main([str(path), "--errors"]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "offset_error_mv" not in captured.out


def test_condition_prefers_the_given_value():
    assert dcerrors.condition("gain", "2", "SIGNOFF_GAIN", {"SIGNOFF_GAIN": "1"}) == 2.0
    with pytest.raises(ConditionError, match="neither given nor set in SIGNOFF_GAIN"):
        dcerrors.condition("gain", None, "SIGNOFF_GAIN", {})


def test_a_missing_or_garbled_transfer_fails(tmp_path, capsys):
    assert post.main([str(tmp_path / "absent.txt"), "--errors", "--gain", "1", "--vref", "1"]) == 1
    assert "No such file" in capsys.readouterr().err

    path = write(tmp_path / "transfer.txt", line(*CASES[0]))
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].rsplit(" ", 1)[0] + " volts"
    path.write_text("\n".join(lines) + "\n")
    assert post.main([str(path), "--errors", "--gain", "1", "--vref", "1"]) == 1
    assert "could not convert" in capsys.readouterr().err


@pytest.mark.parametrize("code", [0, 32, 1023])
def test_a_transfer_not_finite_at_a_used_code_fails(code):
    volts = line(*CASES[0])
    volts[code] = np.nan
    with pytest.raises(SweepError, match=f"not finite at code {code}"):
        dc_errors(volts, 1, 1.0)
    with pytest.raises(SweepError, match="1024 codes"):
        dc_errors(volts[:1000], 1, 1.0)
