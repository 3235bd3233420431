"""Branch resistances of the ladder, solved by Kirchhoff's current law from its net voltages and the reference current."""

import math

import numpy as np

from lirladder.linearity import SweepError
from lirladder.network import BITS, NETS, Ladder

# zero and full scale, every bit alone and every bit cleared alone
SOLUTION_CODES = ((0, 2 ** BITS - 1) + tuple(1 << k for k in range(BITS))
                  + tuple((2 ** BITS - 1) ^ (1 << k) for k in range(BITS)))

# one column a branch, in the order of the Ladder fields
FIELDS = (("upper", BITS), ("lower", BITS), ("arm", BITS - 1), ("arm_switch", BITS - 1),
          ("reference_switch", BITS), ("ground_switch", BITS), ("termination", 3))


def _columns():
    start, columns = 0, {}
    for name, count in FIELDS:
        columns[name] = np.arange(start, start + count)
        start += count
    return columns, start


COLUMNS, UNKNOWNS = _columns()

# a ladder whose branch values are column numbers, so that the topology comes from network.Ladder
_NUMBERED = Ladder(*(COLUMNS[name] for name, _ in FIELDS[:-1]), tuple(COLUMNS["termination"]))
_ROW = {net: i for i, net in enumerate(NETS)}

# one plain solution and two weighed by voltage
PASSES = 3


def _stamps(code):
    """(row of the start net, row of the end net, column) of every branch at a code, None being VSS."""
    return [(_ROW.get(start), _ROW.get(end), int(column)) for start, end, column in _NUMBERED.branches(code)]


def equations(sweep, codes=SOLUTION_CODES):
    """Current balance at every net and code: matrix on the conductances, and the current fed in."""
    for name in NETS + ["iref"]:
        if name not in sweep:
            raise SweepError(f"the sweep has no {name}")
    matrix = np.zeros((len(codes), len(NETS), UNKNOWNS))
    currents = np.zeros((len(codes), len(NETS)))

    for block, code in enumerate(codes):
        volts = np.array([float(sweep[net][code]) for net in NETS] + [0.0])
        reference = float(sweep["iref"][code])
        if not (np.all(np.isfinite(volts)) and math.isfinite(reference)):
            raise SweepError(f"the sweep is not finite at code {code}")

        # a branch carries g (Va - Vb) out of its start net a and into its end net b, and row -1 reads VSS
        for start, end, column in _stamps(code):
            across = volts[-1 if start is None else start] - volts[-1 if end is None else end]
            if start is not None:
                matrix[block, start, column] += across
            if end is not None:
                matrix[block, end, column] -= across
        currents[block, _ROW["VREF"]] = reference
    return matrix, currents


def _nodal(code, conductance, source=None):
    nodal = np.zeros((len(NETS), len(NETS)))
    for start, end, column in _stamps(code):
        for a, b in ((start, end), (end, start)):
            if a is not None:
                nodal[a, a] += conductance[column]
                if b is not None:
                    nodal[a, b] -= conductance[column]
    if source is not None:
        nodal[_ROW["VREF"], _ROW["VREF"]] += 1 / max(float(source), 1e-3)
    return nodal


def _input_conductance(code, conductance):
    """Conductance of the ladder seen from VREF at a code."""
    nodal = _nodal(code, conductance)
    pin = _ROW["VREF"]
    rest = [row for row in range(len(NETS)) if row != pin]
    inner = np.linalg.solve(nodal[np.ix_(rest, rest)], -nodal[rest, pin])
    return float(nodal[pin, pin] + nodal[pin, rest] @ inner)


def _least_squares(matrix, currents, codes):
    # columns scaled to unit norm, since units and switches differ by a factor of 500 in conductance
    norms = np.linalg.norm(matrix, axis=0)
    if not np.all(norms > 0):
        raise SweepError(f"the codes {', '.join(map(str, codes))} leave a branch without current")
    solution, _, rank, _ = np.linalg.lstsq(matrix / norms, currents, rcond=None)
    if rank < UNKNOWNS:
        raise SweepError(f"the codes {', '.join(map(str, codes))} fix only {rank} of {UNKNOWNS} branches")
    conductance = solution / norms
    if not np.all(conductance > 0):
        column = int(np.argmin(conductance))
        name = next(name for name, _ in FIELDS if column in COLUMNS[name])
        raise SweepError(f"the {name} branch {column - COLUMNS[name][0]} solves to a conductance of "
                         f"{conductance[column]:.3g} S, which no resistor has")
    return conductance


def solve(sweep, vref, source, codes=SOLUTION_CODES):
    """Ladder whose branch resistances best explain the net voltages and reference current at the given codes."""
    matrix, currents = equations(sweep, codes)
    conductance = _least_squares(matrix.reshape(-1, UNKNOWNS), currents.ravel(), codes)

    # A switch passes 25 uA on about 1 mV, so an error of a microvolt there weighs as much in its
    # current balance as a 0.1 % error in a unit. Each code's rows are therefore mapped back to net
    # voltages through the inverse nodal matrix of the last solution, which weighs every net alike.
    for _ in range(PASSES - 1):
        weights = [np.linalg.inv(_nodal(code, conductance, source)) for code in codes]
        conductance = _least_squares(np.concatenate([w @ m for w, m in zip(weights, matrix)]),
                                     np.concatenate([w @ c for w, c in zip(weights, currents)]), codes)

    # Weighed by voltage, the common scale rests on the 50 uV drop across the source alone. It is
    # taken instead from the reference current against the pin voltage and the ladder's input conductance.
    drawn = np.array([float(sweep["iref"][code]) for code in codes])
    expected = np.array([float(sweep["VREF"][code]) * _input_conductance(code, conductance) for code in codes])
    conductance *= (drawn @ expected) / (expected @ expected)

    ohms = 1 / conductance
    fields = {name: ohms[COLUMNS[name]] for name, _ in FIELDS}
    fields["termination"] = tuple(float(value) for value in fields["termination"])
    return Ladder(**fields, source=float(source), vref=float(vref))
