import pytest

from lirladder import blockwires, wires
from lirladder.wires import Resistance, WireError

from test_wires import CASES, rules_text

TABLES = [CASES / "blockwires_buffer.csv", CASES / "blockwires_gainnet.csv", CASES / "blockwires_bias.csv"]


def metal(branches, **ohms):
    return {branch: Resistance(ohms.get(branch, 0.0), 0.0) for branch in branches}


def shares(buffer=None, gainnet=None, bias=None, sheet=260.0):
    return blockwires.figures(metal(blockwires.BUFFER, **(buffer or {})), metal(blockwires.GAINNET, **(gainnet or {})),
                              metal(blockwires.BIAS, **(bias or {})), sheet)


def test_offset_follows_the_source_imbalance_with_its_sign():
    assert shares(buffer={"source_p1": 10.0}).offset_uv == pytest.approx(150.0)
    assert shares(buffer={"source_p2": 10.0}).offset_uv == pytest.approx(-150.0)
    assert shares(buffer={"source_p1": 4.0, "source_p2": 4.0}).offset_uv == 0.0


def test_output_drop_at_the_feedback_current():
    figures = shares(buffer={"output": 2.0})
    assert figures.output_ohm == 2.0
    assert figures.output_drop_mv == pytest.approx(0.1)


def test_gain_share_of_an_upper_path_20_ohm_heavier():
    figures = shares(gainnet={"out_upper": 20.0})
    assert figures.gain_share_pct == pytest.approx(0.05)
    assert figures.gain_share_lsb == pytest.approx(0.512)
    assert shares(gainnet={"lower_switch": 20.0}).gain_share_pct == pytest.approx(-0.05, rel=1e-3)
    assert shares(gainnet={"upper_links": 7.0, "lower_links": 7.0}).gain_share_pct == 0.0


def test_gain_share_scales_with_the_sheet():
    assert shares(gainnet={"fb_upper": 20.0}, sheet=520.0).gain_share_pct == pytest.approx(0.025)


def test_bias_share_of_wire_in_series_with_r1():
    assert shares(bias={"resistor": 13.0}).bias_share_pct == pytest.approx(-0.0999, abs=1e-4)


def test_tables_read_with_the_rules(tmp_path):
    rules = tmp_path / "rules.tech"
    rules.write_text(rules_text())
    styles = blockwires.read(dict(zip(("buffer", "gainnet", "bias"), zip(TABLES, (blockwires.BUFFER,
                             blockwires.GAINNET, blockwires.BIAS)))), rules)
    nominal = styles["nominal"]
    assert nominal["buffer"]["source_p1"].total == pytest.approx(100 * 0.088 + 9.0 / 4)
    assert nominal["buffer"]["source_p2"].total == pytest.approx(10 * 0.088 + 9.0 / 4)
    assert nominal["gainnet"]["lower_switch"].total == pytest.approx(20 * 0.088 + 3.0)
    assert nominal["bias"]["resistor"].total == pytest.approx(11 * 0.110 + 17.0 / 2)
    assert styles["high"]["buffer"]["output"].total == pytest.approx(25 * 0.103 + 20.0 / 9)


def test_command_prints_every_process(tmp_path, capsys):
    rules = tmp_path / "rules.tech"
    rules.write_text(rules_text())
    assert blockwires.main([str(path) for path in TABLES] + ["--rules", str(rules)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["tt_offset_uv"]) == pytest.approx(15e-6 * 90 * 0.088 * 1e6)
    assert float(printed["ss_gain_share_pct"]) < 0
    for process in wires.PROCESSES:
        assert f"{process}_bias_share_pct" in printed


def test_missing_branch_fails(tmp_path):
    table = tmp_path / "bias.csv"
    table.write_text("branch,layer,length_um,width_um,cuts\n")
    with pytest.raises(WireError, match="no row for resistor"):
        wires.read_table(table, blockwires.BIAS)


def test_ladder_branch_in_a_block_table_fails(tmp_path):
    table = tmp_path / "bias.csv"
    table.write_text("branch,layer,length_um,width_um,cuts\nleg9,metal1,1,1,0\nresistor,metal1,1,1,0\n")
    with pytest.raises(WireError, match="unknown branch leg9"):
        wires.read_table(table, blockwires.BIAS)


def test_missing_table_fails_the_command(tmp_path, capsys):
    rules = tmp_path / "rules.tech"
    rules.write_text(rules_text())
    assert blockwires.main([str(tmp_path / "absent.csv")] + [str(path) for path in TABLES[1:]]
                           + ["--rules", str(rules)]) == 1
    assert "absent.csv" in capsys.readouterr().err
