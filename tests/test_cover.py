import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SPEC = importlib.util.spec_from_file_location("cover", Path(__file__).parent.parent / "layout" / "cover.py")
cover = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cover)

BODY = (128, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)


def draw(path, plates, metal2=None):
    """Units 5 x 100 um at a 10 um pitch, each placed from one unit cell, with a metal3 plate of the given
    height over the bottom of each body, and metal2 over the given share of each body's width."""
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("ladder")
    unit = layout.create_cell("unit")
    unit.shapes(layout.layer(*BODY)).insert(db.DBox(-2.5, -50, 2.5, 50))
    for slot, height in enumerate(plates):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(10.0 * slot, 0))))
        if height:
            top.shapes(layout.layer(*METAL3)).insert(db.DBox(10.0 * slot - 4.6, -55, 10.0 * slot + 4.6, -50 + height))
        if metal2:
            top.shapes(layout.layer(*METAL2)).insert(db.DBox(10.0 * slot - 2.5, -60, 10.0 * slot - 2.5 + 5 * metal2, 60))
    layout.write(str(path))
    return path


def table(out):
    lines = out.splitlines()
    names = lines[1].split()[1:]
    return {row.split()[0]: dict(zip(names, map(float, row.split()[1:]))) for row in lines[2:4]}


def test_units_covered_alike_pass(tmp_path, capsys):
    report = tmp_path / "cover.txt"
    assert cover.main(draw(tmp_path / "ladder.gds", [105, 105, 105], metal2=0.25), report) == 0
    out = capsys.readouterr().out
    assert out.startswith("cover of 3 rppd units") and report.read_text() == out
    figures = table(out)
    for row in ("lowest", "highest"):
        assert figures[row]["metal3"] == pytest.approx(100.0)
        assert figures[row]["metal2"] == pytest.approx(25.0)
        assert figures[row]["metal1"] == 0.0 and figures[row]["metal4"] == 0.0


@pytest.mark.parametrize("plates, x", [([50, 100, 100], 0), ([100, 100, 50], 20)])
def test_one_unit_half_covered_fails_in_either_place(tmp_path, capsys, plates, x):
    assert cover.main(draw(tmp_path / "ladder.gds", plates)) == 1
    captured = capsys.readouterr()
    figures = table(captured.out)
    assert figures["lowest"]["metal3"] == pytest.approx(50.0) and figures["highest"]["metal3"] == pytest.approx(100.0)
    assert f"unit at x = {x} um" in captured.out and "metal3 50.0000 %" in captured.out
    assert "not covered alike" in captured.err


def test_unit_without_a_plate_fails(tmp_path, capsys):
    assert cover.main(draw(tmp_path / "ladder.gds", [100, 0, 100])) == 1
    assert "unit at x = 10 um, y = 0 um differs: metal3" in capsys.readouterr().out


@pytest.mark.parametrize("make, message", [
    (lambda path: None, "no such file"),
    (lambda path: path.write_text("not a layout\n"), "ladder.gds: "),
    (lambda path: db.Layout().write(str(path)), "0 top cells"),
])
def test_unreadable_layout_fails(tmp_path, capsys, make, message):
    path = tmp_path / "ladder.gds"
    make(path)
    assert cover.main(path) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


def test_layout_without_units_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("ladder").shapes(layout.layer(*METAL3)).insert(db.DBox(0, 0, 5, 5))
    path = tmp_path / "ladder.gds"
    layout.write(str(path))
    assert cover.main(path) == 1
    assert "no rppd body" in capsys.readouterr().err
