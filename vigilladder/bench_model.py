"""Model bench: the Python error and noise model against the transistors of the same die.

The model's parameters come from block simulations made here, at the corner and seed of
the run: each res_high_po segment of the extracted core from its current and end voltages
at the die's own operating points (the one with the most current is kept), the switch's
on-resistance at each level and the trim path at codes 0, 8 and 15 from vl_switch3 and
vl_trim4 driven by a known current, and the VCM buffer's level, output resistance and
reference draw from vl_vcm_buffer on the bench's references. Both the corner and the trim
setting (27 C, 1.8 V) are simulated, because the production trim is measured at the latter.

"The transistors" are the linearity bench's die of the same seed: its network solved
from that die's transistor operating points (bench_linearity.model_die), which the
linearity_check bench holds to full transistor sweeps. The worst INL after the
production trim of both is printed with their difference.
"""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import bench_linearity, bench_noise, coding, ladder_network, model, model_report, trim

PROBE_AMPS = 1e-6
SPREAD_COPIES = 8
VCM_PROBE_AMPS = 0.1e-6
TRIM_CODES = (0, 8, 15)
LEVEL_INPUTS = {coding.HIGH: ("vdd", "0"), coding.MID: ("0", "0"), coding.LOW: ("0", "vdd")}
LEVEL_NAMES = {coding.HIGH: "high", coding.MID: "mid", coding.LOW: "low"}
SWITCH_PINS = "vrefh vcm vrefl vdd 0 vhigh vdd_gated vss_gated"

BLOCKS = """* model blocks: segment switch, trim path and VCM buffer
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vrefh vrefh 0 {vrefh}
vrefl vrefl 0 {vrefl}
vcm vcm 0 {vcm}
xguard vdd vrefh 0 vhigh vdd_ok vdd_gated vss_gated vl_supply_guard
{paths}
vbh bh_src 0 {vrefh}
rbh bh_src bh 1k
vbl bl_src 0 {vrefl}
rbl bl_src bl 1k
xbuffer bh bl bvcm vdd 0 0 vl_vcm_buffer
ibuffer 0 bvcm 0
cbuffer bvcm 0 1p
.end
"""


def leaf_cells(text):
    """The leaf subcircuits of the netlist, without the ladder core, which the block deck does not need."""
    found = re.findall(r"(?ims)^(\.subckt\s+(vl_switch3|vl_trim4|vl_vcm_buffer|vl_supply_guard)\b.*?^\.ends\b.*?$)", text)

    # the schematic netlist can carry a leaf twice; ngspice keeps the first, so the deck does too
    cells = {}
    for cell, name in found:
        cells.setdefault(name.lower(), cell)
    if sorted(cells) != ["vl_supply_guard", "vl_switch3", "vl_trim4", "vl_vcm_buffer"]:
        raise ValueError("the netlist lacks a leaf cell of the model's blocks")
    return "\n".join(cells.values()) + "\n"


def trim_pins(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(4))


def paths():
    """Each level's switch alone and followed by the trim at each trim code, fed from a current source."""
    lines = []
    for level, (up, down) in LEVEL_INPUTS.items():
        name = LEVEL_NAMES[level]
        lines += [f"xs{name} {up} {down} s{name} {SWITCH_PINS} vl_switch3", f"is{name} 0 s{name} 0"]
        for code in TRIM_CODES:
            node = f"{name}{code}"
            lines += [f"xs{node} {up} {down} a{node} {SWITCH_PINS} vl_switch3",
                      f"xt{node} a{node} t{node} {trim_pins(code)} vrefh vrefl vdd 0 vl_trim4",
                      f"it{node} 0 t{node} 0"]
    return "\n".join(lines)


def path_nodes():
    nodes = {}
    for level in LEVEL_INPUTS:
        name = LEVEL_NAMES[level]
        nodes[(level, None)] = f"s{name}"
        for code in TRIM_CODES:
            nodes[(level, code)] = f"t{name}{code}"
    return nodes


def spread_paths(copies=SPREAD_COPIES):
    """Copies of each level's switch alone and with its trim at code 8, each a mismatch draw of its own."""
    lines, nodes = [], {}
    for level, (up, down) in LEVEL_INPUTS.items():
        name = LEVEL_NAMES[level]
        for copy in range(copies):
            switch, trimmed = f"c{name}{copy}", f"ct{name}{copy}"
            lines += [f"x{switch} {up} {down} {switch} {SWITCH_PINS} vl_switch3", f"i{switch} 0 {switch} 0",
                      f"xs{trimmed} {up} {down} a{trimmed} {SWITCH_PINS} vl_switch3",
                      f"x{trimmed} a{trimmed} {trimmed} {trim_pins(trim.NOMINAL)} vrefh vrefl vdd 0 vl_trim4",
                      f"i{trimmed} 0 {trimmed} 0"]
            nodes[("switch", level, copy)] = switch
            nodes[("switch_trim", level, copy)] = trimmed
    return "\n".join(lines), nodes


def path_spread(spice, nodes, nominal, vdd, temp):
    """Sigma in ohms of the switch path and of the switch and trim path at each level, about the nominal die's."""
    probes = [f"v({node})" for node in nodes.values()]
    points = []
    for sign in (1, -1):
        lines = [f"option temp={temp}", f"alter vdd dc = {vdd}"] + [f"alter i{node} dc = {sign * PROBE_AMPS}" for node in nodes.values()]
        points.append(values_of(spice, lines, probes, f"spread{sign:+d}"))
    ohms = {key: (points[0][f"v({node})"] - points[1][f"v({node})"]) / (2 * PROBE_AMPS) for key, node in nodes.items()}
    levels = (coding.HIGH, coding.MID, coding.LOW)
    return {part: [float(np.sqrt(np.mean([(ohms[(part, level, copy)] - nominal[part][column]) ** 2
                                           for copy in range(SPREAD_COPIES)])))
                   for column, level in enumerate(levels)] for part in ("switch", "switch_trim")}


def printed(text):
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\S+) = (\S+)\s*$", text)}


def values_of(spice, lines, probes, tag):
    values = printed(spice.send("\n".join(lines + ["op"] + [f"print {p}" for p in probes] + ["destroy all"]), tag))
    missing = [probe for probe in probes if probe.lower() not in values]
    if missing:
        raise RuntimeError(f"{tag}: the operating point lacks {missing[0]}")
    return {probe: values[probe.lower()] for probe in probes}


def blocks(spice, vdd, temp, tag):
    """Switch and trim path resistance by level, the trim step and the VCM buffer at one setting."""
    nodes = path_nodes()
    probes = [f"v({node})" for node in nodes.values()] + ["v(bvcm)", "v(bh)", "v(bl)", "v(bh_src)", "v(bl_src)"]
    points = []
    for sign in (1, -1):
        lines = [f"option temp={temp}", f"alter vdd dc = {vdd}", f"alter ibuffer dc = {sign * VCM_PROBE_AMPS}"]
        lines += [f"alter i{node} dc = {sign * PROBE_AMPS}" for node in nodes.values()]
        points.append(values_of(spice, lines, probes, f"{tag}{sign:+d}"))
    plus, minus = points
    ohms = {key: (plus[f"v({node})"] - minus[f"v({node})"]) / (2 * PROBE_AMPS) for key, node in nodes.items()}
    levels = (coding.HIGH, coding.MID, coding.LOW)
    steps = [(ohms[(level, 15)] - ohms[(level, 0)]) / 15 for level in levels]
    mean = {name: (plus[name] + minus[name]) / 2 for name in probes}
    return {
        "switch": [ohms[(level, None)] for level in levels],
        "switch_trim": [ohms[(level, trim.NOMINAL)] for level in levels],
        "trim_step": float(np.mean(steps)),
        "trim_steps": steps,
        "vcm": mean["v(bvcm)"],
        "vcm_ohm": (plus["v(bvcm)"] - minus["v(bvcm)"]) / (2 * VCM_PROBE_AMPS),
        "draw_high": (mean["v(bh_src)"] - mean["v(bh)"]) / 1e3,
        "draw_low": (mean["v(bl)"] - mean["v(bl_src)"]) / 1e3,
    }


def chains(topology):
    """Resistor chains of each ladder: legs 1 to 8, the termination, and the series units."""
    found = {}
    for side, ladder in topology.sides.items():
        legs = [topology.chain(node, names[0]) for node, names in zip(ladder["nodes"], ladder["legs"])]
        last = ladder["nodes"][-1]
        legs.append(topology.chain(last, ladder["legs"][-1][1]))
        series = [topology.chain(node, name) for node, name in zip(ladder["nodes"], ladder["series"])]
        found[side] = {"legs": legs, "series": series}
    return found


class Recorder(bench_linearity.Spice):
    """The linearity bench's ngspice process, keeping what each operating point printed."""

    def __init__(self, *arguments):
        self.texts = {}
        super().__init__(*arguments)

    def send(self, commands, tag):
        text = super().send(commands, tag)
        self.texts[tag] = text
        return text


class SegmentTopology(ladder_network.Topology):
    """The core's topology, whose operating points also print every segment's current and ends."""

    def __init__(self, text):
        super().__init__(text)
        self.found = chains(self)
        self.names = sorted({name for side in self.found.values() for _, chain in side["legs"] + side["series"]
                             for name in chain})
        ends = {node for name in self.names for node in self.resistors[name][:2]}
        ends |= {far for side in self.found.values() for far, _ in side["legs"]}
        self.lengths = {}
        for words in ladder_network.subckt_lines(text, "vl_ladder_core"):
            if words[0].lower() in self.names:
                found = [float(word[2:]) for word in words[1:] if word.lower().startswith("l=")]
                self.lengths[words[0].lower()] = found[0] if found else None
        missing = [name for name in self.names if self.lengths.get(name) is None]
        if missing:
            raise ValueError(f"the netlist gives no length for segment {missing[0]}")
        self.extra = [self.current(name) for name in self.names] + [self.voltage(node) for node in sorted(ends)]

    def probes(self, core="xcore"):
        base = super().probes(core)
        return base + [probe for probe in self.extra if probe not in base]


def segments(topology, texts):
    """Ohms of each segment of every leg and series unit, from the die's operating points at one setting.

    Each segment is taken at the point where it carries the most current."""
    points = [{name: value for name, value in printed(text).items()} for text in texts]
    best = {}
    for values in points:
        for name in topology.names:
            a, b, _ = topology.resistors[name]
            current = values[topology.current(name).lower()]
            if name not in best or abs(current) > abs(best[name][1]):
                drop = values[topology.voltage(a).lower()] - values[topology.voltage(b).lower()]
                best[name] = (drop / current, current)
    ohms = {name: value for name, (value, _) in best.items()}
    result = {}
    for side, parts in topology.found.items():
        # the half leg sits at a reference at every code, the termination at VCM
        (far_a, _), (far_b, _) = parts["legs"][-2:]
        values = points[0]
        vcm = values["v(vcm)"]
        near_vcm = abs(values[topology.voltage(far_a).lower()] - vcm) < abs(values[topology.voltage(far_b).lower()] - vcm)
        legs = [chain for _, chain in parts["legs"]]
        if near_vcm:
            legs[-2], legs[-1] = legs[-1], legs[-2]
        result[side] = {"legs": [[ohms[name] for name in chain] for chain in legs],
                        "series": [[ohms[name] for name in chain] for _, chain in parts["series"]],
                        "leg_areas": [[area(topology, name) for name in chain] for chain in legs],
                        "series_areas": [[area(topology, name) for name in chain] for _, chain in parts["series"]]}
    return result


def area(topology, name):
    """W L of a segment in um^2; the kit's res_high_po cells carry their width in the name (0p69)."""
    width = re.search(r"res_high_po_(\d+)p(\d+)", topology.resistors[name][2])
    if not width:
        raise ValueError(f"segment {name} is not a fixed-width res_high_po cell")
    return float(f"{width.group(1)}.{width.group(2)}") * topology.lengths[name]


def die(parts, block, vrefh, vrefl):
    """The model's die at one setting from its segments and blocks."""
    units = [[sum(leg) for leg in parts[side]["legs"]] for side in model.SIDES]
    series = [[sum(unit) for unit in parts[side]["series"]] for side in model.SIDES]
    switch = np.tile(np.array(block["switch"]), (2, model.LEGS, 1))
    for side, k in model.TRIMMED.values():
        switch[side, k] = block["switch_trim"]
    return model.Die(units, series, switch, block["trim_step"], vrefh, vrefl, 1e3,
                     block["draw_high"], block["draw_low"], block["vcm"], block["vcm_ohm"])


def without_mismatch(header):
    """The run's header with the kit's mismatch switched off, for the nominal die of a sampled run."""
    text, count = re.subn(r"(?im)^(\.param\s+mc_mm_switch\s*=\s*)\S+", r"\g<1>0", header)
    if count != 1:
        raise ValueError("the run's header does not set MC_MM_SWITCH once")
    return text


def sampled(header):
    found = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)", header)
    return len(found) == 1 and float(found[0]) != 0


def segment_deviations(parts, nominal):
    """Relative deviation of every segment from its nominal value, with its W L in um^2."""
    deviations, areas = [], []
    for side in model.SIDES:
        for part, area_key in (("legs", "leg_areas"), ("series", "series_areas")):
            for chain, reference, chain_areas in zip(parts[side][part], nominal[side][part], parts[side][area_key]):
                deviations += list(np.array(chain) / np.array(reference) - 1)
                areas += list(chain_areas)
    return np.array(deviations), np.array(areas)


def mismatch_figures(folder, path, text, topology, parts, transistors_before, vrefh, vrefl):
    """The die's segments against the nominal die's, and its worst DNL and INL before trim against the
    model's worst-of-40 band around the nominal die; both the die and the nominal die at the corner."""
    header = folder / "header_nominal.spice"
    header.write_text(without_mismatch(Path(os.environ["SIGNOFF_HEADER"]).read_text()))
    vdd, temp = settings()["corner"]
    nominal_trims = {leg: trim.NOMINAL for leg in trim.TRIMMED_LEGS}
    spice = Recorder(folder, "nominal", bench_linearity.deck(path).replace(os.environ["SIGNOFF_HEADER"], str(header)))
    bench_linearity.operating_points(spice, topology, nominal_trims, vdd, temp, "nominal")
    spice.close()
    nominal_parts = segments(topology, [spice.texts[f"nominal{number}"] for number in range(len(ladder_network.STATES))])

    deck = BLOCKS.format(header=header, netlist=folder / "blocks_cells.spice", vdd=os.environ["SIGNOFF_VDD"],
                         vrefh=vrefh, vrefl=vrefl, vcm=(vrefh + vrefl) / 2, paths=paths())
    spice = bench_linearity.Spice(folder, "nominal_blocks", deck)
    nominal_block = blocks(spice, vdd, temp, "nominal")
    spice.close()
    nominal_die = die(nominal_parts, nominal_block, vrefh, vrefl)

    # the seed's own switch spread, from copies that each carry a mismatch draw of this run
    lines, nodes = spread_paths()
    deck = BLOCKS.format(header=os.environ["SIGNOFF_HEADER"], netlist=folder / "blocks_cells.spice", vdd=os.environ["SIGNOFF_VDD"],
                         vrefh=vrefh, vrefl=vrefl, vcm=(vrefh + vrefl) / 2, paths=lines)
    spice = bench_linearity.Spice(folder, "spread", deck)
    spread = path_spread(spice, nodes, nominal_block, vdd, temp)
    spice.close()

    deviations, areas = segment_deviations(parts, nominal_parts)
    sigma_um = float(np.sqrt(np.mean(deviations ** 2 * areas)))
    band = model_report.worst_of_set_band(nominal_die, {"segments": {"corner": nominal_parts}}, spread)
    figures = {"segment_sigma_pct_um": sigma_um * 100, "segment_sigma_ratio": sigma_um / model_report.KIT_SIGMA_UM}
    for part in spread:
        figures |= {f"{part}_{LEVEL_NAMES[level]}_sigma_ohm": value
                    for level, value in zip((coding.HIGH, coding.MID, coding.LOW), spread[part])}
    for index, name in enumerate(("dnl", "inl")):
        low, high = band[name]
        figures[f"model_worst40_{name}_p01_lsb"] = low
        figures[f"model_worst40_{name}_p99_lsb"] = high
        figures[f"{name}_untrimmed_over_band_top"] = transistors_before[index] / high
        figures[f"{name}_untrimmed_reaches_band"] = float(transistors_before[index] >= low)
    return figures


def settings():
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    return {"corner": (vdd, temp), "trim": (bench_linearity.TRIM_VDD, bench_linearity.TRIM_TEMP)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path, text = bench_linearity.netlist_path()
    topology = SegmentTopology(text)
    vrefh, vrefl = float(os.environ["SIGNOFF_VREFH"]), float(os.environ["SIGNOFF_VREFL"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # transistors: the linearity bench's die of this seed
    spice = Recorder(folder, "transistors", bench_linearity.deck(path))
    untrimmed, trimmed, codes = bench_linearity.model_die(spice, topology)
    spice.close()
    # model_die skips the untrimmed points at the corner when it is the trim setting
    untrimmed_tag = "untrimmed" if "untrimmed0" in spice.texts else "measure"
    parts = {name: segments(topology, [spice.texts[f"{tag}{number}"] for number in range(len(ladder_network.STATES))])
             for name, tag in (("corner", untrimmed_tag), ("trim", "measure"))}

    # blocks
    (folder / "blocks_cells.spice").write_text(leaf_cells(text))
    deck = BLOCKS.format(header=os.environ["SIGNOFF_HEADER"], netlist=folder / "blocks_cells.spice", vdd=os.environ["SIGNOFF_VDD"],
                         vrefh=vrefh, vrefl=vrefl, vcm=(vrefh + vrefl) / 2, paths=paths())
    spice = bench_linearity.Spice(folder, "blocks", deck)
    block = {"corner": blocks(spice, *settings()["corner"], "corner")}
    block["trim"] = block["corner"] if settings()["corner"] == settings()["trim"] else blocks(spice, *settings()["trim"], "trim")
    spice.close()

    dice = {name: die(parts[name], block[name], vrefh, vrefl) for name in parts}
    (folder / "model_parameters.json").write_text(json.dumps(
        {"segments": parts, "blocks": block, "corner": dice["corner"].to_dict(), "trim": dice["trim"].to_dict(),
         "temp": temp}, indent=1))

    model_codes, model_before, model_after = model.trimmed(dice["trim"], dice["corner"])
    transistors_before = model.figures(bench_linearity.checked(untrimmed.transfer(), "untrimmed die"))
    transistors_after = model.figures(bench_linearity.checked(trimmed.transfer(), "trimmed die"))
    noise = {code: dice["corner"].noise(code, temp, model_codes) for code in bench_noise.CODES}
    worst_code = max(noise, key=noise.get)
    corner = block["corner"]

    figures = {
        "inl_trimmed_model_lsb": model_after[1],
        "inl_trimmed_transistors_lsb": transistors_after[1],
        "inl_error_lsb": abs(model_after[1] - transistors_after[1]),
        "dnl_trimmed_model_lsb": model_after[0],
        "dnl_trimmed_transistors_lsb": transistors_after[0],
        "inl_untrimmed_model_lsb": model_before[1],
        "inl_untrimmed_transistors_lsb": transistors_before[1],
        "dnl_untrimmed_model_lsb": model_before[0],
        "dnl_untrimmed_transistors_lsb": transistors_before[0],
        "vcm_offset_mv": abs(corner["vcm"] - (vrefh + vrefl) / 2) * 1e3,
        "vcm_ohm": corner["vcm_ohm"],
        "switch_high_ohm": corner["switch"][0],
        "switch_mid_ohm": corner["switch"][1],
        "switch_low_ohm": corner["switch"][2],
        "trim_step_ohm": corner["trim_step"],
        "vn_model_uvrms": noise[worst_code] * 1e6,
        "vn_model_worst_code": worst_code,
    }
    figures |= {f"vn_model_code{code}_uvrms": value * 1e6 for code, value in noise.items()}
    if sampled(Path(os.environ["SIGNOFF_HEADER"]).read_text()):
        figures |= mismatch_figures(folder, path, text, topology, parts["corner"], transistors_before, vrefh, vrefl)
    figures |= {f"trim_{leg.lower()}_model": model_codes[leg] for leg in trim.TRIMMED_LEGS}
    figures |= {f"trim_{leg.lower()}_transistors": codes[leg] for leg in trim.TRIMMED_LEGS}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
