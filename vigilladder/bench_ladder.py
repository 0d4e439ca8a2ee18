"""Figures of the ladder bench: ternary ladder current against the binary pair."""

import os
import re
from pathlib import Path

from . import coding

TRANSFER_LIMIT_LSB = 4.0


def figures(text, vrefh, vrefl):
    rows = {int(code): [float(v) for v in values] for code, *values in re.findall(r"(?m)^ladder (\d+) (\S+) (\S+) (\S+) (\S+)$", text)}
    if sorted(rows) != list(range(256)):
        raise ValueError(f"the log holds {len(rows)} of 256 codes")
    lsb = 2 * (vrefh - vrefl) / 256
    for code, (_, _, ternary_out, binary_out) in rows.items():
        ideal = coding.ideal_differential(code, vrefh, vrefl)
        for name, value in (("ternary", ternary_out), ("binary", binary_out)):
            if abs(value - ideal) > TRANSFER_LIMIT_LSB * lsb:
                raise ValueError(f"the {name} ladder gives {value:.4f} V at code {code}, the transfer equation {ideal:.4f} V")
    ternary = sum(row[0] for row in rows.values()) / 256
    binary = sum(row[1] for row in rows.values()) / 256
    if binary <= 0:
        raise ValueError("the binary pair draws no current")
    return {"ratio_pct": 100 * ternary / binary, "ternary_ua": ternary * 1e6, "binary_ua": binary * 1e6}


def main():
    text = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
    for name, value in figures(text, float(os.environ["SIGNOFF_VREFH"]), float(os.environ["SIGNOFF_VREFL"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
