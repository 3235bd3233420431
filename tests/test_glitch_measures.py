"""The glitch bench's measurements, run by ngspice on waveforms of known area and timing."""

import re

import pytest

from test_bench_measures import failed, run_deck, simulate

GLITCH = ["glitch_output.cir", "glitch_reference.cir", "glitch_switches.cir"]


def triangle(peak, base):
    return abs(peak) * base / 2 * 1e9


# the area outside the band, whichever way the step goes and whichever way the excursion points
@pytest.mark.parametrize("old, new", [(0.4995, 0.5), (0.5, 0.4995), (0.999, 1.0)])
@pytest.mark.parametrize("up_peak, down_peak", [(0.1, -0.05), (-0.03, 0.08)])
def test_impulse_is_the_area_outside_the_band(tmp_path, old, new, up_peak, down_peak):
    values = simulate(tmp_path, GLITCH, "glitch.sp", old=old, new=new, up_peak=up_peak, up_base="100n",
                      down_peak=down_peak, down_base="300n")
    assert values["impulse_up_nvs"] == pytest.approx(triangle(up_peak, 100e-9), rel=1e-3)
    assert values["impulse_down_nvs"] == pytest.approx(triangle(down_peak, 300e-9), rel=1e-3)


@pytest.mark.parametrize("up_peak, down_peak", [(0.12, -0.02), (0.02, -0.12)])
def test_impulse_and_peak_are_the_worse_edge(tmp_path, up_peak, down_peak):
    values = simulate(tmp_path, GLITCH, "glitch.sp", up_peak=up_peak, up_base="200n", down_peak=down_peak,
                      down_base="200n")
    worse = max(abs(up_peak), abs(down_peak))
    assert values["impulse_nvs"] == pytest.approx(triangle(worse, 200e-9), rel=1e-3)
    assert values["peak_mv"] == pytest.approx(1e3 * worse, rel=1e-3)


def test_an_excursion_inside_the_band_counts_nothing(tmp_path):
    # the step is 10 mV and the excursions stay within it
    values = simulate(tmp_path, GLITCH, "glitch.sp", old=0.49, new=0.5, up_peak=0, down_peak=0)
    assert values["impulse_nvs"] == pytest.approx(0, abs=1e-6)


def test_only_the_window_counts(tmp_path):
    # a triangle 3.9 us long runs past the 3 us window, and the part after 7 us is left out
    peak, base = 0.1, 3.9e-6
    values = simulate(tmp_path, GLITCH, "glitch.sp", up_peak=peak, up_base="3.9u", down_peak=0, down_base="100n")
    after = 4.001e-6 + base - 7e-6
    expected = triangle(peak, base) - 1e9 * (peak * after / (base / 2)) * after / 2
    assert values["impulse_up_nvs"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("up_ma, down_ma", [(3, -7), (-7, 3)])
def test_reference_peak_is_the_larger_pulse(tmp_path, up_ma, down_ma):
    values = simulate(tmp_path, GLITCH, "glitch.sp", up_ma=up_ma, down_ma=down_ma)
    load_ma = 1e3 / (10e3 + 2)
    assert values["iref_peak_ma"] == pytest.approx(max(abs(up_ma + load_ma), abs(down_ma + load_ma)), abs=0.005)


# linear edges: a leaving gate of 2 ns (reference) or 1 ns (ground) from 3.3 V, an entering gate of 2 ns
# (reference) or 4 ns (ground) to 3.3 V, the switch node at 0.98 V or 0 V, and 0.3 V over the lower terminal
def margins(made_up, made_down, bit):
    rise = {"up": made_up, "down": made_down}["up" if bit == 9 else "down"] + 2 * 0.3 / 3.3 - 1 * 3.0 / 3.3
    fall = ({"up": made_up, "down": made_down}["down" if bit == 9 else "up"] + 4 * 0.3 / 3.3
            - 2 * (3.3 - 0.3 - 0.98) / 3.3)
    return rise, fall


@pytest.mark.parametrize("odd, edge", [(5, "up"), (5, "down"), (9, "up"), (9, "down"), (0, "up")])
def test_margin_is_the_thinnest_bit_and_edge(tmp_path, odd, edge):
    thin = {"up": (1.0, 1.5), "down": (1.5, 1.0)}[edge]
    values = simulate(tmp_path, GLITCH, "glitch.sp", odd=odd, odd_made_up=f"{thin[0]}n", odd_made_down=f"{thin[1]}n")
    rise, fall = margins(*thin, odd)
    assert values[f"dead_rise_d{odd}"] == pytest.approx(rise, abs=0.005)
    assert values[f"dead_fall_d{odd}"] == pytest.approx(fall, abs=0.005)
    others = margins(1.5, 1.5, 3)
    assert values["bbm_margin_ns"] == pytest.approx(min(rise, fall, *others), abs=0.005)


def test_overlap_gives_a_negative_margin(tmp_path):
    values = simulate(tmp_path, GLITCH, "glitch.sp", odd=7, odd_made_up="0n", odd_made_down="1.5n")
    assert values["bbm_margin_ns"] == pytest.approx(margins(0, 1.5, 7)[1], abs=0.005)
    assert values["bbm_margin_ns"] < -0.5


@pytest.mark.parametrize("missing, figure", [("glitch_output.cir", "impulse_nvs"),
                                             ("glitch_reference.cir", "iref_peak_ma"),
                                             ("glitch_switches.cir", "bbm_margin_ns")])
def test_a_missing_waveform_fails(tmp_path, missing, figure):
    returncode, log = run_deck(tmp_path, [case for case in GLITCH if case != missing], "glitch.sp")
    assert failed(returncode, log)
    assert not re.search(rf"(?m)^{figure}\s*=", log), log[-2000:]


def test_a_garbled_waveform_fails(tmp_path):
    cases = ["glitch_output_garbled.cir", "glitch_reference.cir", "glitch_switches.cir"]
    returncode, log = run_deck(tmp_path, cases, "glitch.sp")
    assert failed(returncode, log)
    assert not re.search(r"(?m)^impulse_nvs\s*=", log), log[-2000:]
