"""Table of the mismatch set: DNL and INL of each seed before and after the production trim."""

import argparse
import re
import sys
from pathlib import Path

COLUMNS = ("dnl_untrimmed_lsb", "inl_untrimmed_lsb", "dnl_trimmed_lsb", "inl_trimmed_lsb")
TRIMS = ("trim_t1p", "trim_t1n", "trim_t2p", "trim_t2n")


def read_seed(folder):
    """Figures that the linearity bench printed for one seed."""
    log = folder / "command.log"
    if not log.is_file():
        raise ValueError(f"{folder.name}: no log of the linearity bench")
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())}
    missing = [name for name in COLUMNS + TRIMS if name not in values]
    if missing:
        raise ValueError(f"{folder.name}: the bench printed no {missing[0]}")
    return values


def table(runs, corner, seeds):
    rows = [(seed, read_seed(runs / f"{corner}_sample_{seed}")) for seed in range(1, seeds + 1)]
    lines = [f"mismatch set at {corner}, {seeds} seeds (model of each die's operating points)",
             f"{'seed':>4} {'DNL before':>10} {'INL before':>10} {'DNL after':>10} {'INL after':>10}  trim T1P T1N T2P T2N"]
    for seed, values in rows:
        lines.append(f"{seed:>4} " + " ".join(f"{values[name]:>10.4f}" for name in COLUMNS)
                     + "  " + " ".join(f"{int(values[name]):>3}" for name in TRIMS))
    worst = [max(rows, key=lambda row: row[1][name]) for name in COLUMNS]
    lines.append("worst " + " ".join(f"{values[name]:>9.4f}@{seed:<2}" for (seed, values), name in zip(worst, COLUMNS)).rstrip())
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vigilladder.mc_table")
    parser.add_argument("runs", type=Path, help="folder of the linearity bench's runs")
    parser.add_argument("corner")
    parser.add_argument("seeds", type=int)
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.runs, arguments.corner, arguments.seeds))
    except ValueError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
