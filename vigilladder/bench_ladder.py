"""Figures of the ladder bench: ternary ladder current against the binary pair."""

import os
from pathlib import Path

import numpy as np

from . import coding, waveform

TRANSFER_LIMIT_LSB = 4.0


def figures(record, vrefh, vrefl):
    sweep = record[next(iter(record))]
    if list(np.floor(sweep).astype(int)) != list(range(256)):
        raise ValueError(f"the sweep holds {len(sweep)} points, not the 256 codes")
    lsb = 2 * (vrefh - vrefl) / 256
    ideal = np.array([coding.ideal_differential(code, vrefh, vrefl) for code in range(256)])
    for name in ("t", "b"):
        error = np.abs(record[f"v(outp_{name})"] - record[f"v(outn_{name})"] - ideal) / lsb
        if error.max() > TRANSFER_LIMIT_LSB:
            code = int(np.argmax(error))
            raise ValueError(f"the {'ternary' if name == 't' else 'binary'} ladder misses the transfer equation by {error.max():.1f} LSB at code {code}")
    ternary = float(np.mean(-record["i(vrefht)"]))
    binary = float(np.mean(-record["i(vrefhn)"]))
    if binary <= 0:
        raise ValueError("the binary pair draws no current")
    return {"ratio_pct": 100 * ternary / binary, "ternary_ua": ternary * 1e6, "binary_ua": binary * 1e6}


def main():
    record = waveform.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "ladder.txt")
    for name, value in figures(record, float(os.environ["SIGNOFF_VREFH"]), float(os.environ["SIGNOFF_VREFL"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
