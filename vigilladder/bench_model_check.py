"""The linearity bench's network model against full transistor sweeps of the same die.

The die is trimmed as in the linearity bench. Both its states at the corner are then
swept over all 256 codes on the transistors, and the largest difference from the
model's curve is printed in LSB, with the difference in worst DNL and INL. With the
argument dice, the dice are the trim_dice bench's two test dice (both segment 1 legs
1 % long and 1 % short), whose trim codes lie far from 8, and only their trimmed
state is swept.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import bench_linearity, bench_trim_dice, coding, ladder_network, linearity, trim


def sweep(spice, trims, tag):
    """All 256 codes on the transistors, one operating point each, as the model's own points are taken."""
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    curve = []
    for code in range(256):
        lines = bench_linearity.setting(trims, vdd, temp)
        for k, (up, down) in enumerate(coding.up_down(code), start=1):
            lines += [f"alter vup{k} dc = {up * vdd}", f"alter vdn{k} dc = {down * vdd}"]
        lines += ["op", "print v(outp)-v(outn)", "destroy all"]
        text = spice.send("\n".join(lines), f"{tag}{code}")
        found = re.findall(r"(?m)^v\(outp\)-v\(outn\) = (\S+)\s*$", text)
        if len(found) != 1:
            raise RuntimeError(f"{tag}: no output at code {code}")
        curve.append(float(found[0]))
    return bench_linearity.checked(np.array(curve), f"{tag} sweep")


def compare(model, transistors, state):
    """Largest curve, DNL and INL differences between model and sweep, in LSB."""
    lsb = linearity.endpoint_lsb(transistors)
    worst_inl = {name: abs(linearity.worst(linearity.inl(curve))) for name, curve in (("model", model), ("transistors", transistors))}
    worst_dnl = {name: abs(linearity.worst(linearity.dnl(curve))) for name, curve in (("model", model), ("transistors", transistors))}
    print(f"{state}_inl_transistors_lsb = {worst_inl['transistors']:.6g}")
    print(f"{state}_inl_model_lsb = {worst_inl['model']:.6g}")
    return (np.max(np.abs(model - transistors)) / lsb, abs(worst_dnl["model"] - worst_dnl["transistors"]),
            abs(worst_inl["model"] - worst_inl["transistors"]))


def report(differences):
    curve, dnl, inl = np.max(np.array(differences), axis=0)
    print(f"model_error_lsb = {curve:.6g}")
    print(f"model_dnl_error_lsb = {dnl:.6g}")
    print(f"model_inl_error_lsb = {inl:.6g}")


def die_of_the_run(folder, path, text):
    topology = ladder_network.Topology(text)
    spice = bench_linearity.Spice(folder, "model", bench_linearity.deck(path))
    untrimmed, trimmed, codes = bench_linearity.model_die(spice, topology)
    spice.close()

    spice = bench_linearity.Spice(folder, "sweep", bench_linearity.deck(path))
    nominal = {leg: trim.NOMINAL for leg in codes}
    # a die that the trim leaves at 8 has one swept curve for both states
    differences, curves = [], {}
    for state, die, trims in (("untrimmed", untrimmed, nominal), ("trimmed", trimmed, codes)):
        setting = tuple(sorted(trims.items()))
        if setting not in curves:
            curves[setting] = sweep(spice, trims, state)
        differences.append(compare(die.transfer(), curves[setting], state))
    spice.close()
    report(differences)


def test_dice(folder, text):
    differences = []
    for name, scale in bench_trim_dice.DICE.items():
        path = folder / f"netlist_{name}.spice"
        path.write_text(bench_trim_dice.test_die(text, scale))
        topology = ladder_network.Topology(path.read_text())
        spice = bench_linearity.Spice(folder, name, bench_linearity.deck(path))
        _, trimmed, codes = bench_linearity.model_die(spice, topology)
        # a die trimmed to 8 would repeat the untrimmed check and leave the trim path unchecked
        if codes["T1P"] == trim.NOMINAL or codes["T1N"] == trim.NOMINAL:
            raise RuntimeError(f"the {name} test die trims segment 1 to {codes['T1P']} and {codes['T1N']}, not away from 8")
        for leg in trim.TRIMMED_LEGS:
            print(f"trim_{leg.lower()}_{name} = {codes[leg]}")
        differences.append(compare(trimmed.transfer(), sweep(spice, codes, f"trimmed_{name}"), f"trimmed_{name}"))
        spice.close()
    report(differences)


def main(argv):
    folder = Path(os.environ["SIGNOFF_DIR"])
    path, text = bench_linearity.netlist_path()
    if argv == ["dice"]:
        test_dice(folder, text)
    elif not argv:
        die_of_the_run(folder, path, text)
    else:
        raise ValueError(f"unknown arguments {argv}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        sys.exit(1)
