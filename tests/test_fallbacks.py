import pytest

from lirladder import fallbacks, post
from tests.test_linearity import gray, straight, write

CASE = "tests/cases/sweep_fallbacks.log"


def test_every_homotopy_is_counted():
    # three dynamic gmin runs, one true gmin run after a failed one, one source-stepping run after another
    assert fallbacks.count(CASE) == 5


def test_clean_sweep_counts_none(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Using KLU as Direct Linear Solver\n\nNo. of Data Rows : 1024\n")
    assert fallbacks.count(log) == 0


def test_completion_notes_are_not_counted(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Dynamic gmin stepping completed\nNote: Source stepping completed\nNo. of Data Rows : 1024\n")
    assert fallbacks.count(log) == 0


def test_missing_log_fails(tmp_path):
    with pytest.raises(fallbacks.LogError):
        fallbacks.count(tmp_path / "run.log")


def test_cut_off_sweep_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    with pytest.raises(fallbacks.LogError, match="holds none"):
        fallbacks.count(log)


def test_short_or_second_sweep_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 256\n")
    with pytest.raises(fallbacks.LogError, match="holds 256"):
        fallbacks.count(log)
    log.write_text("No. of Data Rows : 1024\nNo. of Data Rows : 1024\n")
    with pytest.raises(fallbacks.LogError):
        fallbacks.count(log)


def test_linearity_prints_the_count(tmp_path, capsys):
    index = list(range(1024))
    volts = straight()
    rows = [(i, gray(i), volts[gray(i)], volts[gray(i)]) for i in index]
    transfer = write(tmp_path / "transfer.txt", rows)
    assert post.main([str(transfer), "--log", CASE]) == 0
    assert "gmin_fallbacks = 5" in capsys.readouterr().out


def test_linearity_fails_without_its_log(tmp_path, capsys):
    rows = [(i, gray(i), straight()[gray(i)], straight()[gray(i)]) for i in range(1024)]
    transfer = write(tmp_path / "transfer.txt", rows)
    assert post.main([str(transfer), "--log", str(tmp_path / "run.log")]) == 1
    assert "gmin_fallbacks" not in capsys.readouterr().out
