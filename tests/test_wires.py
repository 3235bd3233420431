import dataclasses
from pathlib import Path

import numpy as np
import pytest

from lirladder import linearity, post, wires
from lirladder.linearity import CODES, FIRST
from lirladder.wires import BRANCHES, Resistance, WireError

CASES = Path(__file__).parent / "cases"
BALANCED = CASES / "wires_balanced.csv"
HEAVY = CASES / "wires_msb_heavy.csv"
MIDSCALE = 511 - FIRST
CODE = np.arange(CODES)


def metal(**ohms):
    return {branch: Resistance(ohms.get(branch, 0.0), 0.0) for branch in BRANCHES}


def thevenin_step(unit, switch, extra, low=None):
    """DNL from code 511 to 512 of an exact R-2R of R' = unit + switch / 2 whose MSB leg carries extra ohm,
    or extra while D9 is high and low while it is low."""
    # below OUT the ladder is a source of (code mod 512) / 512 of VREF behind 2R'
    leg = 2 * unit + switch
    low = extra if low is None else low

    def out(code):
        below, msb = (code % 512) / 512, code // 512
        msb_leg = leg + (extra if msb else low)
        return (below / leg + msb / msb_leg) / (1 / leg + 1 / msb_leg)

    lsb = (out(1023) - out(32)) / 991
    return (out(512) - out(511)) / lsb - 1


def kit_rules(style):
    return wires.read_rules(wires.rules_path(), style)


def rules_text(diffusion=17000, poly=15000, high_via4=True):
    lines = ["extract", " style ngspice variants (),(lvs),(hrhc),(lrhc),(hrlc),(lrlc)", "variants (),(lvs)"]
    lines += [" resist (allm1)/metal1 110"] + [f" resist (allm{n})/metal{n} 88" for n in range(2, 6)]
    lines += [f" contact alldiffcont {diffusion}", f" contact pc {poly}"] + [f" contact via{n} 9000" for n in range(1, 5)]
    lines += ["variants (hrhc),(hrlc)", " resist (allm1)/metal1 135"] + [f" resist (allm{n})/metal{n} 103" for n in range(2, 6)]
    lines += [" contact alldiffcont 22000", " contact pc 20000"] + [f" contact via{n} 20000" for n in range(1, 4 + high_via4)]
    lines += ["variants *", " resist pres/active 260000", " resist blocktypes None", "end"]
    return "\n".join(lines) + "\n"


def write_transfer(path, volts):
    rows = np.column_stack([CODE, CODE, volts / 2, volts])
    path.write_text(" v-sweep v(code) v(xdut.xcore.vlad) v(vout)\n"
                    + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))
    return path


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# known answers

@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_57_ohm_in_the_msb_leg(process):
    ladder = dataclasses.replace(wires.ladder_at(process), source=0.0)
    expected = thevenin_step(ladder.unit, ladder.switch, 57.0)
    share = wires.share(metal(leg9=57.0), ladder)
    assert share.dnl[MIDSCALE] == pytest.approx(expected, abs=1e-9)
    if process == "tt":
        assert -0.74 < expected < -0.72

    # the 2 ohm source moves it by far less than the tolerance of the layout's budget
    sourced = wires.share(metal(leg9=57.0), wires.ladder_at(process))
    assert sourced.dnl[MIDSCALE] == pytest.approx(expected, abs=1e-4)


def test_sign_follows_the_weight_of_the_msb():
    ladder = wires.ladder_at("tt")
    heavy_leg = wires.share(metal(leg9=57.0), ladder).dnl[MIDSCALE]
    heavy_arm = wires.share(metal(arm8=57.0), ladder).dnl[MIDSCALE]
    assert heavy_leg < -0.7 and heavy_arm > 0.7
    assert wires.share(metal(leg9=28.5), ladder).dnl[MIDSCALE] == pytest.approx(heavy_leg / 2, rel=0.01)


@pytest.mark.parametrize("side, high, low", [("leg9_ref", 30.0, 0.0), ("leg9_gnd", 0.0, 30.0)])
def test_a_switch_side_counts_only_in_its_own_state(side, high, low):
    ladder = dataclasses.replace(wires.ladder_at("tt"), source=0.0)
    share = wires.share(metal(**{side: 30.0}), ladder)
    assert share.dnl[MIDSCALE] == pytest.approx(thevenin_step(ladder.unit, ladder.switch, high, low), abs=1e-9)

    # below code 512 the reference side of D9 carries nothing, above it the ground side carries nothing
    ideal = wires.outputs(ladder, dict.fromkeys(BRANCHES, 0.0))
    sided = wires.outputs(ladder, {branch: part.total for branch, part in metal(**{side: 30.0}).items()})
    still = slice(0, 512) if side == "leg9_ref" else slice(512, CODES)
    moved = slice(512, CODES) if side == "leg9_ref" else slice(0, 512)
    assert sided[still] == pytest.approx(ideal[still], abs=1e-12)
    assert np.all(np.abs(sided[moved][1:] - ideal[moved][1:]) > 1e-7)


def test_both_switch_sides_equal_the_leg_itself():
    ladder = wires.ladder_at("ss")
    sides = wires.share(metal(leg6_ref=12.0, leg6_gnd=12.0), ladder)
    common = wires.share(metal(leg6=12.0), ladder)
    assert sides.inl == pytest.approx(common.inl, abs=1e-12)
    assert sides.dnl == pytest.approx(common.dnl, abs=1e-12)


def test_arms_must_carry_half_of_the_legs():
    ladder = wires.ladder_at("tt")
    legs = {branch: 50.0 for branch in ("term",) + wires.LEGS}
    halved = wires.share(metal(**legs, **{arm: 25.0 for arm in wires.ARMS}), ladder)
    assert max(halved.peaks.values()) < 2e-4
    equal = wires.share(metal(**legs, **{arm: 50.0 for arm in wires.ARMS}), ladder)
    assert equal.peaks["dnl"] > 0.4 and equal.peaks["inl"] > 0.2


def test_bus_ends_at_the_pins_carry_every_leg():
    ladder = wires.ladder_at("tt")
    ideal = linearity.linearity(wires.outputs(ladder, dict.fromkeys(BRANCHES, 0.0)))
    larger_source = linearity.linearity(wires.outputs(dataclasses.replace(ladder, source=3.0), dict.fromkeys(BRANCHES, 0.0)))
    vref = wires.share(metal(vref9=1.0), ladder)
    assert vref.inl == pytest.approx(larger_source.inl - ideal.inl, abs=1e-9)
    assert vref.peaks["inl"] > 0.03

    # the VSS end carries the legs that are low, so it costs about as much
    vss = wires.share(metal(vss9=1.0), ladder)
    assert vss.peaks["inl"] == pytest.approx(vref.peaks["inl"], rel=0.05)
    assert 0 < wires.share(metal(vss_term=1.0), ladder).peaks["inl"] < 1e-4

    # fed from the MSB end, a bus piece weighs less the further it lies from the pin
    for bus in ("vref", "vss"):
        costs = [wires.share(metal(**{f"{bus}{k}": 1.0}), ladder).peaks["inl"] for k in (9, 8, 4, 0)]
        assert costs == sorted(costs, reverse=True) and costs[-1] > 0


def test_cuts_are_reported_apart():
    ladder = wires.ladder_at("tt")
    resistance = metal(leg9=10.0)
    resistance["leg9"] = Resistance(10.0, 5.0)
    share = wires.share(resistance, ladder)
    assert share.dnl[MIDSCALE] == pytest.approx(thevenin_step(ladder.unit, ladder.switch, 15.0), abs=1e-4)
    assert share.via_dnl[MIDSCALE] == pytest.approx(thevenin_step(ladder.unit, ladder.switch, 5.0), abs=1e-4)


@pytest.mark.parametrize("values", [(0.02, -0.03), (-0.03, 0.02), (0.03, -0.02), (-0.02, 0.03)])
def test_peak_is_the_larger_magnitude_in_either_order(values):
    assert wires.peak(np.array(values)) == pytest.approx(0.03)


# kit rules

def test_kit_rules_in_both_styles():
    nominal, high = kit_rules("nominal"), kit_rules("high")
    assert nominal.sheet == pytest.approx({"metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088})
    assert nominal.cut == pytest.approx({"cont": 17.0, "via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0})
    assert high.sheet == pytest.approx({"metal1": 0.135, "metal2": 0.103, "metal3": 0.103, "metal4": 0.103, "metal5": 0.103})
    assert high.cut == pytest.approx({"cont": 22.0, "via1": 20.0, "via2": 20.0, "via3": 20.0, "via4": 20.0})


@pytest.mark.parametrize("diffusion, poly", [(17000, 15000), (15000, 17000)])
def test_contact_takes_the_larger_of_diffusion_and_poly(tmp_path, diffusion, poly):
    path = tmp_path / "extract.tech"
    path.write_text(rules_text(diffusion, poly))
    assert wires.read_rules(path, "nominal").cut["cont"] == 17.0


def test_broken_rules_fail(tmp_path):
    with pytest.raises(WireError, match="No such file"):
        wires.read_rules(tmp_path / "absent.tech", "nominal")
    path = tmp_path / "extract.tech"
    path.write_text(rules_text(high_via4=False))
    assert wires.read_rules(path, "nominal").cut["via4"] == 9.0
    with pytest.raises(WireError, match="no via4 in the high style"):
        wires.read_rules(path, "high")
    path.write_text(rules_text().replace("contact via2 9000", "contact via2 nine"))
    with pytest.raises(WireError, match="line .*contact via2 nine"):
        wires.read_rules(path, "nominal")


def test_rules_need_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(WireError, match="PDK_ROOT"):
        wires.rules_path()


# wire table

def test_branch_resistance_of_a_table():
    pieces = wires.read_table(HEAVY)
    nominal = wires.resistances(pieces, kit_rules("nominal"))
    high = wires.resistances(pieces, kit_rules("high"))

    # leg0: metal1 20/2 and metal2 170/2 um and 20 contacts, and 18 via1 cuts on either switch side
    assert (nominal["leg0"].metal, nominal["leg0"].cuts) == (pytest.approx(10 * 0.110 + 85 * 0.088), pytest.approx(17 / 20))
    assert (high["leg0"].metal, high["leg0"].cuts) == (pytest.approx(10 * 0.135 + 85 * 0.103), pytest.approx(22 / 20))
    for side in ("leg0_ref", "leg0_gnd"):
        assert (nominal[side].metal, nominal[side].cuts) == (0.0, pytest.approx(9 / 18))
        assert (high[side].metal, high[side].cuts) == (0.0, pytest.approx(20 / 18))
    assert nominal["arm0"].total == pytest.approx((nominal["leg0"].total + nominal["leg0_gnd"].total) / 2)
    assert nominal["term"].total == pytest.approx(nominal["leg0"].total + nominal["leg0_gnd"].total)

    # leg9 also climbs two via2 cuts and runs 100 um of 1 um metal1
    assert nominal["leg9"].metal - nominal["leg0"].metal == pytest.approx(11.0)
    assert nominal["leg9"].cuts - nominal["leg0"].cuts == pytest.approx(4.5)
    assert high["leg9"].cuts - high["leg0"].cuts == pytest.approx(10.0)

    assert wires.buses(nominal) == pytest.approx({"vref": 0.25 * 0.088 + 9 / 200 + 9 * 0.088 / 3,
                                                  "vss": 0.25 * 0.088 + 9 / 200 + 10 * 0.088 / 3})
    assert wires.buses(high) == pytest.approx({"vref": 0.25 * 0.103 + 20 / 200 + 9 * 0.103 / 3,
                                               "vss": 0.25 * 0.103 + 20 / 200 + 10 * 0.103 / 3})


def test_equal_legs_add_almost_nothing():
    share = wires.share_at(BALANCED, "ss")
    assert max(share.peaks.values()) < 0.005


def test_unbalanced_msb_leg_against_thevenin():
    # 15.5 ohm more than the other legs, whose 9.93 ohm and the arms' 4.965 ohm keep the ratio
    share = wires.share_at(HEAVY, "tt")
    expected = thevenin_step(wires.UNIT_OHMS + 4.965, wires.SWITCH_OHMS, 15.5)
    assert share.dnl[MIDSCALE] == pytest.approx(expected, abs=0.003)
    assert share.via_dnl[MIDSCALE] == pytest.approx(thevenin_step(wires.UNIT_OHMS, wires.SWITCH_OHMS, 4.5), abs=0.003)
    assert share.peaks["dnl"] == pytest.approx(-expected, abs=0.003)


def test_table_command_prints_branches_and_buses(capsys):
    assert wires.main([str(BALANCED)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["branch"] + [f"{style}_{part}" for style in ("nominal", "high")
                                             for part in ("metal_ohm", "cut_ohm", "ohm")]
    rows = {line.split()[0]: [float(word) for word in line.split()[1:]] for line in lines[1:len(BRANCHES) + 1]}
    assert list(rows) == list(BRANCHES)
    assert rows["arm3"][2] == pytest.approx(4.965, abs=1e-4)
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["vss_bus_high_ohm"]) == pytest.approx(0.4691, abs=1e-4)
    assert float(figures["ss_wire_dnl_lsb"]) < 0.005


@pytest.mark.parametrize("bus", ["vref", "vss"])
def test_either_bus_over_its_limit_fails(tmp_path, capsys, bus):
    # one more 0.034 ohm piece (high style) takes the bus over 0.5 ohm there, while the nominal style stays under
    text = BALANCED.read_text()
    path = tmp_path / "wires.csv"
    path.write_text(text + f"{bus}9,metal3,20,60,0\n" * (2 if bus == "vref" else 1))
    assert wires.main([str(path)]) == 1
    error = capsys.readouterr().err
    assert f"the {bus} bus" in error and "high style" in error and "nominal style" not in error
    assert error.count("\n") == 1


def test_missing_or_truncated_table_fails(tmp_path):
    with pytest.raises(WireError, match="No such file"):
        wires.read_table(tmp_path / "absent.csv")
    text = BALANCED.read_text()
    (tmp_path / "cut.csv").write_text(text[:text.index("arm4,metal2") + 15])
    with pytest.raises(WireError, match="line 75: 3 fields, not 5"):
        wires.read_table(tmp_path / "cut.csv")
    (tmp_path / "short.csv").write_text("".join(text.splitlines(keepends=True)[:-5]))
    with pytest.raises(WireError, match="no row for vss3 vss2 vss1 vss0 vss_term"):
        wires.read_table(tmp_path / "short.csv")
    (tmp_path / "sideless.csv").write_text("".join(line for line in text.splitlines(keepends=True) if not line.startswith("leg4_gnd,")))
    with pytest.raises(WireError, match="no row for leg4_gnd$"):
        wires.read_table(tmp_path / "sideless.csv")
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(WireError, match="empty"):
        wires.read_table(tmp_path / "empty.csv")


@pytest.mark.parametrize("line, message", [
    ("leg3,metal2,17O,2,0", "could not convert string to float: '17O'"),
    ("leg3,metal2,170,2", "2 fields, not 5|4 fields, not 5"),
    ("leg3,metal6,170,2,0", "unknown layer metal6"),
    ("leg3,poly,170,2,0", "unknown layer poly"),
    ("leg10,metal2,170,2,0", "unknown branch leg10"),
    ("arm9,metal2,170,2,0", "unknown branch arm9"),
    ("leg3_vref,via1,0,0,18", "unknown branch leg3_vref"),
    ("term_gnd,via1,0,0,18", "unknown branch term_gnd"),
    ("leg3,metal2,170,0,0", "length and width above zero"),
    ("leg3,metal2,170,2,4", "no cuts"),
    ("leg3,via1,0,0,0", "whole number of cuts"),
    ("leg3,via1,0,0,2.5", "whole number of cuts"),
    ("leg3,via1,1,0,4", "no length or width"),
    ("leg3,metal2,nan,2,0", "not finite"),
])
def test_garbled_row_fails(tmp_path, line, message):
    path = tmp_path / "wires.csv"
    path.write_text(BALANCED.read_text() + line + "\n")
    with pytest.raises(WireError, match=message):
        wires.read_table(path)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "wires.csv"
    path.write_text(BALANCED.read_text().replace("length_um,width_um", "width_um,length_um", 1))
    with pytest.raises(WireError, match="header"):
        wires.read_table(path)


def test_process_comes_from_the_option_or_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert wires.process_of() == "ss"
    assert wires.process_of("ff") == "ff"
    monkeypatch.delenv("SIGNOFF_PROCESS")
    with pytest.raises(WireError, match="no process"):
        wires.process_of()
    with pytest.raises(WireError, match="process nokit"):
        wires.process_of("nokit")


def test_skewed_corners_take_typical_passives():
    assert wires.process_of("sf") == "tt"
    assert wires.process_of("fs") == "tt"


# dc post script

def test_dc_post_adds_the_share_code_by_code(tmp_path, capsys, monkeypatch):
    volts = 0.001 + CODE * 1.0 / 1024
    volts[300:] += 0.2 / 1024
    path = write_transfer(tmp_path / "transfer.txt", volts)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")

    assert post.main([str(path), "--ladder", "v(xdut.xcore.vlad)", "--wires", str(HEAVY)]) == 0
    figures = printed(capsys)
    share = wires.share_at(HEAVY, "ss")
    judged = linearity.linearity(volts)
    inl, dnl = judged.inl + share.inl, judged.dnl + share.dnl
    for suffix in ("", "_ladder"):
        assert float(figures[f"inl{suffix}_lsb"]) == pytest.approx(np.max(np.abs(inl)), abs=1e-5)
        assert float(figures[f"dnl{suffix}_lsb"]) == pytest.approx(np.max(np.abs(dnl)), abs=1e-5)
    assert int(figures["dnl_code"]) == 511
    for name in ("inl", "dnl", "via_inl", "via_dnl"):
        assert float(figures[f"wire_{name}_lsb"]) == pytest.approx(share.peaks[name], rel=1e-5)

    # without the share the same transfer is judged as before
    assert post.main([str(path)]) == 0
    figures = printed(capsys)
    assert float(figures["dnl_lsb"]) == pytest.approx(1.2 * 991 / 991.2 - 1, abs=1e-5) and int(figures["dnl_code"]) == 299
    assert not [name for name in figures if name.startswith("wire_")]


def test_dc_post_on_a_straight_transfer_prints_the_share_alone(tmp_path, capsys):
    path = write_transfer(tmp_path / "transfer.txt", 2.0 * CODE / 1024)
    assert post.main([str(path), "--wires", str(HEAVY), "--process", "tt"]) == 0
    figures = printed(capsys)
    assert float(figures["dnl_lsb"]) == pytest.approx(float(figures["wire_dnl_lsb"]), abs=1e-5)
    assert float(figures["dnl_lsb"]) == pytest.approx(0.197, abs=0.005)


@pytest.mark.parametrize("table, process, message", [
    ("absent.csv", "tt", "No such file"),
    ("cut.csv", "tt", "fields, not 5"),
    ("wires_msb_heavy.csv", None, "no process"),
])
def test_dc_post_fails_on_a_bad_table_or_no_process(tmp_path, capsys, monkeypatch, table, process, message):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    (tmp_path / "cut.csv").write_text(HEAVY.read_text()[:700])
    table = CASES / table if table.startswith("wires") else tmp_path / table
    path = write_transfer(tmp_path / "transfer.txt", CODE / 1024)
    assert post.main([str(path), "--wires", str(table)] + ["--process", process] * bool(process)) == 1
    captured = capsys.readouterr()
    assert message in captured.err and captured.err.count("\n") == 1 and captured.out == ""
