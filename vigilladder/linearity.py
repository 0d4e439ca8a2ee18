"""Endpoint INL and DNL of a transfer curve."""

import numpy as np


def endpoint_lsb(volts):
    volts = _curve(volts)
    return (volts[-1] - volts[0]) / (len(volts) - 1)


def inl(volts):
    volts = _curve(volts)
    lsb = endpoint_lsb(volts)
    line = volts[0] + lsb * np.arange(len(volts))
    return (volts - line) / lsb


def dnl(volts):
    volts = _curve(volts)
    return np.diff(volts) / endpoint_lsb(volts) - 1


def worst(values):
    """Largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def _curve(volts):
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or len(volts) < 3:
        raise ValueError("a transfer curve needs at least three codes")
    if not np.all(np.isfinite(volts)):
        raise ValueError("the transfer curve holds a value that is not a number")
    if volts[-1] == volts[0]:
        raise ValueError("the transfer curve has equal endpoints")
    return volts
