"""Ideal resistor network of the differential ternary R-2R ladder."""

import numpy as np

from . import coding

UNIT_OHM = 250e3
LEVEL_VOLTS = {coding.HIGH: 1.5, coding.MID: 0.9, coding.LOW: 0.3}


class Ladder:
    """One ladder: nodes 1 (output) to 8, a 2R leg at each node, R between nodes, 2R termination at node 8."""

    def __init__(self, unit=UNIT_OHM, legs=None, series=None, termination=None):
        self.legs = np.full(coding.LEGS, 2 * unit) if legs is None else np.asarray(legs, dtype=float)
        self.series = np.full(coding.LEGS - 1, unit) if series is None else np.asarray(series, dtype=float)
        self.termination = 2 * unit if termination is None else float(termination)

    def output(self, leg_volts, termination_volts):
        size = coding.LEGS
        conductance = np.zeros((size, size))
        current = np.zeros(size)
        for k in range(size):
            conductance[k, k] += 1 / self.legs[k]
            current[k] += leg_volts[k] / self.legs[k]
        for k in range(size - 1):
            g = 1 / self.series[k]
            conductance[k, k] += g
            conductance[k + 1, k + 1] += g
            conductance[k, k + 1] -= g
            conductance[k + 1, k] -= g
        conductance[-1, -1] += 1 / self.termination
        current[-1] += termination_volts / self.termination
        return float(np.linalg.solve(conductance, current)[0])


def differential(code, positive, negative, levels=LEVEL_VOLTS):
    """V(OUTP) - V(OUTN) for a code; the negative ladder receives the mirrored digits."""
    digits = coding.digits(code)
    mid = levels[coding.MID]
    outp = positive.output([levels[d] for d in digits], mid)
    outn = negative.output([levels[-d] for d in digits], mid)
    return outp - outn


def transfer(positive, negative, codes=range(256), levels=LEVEL_VOLTS):
    return np.array([differential(code, positive, negative, levels) for code in codes])
