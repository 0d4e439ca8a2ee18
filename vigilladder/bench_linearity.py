"""Linearity bench: DC sweeps of the ladder core, production trim, DNL and INL.

One mismatch sample (the seed in the header) is one die. Its trim is measured at
27 C and 1.8 V with every trim at 8, the codes come from the production trim, and
DNL and INL are then judged at the corner's supply and temperature.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import coding, linearity, trim

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
TRANSFER_LIMIT_LSB = 4.0
TRIM_PINS = [f"t{segment}{side}{bit}" for segment in (1, 2) for side in "pn" for bit in range(4)]

DECK = """* linearity sweep of vl_ladder_core
.include {header}
.include {netlist}
.include {root}/spice/vl_ladder_core.spice
.option sparse
vdd vdd 0 {vdd}
vrefh refh_src 0 {vrefh}
rrefh refh_src vrefh 1k
vrefl refl_src 0 {vrefl}
rrefl refl_src vrefl 1k
{sources}
xbuffer vrefh vrefl vcm vdd 0 vl_vcm_buffer
xcore {legs} {trims} vrefh vcm vrefl outp outn vdd 0 vl_ladder_core
.end
"""


def sources():
    names = [f"up{k}" for k in range(1, 9)] + [f"dn{k}" for k in range(1, 9)] + TRIM_PINS
    return "\n".join(f"v{name} {name}_src 0 0\nr{name} {name}_src {name} 1k" for name in names)


def code_steps(codes, trims, vdd, temp, tag):
    """ngspice commands that set each code and print the differential output."""
    lines = [f"option temp={temp}", f"alter vdd dc = {vdd}"]
    for pin in TRIM_PINS:
        level = (trims[pin[:3].upper()] >> int(pin[3])) & 1
        lines.append(f"alter v{pin} dc = {level * vdd}")
    for code in codes:
        for k, (up, down) in enumerate(coding.up_down(code), start=1):
            lines.append(f"alter vup{k} dc = {up * vdd}")
            lines.append(f"alter vdn{k} dc = {down * vdd}")
        lines += ["op", f"echo \"{tag} {code} $&v(outp) $&v(outn)\"", "destroy all"]
    return "\n".join(lines) + "\n"


def parse(text, tag):
    errors = [line for line in text.splitlines() if re.search(r"(?i)^\s*error|singular matrix|timestep too small|no convergence", line)]
    if errors:
        raise RuntimeError(f"ngspice: {errors[0].strip()}")
    return {int(code): float(outp) - float(outn) for code, outp, outn in re.findall(rf"(?m)^{tag} (\d+) (\S+) (\S+)$", text)}


def checked(curve, tag, codes):
    if sorted(curve) != sorted(codes):
        raise RuntimeError(f"{tag}: {len(curve)} codes of {len(codes)} were simulated")
    vrefh, vrefl = float(os.environ["SIGNOFF_VREFH"]), float(os.environ["SIGNOFF_VREFL"])
    lsb = 2 * (vrefh - vrefl) / 256
    worst = max(abs(curve[code] - coding.ideal_differential(code, vrefh, vrefl)) / lsb for code in codes)
    if worst > TRANSFER_LIMIT_LSB:
        raise RuntimeError(f"{tag}: the output misses the transfer equation by {worst:.1f} LSB")
    return curve


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    nominal = {leg: trim.NOMINAL for leg in trim.TRIMMED_LEGS}
    every = list(range(256))
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=root,
                       vdd=TRIM_VDD, vrefh=os.environ["SIGNOFF_VREFH"], vrefl=os.environ["SIGNOFF_VREFL"], sources=sources(),
                       legs=" ".join([f"up{k}" for k in range(1, 9)] + [f"dn{k}" for k in range(1, 9)]), trims=" ".join(TRIM_PINS))
    (folder / "linearity.sp").write_text(deck)

    # one ngspice process holds the die: measure, trim in Python, then sweep
    log = open(folder / "linearity.log", "w")
    spice = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
    spice.stdin.write("set num_threads=1\nsource linearity.sp\n"
                      + code_steps(trim.CODES, nominal, TRIM_VDD, TRIM_TEMP, "measure") + "echo measured\n")
    spice.stdin.flush()
    first = []
    for line in spice.stdout:
        first.append(line)
        if line.strip() == "measured":
            break
    else:
        spice.wait()
        log.write("".join(first))
        raise RuntimeError("ngspice stopped before the trim measurement ended")
    first = "".join(first)
    measured = checked(parse(first, "measure"), "trim measurement", trim.CODES)
    codes, _ = trim.solve(measured)

    rest, _ = spice.communicate(code_steps(every, nominal, vdd, temp, "untrimmed")
                                + code_steps(every, codes, vdd, temp, "trimmed") + "quit\n")
    log.write(first + rest)
    if spice.returncode != 0:
        raise RuntimeError(f"ngspice exited with {spice.returncode}")
    untrimmed = checked(parse(rest, "untrimmed"), "untrimmed sweep", every)
    trimmed = checked(parse(rest, "trimmed"), "trimmed sweep", every)

    figures = {}
    for name, curve in (("untrimmed", untrimmed), ("trimmed", trimmed)):
        volts = np.array([curve[code] for code in every])
        figures[f"dnl_{name}_lsb"] = abs(linearity.worst(linearity.dnl(volts)))
        figures[f"inl_{name}_lsb"] = abs(linearity.worst(linearity.inl(volts)))
    for leg in trim.TRIMMED_LEGS:
        figures[f"trim_{leg.lower()}"] = codes[leg]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
