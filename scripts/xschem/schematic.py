MOS_GEOMETRY = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
)

# pin offsets at rotation 0, no flip
NFET_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PFET_PINS = {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}
RES_PINS = {"p": (0, -30), "m": (0, 30), "b": (-20, 0)}


class Schematic:
    def __init__(self, script):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.pins = []
        self.text(f"written by {script}", -400, -200, 0.3)

    def text(self, body, x, y, size=0.25):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def port(self, kind, net, y):
        self.pins.append((kind, net))
        index = len(self.pins)
        self.lines.append(f"C {{devices/{kind}.sym}} -400 {y} 0 0 {{name=p{index} lab={net}}}")

    def mos(self, name, model, x, y, d, g, s, b, w, l, nf=1, reason=None):
        pins = NFET_PINS if model.startswith("nfet") else PFET_PINS
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} mult=1 "
            f"{MOS_GEOMETRY} model={model} spiceprefix=X}}")
        for pin, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            dx, dy = pins[pin]
            self.label(net, x + dx, y + dy)
        if reason:
            self.text(reason, x + 60, y - 20)

    def resistor(self, name, x, y, p, m, b, length, reason=None):
        self.lines.append(
            f"C {{sky130_fd_pr/res_high_po_0p69.sym}} {x} {y} 0 0 {{name={name} L={length} "
            f"model=res_high_po_0p69 spiceprefix=X mult=1}}")
        for pin, net in (("p", p), ("m", m), ("b", b)):
            dx, dy = RES_PINS[pin]
            self.label(net, x + dx, y + dy)
        if reason:
            self.text(reason, x + 30, y - 20)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def write_symbol(path, pins):
    """Box symbol, pins in port order; inputs on the left, the rest on the right."""
    rows = {-1: 0, 1: 0}
    body = []
    for name, direction in pins:
        side = -1 if direction == "in" else 1
        y = 20 * rows[side]
        rows[side] += 1
        x = 100 * side
        body.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        body.append(f"L 4 {x} {y} {80 * side} {y} {{}}")
        body.append(f"T {{{name}}} {75 * side} {y - 6} 0 {0 if side < 0 else 1} 0.2 0.2 {{}}")
    height = 20 * max(rows.values())
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}", "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        f"B 4 -80 -20 80 {height} {{}}",
    ] + body + [
        f"T {{@symname}} -40 {height + 5} 0 0 0.2 0.2 {{}}",
        "T {@name} -40 -35 0 0 0.2 0.2 {}",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def add_capacitor(sch, name, x, y, top, bottom, width, length, reason=None):
    """MIM capacitor (cap_mim_m3_1), top plate on c0."""
    sch.lines.append(
        f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
        f"W={width} L={length} MF=1 spiceprefix=X}}")
    sch.label(top, x, y - 30)
    sch.label(bottom, x, y + 30)
    if reason:
        sch.text(reason, x + 30, y - 20)
