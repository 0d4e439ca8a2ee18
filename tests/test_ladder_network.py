from pathlib import Path

import numpy as np
import pytest

from vigilladder import coding, ladder_network

CORE = Path(__file__).resolve().parents[1] / "spice" / "vl_ladder_core.spice"
VREFH, VREFL, VCM, VCM_OHM = 1.5, 0.3, 0.9, 200.0
LSB = 2 * (VREFH - VREFL) / 256


class Network:
    """A linear die: each leg a conductance to its level's pin plus a fixed offset current into its ladder node."""

    def __init__(self, topology, offset_amps, seed=1):
        random = np.random.default_rng(seed)
        self.topology = topology
        self.leg = {side: [[1 / (5e5 * (1 + 0.002 * random.standard_normal())) for _ in names]
                           for names in ladder["legs"]] for side, ladder in topology.sides.items()}
        self.series = {side: [1 / (2.5e5 * (1 + 0.002 * random.standard_normal())) for _ in ladder["series"]]
                       for side, ladder in topology.sides.items()}
        self.offset = {side: [[offset_amps * random.choice((-1, 1)) for _ in names] for names in ladder["legs"]]
                       for side, ladder in topology.sides.items()}
        self.terminal = {side: 1 for side in "pn"}

    def solve(self, up_down):
        levels = ladder_network.leg_levels(up_down)
        size = 2 * coding.LEGS + 3
        pin = {coding.HIGH: size - 3, coding.MID: size - 2, coding.LOW: size - 1}
        matrix, rhs = np.zeros((size, size)), np.zeros(size)
        legs = []
        for offset, side in ((0, "p"), (coding.LEGS, "n")):
            for k, g in enumerate(self.series[side]):
                i, j = offset + k, offset + k + 1
                matrix[i, i] += g
                matrix[j, j] += g
                matrix[i, j] -= g
                matrix[j, i] -= g
            for k, names in enumerate(self.topology.sides[side]["legs"]):
                for number, g in enumerate(self.leg[side][k]):
                    level = coding.MID if (k == coding.LEGS - 1 and number == self.terminal[side]) else levels[side][k]
                    i, j = offset + k, pin[level]
                    matrix[i, i] += g
                    matrix[j, j] += g
                    matrix[i, j] -= g
                    matrix[j, i] -= g
                    rhs[i] += self.offset[side][k][number]
                    rhs[j] -= self.offset[side][k][number]
                    legs.append((side, k, number, i, j, g))
        for level, volts, ohm in ((coding.HIGH, VREFH, ladder_network.SOURCE_OHM),
                                  (coding.MID, VCM, VCM_OHM), (coding.LOW, VREFL, ladder_network.SOURCE_OHM)):
            matrix[pin[level], pin[level]] += 1 / ohm
            rhs[pin[level]] += volts / ohm
        volts = np.linalg.solve(matrix, rhs)

        values = {"v(vrefh)": volts[pin[coding.HIGH]], "v(vcm)": volts[pin[coding.MID]],
                  "v(vrefl)": volts[pin[coding.LOW]]}
        for offset, side in ((0, "p"), (coding.LEGS, "n")):
            ladder = self.topology.sides[side]
            for k, node in enumerate(ladder["nodes"]):
                values[self.topology.voltage(node)] = volts[offset + k]
            for k, name in enumerate(ladder["series"]):
                self._set(values, name, ladder["nodes"][k], self.series[side][k] * (volts[offset + k] - volts[offset + k + 1]))
        for side, k, number, i, j, g in legs:
            ladder = self.topology.sides[side]
            into = g * (volts[j] - volts[i]) + self.offset[side][k][number]
            self._set(values, ladder["legs"][k][number], ladder["nodes"][k], -into)
        return values, float(volts[0] - volts[coding.LEGS])

    def _set(self, values, name, node, leaving):
        """Store a resistor's probe so that Topology.into reads the current leaving the node as given."""
        a, b, _ = self.topology.resistors[name]
        values[self.topology.current(name)] = leaving if a == node else -leaving

    def points(self, states=ladder_network.STATES):
        return [(state, self.solve(state)[0]) for state in states]

    def transfer(self):
        return np.array([self.solve(coding.up_down(code))[1] for code in range(256)])


@pytest.fixture(scope="module")
def topology():
    return ladder_network.Topology(CORE.read_text())


def model_error_lsb(network, states=ladder_network.STATES):
    die = ladder_network.Die(network.topology, network.points(states), VREFH, VREFL)
    return np.max(np.abs(die.transfer() - network.transfer())) / LSB


def test_linear_die_is_reproduced(topology):
    assert model_error_lsb(Network(topology, 0.0)) < 1e-6


def test_leg_offsets_stay_small(topology):
    assert model_error_lsb(Network(topology, 5e-12)) < 0.001


def test_legs_measured_near_their_rail_magnify_offsets(topology):
    every_up = tuple((1, 0) for _ in range(coding.LEGS))
    every_down = tuple((0, 1) for _ in range(coding.LEGS))
    near_rail = (every_up, every_down) + ladder_network.STATES[2:]
    assert model_error_lsb(Network(topology, 5e-12), near_rail) > 0.01


def test_termination_is_found_on_either_chain(topology):
    for terminal in (0, 1):
        network = Network(topology, 0.0)
        network.terminal = {"p": terminal, "n": terminal}
        die = ladder_network.Die(topology, network.points(), VREFH, VREFL)
        assert die.termination == {"p": terminal, "n": terminal}
        assert np.max(np.abs(die.transfer() - network.transfer())) / LSB < 1e-6


def test_a_level_never_measured_fails(topology):
    network = Network(topology, 0.0)
    with pytest.raises(ValueError):
        ladder_network.Die(topology, network.points(ladder_network.STATES[:2]), VREFH, VREFL)


def test_points_without_the_last_leg_up_fail(topology):
    network = Network(topology, 0.0)
    states = [tuple((0, 1) if k == coding.LEGS - 1 else pair for k, pair in enumerate(state))
              for state in ladder_network.STATES]
    with pytest.raises(ValueError):
        ladder_network.Die(topology, network.points(states), VREFH, VREFL)
