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
MATCH_VOLTS = 1e-6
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
.control
set num_threads=1
{steps}
.endc
.end
"""


def sources():
    names = [f"up{k}" for k in range(1, 9)] + [f"dn{k}" for k in range(1, 9)] + TRIM_PINS
    return "\n".join(f"v{name} {name}_src 0 0\nr{name} {name}_src {name} 1k" for name in names)


def code_steps(codes, trims, vdd, temp, tag):
    """Control lines that set each code and print the differential output."""
    lines = [f"option temp={temp}", f"alter vdd dc = {vdd}"]
    for pin in TRIM_PINS:
        segment_side, bit = pin[:3], int(pin[3])
        level = (trims[segment_side.upper()] >> bit) & 1
        lines.append(f"alter v{pin} dc = {level * vdd}")
    for code in codes:
        for k, (up, down) in enumerate(coding.up_down(code), start=1):
            lines.append(f"alter vup{k} dc = {up * vdd}")
            lines.append(f"alter vdn{k} dc = {down * vdd}")
        lines += ["op", f"echo \"{tag} {code} $&v(outp) $&v(outn)\"", "destroy all"]
    return lines


def run(folder, name, steps, root):
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=root,
                       vdd=TRIM_VDD, vrefh=os.environ["SIGNOFF_VREFH"], vrefl=os.environ["SIGNOFF_VREFL"],
                       sources=sources(), legs=" ".join([f"up{k}" for k in range(1, 9)] + [f"dn{k}" for k in range(1, 9)]),
                       trims=" ".join(TRIM_PINS), steps="\n".join(steps))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"(?i)\s*error|.*singular|.*timestep too small", line)]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {name}: {errors[:3] or done.returncode}")
    results = {}
    for tag, code, outp, outn in re.findall(r"(?m)^(\w+) (\d+) (\S+) (\S+)$", done.stdout):
        results.setdefault(tag, {})[int(code)] = float(outp) - float(outn)
    return results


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

    first = run(folder, "trim_measure", code_steps(trim.CODES, nominal, TRIM_VDD, TRIM_TEMP, "measure"), root)
    measured = checked(first.get("measure", {}), "trim measurement", trim.CODES)
    codes, _ = trim.solve(measured)

    steps = (code_steps(trim.CODES, nominal, TRIM_VDD, TRIM_TEMP, "again")
             + code_steps(every, nominal, vdd, temp, "untrimmed")
             + code_steps(every, codes, vdd, temp, "trimmed"))
    second = run(folder, "sweep", steps, root)
    again = checked(second.get("again", {}), "repeated trim measurement", trim.CODES)
    drift = max(abs(again[code] - measured[code]) for code in trim.CODES)
    if drift > MATCH_VOLTS:
        raise RuntimeError(f"the two runs of one seed differ by {drift * 1e6:.1f} uV, so they are not the same die")

    untrimmed = checked(second.get("untrimmed", {}), "untrimmed sweep", every)
    trimmed = checked(second.get("trimmed", {}), "trimmed sweep", every)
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
