"""Tables of make model: the model against the transistors, its noise, and long mismatch runs on the model alone.

The long runs draw 1,000 dice a corner around the corner's block-simulated means, which
the model bench writes without mismatch. Each res_high_po segment is drawn with the kit's
mismatch, sigma = 2.06 % um / sqrt(W L) of its resistance (the body is all but 0.2 % of a
265 um segment, so the ends are not set apart). Each switch, and each trimmed leg's switch
with its trim path, is drawn at each level with the spread that the block decks show over
the bench's seeds at that corner. One normal draw serves a device at the corner and at
the trim setting (27 C, 1.8 V), scaled by each setting's own mean and spread. The trim step
and the VCM buffer keep their means. Every die is trimmed by trim.solve from its outputs at
the trim setting, as in production, and judged at the corner.
"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from . import model, trim

KIT_SIGMA_UM = 0.0206
DNL_LIMIT_LSB = 0.5
SETTINGS = ("corner", "trim")
DRAW_SEED = 20260


def read_log(folder, names, log_name="command.log"):
    log = folder / log_name
    if not log.is_file():
        raise ValueError(f"{folder}: no log of the bench")
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())}
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{folder}: the bench printed no {missing[0]}")
    return values


def agreement(runs, corner, seeds):
    """Per seed: the model's worst INL after trim, the transistors', and their difference."""
    names = ("inl_trimmed_model_lsb", "inl_trimmed_transistors_lsb", "inl_error_lsb")
    lines = [f"model against the transistors at {corner}, {seeds} seeds, extracted core (worst INL after trim, LSB)",
             f"{'seed':>4} {'model':>9} {'transistors':>11} {'difference':>10}"]
    rows = [(seed, read_log(runs / f"{corner}_sample_{seed}", names)) for seed in range(1, seeds + 1)]
    for seed, values in rows:
        lines.append(f"{seed:>4} " + f"{values[names[0]]:>9.4f} {values[names[1]]:>11.4f} {values[names[2]]:>10.4f}")
    seed, values = max(rows, key=lambda row: row[1][names[2]])
    lines.append(f"largest difference {values[names[2]]:.4f} LSB at seed {seed}; "
                 f"worst INL over the set {max(v[names[0]] for _, v in rows):.4f} (model) and "
                 f"{max(v[names[1]] for _, v in rows):.4f} (transistors)")
    return "\n".join(lines)


def noise(parameters, noise_runs, corner):
    """The model's noise beside the noise bench's .noise figure at the bench's worst code."""
    bench = read_log(noise_runs / corner, ("vn_uvrms", "vn_worst_code"), "post.log")
    code = int(bench["vn_worst_code"])
    die = model.Die.from_dict(parameters["corner"])
    value = die.noise(code, parameters["temp"]) * 1e6
    return (f"output noise at {corner}, code {code}, 1 Hz to 1 MHz: model {value:.2f} uV rms (no mismatch), "
            f".noise {bench['vn_uvrms']:.2f} uV rms (noise bench, extracted core)")


def spread(runs, corner):
    """Standard deviation over the seeds of each block resistance, by setting: switch and switch with trim, per level."""
    files = sorted(runs.glob(f"{corner}_sample_*/model_parameters.json"))
    if len(files) < 2:
        raise ValueError(f"{corner}: fewer than two seeds of the model bench to take the switches' spread from")
    samples = [json.loads(path.read_text())["blocks"] for path in files]
    return {setting: {part: np.std([sample[setting][part] for sample in samples], axis=0, ddof=1)
                      for part in ("switch", "switch_trim")} for setting in SETTINGS}, len(files)


def draw(parameters, sigmas, rng):
    """One die at the corner and at the trim setting, drawn around the means."""
    geometry = parameters["segments"]["corner"]
    areas = {"legs": "leg_areas", "series": "series_areas"}
    relative = {side: {part: [rng.standard_normal(len(chain)) * KIT_SIGMA_UM / np.sqrt(chain_areas)
                              for chain, chain_areas in zip(geometry[side][part], geometry[side][areas[part]])]
                       for part in areas} for side in model.SIDES}
    switch_draw = rng.standard_normal((2, model.LEGS, 3))
    dice = {}
    for setting in SETTINGS:
        segments = parameters["segments"][setting]
        block = parameters["blocks"][setting]
        units = [[float(np.sum(np.array(chain) * (1 + delta))) for chain, delta in zip(segments[side]["legs"], relative[side]["legs"])]
                 for side in model.SIDES]
        series = [[float(np.sum(np.array(chain) * (1 + delta))) for chain, delta in zip(segments[side]["series"], relative[side]["series"])]
                  for side in model.SIDES]
        mean = np.tile(np.array(block["switch"]), (2, model.LEGS, 1))
        sigma = np.tile(sigmas[setting]["switch"], (2, model.LEGS, 1))
        for side, k in model.TRIMMED.values():
            mean[side, k] = block["switch_trim"]
            sigma[side, k] = sigmas[setting]["switch_trim"]
        base = parameters[setting]
        dice[setting] = model.Die(units, series, mean + sigma * switch_draw, base["trim_step"], base["vrefh"],
                                  base["vrefl"], base["source_ohm"], base["draw_high"], base["draw_low"],
                                  base["vcm"], base["vcm_ohm"])
    return dice


def segment_sigmas(parameters, setting="corner"):
    """Ohms of each leg and series unit of the nominal die and the kit's sigma of each, in ohms.

    Each leg and unit is a sum of segments whose draws are independent, so its variance is the sum of theirs."""
    segments = parameters["segments"][setting]
    areas = {"legs": "leg_areas", "series": "series_areas"}
    sigma = {}
    for part, area_key in areas.items():
        sigma[part] = [[float(np.sqrt(np.sum((np.array(chain) * KIT_SIGMA_UM / np.sqrt(chain_areas)) ** 2)))
                        for chain, chain_areas in zip(segments[side][part], segments[side][area_key])]
                       for side in model.SIDES]
    return np.array(sigma["legs"]), np.array(sigma["series"])


def first_order(nominal, parameters, switch_spread=None, step_ohm=10.0):
    """The nominal die's curve, its change per ohm of each leg, series unit and switch path at each
    level (central differences), the sigma of each in ohms, and its (field, index) in the die: the kit's for the segments, and
    switch_spread (switch and switch_trim by level) for the switch paths, as in draw."""
    legs_sigma, series_sigma = segment_sigmas(parameters)
    base = nominal.to_dict()
    switch_sigma = np.zeros((2, model.LEGS, 3))
    if switch_spread is not None:
        switch_sigma[:] = switch_spread["switch"]
        for side, k in model.TRIMMED.values():
            switch_sigma[side, k] = switch_spread["switch_trim"]
    columns, sigmas, names = [], [], []
    for field, spread in (("units", legs_sigma), ("series", series_sigma), ("switch", switch_sigma)):
        for index in np.ndindex(spread.shape):
            if spread[index] == 0:
                continue
            curves = []
            for sign in (1, -1):
                values = np.array(base[field], dtype=float)
                values[index] += sign * step_ohm
                curves.append(model.Die.from_dict(base | {field: values}).transfer())
            columns.append((curves[0] - curves[1]) / (2 * step_ohm))
            sigmas.append(spread[index])
            names.append((field, index))
    return nominal.transfer(), np.array(columns), np.array(sigmas), names


def worst_of_set_band(nominal, parameters, switch_spread=None, set_size=40, sets=1000, seed=DRAW_SEED):
    """1 % and 99 % points of the worst DNL and INL before trim over sets of set_size dice.

    The segments are drawn with the kit's mismatch around the nominal die at the corner and the switch
    paths with switch_spread, and each die's curve is the nominal curve plus the model's first-order
    change (first_order), which keeps the 1,000 sets of 40 dice to a few seconds."""
    curve, jacobian, sigmas, _ = first_order(nominal, parameters, switch_spread)
    rng = np.random.default_rng(seed)
    worst = []
    for _ in range(sets):
        volts = curve + (rng.standard_normal((set_size, len(sigmas))) * sigmas) @ jacobian
        lsb = (volts[:, -1] - volts[:, 0]) / 255
        dnl = np.diff(volts, axis=1) / lsb[:, None] - 1
        inl = (volts - volts[:, :1]) / lsb[:, None] - np.arange(volts.shape[1])
        worst.append((np.max(np.abs(dnl)), np.max(np.abs(inl))))
    worst = np.array(worst)
    return {name: tuple(float(value) for value in np.quantile(worst[:, column], (0.01, 0.99)))
            for column, name in enumerate(("dnl", "inl"))}


def long_run(parameters, sigmas, corner, count, seed):
    rng = np.random.default_rng(seed)
    before, after, untrimmable = [], [], 0
    for _ in range(count):
        dice = draw(parameters, sigmas, rng)
        try:
            _, dnl_inl_before, dnl_inl_after = model.trimmed(dice["trim"], dice["corner"])
        except trim.RangeError:
            untrimmable += 1
            dnl_inl_before = dnl_inl_after = model.figures(dice["corner"].transfer())
        before.append(dnl_inl_before)
        after.append(dnl_inl_after)
    before, after = np.array(before), np.array(after)
    within_before = np.mean(before[:, 0] <= DNL_LIMIT_LSB) * 100
    within_after = np.mean(after[:, 0] <= DNL_LIMIT_LSB) * 100
    return (f"{corner:<12} {count:>5} {np.max(before[:, 0]):>8.3f} {np.max(before[:, 1]):>8.3f} "
            f"{np.max(after[:, 0]):>8.3f} {np.max(after[:, 1]):>8.3f} {within_before:>9.1f}% {within_after:>8.1f}% {untrimmable:>6}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vigilladder.model_report")
    parser.add_argument("runs", type=Path, help="folder of make model's runs")
    parser.add_argument("seeds", type=int, help="seeds of the agreement run at the typical corner")
    parser.add_argument("dice", type=int, help="dice of each long run on the model alone")
    parser.add_argument("--corners", default="tt_1v80_27,ss_1v62_m40,ff_1v98_85")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    try:
        typical = arguments.runs / corners[0] / "spec" / "model"
        print(agreement(typical, corners[0], arguments.seeds))
        parameters = model.load(typical / corners[0] / "model_parameters.json")
        print()
        print(noise(parameters, arguments.runs / "noise" / "spec" / "noise", corners[0]))
        print()
        print(f"model alone, DNL and INL in LSB; seeds from numpy default_rng({DRAW_SEED} + corner index)")
        print(f"{'corner':<12} {'dice':>5} {'DNL bef':>8} {'INL bef':>8} {'DNL aft':>8} {'INL aft':>8} "
              f"{'DNL<=0.5 bef':>10} {'aft':>8} {'untrim':>6}")
        for number, corner in enumerate(corners):
            runs = arguments.runs / corner / "spec" / "model"
            nominal = model.load(runs / corner / "model_parameters.json")
            sigmas, seeds = spread(runs, corner)
            print(long_run(nominal, sigmas, corner, arguments.dice, DRAW_SEED + number)
                  + f"   switch spread from {seeds} seeds")
    except (OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
