"""Two test dice with both segment 1 legs 1% long and 1% short, trimmed through the TRIM pins.

They show that the production trim moves the legs the right way and by the right
amount, which the mismatch set alone cannot (its errors before trim are small).
"""

import os
import re
import sys
from pathlib import Path

from . import bench_linearity, coding, ladder_network, trim

DICE = {"long": 1.01, "short": 0.99}


def test_die(text, scale):
    """The netlist with every resistor of both segment 1 legs scaled in length."""
    topology = ladder_network.Topology(text)
    names = set()
    for side in topology.sides.values():
        names.update(topology.chain(side["nodes"][0], side["legs"][0][0])[1])
    lines, inside, count = [], False, 0
    for line in text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1].lower() == "vl_ladder_core"
        if inside and words and words[0].lower() in names:
            line, found = re.subn(r"(?i)(\bl\s*=\s*)([0-9.eE+-]+)", lambda match: f"{match[1]}{float(match[2]) * scale:.4f}", line)
            count += found
        lines.append(line)
    if count != len(names) or len(names) < 2:
        raise ValueError(f"scaled {count} of the {len(names)} segment 1 leg resistors")
    return "\n".join(lines) + "\n"


def measure(spice, vdd=bench_linearity.TRIM_VDD, temp=bench_linearity.TRIM_TEMP):
    """The tester's measurement: V(OUTP) - V(OUTN) at the trim codes from operating points, every trim at 8."""
    nominal = {leg: trim.NOMINAL for leg in trim.TRIMMED_LEGS}
    measured = {}
    for code in trim.CODES:
        lines = bench_linearity.setting(nominal, vdd, temp)
        for k, (up, down) in enumerate(coding.up_down(code), start=1):
            lines += [f"alter vup{k} dc = {up * vdd}", f"alter vdn{k} dc = {down * vdd}"]
        lines += ["op", "print v(outp) v(outn)", "destroy all"]
        text = spice.send("\n".join(lines), f"code{code}")
        found = dict(re.findall(r"(?m)^v\((out[pn])\) = (\S+)\s*$", text))
        if set(found) != {"outp", "outn"}:
            raise RuntimeError(f"the operating point at code {code} printed no output")
        measured[code] = float(found["outp"]) - float(found["outn"])
    return measured


def write_measurement(path, measured, title):
    lines = [f"# {title}", "code,volts"] + [f"{code},{volts:.7f}" for code, volts in sorted(measured.items())]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    _, text = bench_linearity.netlist_path()
    for name, scale in DICE.items():
        path = folder / f"netlist_{name}.spice"
        path.write_text(test_die(text, scale))
        topology = ladder_network.Topology(path.read_text())
        spice = bench_linearity.Spice(folder, name, bench_linearity.deck(path))
        untrimmed, trimmed, codes = bench_linearity.model_die(spice, topology)
        measured = measure(spice)
        spice.close()
        corner, seed = os.environ.get("SIGNOFF_CORNER", "?"), os.environ.get("SIGNOFF_SEED") or "none"
        write_measurement(folder / f"meas_{name}.csv", measured,
                          f"trim_dice test die {name} at {corner}, seed {seed}: operating points at 27 C and 1.8 V, every trim at 8")
        tester, _ = trim.solve(measured)
        print(f"trim codes of the {name} die from its operating points: "
              + " ".join(f"{leg}={tester[leg]}" for leg in trim.TRIMMED_LEGS), file=sys.stderr)
        for figure, value in bench_linearity.figures_of(untrimmed, trimmed, codes).items():
            print(f"{figure.replace('_lsb', f'_{name}_lsb') if figure.endswith('_lsb') else f'{figure}_{name}'} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"trim_dice: {error}", file=sys.stderr)
        sys.exit(1)
