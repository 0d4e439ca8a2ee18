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

from . import coding, linearity, trim, waveform

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
TRANSFER_LIMIT_LSB = 4.0
TRIM_PINS = [f"t{segment}{side}{bit}" for segment in (1, 2) for side in "pn" for bit in range(4)]

DECK = """* linearity sweep of vl_ladder_core
.include {header}
.include {netlist}
.include {core}
.option sparse reltol=1e-5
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
    """The code as one swept source, recoded into leg inputs by bench-only behavioural sources."""
    lines = ["vcode code 0 0"]
    sign = "floor(v(code)/128)"
    for k in range(1, 9):
        if k < 8:
            bit = f"(floor(v(code)/{2 ** (7 - k)}) - 2*floor(v(code)/{2 ** (8 - k)}))"
            up, down = f"{sign}*{bit}", f"(1-{sign})*(1-{bit})"
        else:
            up, down = sign, f"(1-{sign})"
        lines += [f"bup{k} up{k}_src 0 v = v(vdd)*{up}", f"rup{k} up{k}_src up{k} 1k",
                  f"bdn{k} dn{k}_src 0 v = v(vdd)*{down}", f"rdn{k} dn{k}_src dn{k} 1k"]
    lines += [f"v{pin} {pin}_src 0 0\nr{pin} {pin}_src {pin} 1k" for pin in TRIM_PINS]
    return "\n".join(lines)


def setting(trims, vdd, temp):
    lines = [f"option temp={temp}", f"alter vdd dc = {vdd}"]
    for pin in TRIM_PINS:
        level = (trims[pin[:3].upper()] >> int(pin[3])) & 1
        lines.append(f"alter v{pin} dc = {level * vdd}")
    return lines


def sweep_steps(trims, vdd, temp, tag):
    """ngspice commands for a DC sweep over all codes; the code sits half a step off the integers."""
    lines = setting(trims, vdd, temp) + ["dc vcode 0.5 255.5 1", f"wrdata {tag}.txt v(outp) v(outn)", f"echo {tag} done", "destroy all"]
    return "\n".join(lines) + "\n"


def point_steps(codes, trims, vdd, temp, tag):
    """An operating point at each of a few codes, which costs less than a sweep."""
    lines = setting(trims, vdd, temp)
    for code in codes:
        lines += [f"alter vcode dc = {code + 0.5}", "op", f"echo \"{tag} {code} $&v(outp) $&v(outn)\"", "destroy all"]
    return "\n".join(lines + [f"echo {tag} done"]) + "\n"


def finished(text, tag):
    errors = [line for line in text.splitlines() if re.search(r"(?i)^\s*error|singular matrix|timestep too small|no convergence|failed", line)]
    if errors:
        raise RuntimeError(f"ngspice: {errors[0].strip()}")
    if not re.search(rf"(?m)^{tag} done$", text):
        raise RuntimeError(f"the {tag} run did not finish")


def parse_points(text, tag):
    finished(text, tag)
    return {int(code): float(outp) - float(outn) for code, outp, outn in re.findall(rf"(?m)^{tag} (\d+) (\S+) (\S+)$", text)}


def parse(text, folder, tag):
    finished(text, tag)
    record = waveform.read_wrdata(folder / f"{tag}.txt")
    sweep = record[next(iter(record))]
    codes = np.floor(sweep).astype(int)
    if list(codes) != list(range(256)):
        raise RuntimeError(f"the {tag} sweep holds {len(codes)} points, not the 256 codes")
    return dict(zip(codes.tolist(), record["v(outp)"] - record["v(outn)"]))


def checked(curve, tag, codes):
    if sorted(curve) != sorted(codes):
        raise RuntimeError(f"{tag}: {len(curve)} codes of {len(codes)} were simulated")
    vrefh, vrefl = float(os.environ["SIGNOFF_VREFH"]), float(os.environ["SIGNOFF_VREFL"])
    lsb = 2 * (vrefh - vrefl) / 256
    worst = max(abs(curve[code] - coding.ideal_differential(code, vrefh, vrefl)) / lsb for code in codes)
    if worst > TRANSFER_LIMIT_LSB:
        raise RuntimeError(f"{tag}: the output misses the transfer equation by {worst:.1f} LSB")
    return curve


def die(folder, core, name):
    """Trim one die with the production procedure and judge it at the corner."""
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    nominal = {leg: trim.NOMINAL for leg in trim.TRIMMED_LEGS}
    every = list(range(256))
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], core=core,
                       vdd=TRIM_VDD, vrefh=os.environ["SIGNOFF_VREFH"], vrefl=os.environ["SIGNOFF_VREFL"], sources=sources(),
                       legs=" ".join([f"up{k}" for k in range(1, 9)] + [f"dn{k}" for k in range(1, 9)]), trims=" ".join(TRIM_PINS))
    (folder / f"{name}.sp").write_text(deck)

    # one ngspice process holds the die: measure, trim in Python, then sweep
    log = open(folder / f"{name}.log", "w")
    spice = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
    spice.stdin.write(f"set num_threads=1\nset wr_singlescale\nset wr_vecnames\nsource {name}.sp\n"
                      + point_steps(trim.CODES, nominal, TRIM_VDD, TRIM_TEMP, "measure"))
    spice.stdin.flush()
    first = []
    for line in spice.stdout:
        first.append(line)
        if line.strip() == "measure done":
            break
    else:
        spice.wait()
        log.write("".join(first))
        raise RuntimeError("ngspice stopped before the trim measurement ended")
    first = "".join(first)
    measured = checked(parse_points(first, "measure"), "trim measurement", trim.CODES)
    codes, _ = trim.solve(measured)

    rest, _ = spice.communicate(sweep_steps(nominal, vdd, temp, f"{name}_untrimmed")
                                + sweep_steps(codes, vdd, temp, f"{name}_trimmed") + "quit\n")
    log.write(first + rest)
    if spice.returncode != 0:
        raise RuntimeError(f"ngspice exited with {spice.returncode}")
    untrimmed = checked(parse(rest, folder, f"{name}_untrimmed"), "untrimmed sweep", every)
    trimmed = checked(parse(rest, folder, f"{name}_trimmed"), "trimmed sweep", every)

    figures = {}
    for state, curve in (("untrimmed", untrimmed), ("trimmed", trimmed)):
        volts = np.array([curve[code] for code in every])
        figures[f"dnl_{state}_lsb"] = abs(linearity.worst(linearity.dnl(volts)))
        figures[f"inl_{state}_lsb"] = abs(linearity.worst(linearity.inl(volts)))
    for leg in trim.TRIMMED_LEGS:
        figures[f"trim_{leg.lower()}"] = codes[leg]
    return figures


def main():
    figures = die(Path(os.environ["SIGNOFF_DIR"]), Path.cwd() / "spice/vl_ladder_core.spice", "linearity")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
