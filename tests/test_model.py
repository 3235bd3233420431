import dataclasses

import numpy as np
import pytest

from lirladder import bench
from lirladder.estimate import NOISE_SEEDS
from lirladder.linearity import FIRST, SweepError, linearity
from lirladder.model import Model, figures
from lirladder.network import CODES, NETS

BAR = 0.4
AGREEMENT_BAR = 0.2
VREF = 1.0
OFFSET = 4e-3
GAIN_ERROR = 2e-3


@pytest.fixture(scope="module")
def planted(planted_units):
    """The planted ladder with switches that differ from leg to leg."""
    switches = np.linspace(36.0, 46.0, 10)
    return dataclasses.replace(planted_units, reference_switch=switches, ground_switch=switches[::-1].copy(),
                               arm_switch=np.linspace(19.0, 23.0, 9))


@pytest.fixture(scope="module")
def nets(planted):
    """Every net and the reference current at every code."""
    sweep = {name: np.empty(CODES) for name in NETS + ["iref"]}
    for code in range(CODES):
        volts, sweep["iref"][code] = planted.solve(code)
        for net in NETS:
            sweep[net][code] = volts[net]
    return sweep


@dataclasses.dataclass(frozen=True)
class Buffer:
    """An ideal buffer with an offset, a gain error, and a bend below the ladder's output at the knee's code
    that reaches bend_lsb at the ladder's output at code 32."""

    bend_lsb: float = 0.0
    offset: float = OFFSET
    gain_error: float = GAIN_ERROR
    knee: int = 100

    def __call__(self, volts, nets, gain):
        out = nets["OUT"]
        depth = np.clip((out[self.knee] - volts) / (out[self.knee] - out[FIRST]), 0.0, None)
        return self.offset + gain * (1 + self.gain_error) * volts + self.bend_lsb * lsb_of(nets, gain) * depth ** 2


def lsb_of(nets, gain):
    out = nets["OUT"]
    return gain * (out[-1] - out[FIRST]) / (CODES - 1 - FIRST)


def replica_inputs():
    """The replica's input in steps of one LSB, in the rows of the applied codes as the bench reads them:
    the sweep's index i applies the Gray code of i."""
    index = np.arange(CODES)
    inputs = np.empty(CODES)
    inputs[index ^ (index >> 1)] = VREF * index / CODES
    return inputs


def sweep_with(nets, gain, dac, replica=None):
    """The DAC's output through one buffer, and a replica buffer's own sweep, the same buffer unless given."""
    inputs = replica_inputs()
    return dict(nets, vout=dac(nets["OUT"], nets, gain), buffer_input=inputs,
                buffer_output=(replica or dac)(inputs, nets, gain))


def model_and_figures(sweep, gain):
    model = Model.from_sweep(sweep, VREF, 2.0, gain)
    return model, figures(model, sweep)


@pytest.fixture(scope="module")
def mild(nets):
    sweep = sweep_with(nets, 2, Buffer(-0.2))
    return (sweep, *model_and_figures(sweep, 2))


@pytest.fixture(scope="module")
def unbent(nets):
    return model_and_figures(sweep_with(nets, 1, Buffer()), 1)[1]


@pytest.fixture(scope="module")
def strong(nets):
    return model_and_figures(sweep_with(nets, 1, Buffer(-1.0)), 1)[1]


def test_model_rebuilds_a_bent_transfer(mild, nets):
    sweep, model, result = mild
    lsb = lsb_of(nets, 2)
    assert model.offset == pytest.approx(OFFSET, abs=1e-9)
    assert model.gain == pytest.approx(2 * (1 + GAIN_ERROR), rel=1e-9)
    assert np.max(np.abs(model.transfer()[FIRST:] - sweep["vout"][FIRST:])) / lsb < 1e-3
    assert result["agreement_lsb"] < 1e-3
    assert result["agreement_code_lsb"] < 1e-3
    assert result["replica_offset_mv"] == pytest.approx(OFFSET / 2 * 1e3, rel=1e-6)
    assert result["replica_gain_error_pct"] == pytest.approx(GAIN_ERROR * 100, rel=1e-6)
    assert result["ladder_error_lsb"] < 1e-3
    assert result["iref_model_peak_ua"] == pytest.approx(result["iref_peak_ua"], rel=1e-6)


def test_buffer_comes_from_the_replica_sweep(nets):
    # the replica differs from the DAC's own buffer in offset, gain and bend, and the model follows the replica
    replica = Buffer(-0.6, offset=-3e-3, gain_error=-1e-3)
    sweep = sweep_with(nets, 2, Buffer(-0.2), replica)
    model, result = model_and_figures(sweep, 2)
    out, lsb = nets["OUT"], lsb_of(nets, 2)
    assert model.offset == pytest.approx(-3e-3, abs=1e-9)
    assert model.gain == pytest.approx(2 * (1 - 1e-3), rel=1e-9)
    assert (model.buffer(out[FIRST]) - model.offset - model.gain * out[FIRST]) / lsb == pytest.approx(-0.6, abs=1e-3)
    assert np.max(np.abs(model.transfer() - replica(out, nets, 2))[FIRST:]) / lsb < 1e-3
    assert result["replica_offset_mv"] == pytest.approx(-1.5, rel=1e-6)
    assert result["replica_gain_error_pct"] == pytest.approx(-0.1, rel=1e-6)

    # only the bends differ after the endpoint fit, by 0.4 LSB at code 32 less the fit's tilt near code 100
    assert result["agreement_code_lsb"] == pytest.approx(0.4 * 923 / 991, abs=0.01)


def test_bent_transistors_fail_the_code_agreement(nets, unbent):
    # the DAC's own buffer bent -1 LSB at code 32 while its replica is straight; after the endpoint fit the
    # difference peaks near code 98 at 0.93 LSB
    result = model_and_figures(sweep_with(nets, 1, Buffer(-1.0), Buffer()), 1)[1]
    assert result["agreement_code_lsb"] > AGREEMENT_BAR
    assert result["agreement_code_lsb"] == pytest.approx(0.933, abs=0.01)
    assert unbent["agreement_code_lsb"] < 1e-3
    assert unbent["agreement_code_lsb"] < AGREEMENT_BAR
    assert result["est_error_lsb"] < BAR


@pytest.mark.parametrize("bumps, worst", [({500: 0.3, 700: -0.5}, 0.5), ({500: -0.3, 700: 0.5}, 0.5),
                                          ({500: 0.5, 700: -0.3}, 0.5), ({500: -0.5, 700: 0.3}, 0.5)])
def test_code_agreement_is_the_worst_code_of_either_sign(nets, bumps, worst):
    sweep = sweep_with(nets, 1, Buffer())
    lsb = linearity(sweep["vout"]).lsb
    vout = sweep["vout"].copy()
    for code, size in bumps.items():
        vout[code] += size * lsb
    result = model_and_figures(dict(sweep, vout=vout), 1)[1]
    assert result["agreement_code_lsb"] == pytest.approx(worst, abs=1e-3)


def test_agreement_on_peaks_misses_what_the_code_agreement_sees(nets):
    # the transistors' peak INL turned over at its own code keeps its magnitude and moves that code by twice it
    sweep = sweep_with(nets, 1, Buffer())
    transistors = linearity(sweep["vout"])
    peak, code = transistors.peak_inl
    vout = sweep["vout"].copy()
    vout[code] -= 2 * transistors.inl[code - FIRST] * transistors.lsb
    result = model_and_figures(dict(sweep, vout=vout), 1)[1]
    assert peak > 0.05
    assert result["agreement_lsb"] < 1e-3
    assert result["agreement_code_lsb"] == pytest.approx(2 * peak, abs=1e-3)


def test_unbent_transfer_is_estimated_within_the_bar(unbent, planted):
    units = np.r_[planted.upper, planted.lower, planted.arm, planted.termination[:2]]
    assert unbent["est_error_lsb"] < BAR
    assert unbent["est_noise_error_lsb"] < BAR
    assert unbent["agreement_lsb"] < 1e-3
    assert unbent["flagged_seeds"] == 0
    assert unbent["unit_mean_ohm"] == pytest.approx(20e3, rel=1e-3)
    assert unbent["unit_spread_pct"] == pytest.approx(np.std(units, ddof=1) / np.mean(units) * 100, rel=1e-6)


def test_strong_bend_in_both_buffers_fails_the_estimator_and_not_the_agreement(strong, unbent):
    # a buffer fault bends the DAC's buffer and its replica alike; the segments can't express a bend inside
    # the first MSB segment, while the model carries it from the replica
    assert strong["est_error_lsb"] > BAR
    assert strong["agreement_lsb"] < 1e-3
    assert strong["agreement_code_lsb"] < 1e-3
    assert strong["model_inl_lsb"] > unbent["model_inl_lsb"]
    assert strong["est_noise_error_lsb"] == pytest.approx(unbent["est_noise_error_lsb"], abs=0.05)


def test_bend_above_the_line_codes_is_carried(nets):
    # a buffer fault can bend the transfer up to code 300 and more, above the codes where the line is fitted
    bent = Buffer(-1.0, knee=300)
    model, result = model_and_figures(sweep_with(nets, 2, bent), 2)
    out, lsb = nets["OUT"], lsb_of(nets, 2)
    assert np.max(np.abs(model.transfer() - bent(out, nets, 2))[FIRST:]) / lsb < 1e-3
    assert result["agreement_code_lsb"] < 1e-3


def test_sweep_without_vout_is_refused(nets):
    sweep = sweep_with(nets, 1, Buffer())
    del sweep["vout"]
    with pytest.raises(SweepError, match="vout"):
        Model.from_sweep(sweep, VREF, 2.0, 1)


@pytest.mark.parametrize("name", ["buffer_input", "buffer_output"])
def test_sweep_without_the_replica_is_refused(nets, name):
    sweep = sweep_with(nets, 1, Buffer())
    del sweep[name]
    with pytest.raises(SweepError, match=name):
        Model.from_sweep(sweep, VREF, 2.0, 1)


def garble_nan(sweep):
    sweep["buffer_output"][37] = np.nan


def garble_short(sweep):
    sweep["buffer_input"], sweep["buffer_output"] = sweep["buffer_input"][:512], sweep["buffer_output"][:512]


def garble_half_span(sweep):
    sweep["buffer_input"] = sweep["buffer_input"] / 2


def garble_offset_span(sweep):
    # the input starts above the ladder's output at code 32
    sweep["buffer_input"] = sweep["buffer_input"] + 0.04


def garble_repeat(sweep):
    sweep["buffer_input"][5] = sweep["buffer_input"][4]


@pytest.mark.parametrize("garble, message", [(garble_nan, "not finite"), (garble_short, "1024 points"),
                                             (garble_half_span, "short of"), (garble_offset_span, "short of"),
                                             (garble_repeat, "repeats")])
def test_garbled_replica_sweep_is_refused(nets, garble, message):
    sweep = sweep_with(nets, 1, Buffer())
    sweep = {name: np.array(values, dtype=float) for name, values in sweep.items()}
    garble(sweep)
    with pytest.raises(SweepError, match=message):
        Model.from_sweep(sweep, VREF, 2.0, 1)


def write_sweep(path, nets, replica=True):
    """A wrdata file of the bench with every column it reads, in code order."""
    sweep = sweep_with(nets, 1, Buffer())
    columns = {"code": np.arange(CODES, dtype=float), "vout": sweep["vout"], "vsource#branch": -sweep["iref"]}
    columns.update({bench.vector(net): sweep[net] for net in NETS})
    if replica:
        columns["replica_in"], columns["replica_out"] = sweep["buffer_input"], sweep["buffer_output"]
    names = list(columns)
    rows = ["v-sweep " + " ".join(names)]
    rows += [" ".join([f"{code:d}"] + [f"{columns[name][code]:.12g}" for name in names]) for code in range(CODES)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_bench_reads_the_replica_sweep(tmp_path, nets):
    sweep = bench.sweep_of(bench.read_sweep(write_sweep(tmp_path / "sweep.txt", nets)))
    model = Model.from_sweep(sweep, VREF, 2.0, 1)
    assert model.offset == pytest.approx(OFFSET, abs=1e-9)


def test_bench_without_the_replica_sweep_fails(tmp_path, nets):
    columns = bench.read_sweep(write_sweep(tmp_path / "sweep.txt", nets, replica=False))
    with pytest.raises(bench.BenchError, match="replica_in"):
        bench.sweep_of(columns)


def test_flagged_seeds_are_counted_and_scored(nets):
    # a bend this deep leaves a residual above twice the noise in every fit
    result = model_and_figures(sweep_with(nets, 1, Buffer(-40.0)), 1)[1]
    assert result["flagged_seeds"] == len(NOISE_SEEDS)
    assert result["flagged_free_seeds"] == len(NOISE_SEEDS)
    assert np.isfinite(result["est_error_lsb"]) and result["est_error_lsb"] > BAR
