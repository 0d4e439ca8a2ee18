"""The linearity bench's network model against full transistor sweeps of the same die.

The die is trimmed as in the linearity bench. Both its states at the corner are then
swept over all 256 codes on the transistors, and the largest difference from the
model's curve is printed in LSB, with the difference in worst DNL and INL.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import bench_linearity, ladder_network, linearity, waveform

SWEEP_DECK = bench_linearity.DECK.replace("* linearity of vl_ladder_core", "* transistor sweep of vl_ladder_core")


def sweep_sources():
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
    lines += [f"v{pin} {pin}_src 0 0\nr{pin} {pin}_src {pin} 1k" for pin in bench_linearity.TRIM_PINS]
    return "\n".join(lines)


def sweep(spice, folder, trims, tag):
    """All 256 codes as one DC sweep; the code sits half a step off the integers."""
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    lines = bench_linearity.setting(trims, vdd, temp)
    lines += ["dc vcode 0.5 255.5 1", f"wrdata {tag}.txt v(outp) v(outn)", "destroy all"]
    spice.send("\n".join(lines), tag)
    record = waveform.read_wrdata(folder / f"{tag}.txt")
    codes = np.floor(record[next(iter(record))]).astype(int)
    if list(codes) != list(range(256)):
        raise RuntimeError(f"the {tag} sweep holds {len(codes)} points, not the 256 codes")
    return bench_linearity.checked(record["v(outp)"] - record["v(outn)"], f"{tag} sweep")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path, text = bench_linearity.netlist_path()
    topology = ladder_network.Topology(text)
    spice = bench_linearity.Spice(folder, "model", bench_linearity.deck(path))
    untrimmed, trimmed, codes = bench_linearity.model_die(spice, topology)
    spice.close()

    deck = bench_linearity.deck(path).replace(bench_linearity.sources(), sweep_sources())
    spice = bench_linearity.Spice(folder, "sweep", deck)
    nominal = {leg: 8 for leg in codes}
    errors, dnl_errors, inl_errors = [], [], []
    for state, die, trims in (("untrimmed", untrimmed, nominal), ("trimmed", trimmed, codes)):
        model = die.transfer()
        transistors = sweep(spice, folder, trims, state)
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
