"""Figures of the sim bench: pattern error, settling and idle current."""

import os
import sys
from pathlib import Path


from . import coding, stimulus, waveform

# a settled point further than this from the transfer equation means a wrong sign, gain or dead ladder
TRANSFER_LIMIT_LSB = 4.0
IDLE_WINDOW = 5e-6


def settled_points(time, differential, edges, pattern):
    """Differential output at the end of each hold, just before the next code is applied."""
    return [waveform.value_at(time, differential, at + hold - stimulus.SETUP - 10e-9)
            for at, (_, hold) in zip(edges, pattern)]


def figures(record, vdd, vrefh, vrefl):
    pattern = stimulus.sim_pattern()
    time = record["time"]
    differential = record["v(outp)"] - record["v(outn)"]
    edges = waveform.rising_edges(time, record["v(update)"], vdd / 2)
    if len(edges) != len(pattern):
        raise ValueError(f"found {len(edges)} UPDATE edges, the pattern has {len(pattern)}")
    codes = [code for code, _ in pattern]
    settled = settled_points(time, differential, edges, pattern)
    low, high = settled[0], settled[1]
    lsb = (high - low) / 255
    errors = [(value - (low + lsb * code)) / lsb for value, code in zip(settled, codes)]
    nominal_lsb = 2 * (vrefh - vrefl) / 256
    transfer = [(value - coding.ideal_differential(code, vrefh, vrefl)) / nominal_lsb for value, code in zip(settled, codes)]
    result = {"transfer_error_lsb": max(abs(e) for e in transfer)}
    tolerance = 0.5 * abs(lsb)
    rise = waveform.settling_time(time, differential, edges[1], edges[1] + waveform.MIN_HOLD, tolerance)
    fall = waveform.settling_time(time, differential, edges[2], edges[2] + waveform.MIN_HOLD, tolerance)
    currents = [-record["i(vdd)"], -record["i(vrefh)"], -record["i(vrefl)"]]
    idle = []
    for index in range(3):
        end = edges[index] + pattern[index][1] - stimulus.SETUP
        idle.append(waveform.delivered_current(time, currents, [(end - IDLE_WINDOW, end)])[0])
    result |= {"settle_us": max(rise, fall) * 1e6, "settle_rise_us": rise * 1e6, "settle_fall_us": fall * 1e6,
               "idle_ua": max(idle) * 1e6, "lsb_mv": lsb * 1e3}
    if result["transfer_error_lsb"] <= TRANSFER_LIMIT_LSB:
        result["pattern_error_lsb"] = max(abs(e) for e in errors)
    else:
        print(f"the settled output misses the transfer equation by {result['transfer_error_lsb']:.1f} LSB, "
              "so no pattern error is given", file=sys.stderr)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = waveform.read_wrdata(folder / "sim.txt")
    values = figures(record, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREFH"]), float(os.environ["SIGNOFF_VREFL"]))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
