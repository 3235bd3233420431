from pathlib import Path

import numpy as np
import pytest

from lirladder import placement, post
from lirladder.linearity import CODES, FIRST
from lirladder.placement import PlacementError

CASES = Path(__file__).parent / "cases"
RELEASE = CASES / "placement_release.csv"
EXAMPLE = CASES / "placement_example.csv"
NAMES = ["gradient_linear_inl_lsb", "gradient_linear_dnl_lsb", "gradient_bowl_inl_lsb", "gradient_bowl_dnl_lsb"]


def msb_step(leg, extra):
    """DNL from code 511 to 512 of an exact R-2R whose MSB leg of 2R = leg carries extra ohm."""
    def out(code):
        below, msb = (code % 512) / 512, code // 512
        return (below / leg + msb / (leg + extra)) / (1 / leg + 1 / (leg + extra))

    lsb = (out(1023) - out(FIRST)) / (1023 - FIRST)
    return (out(512) - out(511)) / lsb - 1


def write(path, rows):
    path.write_text("branch,unit,slot,x_um\n" + "".join(f"{b},{u},{s},{x}\n" for b, u, s, x in rows))
    return path


def msb_at_the_ends(tmp_path):
    """Leg 9 at both ends of a 200 um row, every other unit within 20 nm of its centre."""
    rows = [("leg9", 1, 0, -100.0), ("leg9", 2, 1, 100.0)]
    others = [("term", 1), ("term", 2)] + [(f"leg{k}", u) for k in range(9) for u in (1, 2)]
    others += [(f"arm{k}", 1) for k in range(9)]
    rows += [(branch, unit, i + 2, 1e-4 * (i - len(others) / 2)) for i, (branch, unit) in enumerate(others)]
    return write(tmp_path / "placement.csv", rows)


# known answers

@pytest.mark.parametrize("case, expected, tolerance", [
    (RELEASE, [0.0199, 0.0368, 0.1473, 0.2701], 5e-4),
    (EXAMPLE, [0.0089, 0.0096, 0.0062, 0.0086], 2e-4),
])
def test_figures_of_the_release_and_the_example_order(case, expected, tolerance):
    figures = placement.figures(case)
    assert list(figures) == NAMES
    assert [figures[name] for name in NAMES] == pytest.approx(expected, abs=tolerance)


def test_bowl_on_the_msb_leg_against_thevenin(tmp_path):
    figures = placement.figures(msb_at_the_ends(tmp_path))
    expected = msb_step(2 * placement.UNIT, 2 * placement.UNIT * placement.GRADIENT)
    assert -0.53 < expected < -0.49
    # the solver puts a milliohm in place of the missing source, which leaves about 3e-5 LSB
    assert figures["gradient_bowl_dnl_lsb"] == pytest.approx(-expected, abs=1e-4)


def test_linear_gradient_cancels_in_a_centred_pair(tmp_path):
    figures = placement.figures(msb_at_the_ends(tmp_path))
    assert figures["gradient_linear_inl_lsb"] < 1e-4 and figures["gradient_linear_dnl_lsb"] < 1e-4


def test_profiles_have_their_stated_ends():
    assert placement.linear(np.array([-1.0, 0.0, 1.0])) == pytest.approx([-5e-4, 0.0, 5e-4])
    assert placement.bowl(np.array([-1.0, 0.0, 0.5, 1.0])) == pytest.approx([1e-3, 0.0, 2.5e-4, 1e-3])


def test_a_mirrored_row_gives_the_same_peaks(tmp_path):
    rows = [line.split(",") for line in RELEASE.read_text().splitlines()[1:]]
    mirrored = write(tmp_path / "mirrored.csv", [(b, u, s, -float(x)) for b, u, s, x in rows])
    assert placement.figures(mirrored) == pytest.approx(placement.figures(RELEASE), abs=1e-4)


# refusals

@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("x_um", "x"), "header"),
    (lambda text: text.replace("leg3,1,7,70.000", "leg3,1,7"), "line 9: 3 fields, not 4"),
    (lambda text: text.replace("leg3,1,7,70.000", "leg3,1,7,7O.000"), "line 9: could not convert"),
    (lambda text: text.replace("leg3,1,7,70.000", "leg3,1,7,nan"), "line 9: x is not finite"),
    (lambda text: text.replace("leg3,1,7,70.000", "leg3,one,7,70.000"), "line 9: invalid literal"),
    (lambda text: text.replace("leg3,1,7,70.000", "leg10,1,7,70.000"), "unknown branch leg10"),
    (lambda text: text.replace("leg3,1,7,70.000\n", ""), r"leg3 has units \[2\], not \[1, 2\]"),
    (lambda text: text.replace("leg3,1,7,70.000", "leg3,2,7,70.000"), "leg3 unit 2 repeats a unit"),
    (lambda text: text.replace("leg3,1,7,70.000", "leg3,1,8,70.000"), "repeats a slot"),
    (lambda text: text.replace("leg3,1,7,70.000", "leg3,1,7,80.000"), "repeats a position"),
    (lambda text: text + "arm4,2,35,350.000\n", r"arm4 has units \[1, 2\], not \[1\]"),
    (lambda text: "", "empty"),
])
def test_garbled_placement_fails(tmp_path, edit, message):
    path = tmp_path / "placement.csv"
    path.write_text(edit(EXAMPLE.read_text()))
    with pytest.raises(PlacementError, match=message):
        placement.figures(path)


def test_missing_placement_fails(tmp_path):
    with pytest.raises(PlacementError, match="No such file"):
        placement.figures(tmp_path / "absent.csv")


# dc post script

def write_transfer(path):
    code = np.arange(CODES)
    rows = np.column_stack([code, code, code / 1024])
    path.write_text(" v-sweep v(code) v(out)\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))
    return path


def test_dc_post_prints_the_gradient_figures(tmp_path, capsys):
    transfer = write_transfer(tmp_path / "transfer.txt")
    assert post.main([str(transfer), "--output", "v(out)", "--placement", str(EXAMPLE)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name, value in placement.figures(EXAMPLE).items():
        assert float(figures[name]) == pytest.approx(value, rel=1e-5)
    assert float(figures["inl_lsb"]) < 1e-9


@pytest.mark.parametrize("name, text", [("absent.csv", None), ("cut.csv", "branch,unit,slot,x_um\nleg0,1,3\n")])
def test_dc_post_fails_on_a_bad_placement(tmp_path, capsys, name, text):
    transfer = write_transfer(tmp_path / "transfer.txt")
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    assert post.main([str(transfer), "--output", "v(out)", "--placement", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("dc post: ") and captured.err.count("\n") == 1
