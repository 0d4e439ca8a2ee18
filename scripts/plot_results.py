"""Draws doc/plots/*.png from the run folders of a signoff run (build/signoff/vigilladder/spec)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vigilladder import linearity, waveform  # noqa: E402

RUNS = Path("build/signoff/vigilladder/spec")
OUT = Path("doc/plots")


def settling():
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in ("ss_1v62_m40", "tt_1v80_27", "ff_1v98_85"):
        record = waveform.read_wrdata(RUNS / "sim" / corner / "sim.txt")
        time, differential = record["time"], record["v(outp)"] - record["v(outn)"]
        edge = waveform.rising_edges(time, record["v(update)"], 0.9)[1]
        final = waveform.value_at(time, differential, edge + waveform.MIN_HOLD)
        lsb = 2 * 1.2 / 256
        window = (time >= edge) & (time <= edge + 8e-6)
        axes.plot((time[window] - edge) * 1e6, (differential[window] - final) / lsb, label=corner)
    axes.axhline(0.5, color="grey", linewidth=0.8)
    axes.axhline(-0.5, color="grey", linewidth=0.8)
    axes.set_ylim(-3, 3)
    axes.set_xlabel("time after UPDATE (us)")
    axes.set_ylabel("error (LSB)")
    axes.set_title("code 0 to 255, schematic, sim bench")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "settling.png")


def dnl():
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in ("tt_1v80_27", "ss_1v62_m40", "ff_1v98_85"):
        record = waveform.read_wrdata(RUNS / "linearity" / f"{corner}_sample_1" / "linearity_trimmed.txt")
        volts = record["v(outp)"] - record["v(outn)"]
        axes.plot(np.arange(1, 256), linearity.dnl(volts), linewidth=0.8, label=corner)
    axes.set_xlabel("code")
    axes.set_ylabel("DNL after trim (LSB)")
    axes.set_title("seed 1, schematic, linearity bench")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "dnl_trimmed.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    settling()
    dnl()


if __name__ == "__main__":
    main()
