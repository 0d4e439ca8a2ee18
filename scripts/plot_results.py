"""Plots of the datasheet, drawn from the run folders that signoff leaves in build/signoff/NAME/spec."""

import argparse
import csv
import io
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vigilladder import bench_sim, linearity, stimulus, waveform  # noqa: E402

CORNERS = ("tt_1v80_27", "ss_1v62_m40", "ff_1v98_85")
TYPICAL = "tt_1v80_27"
SIZE = (6.4, 3.4)
DPI = 100


class MissingRun(Exception):
    pass


def required(path, command):
    if not path.is_file():
        raise MissingRun(f"{path} is missing; it is written by {command}")
    return path


def read_columns(path, command):
    """Columns of a whitespace table with a header line (ngspice wrdata or the linearity curves)."""
    with open(required(path, command)) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not names or not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: not a table with the header {' '.join(names)}")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not a number")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def values(runs, row):
    """(where, value) of one row in the configuration's values.csv."""
    path = required(runs / "values.csv", "signoff run")
    with open(path, newline="") as handle:
        found = [(line["where"], float(line["value"])) for line in csv.DictReader(handle) if line["row"] == row]
    if not found:
        raise MissingRun(f"{path} holds no figure of the row {row}")
    return found


# a palette of 64 colours keeps each committed picture well under 100 kB
def save(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def sim_command(corner):
    return f"signoff run signoff/vigilladder.toml (bench sim at {corner})"


# full-scale steps at the three corners
def settling(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        record = waveform.read_wrdata(required(runs / "sim" / corner / "sim.txt", sim_command(corner)))
        time = record["time"]
        differential = record["v(outp)"] - record["v(outn)"]
        pattern = stimulus.sim_pattern()
        vdd = float(np.max(record["v(update)"]))
        edges = waveform.rising_edges(time, record["v(update)"], vdd / 2)
        settled = bench_sim.settled_points(time, differential, edges, pattern)
        lsb = (settled[1] - settled[0]) / 255
        for edge, style, step in ((edges[1], "-", "0 to 255"), (edges[2], "--", "255 to 0")):
            final = waveform.value_at(time, differential, edge + waveform.MIN_HOLD)
            window = (time >= edge) & (time <= edge + 8e-6)
            axes.plot((time[window] - edge) * 1e6, (differential[window] - final) / lsb, style, color=colour,
                      linewidth=1, label=f"{corner}, {step}")
    for level in (0.5, -0.5):
        axes.axhline(level, color="grey", linewidth=0.8)
    axes.set_ylim(-3, 3)
    axes.set_xlim(0, 8)
    axes.set_xlabel("time after the UPDATE edge (us)")
    axes.set_ylabel("error from final value (LSB)")
    axes.set_title("sim bench, full-scale steps")
    axes.legend(fontsize=7, ncol=2)
    save(figure, out / "settling.png")
    return ("Full-scale settling, error from the final value after each step (signoff/vigilladder.toml, bench sim, "
            "at each corner; schematic, core extracted).")


def worst_sample(runs, row, corner):
    """Seed with the largest figure of a sampled row at one corner."""
    at_corner = [(where, value) for where, value in values(runs, row) if where.split()[0] == corner]
    if not at_corner:
        raise MissingRun(f"no figure of the row {row} at {corner}")
    where, _ = max(at_corner, key=lambda item: item[1])
    match = re.search(r"sample (\d+)", where)
    return int(match.group(1)) if match else None


# transfer error, DNL and INL of one die before and after trim
def linearity_curves(runs, out):
    seed = worst_sample(runs, "dnl_untrimmed_stretch", TYPICAL)
    folder = f"{TYPICAL}_sample_{seed}" if seed else TYPICAL
    path = runs / "linearity" / folder / "linearity_curves.txt"
    curves = read_columns(path, f"signoff run signoff/vigilladder.toml (bench linearity at {TYPICAL})")
    codes, ideal = curves["code"], curves["ideal"]
    nominal_lsb = (ideal[-1] - ideal[0]) / 255
    figure, (transfer, dnl, inl) = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True)
    for state, colour in (("untrimmed", "C3"), ("trimmed", "C0")):
        volts = curves[state]
        label = "before trim" if state == "untrimmed" else "after trim"
        transfer.plot(codes, (volts - ideal) / nominal_lsb, color=colour, linewidth=0.8, label=label)
        dnl.plot(codes[1:], linearity.dnl(volts), color=colour, linewidth=0.8, label=label)
        inl.plot(codes, linearity.inl(volts), color=colour, linewidth=0.8, label=label)
    transfer.set_ylabel("transfer error (LSB)")
    dnl.set_ylabel("DNL (LSB)")
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("code")
    inl.set_xlim(0, 255)
    transfer.set_title(f"linearity bench, {TYPICAL}, seed {seed}")
    transfer.legend(fontsize=7)
    save(figure, out / "linearity.png")
    return (f"Transfer error, DNL and INL before and after the production trim of seed {seed}, the seed of largest "
            f"DNL before trim (signoff/vigilladder.toml, bench linearity, {TYPICAL}; model of the extracted core).")


# noise density of the noisiest code at each corner
def noise(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = runs / "noise" / corner
        command = f"signoff run signoff/vigilladder.toml (bench noise at {corner})"
        printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", required(folder / "post.log", command).read_text()))
        if "vn_worst_code" not in printed:
            raise ValueError(f"{folder / 'post.log'}: the bench printed no vn_worst_code")
        code = int(float(printed["vn_worst_code"]))
        spectrum = read_columns(folder / f"noise_code{code}.txt", command)
        axes.semilogx(spectrum["frequency"], spectrum["onoise_spectrum"] * 1e9, linewidth=1,
                      label=f"{corner}, code {code}, {float(printed['vn_uvrms']):.1f} uV rms")
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential noise (nV/sqrt(Hz))")
    axes.set_title("noise bench, noisiest code at each corner")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "noise.png")
    return ("Differential output noise density at the noisiest code of each corner, with its integral from 1 Hz "
            "to 1 MHz (signoff/vigilladder.toml, bench noise, at each corner; schematic, core extracted).")


def worst_load(log):
    """(margin, load, name) of the load of least phase margin in the bench's log."""
    text = log.read_text()
    names = {int(load): f"load {load}, {code}"
             for load, code in re.findall(r"(?m)^load (\d+) \((code \d+|park)\):", text)}
    margins = [(float(margin), int(load))
               for load, margin in re.findall(r"(?m)^load (\d+): gain .* margin (\S+) deg$", text)]
    if not margins:
        raise ValueError(f"{log}: no phase margin of a load")
    margin, load = min(margins)
    return margin, load, names.get(load, f"load {load}")


# loop gain of the VCM buffer at the corner and load of least phase margin
def vcm_loop(runs, out):
    corner, _ = min(values(runs, "vcm_phase_margin"), key=lambda item: item[1])
    folder = runs / "vcm_loop" / corner
    command = f"signoff run signoff/vigilladder.toml (bench vcm_loop at {corner})"
    margin, load, name = worst_load(required(folder / "run.log", command))
    gain = read_columns(folder / f"vcm_loop_load{load}.txt", command)
    frequency = gain["frequency"]
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    magnitude.semilogx(frequency, 20 * np.log10(gain["mag"]), linewidth=1)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.semilogx(frequency, gain["phase"], linewidth=1)
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"vcm_loop bench, {corner}, {name}, margin {margin:.1f} deg")
    for axes in (magnitude, phase):
        axes.grid(True, which="major", linewidth=0.3)
    save(figure, out / "vcm_loop.png")
    return (f"Loop gain of the VCM buffer at its load of least phase margin ({name}, {margin:.1f} deg) "
            f"at {corner}, the corner of least margin (signoff/vigilladder.toml, bench vcm_loop; "
            "schematic, core extracted).")


def draw(runs, out):
    """Draw every plot and return (file, caption) of each."""
    out.mkdir(parents=True, exist_ok=True)
    plots = {"settling.png": settling, "linearity.png": linearity_curves, "noise.png": noise, "vcm_loop.png": vcm_loop}
    return [(name, plot(runs, out)) for name, plot in plots.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="spec folder of a signoff run of signoff/vigilladder.toml")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        for name, caption in draw(args.runs, args.out):
            print(f"{name}: {caption}")
    except (MissingRun, ValueError) as error:
        print(f"plot_results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
