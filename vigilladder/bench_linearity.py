"""Linearity bench: DNL and INL of one die before and after the production trim.

One mismatch sample (the seed in the header) is one die. Its legs, series units
and sources are taken from four operating points of the transistors at each
setting (vigilladder.ladder_network), and its 256 codes are solved on that
network, so the figures are model figures of the die as simulated. The trim is
measured at 27 C and 1.8 V with every trim at 8, the codes come from the
production trim, and DNL and INL are judged at the corner's supply and
temperature.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import coding, ladder_network, linearity, trim

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
TRANSFER_LIMIT_LSB = 4.0
TRIM_PINS = [f"t{segment}{side}{bit}" for segment in (1, 2) for side in "pn" for bit in range(4)]

DECK = """* linearity of vl_ladder_core
.include {header}
.include {netlist}
.option klu reltol=1e-5
vdd vdd 0 {vdd}
vrefh refh_src 0 {vrefh}
rrefh refh_src vrefh 1k
vrefl refl_src 0 {vrefl}
rrefl refl_src vrefl 1k
{sources}
xbuffer vrefh vrefl vcm vdd 0 0 vl_vcm_buffer
xcore {legs} {trims} vrefh vcm vrefl outp outn vdd 0 vl_ladder_core
* the supply guard's rails where they settle with VDD up: a cold operating point of the core then needs
* gmin stepping at about one code in three instead of at every code, a third less time
.nodeset v(xcore.vdd_ok)={vdd} v(xcore.vhigh)={vdd} v(xcore.vdd_gated)={vdd} v(xcore.vss_gated)=0
.end
"""

LEG_PINS = [f"up{k}" for k in range(1, 9)] + [f"dn{k}" for k in range(1, 9)]


def sources():
    """Leg and trim inputs, each a DC level behind 1 kOhm."""
    return "\n".join(f"v{pin} {pin}_src 0 0\nr{pin} {pin}_src {pin} 1k" for pin in LEG_PINS + TRIM_PINS)


def deck(netlist):
    return DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, vdd=TRIM_VDD,
                       vrefh=os.environ["SIGNOFF_VREFH"], vrefl=os.environ["SIGNOFF_VREFL"], sources=sources(),
                       legs=" ".join(LEG_PINS), trims=" ".join(TRIM_PINS))


def setting(trims, vdd, temp):
    lines = [f"option temp={temp}", f"alter vdd dc = {vdd}"]
    for pin in TRIM_PINS:
        level = (trims[pin[:3].upper()] >> int(pin[3])) & 1
        lines.append(f"alter v{pin} dc = {level * vdd}")
    return lines


def errors(text):
    return [line for line in text.splitlines()
            if re.search(r"(?i)^\s*error|singular matrix|timestep too small|no convergence|failed", line)]


class Spice:
    """One ngspice process that holds a die for all its settings."""

    def __init__(self, folder, name, text):
        (folder / f"{name}.sp").write_text(text)
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.send(f"set num_threads=1\nset wr_singlescale\nset wr_vecnames\nsource {name}.sp", "loaded")

    def send(self, commands, tag):
        """Run commands and return what ngspice printed until the tag."""
        self.process.stdin.write(f"{commands}\necho {tag} done\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            lines.append(line)
            if line.strip() == f"{tag} done":
                break
        else:
            self.log.write("".join(lines))
            raise RuntimeError(f"ngspice stopped before {tag} ended")
        text = "".join(lines)
        self.log.write(text)
        found = errors(text)
        if found:
            raise RuntimeError(f"ngspice: {found[0].strip()}")
        return text

    def close(self):
        self.process.communicate("quit\n")
        self.log.close()
        if self.process.returncode != 0:
            raise RuntimeError(f"ngspice exited with {self.process.returncode}")


def operating_points(spice, topology, trims, vdd, temp, tag):
    """The four operating points of one setting, as (up_down, probe values)."""
    probes = topology.probes()
    points = []
    for number, state in enumerate(ladder_network.STATES):
        lines = setting(trims, vdd, temp)
        for k, (up, down) in enumerate(state, start=1):
            lines += [f"alter vup{k} dc = {up * vdd}", f"alter vdn{k} dc = {down * vdd}"]
        lines += ["op"] + [f"print {probe}" for probe in probes] + ["destroy all"]
        text = spice.send("\n".join(lines), f"{tag}{number}")
        values = {}
        for name, value in re.findall(r"(?m)^(\S+) = (\S+)\s*$", text):
            values[name.lower()] = float(value)
        missing = [probe for probe in probes if probe.lower() not in values]
        if missing:
            raise RuntimeError(f"{tag}: the operating point lacks {missing[0]}")
        points.append((state, {probe: values[probe.lower()] for probe in probes}))
    return points


def checked(curve, tag):
    vrefh, vrefl = float(os.environ["SIGNOFF_VREFH"]), float(os.environ["SIGNOFF_VREFL"])
    lsb = 2 * (vrefh - vrefl) / 256
    worst = max(abs(volts - coding.ideal_differential(code, vrefh, vrefl)) / lsb for code, volts in enumerate(curve))
    if worst > TRANSFER_LIMIT_LSB:
        raise RuntimeError(f"{tag}: the output misses the transfer equation by {worst:.1f} LSB")
    return curve


def netlist_path():
    path = Path(os.environ["SIGNOFF_NETLIST"])
    return path, path.read_text()


def model_die(spice, topology):
    """Trim one die by the production procedure and return its model before and after trim at the corner."""
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    vrefh, vrefl = float(os.environ["SIGNOFF_VREFH"]), float(os.environ["SIGNOFF_VREFL"])
    nominal = {leg: trim.NOMINAL for leg in trim.TRIMMED_LEGS}

    def die(trims, supply, temperature, tag):
        points = operating_points(spice, topology, trims, supply, temperature, tag)
        return ladder_network.Die(topology, points, vrefh, vrefl)

    at_trim = die(nominal, TRIM_VDD, TRIM_TEMP, "measure")
    measured = {code: at_trim.output(code) for code in trim.CODES}
    codes, _ = trim.solve(measured)
    same = abs(vdd - TRIM_VDD) < 1e-9 and abs(temp - TRIM_TEMP) < 1e-9
    untrimmed = at_trim if same else die(nominal, vdd, temp, "untrimmed")
    trimmed = die(codes, vdd, temp, "trimmed")
    return untrimmed, trimmed, codes


def figures_of(untrimmed, trimmed, codes):
    figures = {}
    for state, die in (("untrimmed", untrimmed), ("trimmed", trimmed)):
        volts = checked(die.transfer(), f"{state} die")
        figures[f"dnl_{state}_lsb"] = abs(linearity.worst(linearity.dnl(volts)))
        figures[f"inl_{state}_lsb"] = abs(linearity.worst(linearity.inl(volts)))
    for leg in trim.TRIMMED_LEGS:
        figures[f"trim_{leg.lower()}"] = codes[leg]
    return figures


def write_curves(path, untrimmed, trimmed):
    vrefh, vrefl = float(os.environ["SIGNOFF_VREFH"]), float(os.environ["SIGNOFF_VREFL"])
    lines = ["code ideal untrimmed trimmed"]
    for code, (before, after) in enumerate(zip(untrimmed.transfer(), trimmed.transfer())):
        lines.append(f"{code} {coding.ideal_differential(code, vrefh, vrefl):.9g} {before:.9g} {after:.9g}")
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path, text = netlist_path()
    topology = ladder_network.Topology(text)
    spice = Spice(folder, "linearity", deck(path))
    untrimmed, trimmed, codes = model_die(spice, topology)
    spice.close()
    write_curves(folder / "linearity_curves.txt", untrimmed, trimmed)
    for name, value in figures_of(untrimmed, trimmed, codes).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
