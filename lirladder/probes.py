"""Branch resistances read from the schematic ladder's own devices, to check the current-law solution."""

import dataclasses

import numpy as np

from lirladder.branches import SOLUTION_CODES
from lirladder.network import BITS, node

PREFIX = "xdut.xcore.xladder"
MODELS = ("rppd", "sg13_hv_nmos", "sg13_hv_pmos")


def ladder_devices(netlist_text):
    """(instance, nets, model) of every device in the ladder's .subckt, names in lower case."""
    devices, inside = [], False
    for line in netlist_text.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == "ladder":
            inside = True
        elif words[0] == ".ends" and inside:
            break
        elif inside and words[0].startswith("x"):
            models = [word for word in words if word in MODELS]
            if models:
                devices.append((words[0], tuple(words[1:words.index(models[0])]), models[0]))
    return devices


def _branch_names():
    """Ladder field and index of every branch, by the unordered pair of nets it joins."""
    names = {frozenset(("n0", "term_mid")): ("termination", 0), frozenset(("term_mid", "term_sw")): ("termination", 1),
             frozenset(("term_sw", "vss")): ("termination", 2)}
    for k in range(BITS):
        names[frozenset((node(k).lower(), f"leg{k}_mid"))] = ("upper", k)
        names[frozenset((f"leg{k}_mid", f"s{k}"))] = ("lower", k)
        names[frozenset((f"s{k}", "vref"))] = ("reference_switch", k)
        names[frozenset((f"s{k}", "vss"))] = ("ground_switch", k)
    for k in range(BITS - 1):
        names[frozenset((node(k).lower(), f"arm{k}"))] = ("arm", k)
        names[frozenset((f"arm{k}", node(k + 1).lower()))] = ("arm_switch", k)
    return names


BRANCHES = _branch_names()


def assign(devices):
    """Devices of each branch: resistors by their two ends, transistors by drain and source."""
    branches = {}
    for instance, nets, model in devices:
        ends = frozenset(nets[:2]) if model == "rppd" else frozenset((nets[0], nets[2]))
        if ends not in BRANCHES:
            raise ValueError(f"{instance} joins {sorted(ends)}, which is no ladder branch")
        branches.setdefault(BRANCHES[ends], []).append((instance, nets, model))
    if len(branches) != len(BRANCHES):
        raise ValueError(f"{len(BRANCHES) - len(branches)} ladder branches have no device")
    return branches


def vector(instance, model):
    """Saved quantity of a device: a unit's dc resistance or a transistor's drain current."""
    if model == "rppd":
        return f"@n.{PREFIX}.{instance}.nr1[r_dc]"
    return f"@n.{PREFIX}.{instance}.n{model}[ide]"


def save_lines(branches):
    return [f".save {vector(instance, model)}" for devices in branches.values() for instance, _, model in devices]


def _conducts(field, index, code):
    if field == "reference_switch":
        return bool(code >> index & 1)
    if field == "ground_switch":
        return not code >> index & 1
    return True


def probed_ohms(branches, columns, sweep, codes=SOLUTION_CODES):
    """Mean resistance of each branch over the codes where it conducts, from the device probes."""
    volts = {net.lower(): values for net, values in sweep.items()}
    volts["vss"] = np.zeros_like(sweep["vout"])
    ohms = {}
    for (field, index), devices in branches.items():
        on = [code for code in codes if _conducts(field, index, code)]
        if devices[0][2] == "rppd":
            # series units of one branch add, and each reads its own resistance
            ohms[field, index] = float(np.mean([sum(columns[vector(i, m)][code] for i, _, m in devices) for code in on]))
            continue

        # parallel transistors share the voltage across them and their drain currents add. The kit's transistor
        # reports its drain current after swapping drain and source where the voltage reverses, so magnitudes are
        # used, and an arm's current passes through zero, so the ratio is fitted over every code and not averaged.
        drain, source = devices[0][1][0], devices[0][1][2]
        across = np.abs([volts[drain][code] - volts[source][code] for code in on])
        current = np.abs([sum(columns[vector(i, m)][code] for i, _, m in devices) for code in on])
        ohms[field, index] = float(np.dot(across, current) / np.dot(current, current))
    return ohms


def probed_ladder(ladder, probed):
    """The solved ladder with every branch replaced by its probed resistance."""
    fields = {name: np.array(getattr(ladder, name), dtype=float)
              for name in ("upper", "lower", "arm", "arm_switch", "reference_switch", "ground_switch")}
    termination = list(ladder.termination)
    for (field, index), ohms in probed.items():
        if field == "termination":
            termination[index] = ohms
        else:
            fields[field][index] = ohms
    return dataclasses.replace(ladder, termination=tuple(termination), **fields)


def compare(ladder, probed):
    """Largest relative difference, in percent, of the solved units and of the solved switches."""
    units, switches = [], []
    for (field, index), ohms in probed.items():
        solved = ladder.termination[index] if field == "termination" else getattr(ladder, field)[index]
        is_unit = field in ("upper", "lower", "arm") or (field == "termination" and index < 2)
        (units if is_unit else switches).append(abs(float(solved) / ohms - 1) * 100)
    return max(units), max(switches)
