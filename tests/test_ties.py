import importlib.util
from pathlib import Path

import klayout.db as db

SPEC = importlib.util.spec_from_file_location("ties", Path(__file__).parent.parent / "layout" / "ties.py")
ties = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ties)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)


def draw(path, n_activ=(), taps=(), nwells=(), device=()):
    """N+Activ, p-taps (Activ under pSD) and NWell as boxes (x1, y1, x2, y2) in um in the top cell, and N+Activ in
    one device cell placed at the origin."""
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("block")
    cell = layout.create_cell("device")
    for box in n_activ:
        top.shapes(layout.layer(*ACTIV)).insert(db.DBox(*box))
    for box in taps:
        top.shapes(layout.layer(*ACTIV)).insert(db.DBox(*box))
        top.shapes(layout.layer(*PSD)).insert(db.DBox(*box))
    for box in nwells:
        top.shapes(layout.layer(*NWELL)).insert(db.DBox(*box))
    for box in device:
        cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    layout.write(str(path))
    return path


def far(path):
    layout = db.Layout()
    layout.read(str(path))
    return [tuple(round(v, 3) for v in box) for box in ties.far_parts(layout)]


# a tap strip below the finger, wider than it, with its top edge at y = 0
TAP_BELOW = (-1.0, -1.0, 3.0, 0.0)


def test_finger_tied_at_one_end_is_flagged_beyond_the_reach(tmp_path, capsys):
    # the kit's deck passes this finger, since the grown tap touches its lower part
    path = draw(tmp_path / "one_end.gds", n_activ=[(0.0, 0.5, 2.0, 30.0)], taps=[TAP_BELOW])
    assert far(path) == [(0.0, 20.0, 2.0, 30.0)]
    assert ties.main(path) == 1
    assert "N+Activ from (0.000, 20.000) to (2.000, 30.000) um lies more than 20 um" in capsys.readouterr().err


def test_finger_tied_at_both_ends_passes(tmp_path):
    path = draw(tmp_path / "both_ends.gds", n_activ=[(0.0, 0.5, 2.0, 30.0)],
                taps=[TAP_BELOW, (-1.0, 30.5, 3.0, 31.5)])
    assert far(path) == []
    assert ties.main(path) == 0


def test_reach_is_pinned_from_both_sides(tmp_path):
    inside = draw(tmp_path / "inside.gds", n_activ=[(0.0, 18.9, 2.0, 19.9)], taps=[TAP_BELOW])
    outside = draw(tmp_path / "outside.gds", n_activ=[(0.0, 19.1, 2.0, 20.1)], taps=[TAP_BELOW])
    assert far(inside) == []
    assert far(outside) == [(0.0, 20.0, 2.0, 20.1)]


def test_corner_reach_is_shorter_than_the_straight_one(tmp_path):
    # 19 um to the right and 19 um above the tap's corner: 26.9 um away, and outside the grown octagon
    path = draw(tmp_path / "corner.gds", n_activ=[(22.0, 19.0, 23.0, 20.0)], taps=[TAP_BELOW])
    assert len(far(path)) == 1


def test_diffusion_in_nwell_is_not_judged(tmp_path):
    path = draw(tmp_path / "nwell.gds", n_activ=[(0.0, 0.5, 2.0, 30.0)], taps=[TAP_BELOW],
                nwells=[(-0.5, 15.0, 2.5, 31.0)])
    assert far(path) == []


def test_device_cell_diffusion_is_judged(tmp_path):
    path = draw(tmp_path / "device.gds", taps=[TAP_BELOW], device=[(0.0, 0.5, 2.0, 30.0)])
    assert far(path) == [(0.0, 20.0, 2.0, 30.0)]


def test_cell_without_taps_is_flagged_whole(tmp_path):
    path = draw(tmp_path / "untied.gds", n_activ=[(0.0, 0.0, 2.0, 5.0)])
    assert far(path) == [(0.0, 0.0, 2.0, 5.0)]


def test_missing_file_fails(tmp_path, capsys):
    assert ties.main(tmp_path / "absent.gds") == 1
    assert "no such file" in capsys.readouterr().err
