"""Nodal solution of the R-2R ladder with its switches and the reference source."""

import dataclasses

import numpy as np

BITS = 10
CODES = 2 ** BITS
UNIT = 20e3

# nets as the layout labels them, VREF being the reference pin behind the source resistance
NETS = ([f"n{k}" for k in range(BITS - 1)] + ["OUT"]
        + [f"leg{k}_mid" for k in range(BITS)] + [f"s{k}" for k in range(BITS)]
        + [f"arm{k}" for k in range(BITS - 1)] + ["term_mid", "term_sw", "VREF"])


def node(k):
    """Ladder node of bit k, where leg k and arm k meet."""
    return "OUT" if k == BITS - 1 else f"n{k}"


@dataclasses.dataclass(frozen=True)
class Ladder:
    """Branch resistances in ohms, one entry a bit (arms: bits 0 to 8)."""

    upper: np.ndarray
    lower: np.ndarray
    arm: np.ndarray
    arm_switch: np.ndarray
    reference_switch: np.ndarray
    ground_switch: np.ndarray
    termination: tuple
    source: float = 2.0
    vref: float = 1.0

    @classmethod
    def uniform(cls, unit=UNIT, switch=0.0, source=2.0, vref=1.0):
        """Equal units, and switches of equal on-resistance (the arm's two in parallel)."""
        legs, arms = np.full(BITS, float(unit)), np.full(BITS - 1, float(unit))
        return cls(legs, legs.copy(), arms, np.full(BITS - 1, switch / 2), np.full(BITS, float(switch)),
                   np.full(BITS, float(switch)), (float(unit), float(unit), float(switch)), source, vref)

    def branches(self, code):
        """(from net, to net, ohms) of every conducting branch at a code; VSS is ground."""
        upper_term, lower_term, switch_term = self.termination
        rows = [("n0", "term_mid", upper_term), ("term_mid", "term_sw", lower_term), ("term_sw", "VSS", switch_term)]
        for k in range(BITS):
            rows += [(node(k), f"leg{k}_mid", self.upper[k]), (f"leg{k}_mid", f"s{k}", self.lower[k])]
            if code >> k & 1:
                rows.append((f"s{k}", "VREF", self.reference_switch[k]))
            else:
                rows.append((f"s{k}", "VSS", self.ground_switch[k]))
        for k in range(BITS - 1):
            rows += [(node(k), f"arm{k}", self.arm[k]), (f"arm{k}", node(k + 1), self.arm_switch[k])]
        return rows

    def solve(self, code):
        """Net voltages at a code, and the current drawn from the reference source."""
        index = {net: i for i, net in enumerate(NETS)}
        conductance = np.zeros((len(NETS), len(NETS)))
        injected = np.zeros(len(NETS))

        # zero-ohm branches get a milliohm, which keeps the matrix well conditioned
        for start, end, ohms in self.branches(code):
            g = 1.0 / max(float(ohms), 1e-3)
            for a, b in ((start, end), (end, start)):
                if a != "VSS":
                    conductance[index[a], index[a]] += g
                    if b != "VSS":
                        conductance[index[a], index[b]] -= g
        source_g = 1.0 / max(float(self.source), 1e-3)
        conductance[index["VREF"], index["VREF"]] += source_g
        injected[index["VREF"]] = self.vref * source_g

        volts = np.linalg.solve(conductance, injected)
        current = (self.vref - volts[index["VREF"]]) * source_g
        return dict(zip(NETS, volts)), current

    def transfer(self):
        """Output voltage and reference current at every code."""
        output, current = np.empty(CODES), np.empty(CODES)
        for code in range(CODES):
            volts, current[code] = self.solve(code)
            output[code] = volts["OUT"]
        return output, current
