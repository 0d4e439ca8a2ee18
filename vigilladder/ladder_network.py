"""Resistor network of one die, taken from operating points of its transistors.

Every leg of both ladders (switch, trim and unit resistors from a reference pin to
its ladder node) is a conductance at each of the three levels, every series unit a
conductance between two ladder nodes. VREFH and VREFL sit behind the bench's
1 kOhm with the VCM buffer's own constant draw, and VCM is the buffer's output,
a source with an output resistance. Solving this network at a code gives the
die's differential output within microvolts of a transistor operating point,
because the poly resistors are linear and each switch carries at most a few
microamps.
"""

import re
from collections import defaultdict

import numpy as np

from . import coding

LEVELS = (coding.HIGH, coding.MID, coding.LOW)
PIN = {coding.HIGH: "vrefh", coding.MID: "vcm", coding.LOW: "vrefl"}
SOURCE_OHM = 1e3


def subckt_lines(text, name):
    """Lines of one subcircuit, continuation lines joined; the first holds its ports."""
    joined = re.sub(r"\n\+", " ", text)
    lines, inside = [], False
    for line in joined.splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
            lines.append(["ports"] + [word for word in words[2:] if "=" not in word])
        elif words[0].lower() == ".ends" and inside:
            return lines
        elif inside:
            lines.append(words)
    raise ValueError(f"no subcircuit {name} in the netlist")


class Topology:
    """Ladder nodes, legs and series units of vl_ladder_core, read from its netlist."""

    def __init__(self, text):
        resistors, touched = [], defaultdict(int)
        for words in subckt_lines(text, "vl_ladder_core"):
            kind = words[0][0].lower()
            if words[0] == "ports":
                for node in words[1:]:
                    touched[node.lower()] += 1
                continue
            if kind == "c":
                continue
            model = next((word.lower() for word in words[1:] if "sky130_fd_pr__" in word.lower()), "")
            if kind == "x" and "res_high_po" in model:
                resistors.append((words[0].lower(), words[1].lower(), words[2].lower(), model))
            else:
                ends = [w.lower() for w in words[1:] if "=" not in w]
                for node in ends[:-1] if kind == "x" else ends:
                    touched[node] += 1
        if not resistors:
            raise ValueError("vl_ladder_core holds no res_high_po resistor")
        self.resistors = {name: (a, b, model) for name, a, b, model in resistors}
        self.at = defaultdict(list)
        for name, (a, b, _) in self.resistors.items():
            self.at[a].append(name)
            self.at[b].append(name)
        self.pure = {node for node, names in self.at.items() if len(names) == 2 and not touched[node]}
        self.junction = {node for node, names in self.at.items() if len(names) >= 3 and not touched[node]}
        self.sides = {side: self._side(side) for side in "pn"}

    def _walk(self, node, first):
        """The far node of a chain of resistors that runs through plain joints."""
        return self.chain(node, first)[0]

    def chain(self, node, first):
        """Far node and resistors of the chain that leaves a node through its first resistor."""
        name, here, names = first, node, [first]
        while True:
            a, b, _ = self.resistors[name]
            there = b if a == here else a
            if there not in self.pure:
                return there, names
            name = next(other for other in self.at[there] if other != name)
            names.append(name)
            here = there

    def _side(self, side):
        output = f"out{side}"
        nodes, legs, series = [output], [], []
        previous = None
        while True:
            here = nodes[-1]
            chains = [(self._walk(here, name), name) for name in self.at[here]]
            onward = [(far, name) for far, name in chains if far in self.junction and far != previous]
            ending = [(far, name) for far, name in chains if far not in self.junction and far != output]
            legs.append([name for _, name in ending])
            if not onward:
                break
            if len(onward) != 1:
                raise ValueError(f"ladder {side.upper()} branches at {here}")
            series.append(onward[0][1])
            previous = here
            nodes.append(onward[0][0])
        if len(nodes) != coding.LEGS or [len(leg) for leg in legs] != [1] * (coding.LEGS - 1) + [2]:
            raise ValueError(f"ladder {side.upper()}: found {len(nodes)} nodes and legs {[len(leg) for leg in legs]}")
        return {"nodes": nodes, "legs": legs, "series": series}

    def probes(self, core="xcore"):
        """ngspice vectors that the extraction reads at each operating point."""
        vectors = ["v(vrefh)", "v(vrefl)", "v(vcm)"]
        for side in self.sides.values():
            vectors += [self.voltage(node, core) for node in side["nodes"]]
            names = [name for leg in side["legs"] for name in leg] + side["series"]
            vectors += [self.current(name, core) for name in names]
        return vectors

    def voltage(self, node, core="xcore"):
        return f"v({node})" if node.startswith("out") else f"v({core}.{node})"

    def current(self, name, core="xcore"):
        # the kit's 0p69 cell wraps the generic resistor, whose body carries the current
        inner = ".x0" if self.resistors[name][2].endswith("0p69") else ""
        return f"@r.{core}.{name}{inner}.rbody[i]"

    def into(self, name, node, values, core="xcore"):
        """Current of a resistor flowing into a node at one operating point."""
        a, b, _ = self.resistors[name]
        current = values[self.current(name, core)]
        return current if b == node else -current


def leg_levels(up_down):
    """Levels of the legs of both ladders for switch inputs (up, down) of legs 1 to 8."""
    positive = [coding.HIGH if up and not down else coding.LOW if down and not up else coding.MID for up, down in up_down]
    return {"p": positive, "n": [-level for level in positive]}


class Die:
    """Leg and series conductances of one die at one setting, with the reference and VCM sources."""

    def __init__(self, topology, points, vrefh, vrefl):
        """points: list of (up_down, values) with values mapping each probe to its operating-point value."""
        self.sources = {coding.HIGH: vrefh, coding.LOW: vrefl}
        found = {side: defaultdict(list) for side in "pn"}
        series = {side: [[] for _ in range(coding.LEGS - 1)] for side in "pn"}
        draw = {coding.HIGH: [], coding.LOW: []}
        vcm = []
        self.termination = self._termination(topology, points)
        for up_down, values in points:
            levels = leg_levels(up_down)
            pin = {level: values[f"v({PIN[level]})"] for level in LEVELS}
            delivered = {level: 0.0 for level in LEVELS}
            for side, ladder in topology.sides.items():
                volts = [values[topology.voltage(node)] for node in ladder["nodes"]]
                for k, names in enumerate(ladder["legs"]):
                    for number, name in enumerate(names):
                        terminal = k == coding.LEGS - 1 and number == self.termination[side]
                        level = coding.MID if terminal else levels[side][k]
                        number = int(terminal)
                        current = topology.into(name, ladder["nodes"][k], values)
                        found[side][(k, number, level)].append(current / (pin[level] - volts[k]))
                        delivered[level] += current
                for k, name in enumerate(ladder["series"]):
                    current = -topology.into(name, ladder["nodes"][k], values)
                    series[side][k].append(current / (volts[k] - volts[k + 1]))
            for level in draw:
                draw[level].append((self.sources[level] - pin[level]) / SOURCE_OHM - delivered[level])
            vcm.append((delivered[coding.MID], pin[coding.MID]))
        self.topology = topology
        self.legs = {side: {key: float(np.median(values)) for key, values in found[side].items()} for side in "pn"}
        for side in "pn":
            for k in range(coding.LEGS):
                for level in LEVELS if k != coding.HALF_LEG - 1 else (coding.HIGH, coding.LOW):
                    if (k, 0, level) not in self.legs[side]:
                        raise ValueError(f"leg {k + 1}{side.upper()} was never at level {level} in the operating points")
        self.series = {side: [float(np.median(values)) for values in series[side]] for side in "pn"}
        self.draw = {level: float(np.mean(values)) for level, values in draw.items()}
        currents, volts = np.array(vcm).T
        slope, intercept = np.polyfit(currents, volts, 1) if np.ptp(currents) > 1e-9 else (0.0, float(np.mean(volts)))
        self.vcm_source, self.vcm_ohm = float(intercept), float(max(-slope, 0.0))

    @staticmethod
    def _termination(topology, points):
        """Which of the two chains at the last node is the termination: with the last leg's input up,
        that leg feeds the P ladder's last node from VREFH and drains the N ladder's to VREFL, always
        harder than the termination at VCM."""
        values = next((values for up_down, values in points if up_down[-1] == (1, 0)), None)
        if values is None:
            raise ValueError("the operating points lack a state with the last leg's input up")
        found = {}
        for side, ladder in topology.sides.items():
            node = ladder["nodes"][-1]
            currents = [topology.into(name, node, values) for name in ladder["legs"][-1]]
            leg = int(np.argmax(currents)) if side == "p" else int(np.argmin(currents))
            found[side] = 1 - leg
        return found

    def _legs_of(self, side, levels):
        """(node index, level, conductance) of every leg of one ladder, the termination included."""
        items = [(k, levels[k], self.legs[side][(k, 0, levels[k])]) for k in range(coding.LEGS)]
        items.append((coding.LEGS - 1, coding.MID, self.legs[side][(coding.LEGS - 1, 1, coding.MID)]))
        return items

    def output(self, code):
        """V(OUTP) - V(OUTN) at one code, from nodal analysis of both ladders and the three sources."""
        levels = leg_levels(coding.up_down(code))
        size = 2 * coding.LEGS + 3
        pin = {coding.HIGH: 2 * coding.LEGS, coding.MID: 2 * coding.LEGS + 1, coding.LOW: 2 * coding.LEGS + 2}
        matrix, rhs = np.zeros((size, size)), np.zeros(size)

        def join(i, j, g):
            matrix[i, i] += g
            matrix[j, j] += g
            matrix[i, j] -= g
            matrix[j, i] -= g

        for offset, side in ((0, "p"), (coding.LEGS, "n")):
            for k, g in enumerate(self.series[side]):
                join(offset + k, offset + k + 1, g)
            for k, level, g in self._legs_of(side, levels[side]):
                join(offset + k, pin[level], g)
        for level in (coding.HIGH, coding.LOW):
            matrix[pin[level], pin[level]] += 1 / SOURCE_OHM
            rhs[pin[level]] += self.sources[level] / SOURCE_OHM - self.draw[level]
        if self.vcm_ohm > 0:
            matrix[pin[coding.MID], pin[coding.MID]] += 1 / self.vcm_ohm
            rhs[pin[coding.MID]] += self.vcm_source / self.vcm_ohm
        else:
            matrix[pin[coding.MID], :] = 0
            matrix[pin[coding.MID], pin[coding.MID]] = 1
            rhs[pin[coding.MID]] = self.vcm_source
        volts = np.linalg.solve(matrix, rhs)
        return float(volts[0] - volts[coding.LEGS])

    def transfer(self, codes=range(256)):
        return np.array([self.output(code) for code in codes])


# the codes at whose operating points the die is measured. Their legs alternate between
# a reference and VCM, so every leg at each level that a code uses has 0.2 to 0.4 V across
# it, and the sources carry the loads of real codes. A leg measured with only millivolts
# across it (every input up or down) carries its pA-scale offset into its conductance a
# hundredfold, and states that join VREFH to VREFL on one ladder load the references and
# VCM as no code does.
CODES = (0b11010101, 0b10101010, 0b00101010, 0b01010101)
STATES = tuple(tuple(coding.up_down(code)) for code in CODES)
