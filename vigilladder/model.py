"""Error and noise model of the differential ternary R-2R ladder.

Leg k of ladder s (P or N) at level L, the termination as a ninth leg held at VCM:

    R_leg[s, k, L] = R_units[s, k] + R_switch[s, k, L] + (T[s, k] - 8) * r

R_units is the sum of the leg's res_high_po segments, R_switch the switch's on-resistance
at that level (with the trim path at code 8 on the trimmed legs of segments 1 and 2), T the
leg's trim code and r the trim step (zero term on untrimmed legs). Each series unit is
the sum of its two segments. VREFH and VREFL are sources behind their 1 kOhm, loaded by
the ladders and by the VCM buffer's own draw; VCM is a source V_CM behind R_CM. Nodal
analysis of both ladders and the three reference nodes,

    G v = i,

gives V(OUTP) - V(OUTN) at every code.

Noise: every resistor R_j of the network (legs, series units, the reference and VCM
source resistances) is a current source of density 4 k T / R_j across its ends. With the
loads C on the nodes, Y(f) = G + j 2 pi f C, and the adjoint solve Y z = e_OUTP - e_OUTN
gives each resistor's transimpedance Z_j = z[a_j] - z[b_j] to the differential output:

    S(f) = sum_j 4 k T / R_j |Z_j(f)|^2,    v_n = sqrt(integral of S from 1 Hz to 1 MHz).

A switch's channel in triode at zero drain voltage makes 4 k T / R_on, so a leg's noise is
that of its whole resistance.
"""

import json
import math
from pathlib import Path

import numpy as np

from . import coding, linearity, trim

BOLTZMANN = 1.380649e-23
SIDES = ("p", "n")
LEGS = coding.LEGS + 1
TRIMMED = {"T1P": (0, 0), "T1N": (1, 0), "T2P": (0, 1), "T2N": (1, 1)}
LOAD_FARAD = 2e-12
VCM_FARAD = 1e-12
LOW_HZ, HIGH_HZ = 1.0, 1e6

# nodes: P ladder 0 to 7 (0 is OUTP), N ladder 8 to 15, then VREFH, VCM and VREFL
NODE_COUNT = 2 * coding.LEGS + 3
PIN = {coding.HIGH: 2 * coding.LEGS, coding.MID: 2 * coding.LEGS + 1, coding.LOW: 2 * coding.LEGS + 2}
OUTP, OUTN = 0, coding.LEGS

FIELDS = ("units", "series", "switch", "trim_step", "vrefh", "vrefl", "source_ohm",
          "draw_high", "draw_low", "vcm", "vcm_ohm")


def level_index(level):
    """Column of a level in the switch table: HIGH, MID, LOW."""
    return 1 - level


def pin_of(level):
    return PIN[coding.MID] - np.asarray(level)


def digit_table(codes):
    """Levels of the nine legs of both ladders, shape (codes, 2, 9); N mirrors P, the termination sits at VCM."""
    table = np.zeros((len(codes), 2, LEGS), dtype=int)
    for row, code in enumerate(codes):
        digits = np.array(coding.digits(code))
        table[row, 0, :coding.LEGS] = digits
        table[row, 1, :coding.LEGS] = -digits
    return table


class Die:
    """Parameters of one die at one supply and temperature.

    units: (2, 9) ohms of each leg's segments; series: (2, 7) ohms; switch: (2, 9, 3) ohms
    at HIGH, MID and LOW; trim_step: ohms a code; draw_high and draw_low: amperes that the
    VCM buffer takes from VREFH and gives into VREFL.
    """

    def __init__(self, units, series, switch, trim_step, vrefh, vrefl, source_ohm=1e3,
                 draw_high=0.0, draw_low=0.0, vcm=None, vcm_ohm=0.0):
        self.units = _array(units, (2, LEGS), "units")
        self.series = _array(series, (2, coding.LEGS - 1), "series")
        self.switch = _array(switch, (2, LEGS, 3), "switch")
        self.trim_step = float(trim_step)
        self.vrefh, self.vrefl = float(vrefh), float(vrefl)
        self.source_ohm = float(source_ohm)
        self.draw_high, self.draw_low = float(draw_high), float(draw_low)
        self.vcm = (self.vrefh + self.vrefl) / 2 if vcm is None else float(vcm)
        self.vcm_ohm = float(vcm_ohm)
        if np.any(self.units <= 0) or np.any(self.series <= 0) or np.any(self.switch < 0):
            raise ValueError("a resistance of the die is not positive")
        if self.source_ohm < 0 or self.vcm_ohm < 0 or not self.vrefh > self.vrefl:
            raise ValueError("the references or VCM source are not physical")

    @classmethod
    def from_dict(cls, values):
        missing = [name for name in FIELDS if name not in values]
        if missing:
            raise ValueError(f"the die's parameters lack {missing[0]}")
        return cls(**{name: values[name] for name in FIELDS})

    def to_dict(self):
        return {name: (value.tolist() if isinstance(value, np.ndarray) else value)
                for name, value in ((name, getattr(self, name)) for name in FIELDS)}

    def legs(self, codes, trims=None):
        """Leg resistances at each code, shape (codes, 2, 9), and the level of each leg."""
        levels = digit_table(codes)
        sides, legs = np.arange(2)[None, :, None], np.arange(LEGS)[None, None, :]
        ohms = self.units[None] + self.switch[sides, legs, level_index(levels)]
        for leg, (side, k) in TRIMMED.items():
            code = trim.NOMINAL if trims is None else trims[leg]
            ohms[:, side, k] += (code - trim.NOMINAL) * self.trim_step
        return ohms, levels

    def conductance(self, codes, trims=None):
        """Nodal matrix G and source vector i for each code."""
        ohms, levels = self.legs(codes, trims)
        count = len(codes)
        matrix = np.zeros((count, NODE_COUNT, NODE_COUNT))
        rhs = np.zeros((count, NODE_COUNT))
        rows = np.arange(count)
        for side in range(2):
            offset = side * coding.LEGS
            for k, ohm in enumerate(self.series[side]):
                _join(matrix, rows, offset + k, offset + k + 1, np.full(count, 1 / ohm))
            for k in range(LEGS):
                node = offset + min(k, coding.LEGS - 1)
                _join(matrix, rows, np.full(count, node), pin_of(levels[:, side, k]), 1 / ohms[:, side, k])
        for node, volts, ohms, current in self.sources():
            if ohms > 0:
                matrix[:, node, node] += 1 / ohms
                rhs[:, node] += volts / ohms + current
            else:
                matrix[:, node, :] = 0
                matrix[:, node, node] = 1
                rhs[:, node] = volts
        return matrix, rhs

    def sources(self):
        """(node, volts, series ohms, current injected) of VREFH, VREFL and VCM; zero ohms holds the node."""
        return ((PIN[coding.HIGH], self.vrefh, self.source_ohm, -self.draw_high),
                (PIN[coding.LOW], self.vrefl, self.source_ohm, self.draw_low),
                (PIN[coding.MID], self.vcm, self.vcm_ohm, 0.0))

    def transfer(self, codes=range(256), trims=None):
        """V(OUTP) - V(OUTN) at each code."""
        codes = list(codes)
        matrix, rhs = self.conductance(codes, trims)
        volts = np.linalg.solve(matrix, rhs[..., None])[..., 0]
        return volts[:, OUTP] - volts[:, OUTN]

    def resistors(self, code, trims=None):
        """Every resistor of the network at one code as (node a, node b, ohms); node -1 is ground."""
        ohms, levels = self.legs([code], trims)
        found = []
        for side in range(2):
            offset = side * coding.LEGS
            found += [(offset + k, offset + k + 1, ohm) for k, ohm in enumerate(self.series[side])]
            for k in range(LEGS):
                found.append((offset + min(k, coding.LEGS - 1), int(pin_of(levels[0, side, k])), ohms[0, side, k]))
        return found + [(node, -1, ohms) for node, _, ohms, _ in self.sources() if ohms > 0]

    def noise(self, code, celsius, trims=None, load=LOAD_FARAD, vcm_load=VCM_FARAD):
        """rms differential output noise from LOW_HZ to HIGH_HZ at one code, in volts."""
        capacitors = [(OUTP, load), (OUTN, load), (PIN[coding.MID], vcm_load)]
        grounded = [node for node, _, ohms, _ in self.sources() if ohms == 0]
        return integrated_noise(self.resistors(code, trims), capacitors, NODE_COUNT, (OUTP, OUTN),
                                celsius + 273.15, grounded)


def _join(matrix, rows, i, j, g):
    np.add.at(matrix, (rows, i, i), g)
    np.add.at(matrix, (rows, j, j), g)
    np.add.at(matrix, (rows, i, j), -g)
    np.add.at(matrix, (rows, j, i), -g)


def _array(values, shape, name):
    array = np.asarray(values, dtype=float)
    if array.shape != shape:
        raise ValueError(f"{name} has shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not a number")
    return array


def noise_density(resistors, capacitors, size, output, kelvin, frequencies, grounded=()):
    """Density in V^2/Hz of V(output[0]) - V(output[1]) from each resistor's 4kTR, at each frequency."""
    conductance = np.zeros((size, size))
    for a, b, ohms in resistors:
        for i, j in ((a, a), (b, b)):
            if i >= 0:
                conductance[i, j] += 1 / ohms
        if a >= 0 and b >= 0:
            conductance[a, b] -= 1 / ohms
            conductance[b, a] -= 1 / ohms
    capacitance = np.zeros(size)
    for node, farads in capacitors:
        capacitance[node] += farads
    keep = [node for node in range(size) if node not in set(grounded)]
    index = {node: position for position, node in enumerate(keep)}
    admittance = (conductance[np.ix_(keep, keep)][None]
                  + 2j * np.pi * np.asarray(frequencies)[:, None, None] * np.diag(capacitance[keep])[None])
    excitation = np.zeros(len(keep))
    excitation[index[output[0]]] += 1
    if output[1] is not None:
        excitation[index[output[1]]] -= 1
    adjoint = np.linalg.solve(admittance, np.broadcast_to(excitation, (len(frequencies), len(keep)))[..., None])[..., 0]
    adjoint = np.concatenate([adjoint, np.zeros((len(frequencies), 1))], axis=1)
    density = np.zeros(len(frequencies))
    for a, b, ohms in resistors:
        gain = adjoint[:, index.get(a, -1)] - adjoint[:, index.get(b, -1)]
        density += 4 * BOLTZMANN * kelvin / ohms * np.abs(gain) ** 2
    return density


def integrated_noise(resistors, capacitors, size, output, kelvin, grounded=(), points_per_decade=60):
    """rms of the density from LOW_HZ to HIGH_HZ, trapezoids on a logarithmic grid."""
    decades = math.log10(HIGH_HZ / LOW_HZ)
    frequencies = np.logspace(math.log10(LOW_HZ), math.log10(HIGH_HZ), int(decades * points_per_decade) + 1)
    density = noise_density(resistors, capacitors, size, output, kelvin, frequencies, grounded)
    return math.sqrt(np.sum(np.diff(frequencies) * (density[1:] + density[:-1]) / 2))


def figures(curve):
    """Worst DNL and INL magnitudes of a transfer curve, in LSB."""
    return abs(linearity.worst(linearity.dnl(curve))), abs(linearity.worst(linearity.inl(curve)))


def trimmed(at_trim, at_corner):
    """Production trim of a die: measured at the trim setting with every trim at 8, judged at the corner.

    Returns the trim codes and (DNL, INL) before and after trim at the corner.
    """
    measured = dict(zip(trim.CODES, at_trim.transfer(trim.CODES)))
    codes, _ = trim.solve(measured)
    before = figures(at_corner.transfer())
    after = figures(at_corner.transfer(trims=codes))
    return codes, before, after


def load(path):
    """Parameters that the model bench wrote: the die at the corner and at the trim setting."""
    try:
        values = json.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error.msg}") from None
    if not isinstance(values, dict) or "corner" not in values or "trim" not in values:
        raise ValueError(f"{path} lacks the die at the corner or at the trim setting")
    return values
