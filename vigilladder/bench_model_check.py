"""The linearity bench's network model against full transistor sweeps of the same die.

The die is trimmed as in the linearity bench. Both its states at the corner are then
swept over all 256 codes on the transistors, and the largest difference from the
model's curve is printed in LSB, with the difference in worst DNL and INL.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import bench_linearity, coding, ladder_network, linearity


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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path, text = bench_linearity.netlist_path()
    topology = ladder_network.Topology(text)
    spice = bench_linearity.Spice(folder, "model", bench_linearity.deck(path))
    untrimmed, trimmed, codes = bench_linearity.model_die(spice, topology)
    spice.close()

    spice = bench_linearity.Spice(folder, "sweep", bench_linearity.deck(path))
    nominal = {leg: 8 for leg in codes}
    errors, dnl_errors, inl_errors = [], [], []
    for state, die, trims in (("untrimmed", untrimmed, nominal), ("trimmed", trimmed, codes)):
        model = die.transfer()
        transistors = sweep(spice, trims, state)
        lsb = linearity.endpoint_lsb(transistors)
        errors.append(np.max(np.abs(model - transistors)) / lsb)
        dnl_errors.append(abs(abs(linearity.worst(linearity.dnl(model))) - abs(linearity.worst(linearity.dnl(transistors)))))
        inl_errors.append(abs(abs(linearity.worst(linearity.inl(model))) - abs(linearity.worst(linearity.inl(transistors)))))
        print(f"{state}_inl_transistors_lsb = {abs(linearity.worst(linearity.inl(transistors))):.6g}")
        print(f"{state}_inl_model_lsb = {abs(linearity.worst(linearity.inl(model))):.6g}")
    spice.close()
    print(f"model_error_lsb = {max(errors):.6g}")
    print(f"model_dnl_error_lsb = {max(dnl_errors):.6g}")
    print(f"model_inl_error_lsb = {max(inl_errors):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        sys.exit(1)
