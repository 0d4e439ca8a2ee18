"""Writes doc/datasheet.md and its plots from the last sign-off runs and the model's output."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import sys
import tomllib
from pathlib import Path

CONFIGS = ("signoff/vigilladder.toml", "signoff/vl_ladder_core.toml")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
LEAVES = ("vl_switch3", "vl_trim4", "vl_vcm_buffer", "vl_supply_guard")
SCHEMATIC_WIDTH = 2000

# These benches solve each die on a resistor network taken from operating points of its
# transistors, so their figures are model figures even though signoff runs them on netlists.
MODEL_BENCHES = {"linearity", "linearity_check", "linearity_check_dice", "trim_dice", "model"}
# the logic's command benches run no netlist of signoff's, which reports them as configured
LOGIC_TAGS = {"recoder": "RTL and gate netlist", "flow": "routed layout"}


class DatasheetError(Exception):
    pass


def load_toml(root, path):
    full = root / path
    if not full.is_file():
        raise DatasheetError(f"{full} is missing")
    try:
        return tomllib.loads(full.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{full}: {error}") from None


def load_config(root, path):
    """A signoff configuration with its included files folded in."""
    config = load_toml(root, path)
    includes = config.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(root, include).items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    return config


def read_values(path):
    """Rows of a signoff values.csv as (row, where, value, unit, netlist)."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER) or not all(field.strip() for field in line):
            raise DatasheetError(f"{path}, line {number}: expected {len(VALUES_HEADER)} filled fields")
        row, where, value, unit, netlist = line
        try:
            figure = float(value)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: {value!r} is not a number") from None
        if not math.isfinite(figure):
            raise DatasheetError(f"{path}, line {number}: {value!r} is not a finite number")
        if netlist not in ("schematic", "layout", "configured"):
            raise DatasheetError(f"{path}, line {number}: unknown netlist {netlist!r}")
        rows.append((row, where, figure, unit, netlist))
    return rows


def read_table(path):
    """signoff's table.md, keyed by the row's description."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    table = {}
    for row in cells[2:]:
        if len(row) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: a row has {len(row)} columns, not {len(TABLE_HEADER)}")
        table[row[0]] = dict(zip(TABLE_HEADER, row))
    return table


def read_pending(root):
    pending = {}
    path = root / "signoff" / "pending"
    if path.is_file():
        for line in path.read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                key, _, reason = line.partition(" ")
                pending[key] = reason.strip()
    return pending


def split_where(where):
    """Corner, seed and extra conditions of a values.csv location such as 'tt_1v80_27 sample 3 vdd=1.62'
    or 'tt_1v80_27, mean of 40 samples'."""
    words = where.replace(",", " ").split()
    corner, seed, conditions = words[0], None, []
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            seed = int(next(rest, "0"))
        else:
            conditions.append(word)
    return corner, seed, " ".join(conditions)


def bench_cells(root, bench):
    """Cell names that a bench instantiates, following its deck's includes one level down."""
    if "cell" in bench:
        cells = bench["cell"]
        return set([cells] if isinstance(cells, str) else cells)
    if "deck" not in bench:
        return set()
    deck = root / bench["deck"]
    texts = [deck.read_text()] if deck.is_file() else []
    for include in re.findall(r"(?mi)^\.include\s+(\S+)", texts[0] if texts else ""):
        path = root / include.strip("'\"")
        if path.is_file():
            texts.append(path.read_text())
    names = set()
    for text in texts:
        names |= set(re.findall(r"(?m)^[xX+].*?(\w+)\s*$", text))
    return names


def tag_of(root, config, bench_name, netlists):
    """model, schematic or extracted, as the figure was made."""
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    extracted = {cell["name"] for cell in config.get("cell", []) if cell.get("extracted")}
    uses_extracted = bench_name in benches and bench_cells(root, benches[bench_name]) & extracted
    if bench_name in MODEL_BENCHES:
        return "model (of the extracted core)" if uses_extracted else "model"
    if bench_name in LOGIC_TAGS:
        return LOGIC_TAGS[bench_name]
    if netlists == {"layout"}:
        return "extracted"
    if uses_extracted:
        return "schematic (core extracted)"
    return "schematic"


def number(value):
    return f"{value:.4g}"


def collect(root, config_path):
    """The results of one configuration's last signoff run, a row for each [[spec]]."""
    config = load_config(root, config_path)
    name = config.get("name", Path(config_path).stem)
    folder = root / "build" / "signoff" / name
    command = f"signoff run {config_path}"
    try:
        values = read_values(folder / "spec" / "values.csv")
        table = read_table(folder / "spec" / "table.md")
        report = json.loads((folder / "report.json").read_text())
    except (DatasheetError, OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{error}; run `{command}` first") from None
    corners = [corner["name"] for corner in config.get("corner", [])]
    pending = read_pending(root)
    listed = {spec["name"] for spec in config.get("spec", [])}
    strays = sorted({value[0] for value in values} - listed)
    if strays:
        raise DatasheetError(f"{folder}/spec/values.csv holds the row {strays[0]}, which {config_path} does not list; "
                             f"run `{command}` again")
    rows = []
    for spec in config.get("spec", []):
        row = spec["name"]
        about = spec.get("about", row)
        if about not in table:
            raise DatasheetError(f"{folder}/spec/table.md has no line for the row {row}")
        line = table[about]
        bench = spec["figure"].split(".")[0]
        figures = [value for value in values if value[0] == row]
        result = {"name": row, "about": about, "limit": line["Limit"], "unit": line["Unit"],
                  "status": line["Status"], "bench": bench, "config": config_path, "cells": {},
                  "conditions": "", "reason": spec.get("reason", "")}
        if not figures:
            if line["Worst"]:
                raise DatasheetError(f"{folder}/spec/values.csv lacks the row {row}, which table.md gives")
            reason = pending.get(f"{name}:spec:{row}")
            result["status"] = f"{line['Status']}, pending: {reason}" if reason else line["Status"]
            specified = spec.get("corners") or corners
            result["cells"] = {corner: "not measured" if corner in specified else "n/a" for corner in corners}
            result["tag"] = "no figure"
            rows.append(result)
            continue
        at_least = line["Limit"].startswith("at least")
        specified = spec.get("corners", corners)
        samples = spec.get("samples")
        mean = spec.get("statistic") == "mean"
        for corner in corners:
            here = [(value, split_where(where)) for _, where, value, _, _ in figures if split_where(where)[0] == corner]
            if not here:
                if corner in specified:
                    raise DatasheetError(f"{folder}/spec/values.csv has no figure of {row} at {corner}")
                result["cells"][corner] = "n/a"
                continue
            # signoff gives a mean over the seeds as one figure that names its count
            if mean:
                if len(here) != 1 or here[0][1][2] != f"mean of {samples} samples":
                    raise DatasheetError(f"{folder}/spec/values.csv does not give {row} at {corner} "
                                         f"as one mean of {samples} samples")
                result["cells"][corner] = number(here[0][0]) + f" (mean of {samples} seeds)"
                continue
            if samples and len(here) != samples:
                raise DatasheetError(f"{folder}/spec/values.csv has {len(here)} seeds of {row} at {corner}, "
                                     f"not {samples}")
            value, (_, seed, conditions) = (min if at_least else max)(here, key=lambda item: item[0])
            result["cells"][corner] = number(value) + (f" (seed {seed} of {samples})" if seed else "")
            result["conditions"] = conditions
        unknown = {split_where(where)[0] for _, where, _, _, _ in figures} - set(corners)
        if unknown:
            raise DatasheetError(f"{folder}/spec/values.csv gives {row} at an unknown corner {sorted(unknown)[0]}")
        result["tag"] = tag_of(root, config, bench, {figure[4] for figure in figures})
        rows.append(result)
    finished = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
    return {"name": name, "path": config_path, "corners": config.get("corner", []), "rows": rows,
            "verdict": report.get("verdict", "unknown"), "finished": finished.strftime("%Y-%m-%d %H:%M"),
            "notes": report.get("checks", {}).get("spec", {}).get("notes", []),
            "changed": changed_inputs(root, report)}


def changed_inputs(root, report):
    """Source files that the run read and that differ from the tree now; build products differ by clone."""
    changed = []
    for path, digest in report.get("inputs", {}).items():
        if path.startswith("build/"):
            continue
        full = root / path
        if not full.is_file() or hashlib.sha256(full.read_bytes()).hexdigest() != digest:
            changed.append(path)
    return changed


def readme_section(root, heading):
    """Text of a README section; None for the part before the first heading."""
    text = (root / "README.md").read_text()
    parts = re.split(r"(?m)^## ", text)
    if heading is None:
        body = parts[0].split("\n", 1)[1]
    else:
        found = [part for part in parts[1:] if part.split("\n", 1)[0].strip() == heading]
        if not found:
            raise DatasheetError(f"README.md has no section {heading}")
        body = found[0].split("\n", 1)[1]
    return body.strip()


def results_table(results):
    corners = [corner["name"] for corner in results["corners"]]
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Unit | Tag | Run | Status |",
             "|" + "---|" * (len(corners) + 6)]
    for row in results["rows"]:
        run = f"{Path(row['config']).name}, {row['bench']}"
        if row["conditions"]:
            run += f", {row['conditions']}"
        cells = [row["cells"][corner] for corner in corners]
        lines.append(f"| {row['name']} | {row['limit']} | " + " | ".join(cells)
                     + f" | {row['unit']} | {row['tag']} | {run} | {row['status']} |")
    return "\n".join(lines)


def definitions_table(results):
    lines = ["| Row | Definition |", "|---|---|"]
    for row in (row for item in results for row in item["rows"]):
        text = row["about"]
        if row["reason"]:
            text += f" (corners: {row['reason']})"
        lines.append(f"| {row['name']} | {text} |")
    return "\n".join(lines)


def corners_table(corners):
    lines = ["| Corner | Process | VDD (V) | Temperature (C) | Resistors | VREFH (V) | VREFL (V) |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        params = corner.get("params", {})
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{corner.get('res', 'typical')} | {params.get('vrefh', '')} | {params.get('vrefl', '')} |")
    return "\n".join(lines)


def model_section(root, config):
    """The output of make model: its reports verbatim and the worst figures of its signoff sim runs."""
    folder = root / "build" / "model"
    reports = sorted(path for path in folder.glob("*") if path.is_file() and path.suffix in (".txt", ".md", ".csv"))
    runs = sorted(folder.glob("*/spec/table.md"))
    if not reports and not runs:
        return "The model was not run: `make model` has left no output in build/model/, so no model figure is given."
    parts = ["These figures come from `make model`, which runs the model bench beside the transistors and the "
             "noise bench for comparison."]
    if runs:
        benches = {spec.get("about", spec["name"]): spec["figure"].split(".")[0] for spec in config.get("spec", [])}
        lines = ["| Row | Limit | Worst | Unit | Where | Tag | Run | Status |", "|---|---|---|---|---|---|---|---|"]
        for path in runs:
            netlists = {row[4] for row in read_values(path.parent / "values.csv")}
            for line in read_table(path).values():
                if line["Row"] not in benches:
                    raise DatasheetError(f"{path}: the row {line['Row']!r} is not in the configuration")
                bench = benches[line["Row"]]
                worst = line["Worst"] or "not measured"
                lines.append(f"| {line['Row']} | {line['Limit']} | {worst} | {line['Unit']} | {line['Where']} | "
                             f"{tag_of(root, config, bench, netlists)} | make model, bench {bench}, "
                             f"build/model/{path.parent.parent.name} | {line['Status']} |")
        parts.append("\n".join(lines))
    for path in reports:
        text = path.read_text().strip()
        if not text:
            raise DatasheetError(f"{path} is empty; run `make model` again")
        parts.append(f"`build/model/{path.name}` (model):\n\n```\n{text}\n```")
    return "\n\n".join(parts)


def schematic_pictures(root, out):
    from PIL import Image

    pictures = []
    for leaf in LEAVES:
        source = root / "build" / "schematics" / f"{leaf}.png"
        if not source.is_file():
            raise DatasheetError(f"{source} is missing; run `make schematics`")
        image = Image.open(source).convert("RGB")
        height = round(image.height * SCHEMATIC_WIDTH / image.width)
        image = image.resize((SCHEMATIC_WIDTH, height), Image.LANCZOS).quantize(colors=32)
        image.save(out / f"{leaf}.png", optimize=True)
        pictures.append(leaf)
    return pictures


def document(root, results, plots, schematics):
    top = results[0]
    vdd = sorted(corner["vdd"] for corner in top["corners"])
    temps = sorted(corner["temp"] for corner in top["corners"])
    sections = [
        "# vigilladder datasheet",
        "This file is generated by `scripts/datasheet.py` (`make datasheet`) from the last sign-off runs in "
        "build/signoff and the model's output in build/model, and must not be edited by hand.",
        readme_section(root, None),
        "## Ports",
        readme_section(root, "Ports"),
        "## Operating conditions",
        f"The macro is specified for VDD from {vdd[0]} to {vdd[-1]} V and temperatures from {temps[0]} to "
        f"{temps[-1]} C. Every bench feeds VREFH and VREFL through 1 kOhm each and loads each output with 2 pF. "
        "The sign-off corners are:",
        corners_table(top["corners"]),
        "## Results",
        "Each figure is the worst over the run at that corner (the largest, or the least for a lower limit), "
        "with the seed for rows run on a mismatch set. The tag says what was simulated: extracted for a layout "
        "extraction throughout, schematic for schematics only, schematic (core extracted) for the ladder core "
        "from its extracted layout among the schematics of the cells that have no layout, and model for figures "
        "of a die's resistor network solved from operating points of its transistors. The run gives the "
        "configuration and its bench, and n/a marks a corner at which the row is not specified.",
        "\n".join(["| Configuration | Verdict of its last run | Run finished (UTC) |", "|---|---|---|"]
                  + [f"| {item['path']} | {item['verdict']} | {item['finished']} |" for item in results]),
    ]
    for item in results:
        if item["changed"]:
            sections.append(f"The last run of {item['path']} read versions of " + ", ".join(item["changed"])
                            + " that differ from the tree's, so its figures may not hold for this tree.")
    for item in results:
        sections += [f"### {item['name']}", results_table(item)]
        cells = sorted({cell for note in item["notes"] if note.endswith("with no layout extracted")
                        for cell in note.split(":")[0].split(", ")})
        if cells:
            sections.append("In this configuration signoff simulates " + ", ".join(cells)
                            + " from their schematics, because they have no layout of their own.")
    sections += ["### Row definitions", definitions_table(results)]
    sections += ["## Model", model_section(root, load_config(root, CONFIGS[0])), "## Plots"]
    for name, caption in plots:
        sections.append(f"![{name}](plots/{name})\n\n{caption}")
    sections.append("![vl_ladder_core layout](plots/vl_ladder_core_layout.png)\n\n"
                    "Layout of the ladder core as drawn by `layout/vl_ladder_core.tcl` (`make layout-png`).")
    for leaf in schematics:
        sections.append(f"![{leaf}](plots/{leaf}.png)\n\nSchematic of {leaf} (`xschem/{leaf}.sch`).")
    return "\n\n".join(sections) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--output", type=Path, default=Path("doc/datasheet.md"))
    args = parser.parse_args(argv)
    root = args.root
    plots_folder = args.output.parent / "plots"

    # matplotlib is imported here so that the tests of the tables run without it
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import plot_results
    try:
        results = [collect(root, path) for path in CONFIGS]
        runs = root / "build" / "signoff" / results[0]["name"] / "spec"
        plots = plot_results.draw(runs, plots_folder)
        layout = plots_folder / "vl_ladder_core_layout.png"
        if not layout.is_file():
            raise DatasheetError(f"{layout} is missing; run `make layout-png`")
        schematics = schematic_pictures(root, plots_folder)
        text = document(root, results, plots, schematics)
    except (DatasheetError, plot_results.MissingRun, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for item in results:
        if item["changed"]:
            print(f"datasheet: warning: the run of {item['path']} read other versions of "
                  + ", ".join(item["changed"]), file=sys.stderr)
    args.output.write_text(text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
