"""Figures of the current bench: supply and reference current averaged over every code."""

import os
from pathlib import Path

from . import stimulus, waveform

WINDOW = 1e-6
# a code counts only when the two halves of its window agree, so a code still settling is refused
AGREE_FRACTION = 0.01
AGREE_FLOOR = 5e-9


def figures(record, vdd):
    pattern = stimulus.current_pattern()
    time = record["time"]
    edges = waveform.rising_edges(time, record["v(update)"], vdd / 2)
    if len(edges) != len(pattern):
        raise ValueError(f"found {len(edges)} UPDATE edges, the pattern has {len(pattern)}")
    currents = [-record["i(vdd)"], -record["i(vrefh)"], -record["i(vrefl)"]]
    per_code, unsettled = [], []
    for at, (code, hold) in zip(edges, pattern):
        end = at + hold - stimulus.SETUP
        first = waveform.delivered_current(time, currents, [(end - WINDOW, end - WINDOW / 2)])[0]
        second = waveform.delivered_current(time, currents, [(end - WINDOW / 2, end)])[0]
        if abs(first - second) > max(AGREE_FRACTION * abs(first + second) / 2, AGREE_FLOOR):
            unsettled.append(code)
        per_code.append((code, first, second))
    if unsettled:
        raise ValueError(f"the current has not settled at codes {unsettled[:8]}: the halves of their windows differ")
    totals = [(first + second) / 2 for _, first, second in per_code]
    peak = max(range(len(totals)), key=totals.__getitem__)
    vdd_only = waveform.delivered_current(time, currents[:1], [(at + hold - stimulus.SETUP - WINDOW, at + hold - stimulus.SETUP)
                                                              for at, (_, hold) in zip(edges, pattern)])[0]
    return {"average_ua": sum(totals) / len(totals) * 1e6, "peak_code_ua": totals[peak] * 1e6,
            "peak_code": pattern[peak][0], "vdd_ua": vdd_only * 1e6}, per_code


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = waveform.read_wrdata(folder / "current.txt")
    values, per_code = figures(record, float(os.environ["SIGNOFF_VDD"]))
    with open(folder / "current_per_code.csv", "w") as table:
        table.write("code,first_half_ua,second_half_ua\n")
        table.writelines(f"{code},{first * 1e6:.6f},{second * 1e6:.6f}\n" for code, first, second in per_code)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
