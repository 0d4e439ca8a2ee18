"""Figures of the startup bench: VCM settling against the reference midpoint."""

import os
import sys
from pathlib import Path

import numpy as np

from . import waveform

BAND = 20e-3
CASES = ("supply_first", "references_first")


def vcm_settling(record, vdd):
    """Time from the end of the supply ramp until VCM stays within BAND of (VREFH + VREFL) / 2, or None."""
    time = record["time"]
    supply = record["v(vdd)"]
    ramped = np.nonzero(supply >= 0.999 * vdd)[0]
    if not len(ramped):
        raise ValueError("the supply never reaches its level")
    start = time[ramped[0]]
    error = record["v(vcm)"] - (record["v(vrefh)"] + record["v(vrefl)"]) / 2
    outside = np.nonzero((np.abs(error) > BAND) & (time >= start))[0]
    if len(outside) and outside[-1] == len(time) - 1:
        return None
    if not len(outside):
        return 0.0
    return float(time[outside[-1] + 1] - start)


def forced_pair_current(record, vdd):
    """Peak current delivered by either reference while leg 1's flops hold up and down both set, or None."""
    held = min(record["v(xdut.up1)"].min(), record["v(xdut.dn1)"].min())
    if held < vdd / 2:
        return None
    return float(max(np.max(-record["i(vrefh)"]), np.max(-record["i(vrefl)"]), np.max(record["i(vrefl)"])))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    times = {}
    for case in CASES:
        settled = vcm_settling(waveform.read_wrdata(folder / f"startup_{case}.txt"), vdd)
        if settled is None:
            print(f"VCM never stays within {BAND * 1e3:.0f} mV of the midpoint with the {case.replace('_', ' ')}", file=sys.stderr)
            continue
        times[case] = settled
        print(f"vcm_settle_{case}_us = {settled * 1e6:.6g}")
    if len(times) == len(CASES):
        print(f"vcm_settle_us = {max(times.values()) * 1e6:.6g}")
    peak = forced_pair_current(waveform.read_wrdata(folder / "startup_forced.txt"), vdd)
    if peak is None:
        print("the forced flop pair did not hold up and down both set, so no reference current is given", file=sys.stderr)
    else:
        print(f"forced_pair_ref_peak_ua = {peak * 1e6:.6g}")


if __name__ == "__main__":
    main()
