"""Figures of the power_down bench: supply current in power-down and the wake-up to the last code."""

import os
import sys
from pathlib import Path

import numpy as np

from . import waveform

SUPPLIES = {"vdd": "i(vdd)", "vrefh": "i(vrefh)", "vrefl": "i(vrefl)"}
MIN_POWER_DOWN = 200e-6
CURRENT_WINDOW = 50e-6
CODE_WINDOW = 2e-6
# windows end this far ahead of a PD edge, so they hold none of its step
GUARD = 0.1e-6
VCM_BAND = 20e-3


def pd_edges(record, vdd):
    """Times of the one rising and the one falling PD edge."""
    time, pd = record["time"], record["v(pd)"]
    rises = waveform.rising_edges(time, pd, vdd / 2)
    falls = waveform.rising_edges(time, -pd, -vdd / 2)
    if len(rises) != 1 or len(falls) != 1:
        raise ValueError(f"PD rises {len(rises)} and falls {len(falls)} times; the bench asserts it once")
    if falls[0] <= rises[0]:
        raise ValueError("PD falls before it rises")
    return rises[0], falls[0]


def power_down_currents(record, rise, fall):
    """Current delivered by each supply over the last CURRENT_WINDOW of power-down, in amperes."""
    if fall - rise < MIN_POWER_DOWN * 0.999:
        raise ValueError(f"a power-down of {(fall - rise) * 1e6:.1f} us is shorter than {MIN_POWER_DOWN * 1e6:.0f} us")
    time = record["time"]
    start, end = fall - GUARD - CURRENT_WINDOW, fall - GUARD
    return {name: -waveform.window_mean(time, record[column], start, end) for name, column in SUPPLIES.items()}


def last_exit(time, error, start, band):
    """Time from start to the last sample outside +-band, 0 if none, None if the record ends outside
    or too soon after to show the signal holding for waveform.MIN_HOLD."""
    outside = np.nonzero((np.abs(error) > band) & (time >= start))[0]
    if not len(outside):
        settled = 0.0
    elif outside[-1] == len(time) - 1:
        return None
    else:
        settled = float(time[outside[-1] + 1] - start)
    if time[-1] - start - settled < waveform.MIN_HOLD:
        return None
    return settled


def wake_up(record, rise, fall, vrefh, vrefl):
    """Time from PD falling until the differential output stays within 0.5 LSB of its value before PD rose,
    and the same for VCM within VCM_BAND of the reference midpoint; None for a signal that never settles."""
    time = record["time"]
    differential = record["v(outp)"] - record["v(outn)"]
    before = waveform.window_mean(time, differential, rise - CODE_WINDOW - GUARD, rise - GUARD)
    lsb = 2 * (vrefh - vrefl) / 256
    output = last_exit(time, differential - before, fall, lsb / 2)
    midpoint = (record["v(vrefh)"] + record["v(vrefl)"]) / 2
    vcm = last_exit(time, record["v(vcm)"] - midpoint, fall, VCM_BAND)
    return output, vcm, before


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vrefh = float(os.environ["SIGNOFF_VREFH"])
    vrefl = float(os.environ["SIGNOFF_VREFL"])
    record = waveform.read_wrdata(folder / "power_down.txt")

    rise, fall = pd_edges(record, vdd)
    currents = power_down_currents(record, rise, fall)
    for name, current in currents.items():
        print(f"pd_{name}_na = {current * 1e9:.6g}")
    # a supply that sinks counts as zero, as in the specification's current rows
    print(f"pd_total_na = {sum(max(current, 0.0) for current in currents.values()) * 1e9:.6g}")

    output, vcm, before = wake_up(record, rise, fall, vrefh, vrefl)
    print(f"code 200 before power-down: {before * 1e3:.4f} mV differential", file=sys.stderr)
    end = np.searchsorted(record["time"], fall)
    print(f"at the end of power-down VCM {record['v(vcm)'][end - 1]:.4f} V, OUTP {record['v(outp)'][end - 1]:.4f} V,"
          f" OUTN {record['v(outn)'][end - 1]:.4f} V", file=sys.stderr)
    if output is None:
        print("the differential output never returns to within 0.5 LSB of the code", file=sys.stderr)
    else:
        print(f"wake_us = {output * 1e6:.6g}")
    if vcm is None:
        print("VCM never returns to within 20 mV of the reference midpoint", file=sys.stderr)
    else:
        print(f"vcm_wake_us = {vcm * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"power_down: {error}", file=sys.stderr)
        sys.exit(1)
