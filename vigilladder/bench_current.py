"""Figures of the current bench: supply and reference current averaged over every code."""

import os
from pathlib import Path

from . import stimulus, waveform

WINDOW = 1e-6


def figures(record, vdd):
    pattern = stimulus.current_pattern()
    time = record["time"]
    edges = waveform.rising_edges(time, record["v(update)"], vdd / 2)
    if len(edges) != len(pattern):
        raise ValueError(f"found {len(edges)} UPDATE edges, the pattern has {len(pattern)}")
    windows = []
    for at, (_, hold) in zip(edges, pattern):
        end = at + hold - stimulus.SETUP
        windows.append((end - WINDOW, end))
    currents = [-record["i(vdd)"], -record["i(vrefh)"], -record["i(vrefl)"]]
    average, per_code = waveform.delivered_current(time, currents, windows)
    midpoint = (record["v(vrefh)"] + record["v(vrefl)"]) / 2
    offsets = [waveform.window_mean(time, record["v(vcm)"] - midpoint, *window) for window in windows]
    worst = max(range(len(offsets)), key=lambda i: abs(offsets[i]))
    return {"average_ua": average * 1e6, "peak_code_ua": max(per_code) * 1e6,
            "vdd_ua": waveform.delivered_current(time, currents[:1], windows)[0] * 1e6,
            "vcm_offset_worst_mv": offsets[worst] * 1e3, "vcm_offset_worst_code": pattern[worst][0]}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = waveform.read_wrdata(folder / "current.txt")
    for name, value in figures(record, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
