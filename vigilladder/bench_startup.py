"""Figures of the startup bench: VCM and the shunt's bias settling, and the reference current with VDD held at 0 V."""

import os
import sys
from pathlib import Path

import numpy as np

from . import waveform

BAND = 20e-3
CASES = ("supply_first", "references_first")
SOURCES = ("v(vdd_src)", "v(refh_src)", "v(refl_src)")
BIAS = "v(xdut.xbuffer.x)"
SETTLE = 1e-6


def ramp_end(time, source):
    """First time a ramped source is within 0.1% of its final value."""
    final = source[-1]
    if final <= 0:
        raise ValueError("a ramped source ends at or below 0 V")
    reached = np.nonzero(np.abs(source - final) <= 1e-3 * final)[0]
    return float(time[reached[0]])


def last_exit(time, error, start):
    """Time after start at which the error last leaves the band, 0 if it never does, None if it ends outside."""
    outside = np.nonzero((np.abs(error) > BAND) & (time >= start))[0]
    if not len(outside):
        return 0.0
    if outside[-1] == len(time) - 1:
        return None
    return float(time[outside[-1] + 1] - start)


def startup_time(record):
    """Time from the end of the later ramp until VCM is within BAND of the reference midpoint and the shunt's bias
    within BAND of its final value, both staying there; None when either never settles or settles too late to be
    seen holding for waveform.MIN_HOLD."""
    time = record["time"]
    start = max(ramp_end(time, record[name]) for name in SOURCES)
    midpoint = (record["v(vrefh)"] + record["v(vrefl)"]) / 2
    vcm = last_exit(time, record["v(vcm)"] - midpoint, start)
    bias = last_exit(time, record[BIAS] - record[BIAS][-1], start)
    if vcm is None or bias is None:
        return None
    settled = max(vcm, bias)
    if time[-1] - start - settled < waveform.MIN_HOLD:
        return None
    return settled


def slowest_startup(records):
    """Start-up time of the slower order, or None when either order gives no figure."""
    times = [startup_time(record) for record in records]
    if any(value is None for value in times):
        return None
    return max(times)


def dead_hold(record):
    """Samples at which the VDD source is at 0 V and both reference sources have settled."""
    time = record["time"]
    held = np.abs(record["v(vdd_src)"]) <= 1e-6
    for name in ("v(refh_src)", "v(refl_src)"):
        held &= time >= ramp_end(time, record[name]) + SETTLE
    return held


def dead_supply_current(record):
    """Peak current delivered by VREFH while the VDD source is at 0 V and both reference sources are up, or None."""
    # the ramp charges VCM and the VREFH wells through the 1 kOhm source (about 60 ns), so the hold is judged from 1 us on
    held = dead_hold(record)
    if not held.any():
        return None
    return float(np.max(-record["i(vrefh)"][held]))


def dead_junctions(record):
    """Forward bias of each junction on the VCM side, one array over time per junction group."""
    vrefh = record["v(vrefh)"]
    vrefl = record["v(vrefl)"]
    vcm = record["v(vcm)"]
    core = [value for name, value in record.items() if name.startswith("v(xdut.xcore.")]
    if not core:
        raise ValueError("the record holds none of the core's nets")
    nets = np.vstack([vcm] + core)
    return {
        "n+ in the VREFL p-well": np.max(vrefl - nets, axis=0),
        "p+ in the VREFH n-well": np.max(nets - vrefh, axis=0),
        "VREFL p-well in the VREFH deep n-well": vrefl - vrefh,
        "VCM n+ on the substrate": -vcm,
        "M1 drain in its VCM well": record["v(xdut.xbuffer.x)"] - vcm,
        "source legs' drain in the VDD well": record["v(xdut.xbuffer.y)"] - record["v(vdd)"],
    }


def dead_forward_bias(record):
    """Largest forward bias of any VCM-side junction while VDD is held at 0 V, and that junction, or None."""
    held = dead_hold(record)
    if not held.any():
        return None
    worst = {group: float(np.max(bias[held])) for group, bias in dead_junctions(record).items()}
    group = max(worst, key=worst.get)
    return worst[group], group


def forced_pair_current(record, vdd):
    """Peak current delivered by either reference while leg 1's flops hold up and down both set, or None."""
    held = min(record["v(xdut.up1)"].min(), record["v(xdut.dn1)"].min())
    if held < vdd / 2:
        return None
    return float(max(np.max(-record["i(vrefh)"]), np.max(-record["i(vrefl)"]), np.max(record["i(vrefl)"])))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    records = {case: waveform.read_wrdata(folder / f"startup_{case}.txt") for case in CASES}

    for case, record in records.items():
        settled = startup_time(record)
        if settled is None:
            print(f"VCM or the shunt's bias never settles with the {case.replace('_', ' ')}", file=sys.stderr)
        else:
            print(f"vcm_settle_{case}_us = {settled * 1e6:.6g}")
    slowest = slowest_startup(records.values())
    if slowest is not None:
        print(f"vcm_settle_us = {slowest * 1e6:.6g}")

    dead = dead_supply_current(records["references_first"])
    if dead is None:
        print("the references-first run never holds VDD at 0 V with the references up", file=sys.stderr)
    else:
        print(f"vrefh_peak_ua_dead_vdd = {dead * 1e6:.6g}")

    forward = dead_forward_bias(waveform.read_wrdata(folder / "startup_dead_junctions.txt"))
    if forward is None:
        print("the references-first run never holds VDD at 0 V with the references up", file=sys.stderr)
    else:
        bias, group = forward
        # a reverse-biased junction has no forward bias; the signed figure is printed beside it
        print(f"dead_junction_bias_mv = {bias * 1e3:.6g}")
        print(f"dead_forward_bias_mv = {max(bias, 0.0) * 1e3:.6g}")
        print(f"worst junction with VDD at 0 V: {group}", file=sys.stderr)

    peak = forced_pair_current(waveform.read_wrdata(folder / "startup_forced.txt"), vdd)
    if peak is None:
        print("the forced flop pair did not hold up and down both set, so no reference current is given", file=sys.stderr)
    else:
        print(f"forced_pair_ref_peak_ua = {peak * 1e6:.6g}")


if __name__ == "__main__":
    main()
