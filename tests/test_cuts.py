import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SPEC = importlib.util.spec_from_file_location("cuts", Path(__file__).parent.parent / "layout" / "cuts.py")
cuts = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cuts)

CONT = (6, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)


def draw(path, top_cuts, device_cuts=()):
    """Cuts of 0.19 um (contacts 0.16 um) with their lower left corners at the given places, in the top cell
    or in one device cell placed at the origin."""
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("block")
    device = layout.create_cell("device")
    for cell, entries in ((top, top_cuts), (device, device_cuts)):
        for layer, x, y in entries:
            size = 0.16 if layer == CONT else 0.19
            cell.shapes(layout.layer(*layer)).insert(db.DBox(x, y, x + size, y + size))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    layout.write(str(path))
    return path


def lone(path):
    layout = db.Layout()
    layout.read(str(path))
    return [(name, round(x, 3), round(y, 3)) for name, x, y in cuts.lone_cuts(layout)]


def test_arrays_pass(tmp_path):
    # two via1 at the minimum 0.22 um space, a 3 x 2 via2 array at the large-array space, two contacts
    path = draw(tmp_path / "arrays.gds", [(VIA1, 0, 0), (VIA1, 0.41, 0)]
                + [(VIA2, 5 + 0.48 * i, 5 + 0.48 * j) for i in range(3) for j in range(2)]
                + [(CONT, 10, 10), (CONT, 10.34, 10)])
    assert lone(path) == []
    assert cuts.main(path) == 0


def test_single_cut_is_found_where_it_stands(tmp_path, capsys):
    path = draw(tmp_path / "single.gds", [(VIA1, 0, 0), (VIA1, 0.41, 0), (VIA2, 20.0, 30.0)])
    assert lone(path) == [("via2", 20.095, 30.095)]
    assert cuts.main(path) == 1
    assert "a single via2 cut at (20.095, 30.095) um" in capsys.readouterr().err


def test_cuts_far_apart_are_two_singles(tmp_path):
    path = draw(tmp_path / "apart.gds", [(VIA1, 0, 0), (VIA1, 1.0, 0)])
    assert [name for name, _, _ in lone(path)] == ["via1", "via1"]


def test_cuts_of_other_layers_make_no_array(tmp_path):
    path = draw(tmp_path / "layers.gds", [(VIA1, 0, 0), (VIA2, 0, 0)])
    assert sorted(name for name, _, _ in lone(path)) == ["via1", "via2"]


def test_cut_beside_a_device_array_is_part_of_it(tmp_path):
    path = draw(tmp_path / "joined.gds", [(VIA1, 0.41, 0)], device_cuts=[(VIA1, 0, 0)])
    assert lone(path) == []


def test_single_cut_of_a_device_cell_is_not_judged(tmp_path):
    path = draw(tmp_path / "device.gds", [], device_cuts=[(VIA1, 0, 0)])
    assert lone(path) == []


def test_missing_file_fails(tmp_path, capsys):
    assert cuts.main(tmp_path / "absent.gds") == 1
    assert "no such file" in capsys.readouterr().err
