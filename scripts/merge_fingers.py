"""Parallel fingers of the extracted core merged into one device each, for simulation.

Magic extracts every finger of a multi-finger transistor as a device of its own,
which nearly triples the core's device count against the schematic and the
simulation time with it. Fingers with the same gate, bulk, model and length
between the same two nets are one device: their widths and junction areas and
perimeters add up, and nf counts them, as in the schematic. Capacitors and every
other line pass through unchanged.
"""

import re
import sys
from collections import OrderedDict

FET = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) (.*)$")
SUMMED = ("ad", "pd", "as", "ps", "w")


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        match = FET.match(line)
        if not match:
            if line.startswith(".ends"):
                out += [device(key, group) for key, group in groups.items()]
                groups.clear()
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = dict(word.split("=", 1) for word in rest.split())
        if set(values) - set(SUMMED) - {"l"}:
            raise ValueError(f"unexpected parameters on {name}: {rest}")
        if (source, drain) < (drain, source):
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (drain, gate, source, bulk, model, values["l"])
        group = groups.setdefault(key, {"name": name, "nf": 0, **{field: 0.0 for field in SUMMED}})
        group["nf"] += 1
        for field in SUMMED:
            group[field] += float(values[field])
    return out


def device(key, group):
    drain, gate, source, bulk, model, length = key
    sizes = " ".join(f"{field}={group[field]:.6g}" for field in SUMMED)
    return f"{group['name']} {drain} {gate} {source} {bulk} {model} {sizes} l={length} nf={group['nf']}"


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    with open(target, "w") as handle:
        handle.write("* fingers merged by scripts/merge_fingers.py\n" + "\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
