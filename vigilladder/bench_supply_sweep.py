"""Figures of the supply_sweep bench: VREFH current above the code's own on slow VDD ramps, parked and with
codes 0 and 255 held, the current from VDD into the references in the supply-first order, the guard's trip
points, the guard's rail vhigh against VREFH while it holds the switches off, and the code after the
brown-out."""

import os
import sys
from pathlib import Path

import numpy as np

from . import waveform

CODES = (0, 255)
# a 10 us mean is 20 mV of VDD on the bench's 2 mV/us ramps; it spreads the charge of a logic edge,
# which the budget does not count, over that span
AVERAGE = 10e-6
OWN_WINDOW = 20e-6
GUARD = 1e-6
# the supply source moves by at least this much between samples of a ramp
STILL = 1e-9
# below this VDD the guard's output is not a logic level
LOGIC_FLOOR = 0.3
# above this VDD the dead supply still counts as a supply that the guard must keep off the rail vhigh
SUPPLY_PRESENT = 0.05
# a held code's output lies within this many LSB of its ideal value, trim and INL included
LOADED = 2


def read_record(path):
    """A wrdata record of all saved vectors, its columns named v(node) and i(source)."""
    record = {}
    for name, values in waveform.read_wrdata(path).items():
        if name == "time":
            record[name] = values
        elif name.endswith("#branch"):
            record[f"i({name[:-len('#branch')]})"] = values
        else:
            record[f"v({name})"] = values
    return record


def guard_output(record):
    """Column of the guard's vdd_ok, or None when the core holds no guard."""
    names = [name for name in record if name.endswith("vdd_ok)")]
    if len(names) > 1:
        raise ValueError(f"more than one guard output in the record: {', '.join(names)}")
    return names[0] if names else None


def ramps(record):
    """Stretches of the supply source moving one way, in order, as (direction, first sample, last sample);
    direction is +1 rising and -1 falling."""
    step = np.diff(record["v(vdd_src)"])
    direction = np.where(step > STILL, 1, np.where(step < -STILL, -1, 0))
    found = []
    i = 0
    while i < len(direction):
        if direction[i] == 0:
            i += 1
            continue
        j = i
        while j + 1 < len(direction) and direction[j + 1] == direction[i]:
            j += 1
        found.append((int(direction[i]), i, j + 1))
        i = j + 1
    return found


def first_edge(record, column, vdd):
    edges = waveform.rising_edges(record["time"], record[column], vdd / 2)
    return edges[0] if edges else None


def averaged(time, signal, span=AVERAGE):
    """Mean of the signal over span centred on each sample, shortened at the ends of the record."""
    integral = np.concatenate(([0.0], np.cumsum((signal[1:] + signal[:-1]) * np.diff(time) / 2)))
    start = np.clip(time - span / 2, time[0], time[-1])
    end = np.clip(time + span / 2, time[0], time[-1])
    width = end - start
    mean = (np.interp(end, time, integral) - np.interp(start, time, integral)) / np.where(width > 0, width, 1)
    return np.where(width > 0, mean, signal)


def steady_mean(record, signal, end):
    """Mean of signal over OWN_WINDOW ending GUARD before end, where VDD must be steady."""
    time = record["time"]
    start, stop = end - GUARD - OWN_WINDOW, end - GUARD
    supply = record["v(vdd_src)"]
    levels = np.concatenate((np.interp([start, stop], time, supply), supply[(time > start) & (time < stop)]))
    if np.ptp(levels) > 1e-3:
        raise ValueError(f"VDD moves in the {OWN_WINDOW * 1e6:.0f} us before {end * 1e6:.1f} us")
    return waveform.window_mean(time, signal, start, stop)


def excess(record, stretch, own):
    """Largest averaged VREFH current above own over one ramp, and VDD there."""
    _, first, last = stretch
    current = averaged(record["time"], -record["i(vrefh)"])[first:last + 1] - own
    i = int(np.argmax(current))
    return float(current[i]), float(record["v(vdd)"][first + i])


def code_run(record, vdd):
    """Ramps of a run that holds a code: the parked rise, and the held falls and rise after UPDATE, with the
    own current of each state and the differential output before the brown-out and after it."""
    time = record["time"]
    release = first_edge(record, "v(reset_n)", vdd)
    update = first_edge(record, "v(update)", vdd)
    if release is None or update is None or update < release:
        raise ValueError("RESET_N and then UPDATE must rise once VDD is up")
    found = ramps(record)
    parked = [ramp for ramp in found if time[ramp[2]] <= release]
    held = [ramp for ramp in found if time[ramp[1]] >= update]
    if [direction for direction, _, _ in parked] != [1]:
        raise ValueError("VDD must rise once before RESET_N is released")
    if [direction for direction, _, _ in held][-3:] != [-1, 1, -1] or len(held) > 4:
        raise ValueError("after UPDATE, VDD must dip, return and fall to 0 V")
    dip, back, fall = held[-3:]
    differential = record["v(outp)"] - record["v(outn)"]
    delivered = -record["i(vrefh)"]
    own = steady_mean(record, delivered, time[dip[1]])
    return {
        "parked": [(parked[0], steady_mean(record, delivered, release))],
        "rising": [(back, own)],
        "falling": [(ramp, own) for ramp in held[:-3]] + [(dip, own), (fall, own)],
        "own": own,
        "before": steady_mean(record, differential, time[dip[1]]),
        "after": steady_mean(record, differential, time[fall[1]]),
    }


def supply_first(record):
    """Largest current into VREFH and into VREFL from VDD up until it falls, the references at 0 V and then
    ramping, and the parked fall that ends the run. The current into VREFL counts only what VREFH does not
    deliver, so the reference divider's own current is left out."""
    time = record["time"]
    found = ramps(record)
    if [direction for direction, _, _ in found] != [1, -1]:
        raise ValueError("in the supply-first run VDD must rise once and fall once")
    up, fall = found
    if record["v(vrefh)"][up[2]] > 0.1:
        raise ValueError("the references are up before VDD in the supply-first run")
    window = (time >= time[up[2]] + AVERAGE / 2) & (time <= time[fall[1]] - AVERAGE / 2)
    into_vrefh = averaged(time, record["i(vrefh)"])
    into_vrefl = averaged(time, record["i(vrefl)"]) - np.clip(-into_vrefh, 0, None)
    own = steady_mean(record, -record["i(vrefh)"], time[fall[1]])
    return {"vrefh": float(np.max(into_vrefh[window])), "vrefl": float(np.max(into_vrefl[window])),
            "parked": [(fall, own)]}


def trip(record, column, stretch):
    """VDD past which the guard's output holds its new state to the end of one ramp, its crossing through half
    of VDD interpolated. An output that never changes gives the ramp's far end, which fails a trip row."""
    direction, first, last = stretch
    vdd, ok = record["v(vdd)"][first:last + 1], record[column][first:last + 1]
    target = ok >= vdd / 2 if direction > 0 else ok < vdd / 2
    judged = vdd >= LOGIC_FLOOR
    wrong = np.nonzero(~target & judged)[0]
    if not len(wrong):
        return float(vdd[judged][0]) if judged.any() else None
    i = wrong[-1]
    if i == len(vdd) - 1 or not judged[i + 1]:
        return float(vdd[i])
    error = ok[i:i + 2] - vdd[i:i + 2] / 2
    return float(vdd[i] + (vdd[i + 1] - vdd[i]) * error[0] / (error[0] - error[1]))


def trips(record, column, vrefh):
    """Rising and falling trips of every ramp with the references up."""
    rising, falling = [], []
    for stretch in ramps(record):
        direction, first, last = stretch
        # the pin, not its source, is saved: logic edges pull it down for a moment through the 1 kOhm
        if np.median(record["v(vrefh)"][first:last + 1]) < 0.95 * vrefh:
            continue
        at = trip(record, column, stretch)
        if at is not None:
            (rising if direction > 0 else falling).append(at)
    return rising, falling


def vhigh_deficit(record, column, vrefh):
    """Largest 10 us mean of VREFH less vhigh over the spans in which the guard holds the switches off, VDD is
    above 0 V and the references are up: the gate rail of every pfet on VREFH, fed by VREFH alone there."""
    rail = next((name for name in record if name.endswith("vhigh)")), None)
    if rail is None:
        raise ValueError("the record holds the guard's vdd_ok but not its rail vhigh")
    time, vdd = record["time"], record["v(vdd)"]
    held_off = (record[column] < vdd / 2) & (vdd > SUPPLY_PRESENT) & (record["v(vrefh)"] >= 0.95 * vrefh)
    grid = np.arange(time[0], time[-1], AVERAGE / 20)
    deficit = np.interp(grid, time, record["v(vrefh)"] - record[rail])
    inside = np.interp(grid, time, held_off.astype(float)) > 0.5
    window = np.ones(20) / 20
    mean = np.convolve(deficit, window, mode="valid")
    whole = np.convolve(inside.astype(float), window, mode="valid") > 1 - 1e-9
    if not whole.any():
        return None
    i = int(np.argmax(np.where(whole, mean, -np.inf)))
    return float(mean[i]), float(np.interp(grid[i + 10], time, vdd))


def worst(cases):
    """Largest excess over (ramp, own current) pairs of one record, with VDD there."""
    return max(excess(record, ramp, own) for record, ramp, own in cases)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vrefh = float(os.environ["SIGNOFF_VREFH"])
    lsb = 2 * (vrefh - float(os.environ["SIGNOFF_VREFL"])) / 256
    records = {code: read_record(folder / f"supply_sweep_code{code}.txt") for code in CODES}
    first_record = read_record(folder / "supply_sweep_supply_first.txt")

    # parked
    runs = {code: code_run(records[code], vdd) for code in CODES}
    first = supply_first(first_record)
    parked = {
        "rising": [(records[code], ramp, own) for code in CODES for ramp, own in runs[code]["parked"]],
        "falling": [(first_record, ramp, own) for ramp, own in first["parked"]],
    }
    for direction, cases in parked.items():
        value, at = worst(cases)
        print(f"vrefh_excess_{direction}_park_ua = {value * 1e6:.6g}")
        print(f"parked, VDD {direction}: largest excess at VDD = {at:.3f} V", file=sys.stderr)

    # codes held, each judged only where the output showed it before the brown-out
    full_scale = vrefh - float(os.environ["SIGNOFF_VREFL"])
    held = {"rising": [], "falling": []}
    errors = []
    for code in CODES:
        run = runs[code]
        expected = full_scale * (2 * code - 255) / 256
        print(f"code {code}: differential output {run['before']:.4f} V before the brown-out, {run['after']:.4f} V after,"
              f" {expected:.4f} V expected", file=sys.stderr)
        if abs(run["before"] - expected) > LOADED * lsb:
            print(f"code {code} was not loaded, so its held ramps give no figure", file=sys.stderr)
            continue
        print(f"vrefh_own_code{code}_ua = {run['own'] * 1e6:.6g}")
        for direction in held:
            value, at = worst([(records[code], ramp, own) for ramp, own in run[direction]])
            held[direction].append(value)
            print(f"vrefh_excess_{direction}_code{code}_ua = {value * 1e6:.6g}")
            print(f"code {code} held, VDD {direction}: largest excess at VDD = {at:.3f} V", file=sys.stderr)
        errors.append(abs(run["after"] - run["before"]) / lsb)
    if len(errors) == len(CODES):
        for direction, values in held.items():
            print(f"vrefh_excess_{direction}_held_ua = {max(values) * 1e6:.6g}")
        print(f"brownout_error_lsb = {max(errors):.6g}")

    # supply first
    print(f"vdd_into_vrefh_ua = {first['vrefh'] * 1e6:.6g}")
    print(f"vdd_into_vrefl_ua = {first['vrefl'] * 1e6:.6g}")

    # guard
    columns = [guard_output(record) for record in (*records.values(), first_record)]
    if not any(columns):
        print("the core holds no guard output (vdd_ok), so no trip point is printed", file=sys.stderr)
        return
    if not all(columns):
        raise ValueError("the guard's output is in some records and not in others")
    rising, falling = [], []
    for record, column in zip((*records.values(), first_record), columns):
        up, down = trips(record, column, vrefh)
        rising += up
        falling += down
    if not rising or not falling:
        raise ValueError("no ramp with the references up crosses the guard's trip both ways")
    print(f"trip_rising_v = {max(rising):.6g}")
    print(f"trip_falling_v = {min(falling):.6g}")
    deficits = [found for record, column in zip(records.values(), columns)
                if (found := vhigh_deficit(record, column, vrefh)) is not None]
    if not deficits:
        raise ValueError("no span with the references up in which the guard holds the switches off")
    value, at = max(deficits)
    print(f"vhigh_deficit_mv = {value * 1e3:.6g}")
    print(f"vhigh: largest 10 us mean below VREFH while the switches are held off, at VDD = {at:.3f} V", file=sys.stderr)
    print(f"guard trips: rising {', '.join(f'{v:.4f}' for v in rising)} V; "
          f"falling {', '.join(f'{v:.4f}' for v in falling)} V", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"supply_sweep: {error}", file=sys.stderr)
        sys.exit(1)
