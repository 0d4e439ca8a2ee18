"""Figures of the current bench: supply and reference current averaged over every code."""

import os
from pathlib import Path

from . import stimulus, waveform

WINDOW = 1e-6
PARK_WINDOW = (stimulus.RESET_RELEASE - 0.6e-6, stimulus.RESET_RELEASE - 0.1e-6)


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
    average, per_code_totals = waveform.delivered_current(time, currents, windows)
    # the core draws DC only from VREFH, VREFL and VCM, and nothing at the park state, so
    # the current VCM delivers at a code is the change of the references' sum from park
    references = -record["i(vrefh)"] - record["i(vrefl)"]
    park = waveform.window_mean(time, references, *PARK_WINDOW)
    vcm_current = [park - waveform.window_mean(time, references, *window) for window in windows]
    midpoint = (record["v(vrefh)"] + record["v(vrefl)"]) / 2
    offsets = [waveform.window_mean(time, record["v(vcm)"] - midpoint, *window) for window in windows]
    worst = max(range(len(offsets)), key=lambda i: abs(offsets[i]))
    largest = max(range(len(vcm_current)), key=lambda i: abs(vcm_current[i]))
    per_code = [(code, offsets[i], vcm_current[i]) for i, (code, _) in enumerate(pattern)]
    return {"average_ua": average * 1e6, "peak_code_ua": max(per_code_totals) * 1e6,
            "vdd_ua": waveform.delivered_current(time, currents[:1], windows)[0] * 1e6,
            "vcm_offset_worst_mv": offsets[worst] * 1e3, "vcm_offset_worst_code": pattern[worst][0],
            "vcm_current_worst_na": vcm_current[largest] * 1e9, "vcm_current_worst_code": pattern[largest][0]}, per_code


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = waveform.read_wrdata(folder / "current.txt")
    values, per_code = figures(record, float(os.environ["SIGNOFF_VDD"]))
    with open(folder / "vcm_per_code.csv", "w") as table:
        table.write("code,vcm_offset_mv,vcm_current_na\n")
        table.writelines(f"{code},{offset * 1e3:.4f},{current * 1e9:.3f}\n" for code, offset, current in per_code)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
