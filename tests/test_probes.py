import numpy as np
import pytest

from lirladder import probes
from lirladder.branches import SOLUTION_CODES
from lirladder.network import BITS, CODES, NETS, Ladder, node


def _ladder():
    rng = np.random.default_rng(7)
    base = Ladder.uniform(switch=23.0)
    return Ladder(base.upper * (1 + 1e-3 * rng.normal(size=BITS)), base.lower * (1 + 1e-3 * rng.normal(size=BITS)),
                  base.arm * (1 + 1e-3 * rng.normal(size=BITS - 1)), np.linspace(11.0, 14.0, BITS - 1),
                  np.linspace(23.0, 24.0, BITS), np.linspace(22.5, 23.5, BITS), (20010.0, 19990.0, 23.2))


def _netlist():
    lines = [".subckt ladder VDD VSS VREF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 OUT",
             "XR1 n0 term_mid VSS rppd w=5e-6 l=384.8e-6 m=1 b=0", "XR2 term_mid term_sw VSS rppd w=5e-6 l=384.8e-6 m=1 b=0",
             "XM1 term_sw VDD VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6 m=1"]
    for k in range(BITS):
        lines += [f"XR{10 + 3 * k} {node(k)} leg{k}_mid VSS rppd w=5e-6", f"XR{11 + 3 * k} leg{k}_mid s{k} VSS rppd w=5e-6",
                  f"XM{10 + 4 * k} VREF d{k}_t s{k} VSS sg13_hv_nmos w=86.4u", f"XM{11 + 4 * k} s{k} d{k}_b VSS VSS sg13_hv_nmos w=60u"]
        if k < BITS - 1:
            lines += [f"XR{12 + 3 * k} {node(k)} arm{k} VSS rppd w=5e-6",
                      f"XM{12 + 4 * k} arm{k} VDD {node(k + 1)} VSS sg13_hv_nmos w=60u",
                      f"XM{13 + 4 * k} arm{k} VDD {node(k + 1)} VSS sg13_hv_nmos w=60u"]
    lines += ["x1 VDD VSS D0 d0_t d0_b bbmdriver", ".ends ladder", ".subckt buffer A B", "XM1 A B A A sg13_hv_pmos", ".ends"]
    return "\n".join(lines)


def _probed_sweep(ladder, branches):
    """Net voltages and device readings as the schematic bench would save them."""
    sweep = {net: np.full(CODES, np.nan) for net in NETS}
    sweep["vout"] = np.full(CODES, np.nan)
    columns = {probes.vector(i, m): np.full(CODES, np.nan) for devices in branches.values() for i, _, m in devices}
    for code in SOLUTION_CODES:
        volts, _ = ladder.solve(code)
        volts["VSS"] = 0.0
        for net in NETS:
            sweep[net][code] = volts[net]
        for (field, index), devices in branches.items():
            ohms = ladder.termination[index] if field == "termination" else getattr(ladder, field)[index]
            for instance, nets, model in devices:
                if model == "rppd":
                    columns[probes.vector(instance, model)][code] = ohms
                    continue
                drain, source = (next(net for net in NETS + ["VSS"] if net.lower() == end) for end in (nets[0], nets[2]))
                # the pair of an arm shares its current, and the kit reports the magnitude
                share = len(devices)
                columns[probes.vector(instance, model)][code] = abs(volts[drain] - volts[source]) / ohms / share
    return sweep, columns


def test_every_branch_gets_its_devices():
    branches = probes.assign(probes.ladder_devices(_netlist()))
    assert len(branches) == len(probes.BRANCHES) == 61
    assert len(branches["arm_switch", 3]) == 2
    assert [device[0] for device in branches["reference_switch", 0]] == ["xm10"]


def test_probes_read_back_the_branches():
    ladder = _ladder()
    branches = probes.assign(probes.ladder_devices(_netlist()))
    probed = probes.probed_ohms(branches, *reversed(_probed_sweep(ladder, branches)))
    assert probed["upper", 9] == pytest.approx(ladder.upper[9], rel=1e-9)
    assert probed["arm_switch", 0] == pytest.approx(11.0, rel=1e-6)
    assert probed["reference_switch", 9] == pytest.approx(24.0, rel=1e-6)
    assert probes.compare(ladder, probed) == pytest.approx((0.0, 0.0), abs=1e-4)


def test_a_wrong_switch_shows_in_the_comparison():
    ladder = _ladder()
    branches = probes.assign(probes.ladder_devices(_netlist()))
    probed = probes.probed_ohms(branches, *reversed(_probed_sweep(ladder, branches)))
    probed["ground_switch", 4] *= 2
    units, switches = probes.compare(ladder, probed)
    assert units < 1e-4
    assert switches == pytest.approx(50.0, rel=1e-3)


def test_a_device_off_the_ladder_is_refused():
    with pytest.raises(ValueError, match="no ladder branch"):
        probes.assign(probes.ladder_devices(_netlist().replace("XR1 n0 term_mid", "XR1 n0 n5")))
