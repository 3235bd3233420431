"""The measurements in the benches' control blocks, run by ngspice on circuits of known answer."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    found = re.findall(r"(?ms)^\.control\n.*?^\.endc\n", text)
    assert len(found) == 1, f"{bench} has {len(found)} control blocks"
    return found[0]


def run_deck(tmp_path, cases, bench, **params):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    cases = [cases] if isinstance(cases, str) else cases
    lines = [f"* {' and '.join(cases)} under the control block of {bench}"]
    lines += [(CASES / case).read_text() for case in cases]
    lines += [f".param {name}={value}" for name, value in params.items()]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n" + control_block(bench) + ".end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path)})
    return done.returncode, done.stdout + done.stderr


def failed(returncode, log):
    return returncode != 0 or bool(re.search(r"(?im)^\s*error\b(?!_)|failed", log))


def simulate(tmp_path, cases, bench, **params):
    returncode, log = run_deck(tmp_path, cases, bench, **params)
    assert not failed(returncode, log), log[-2000:]
    values = {}
    for name, value in re.findall(r"(?m)^(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$", log):
        values[name] = float(value)
    return values


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def crossing(transfer):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(transfer(middle)) > 1 else (low, middle)
    return low


@pytest.mark.parametrize("rin, rsource, c2", [(1e9, 1.0, 15.915e-12), (10e3, 10e3, 15.915e-12), (1e9, 1.0, 47.7e-12)])
def test_tian_phase_margin(tmp_path, rin, rsource, c2):
    values = simulate(tmp_path, "loop_two_pole.cir", "loopgain.spice", rin=rin, rsource=rsource, c2=c2)
    share = rin / (rin + rsource)
    transfer = lambda frequency: share * two_pole(frequency, 1000, 1 / (2 * math.pi * 100e3 * 159.15e-12),
                                                  1 / (2 * math.pi * 10e3 * c2))
    expected = 180 + math.degrees(np.angle(transfer(crossing(transfer))))
    assert values["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(1000 * share), abs=0.01)


STEP = ["step_ramps.cir", "step_reference.cir", "step_switches.cir"]


def band_entry(length):
    return length * 990 / 991


@pytest.mark.parametrize("rise, fall", [("0.3u", "0.7u"), ("0.7u", "0.3u")])
def test_settling_is_the_later_edge(tmp_path, rise, fall):
    values = simulate(tmp_path, STEP, "step.sp", rise=rise, fall=fall)
    assert values["settle_us"] == pytest.approx(band_entry(0.7), abs=0.005)


def test_settling_counts_an_overshoot_in_lsb_of_the_range(tmp_path):
    # 3 LSB over at 0.1 us, back to the final value at 0.3 us: 1 LSB over at 0.1 + 0.2*2/3 us
    one = simulate(tmp_path, STEP, "step.sp", rise="0.3u", fall="0.1u", over=3, overtime="0.1u")
    assert one["settle_us"] == pytest.approx(0.1 + 0.2 * 2 / 3, abs=0.005)
    two = simulate(tmp_path, STEP, "step.sp", rise="0.3u", fall="0.1u", over=3, overtime="0.1u", gain=2)
    assert two["settle_us"] == pytest.approx(0.1 + 0.2 * 2 / 3, abs=0.005)


# a drawn pulse adds to the load current and a returned one subtracts from it
@pytest.mark.parametrize("up_ma, down_ma", [(3, 7), (7, 3), (-6, 2.5), (2.5, -6)])
def test_reference_peak_is_the_larger_edge(tmp_path, up_ma, down_ma):
    values = simulate(tmp_path, STEP, "step.sp", up_ma=up_ma, down_ma=down_ma)
    load_ma = 1e3 * 1 / (10e3 + 2)
    expected = max(abs(up_ma + load_ma), abs(down_ma + load_ma))
    assert values["iref_peak_ma"] == pytest.approx(expected, abs=0.005)


def test_reference_peak_is_the_load_without_pulses(tmp_path):
    values = simulate(tmp_path, STEP, "step.sp", rload="2k")
    assert values["iref_peak_ma"] == pytest.approx(1e3 / (2e3 + 2), abs=1e-4)


def test_reference_peak_needs_the_reference_source(tmp_path):
    returncode, log = run_deck(tmp_path, "step_ramps.cir", "step.sp")
    assert failed(returncode, log)
    assert not re.search(r"(?m)^iref_peak_ma\s*=", log), log[-2000:]


# linear gate edges: the ground gate falls in 1 ns and rises in 4 ns, the reference gate moves in 2 ns,
# and a switch conducts above 0.3 V from the lower of its terminals (s9 at switch_level, or VREF)
def bbm_expected(ground_down=0.0, reference_up=1.2, reference_down=0.0, ground_up=2.0, switch_level=0.98):
    vref = 1 / (10e3 + 2) * 10e3
    ground_off = ground_down + 1 * (3.3 - 0.3) / 3.3
    reference_on = reference_up + 2 * 0.3 / 3.3
    reference_off = reference_down + 2 * (3.3 - 0.3 - min(switch_level, vref)) / 3.3
    ground_on = ground_up + 4 * 0.3 / 3.3
    return reference_on - ground_off, ground_on - reference_off


def nanoseconds(**delays):
    return {name: f"{value}n" if name != "switch_level" else value for name, value in delays.items()}


@pytest.mark.parametrize("delays", [dict(reference_up=1.2, ground_up=3.0), dict(reference_up=3.0, ground_up=1.5),
                                    dict(ground_down=0.5, reference_up=2.5, reference_down=0.4, ground_up=2.2)])
def test_break_before_make_margin_is_the_smaller_edge(tmp_path, delays):
    values = simulate(tmp_path, STEP, "step.sp", **nanoseconds(**delays))
    rise, fall = bbm_expected(**delays)
    assert values["bbm_rise_ns"] == pytest.approx(rise, abs=0.005)
    assert values["bbm_fall_ns"] == pytest.approx(fall, abs=0.005)
    assert values["bbm_margin_ns"] == pytest.approx(min(rise, fall), abs=0.005)


# the reference switch is made to conduct before the ground switch lets go, on one edge and then on the other
@pytest.mark.parametrize("delays", [dict(ground_down=1.0, reference_up=0.0), dict(reference_down=2.0, ground_up=0.5)])
def test_break_before_make_overlap_is_negative(tmp_path, delays):
    values = simulate(tmp_path, STEP, "step.sp", **nanoseconds(**delays))
    rise, fall = bbm_expected(**delays)
    assert min(rise, fall) < -0.5
    assert values["bbm_margin_ns"] == pytest.approx(min(rise, fall), abs=0.005)


# with the switch node above VREF the reference switch's source is VREF
@pytest.mark.parametrize("switch_level", [0.5, 1.3])
def test_break_before_make_reads_the_lower_terminal(tmp_path, switch_level):
    values = simulate(tmp_path, STEP, "step.sp", switch_level=switch_level)
    assert values["bbm_fall_ns"] == pytest.approx(bbm_expected(switch_level=switch_level)[1], abs=0.005)


def test_break_before_make_needs_the_gate_nets(tmp_path):
    returncode, log = run_deck(tmp_path, ["step_ramps.cir", "step_reference.cir"], "step.sp")
    assert failed(returncode, log)
    assert not re.search(r"(?m)^bbm_\w+\s*=", log), log[-2000:]


@pytest.mark.parametrize("first_error, second_error, expected", [("3m", "-5m", 0.3), ("1m", "-9m", 0.45)])
def test_function_error_is_the_worst_share_of_its_range(tmp_path, first_error, second_error, expected):
    values = simulate(tmp_path, "function_levels.cir", "function.sp", first_error=first_error, second_error=second_error)
    assert values["error_pct"] == pytest.approx(expected, abs=1e-3)


def test_function_error_is_zero_at_the_ideal_levels(tmp_path):
    values = simulate(tmp_path, "function_levels.cir", "function.sp", first_error=0, second_error=0)
    assert values["error_pct"] < 1e-4


@pytest.mark.parametrize("worst", [1, 8])
def test_supply_current_is_the_worst_dwell(tmp_path, worst):
    values = simulate(tmp_path, "supply_currents.cir", "supply.sp", worst=worst)
    assert values["idd_ua"] == pytest.approx(300, abs=0.01)
    assert values["iref_ua"] == pytest.approx(30, abs=0.01)


OFFSET = ["offset_input.cir", "offset_output.cir"]


@pytest.mark.parametrize("input, output, expected", [(0.5, 0.5031, 3.1), (0.5, 0.4969, 3.1), (0.3, 0.2921, 7.9)])
def test_buffer_offset_is_the_magnitude_of_output_less_input(tmp_path, input, output, expected):
    values = simulate(tmp_path, OFFSET, "buffer_offset.sp", input=input, output=output)
    assert values["vos_abs_mv"] == pytest.approx(expected, abs=1e-6)


def test_buffer_offset_needs_the_output(tmp_path):
    returncode, log = run_deck(tmp_path, "offset_input.cir", "buffer_offset.sp")
    assert failed(returncode, log)
    assert not re.search(r"(?m)^vos_abs_mv\s*=", log), log[-2000:]


STARTUP = ["startup_supply.cir", "startup_bias.cir"]


def settled(log):
    return bool(re.search(r"(?m)^settle_us\s*=", log))


# a rise to 5 uA enters the 5 % band at 95 % of its line, an overshoot to 8 or an undershoot to 2 uA on the way back,
# and a rise to 5 that sags to 4 uA only where it comes within 5 % of 4; the supply reaches 90 % at 0.9 us
@pytest.mark.parametrize("level, final, expected", [(5, 5, 2 + 9.5 - 0.9), (8, 5, 12 + 10 * 2.75 / 3 - 0.9),
                                                    (2, 5, 12 + 10 * 2.75 / 3 - 0.9), (5, 4, 12 + 8 - 0.9)])
def test_startup_settles_where_the_bias_current_enters_its_band(tmp_path, level, final, expected):
    values = simulate(tmp_path, STARTUP, "startup.sp", level=level, final=final)
    assert values["settle_us"] == pytest.approx(expected, abs=0.02)
    assert values["bias_ua"] == pytest.approx(final, abs=1e-3)
    assert values["cell_ua"] == pytest.approx(12, abs=1e-3)


def test_startup_reads_zero_when_the_bias_settles_during_the_ramp(tmp_path):
    values = simulate(tmp_path, STARTUP, "startup.sp", ramp_us=1000)
    assert values["settle_us"] == 0


# half of the 5 uA design value, and a current that flows the wrong way
@pytest.mark.parametrize("final, started", [(2.6, True), (2.4, False), (-5, False)])
def test_startup_needs_half_the_design_current(tmp_path, final, started):
    returncode, log = run_deck(tmp_path, STARTUP, "startup.sp", level=final, final=final)
    assert not failed(returncode, log), log[-2000:]
    assert settled(log) == started
    assert re.search(r"(?m)^bias_ua\s*=", log), log[-2000:]


def test_startup_needs_the_bias_ammeter(tmp_path):
    returncode, log = run_deck(tmp_path, "startup_supply.cir", "startup.sp")
    assert failed(returncode, log)
    assert not settled(log), log[-2000:]


DRIFT_SPAN = 165.0
DRIFT_TEMPERATURES = np.arange(-40.0, 125.1, 5.0)


def box_drift(values):
    return (np.max(values) - np.min(values)) / DRIFT_SPAN


def expected_drift(offset_slope=0.0, offset_square=0.0, gain_slope=0.0, gain_square=0.0, centre=27.0):
    away = DRIFT_TEMPERATURES - centre
    offset = offset_slope * away + offset_square * away**2
    gain = gain_slope * away + gain_square * away**2
    return 1e6 * box_drift(offset), 1e6 * box_drift(gain)


# offset and gain drift of either sign and unlike size, and square laws whose largest value is at the cold
# end (centre 60 C) and at the hot end (centre 0 C), at both gains
@pytest.mark.parametrize("drift, gain", [(dict(offset_slope=2e-6, gain_slope=-3e-6), 1),
                                         (dict(offset_slope=-5e-7, gain_slope=1e-6), 2),
                                         (dict(offset_square=2e-9, gain_square=-4e-10, centre=60), 1),
                                         (dict(offset_square=-2e-9, gain_square=4e-10, centre=0), 2)])
def test_drift_is_the_box_of_offset_and_gain(tmp_path, drift, gain):
    values = simulate(tmp_path, "drift_dac.cir", "drift.sp", gain=gain, **drift)
    offset_drift, gain_drift = expected_drift(**drift)
    assert values["offset_drift_uv_per_c"] == pytest.approx(offset_drift, rel=1e-4, abs=1e-5)
    assert values["gain_drift_ppm_per_c"] == pytest.approx(gain_drift, rel=1e-4, abs=1e-5)


def test_drift_is_zero_for_a_fixed_error(tmp_path):
    values = simulate(tmp_path, "drift_dac.cir", "drift.sp", offset="5m", gain_error=2e-3)
    assert values["offset_drift_uv_per_c"] < 1e-6
    assert values["gain_drift_ppm_per_c"] < 1e-6


def test_drift_needs_codes_32_and_1023(tmp_path):
    returncode, log = run_deck(tmp_path, "drift_binary.cir", "drift.sp")
    assert not re.search(r"(?m)^\w*drift\w*\s*=", log), log[-2000:]
    assert "does not hold codes 32 and 1023" in log


def test_drift_needs_the_code(tmp_path):
    returncode, log = run_deck(tmp_path, "drift_uncoded.cir", "drift.sp")
    assert failed(returncode, log)
    assert not re.search(r"(?m)^\w*drift\w*\s*=", log), log[-2000:]


INPUTS = ["inputs_pins.cir", "inputs_stages.cir"]
PIN_NAMES = [f"d{bit}" for bit in range(10)] + ["range"]


def expected_capacitance(range_base=2e-15, range_low=1e-15, range_high=0.5e-15):
    femtofarads = [1e15 * (10e-15 + 1.5e-15 * bit + (4e-15 if bit % 2 == 0 else 3e-15)) for bit in range(10)]
    femtofarads.append(1e15 * (range_base + max(range_low, range_high)))
    return dict(zip(PIN_NAMES, femtofarads))


# the largest pin is D9 and then RANGE; RANGE larger while low and then while high
@pytest.mark.parametrize("loads", [dict(), dict(range_base=30e-15, range_low=2e-15, range_high=5e-15),
                                   dict(range_base=30e-15, range_low=6e-15, range_high=5e-15)])
def test_input_capacitance_is_the_larger_state_of_each_pin(tmp_path, loads):
    values = simulate(tmp_path, INPUTS, "inputs.sp", **loads)
    expected = expected_capacitance(**loads)
    for name, femtofarads in expected.items():
        assert values[f"cin_{name}_ff"] == pytest.approx(femtofarads, abs=1e-3)
    assert values["cin_ff"] == pytest.approx(max(expected.values()), abs=1e-3)


# each input's first stage crosses at its own level on the falling and on the rising pin; the rising figure
# is the highest of the inputs and the falling one the lowest, with D and RANGE taking each in turn
@pytest.mark.parametrize("levels", [dict(d_fall=1.45, d_rise=1.62, range_fall=1.4, range_rise=1.55),
                                    dict(d_fall=1.35, d_rise=1.5, range_fall=1.42, range_rise=1.7)])
def test_input_thresholds_on_both_edges(tmp_path, levels):
    values = simulate(tmp_path, INPUTS, "inputs.sp", **levels)
    for name, volts in levels.items():
        edge, pin = name.split("_")[::-1]
        assert values[f"vth_{edge}_{pin}_v"] == pytest.approx(volts, abs=2e-3)
    assert values["vth_rise_v"] == pytest.approx(max(levels["d_rise"], levels["range_rise"]), abs=2e-3)
    assert values["vth_fall_v"] == pytest.approx(min(levels["d_fall"], levels["range_fall"]), abs=2e-3)


def test_input_thresholds_need_the_first_stages(tmp_path):
    returncode, log = run_deck(tmp_path, "inputs_pins.cir", "inputs.sp")
    assert failed(returncode, log)
    assert not re.search(r"(?m)^vth_\w+\s*=", log), log[-2000:]


# RANGE's first stage missing: the D input alone must not stand for both
def test_input_thresholds_need_every_input(tmp_path):
    stages = (CASES / "inputs_stages.cir").read_text()
    (tmp_path / "driver_only.cir").write_text(re.sub(r"(?m)^brange .*\n", "", stages))
    returncode, log = run_deck(tmp_path, ["inputs_pins.cir", str(tmp_path / "driver_only.cir")], "inputs.sp")
    assert failed(returncode, log)
    assert re.search(r"(?m)^vth_fall_d_v\s*=", log), log[-2000:]
    assert not re.search(r"(?m)^vth_(rise|fall)_v\s*=", log), log[-2000:]


def test_input_capacitance_needs_a_pin_that_moves(tmp_path):
    returncode, log = run_deck(tmp_path, INPUTS + ["inputs_grounded.cir"], "inputs.sp")
    assert not re.search(r"(?m)^cin_\w+\s*=", log), log[-2000:]
