"""Measurements on transient records: settling, settled values, averaged currents."""

import numpy as np

MIN_HOLD = 30e-6


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not names or not rows:
        raise ValueError(f"{path}: no data")
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: a row does not have {len(names)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not a number")
    columns = {name.lower(): table[:, i] for i, name in enumerate(names)}
    if np.any(np.diff(columns[names[0].lower()]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return columns


def rising_edges(time, signal, threshold):
    """Times at which the signal crosses the threshold upwards, interpolated."""
    above = signal >= threshold
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    return [float(np.interp(threshold, signal[i:i + 2], time[i:i + 2])) for i in edges]


def value_at(time, signal, at):
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at:g} s is outside the record")
    return float(np.interp(at, time, signal))


def settling_time(time, signal, start, end, tolerance):
    """Time from start to the last exit from +-tolerance of the value at end.

    The value at the end of the hold is the final value, so the hold must be long
    enough that a slow output cannot pass by being judged against itself.
    """
    if end - start < MIN_HOLD * 0.999:
        raise ValueError(f"a hold of {(end - start) * 1e6:.1f} us is shorter than {MIN_HOLD * 1e6:.0f} us")
    if tolerance <= 0:
        raise ValueError("the tolerance must be positive")
    final = value_at(time, signal, end)
    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window = np.concatenate(([value_at(time, signal, start)], signal[inside], [final]))
    outside = np.abs(window - final) > tolerance
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # interpolate the crossing of the band edge between the last outside sample and the next
    error = np.abs(window[last:last + 2] - final)
    fraction = (error[0] - tolerance) / (error[0] - error[1])
    crossing = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float(crossing - start)


def window_mean(time, signal, start, end):
    """Time average over [start, end] by the trapezoid rule."""
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(f"window {start:g} to {end:g} s is outside the record")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([value_at(time, signal, start)], signal[inside], [value_at(time, signal, end)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - start))


def delivered_current(time, currents, windows):
    """Mean over windows of the summed source currents, each source's window mean clipped at zero.

    currents: current delivered by each source (positive out of its + terminal into the circuit).
    A source that sinks over a window counts as zero there.
    """
    if not windows:
        raise ValueError("no windows")
    totals = []
    for start, end in windows:
        totals.append(sum(max(window_mean(time, current, start, end), 0.0) for current in currents))
    return float(np.mean(totals)), totals
