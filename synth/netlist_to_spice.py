#!/usr/bin/env python3
"""Write a Yosys gate netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""

import argparse
import os
import re
import sys

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLY_PORTS = ["VDD", "VSS"]
OUTPUT_PINS = ("Q", "Q_N", "X", "Y", "Z", "COUT", "COUT_N", "SUM", "GCLK", "HI", "LO")

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
TOKEN = re.compile(
    r"\s*(\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{}:;,.=#])"
)


class NetlistError(Exception):
    pass


def read_cell_ports(path):
    ports = {}
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokenize(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 40].strip()
            raise NetlistError(f"cannot parse netlist near '{snippet}'")
        tokens.append(match.group(1))
        position = match.end()
    return tokens


def plain(name):
    return name[1:] if name.startswith("\\") else name


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError("unexpected end of netlist")
        if expected is not None and token != expected:
            raise NetlistError(f"expected '{expected}', found '{token}'")
        self.index += 1
        return token

    def identifier(self):
        token = self.take()
        if not re.fullmatch(IDENTIFIER, token):
            raise NetlistError(f"expected a name, found '{token}'")
        return plain(token)

    def number(self):
        token = self.take()
        if not token.isdigit():
            raise NetlistError(f"expected a number, found '{token}'")
        return int(token)

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        high = self.number()
        self.take(":")
        low = self.number()
        self.take("]")
        return high, low


def bits_of(name, span):
    if span is None:
        return [name]
    high, low = span
    step = -1 if high >= low else 1
    return [f"{name}[{i}]" for i in range(high, low + step, step)]


def parse_expression(parser, widths):
    """Return the bits of a connection, most significant first."""
    token = parser.peek()
    if token == "{":
        parser.take("{")
        bits = parse_expression(parser, widths)
        while parser.peek() == ",":
            parser.take(",")
            bits += parse_expression(parser, widths)
        parser.take("}")
        return bits
    if token is not None and "'" in token:
        raise NetlistError(f"constant {parser.take()} has no cell to drive it (tie cells are not mapped)")
    name = parser.identifier()
    if name not in widths:
        raise NetlistError(f"net '{name}' is not declared")
    if parser.peek() == "[":
        parser.take("[")
        high = parser.number()
        low = high
        if parser.peek() == ":":
            parser.take(":")
            low = parser.number()
        parser.take("]")
        if widths[name] is None:
            raise NetlistError(f"bit select on scalar net '{name}'")
        return bits_of(name, (high, low))
    return bits_of(name, widths[name])


def parse_module(text, top):
    parser = Parser(tokenize(strip_comments(text)))
    while parser.peek() is not None:
        if parser.take() != "module":
            continue
        name = parser.identifier()
        if name != top:
            while parser.take() != "endmodule":
                pass
            continue
        return parse_body(parser, name)
    raise NetlistError(f"module '{top}' not found")


def parse_body(parser, name):
    header = []
    if parser.peek() == "(":
        parser.take("(")
        while parser.peek() != ")":
            header.append(parser.identifier())
            if parser.peek() == ",":
                parser.take(",")
        parser.take(")")
    parser.take(";")

    widths = {}
    directions = {}
    instances = []
    aliases = []
    while True:
        keyword = parser.peek()
        if keyword == "endmodule":
            parser.take()
            break
        if keyword in ("input", "output", "inout", "wire"):
            parser.take()
            span = parser.range()
            names = [parser.identifier()]
            while parser.peek() == ",":
                parser.take(",")
                names.append(parser.identifier())
            parser.take(";")
            for net in names:
                if net in widths and widths[net] != span:
                    raise NetlistError(f"net '{net}' declared with two widths")
                widths[net] = span
                if keyword != "wire":
                    directions[net] = keyword
            continue
        if keyword == "assign":
            parser.take()
            left = parse_expression(parser, widths)
            parser.take("=")
            right = parse_expression(parser, widths)
            parser.take(";")
            if len(left) != len(right):
                raise NetlistError(f"assign of {len(right)} bits to {len(left)} bits")
            aliases.extend(zip(left, right))
            continue
        if keyword in ("reg", "initial", "always", "parameter", "localparam", "supply0", "supply1"):
            raise NetlistError(f"'{keyword}' is not a gate netlist construct")
        cell = parser.identifier()
        if parser.peek() == "#":
            raise NetlistError(f"parameters on cell '{cell}' cannot be mapped")
        instance = parser.identifier()
        parser.take("(")
        pins = {}
        while parser.peek() != ")":
            parser.take(".")
            pin = parser.identifier()
            parser.take("(")
            bits = [] if parser.peek() == ")" else parse_expression(parser, widths)
            parser.take(")")
            if len(bits) > 1:
                raise NetlistError(f"{instance}.{pin} connects {len(bits)} bits to one pin")
            if pin in pins:
                raise NetlistError(f"{instance}.{pin} connected twice")
            pins[pin] = bits[0] if bits else None
            if parser.peek() == ",":
                parser.take(",")
        parser.take(")")
        parser.take(";")
        instances.append((cell, instance, pins))

    for port in header:
        if port not in directions:
            raise NetlistError(f"port '{port}' has no direction")
    return {
        "name": name,
        "ports": header,
        "widths": widths,
        "directions": directions,
        "instances": instances,
        "aliases": aliases,
    }


def port_bits(module):
    """Port bits in header order, each bus in ascending index."""
    bits = []
    for port in module["ports"]:
        span = module["widths"][port]
        if span is None:
            bits.append((port, port.upper()))
        else:
            for index in range(min(span), max(span) + 1):
                bits.append((f"{port}[{index}]", f"{port.upper()}{index}"))
    return bits


def spice_name(bit):
    name = re.sub(r"\[(\d+)\]$", r"_\1", bit)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def resolve_nets(module):
    ports = port_bits(module)
    port_names = dict(ports)
    parent = {}

    def find(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    for left, right in module["aliases"]:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in port_names and b in port_names:
            raise NetlistError(f"ports {a} and {b} are shorted by an assign")
        if a in port_names:
            parent[b] = a
        else:
            parent[a] = b

    names = {}
    used = {spice.upper(): bit for bit, spice in ports}
    for supply in SUPPLY_PORTS:
        if supply in used:
            raise NetlistError(f"port name {supply} clashes with a supply")
        used[supply] = supply

    def net(bit):
        root = find(bit)
        if root in port_names:
            return port_names[root]
        if root not in names:
            candidate = spice_name(root)
            if candidate.upper() in used:
                raise NetlistError(f"net '{root}' clashes with '{used[candidate.upper()]}' in SPICE")
            used[candidate.upper()] = root
            names[root] = candidate
        return names[root]

    return [spice for _, spice in ports], net


def convert(module, cell_ports):
    ports, net = resolve_nets(module)
    lines = [f".subckt {module['name']} {' '.join(ports + SUPPLY_PORTS)}"]
    open_pins = 0
    instance_names = set()
    for cell, instance, pins in module["instances"]:
        if cell not in cell_ports:
            raise NetlistError(f"cell '{cell}' ({instance}) is not in the kit library")
        order = cell_ports[cell]
        for pin in pins:
            if pin not in order:
                raise NetlistError(f"pin '{pin}' of {instance} is not a port of {cell}")
            if pin in SUPPLIES:
                raise NetlistError(f"supply pin '{pin}' of {instance} is connected in the netlist")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins and pins[pin] is not None:
                nodes.append(net(pins[pin]))
            elif pin in OUTPUT_PINS:
                open_pins += 1
                nodes.append(f"open_{open_pins}")
            else:
                raise NetlistError(f"pin '{pin}' of {instance} ({cell}) cannot be mapped")
        # name each instance after the net it drives, so benches can reach into a given flop
        driven = [nodes[order.index(pin)] for pin in order if pin in OUTPUT_PINS and pins.get(pin)]
        name = "X" + (driven[0] if driven else spice_name(instance))
        if name.upper() in instance_names:
            raise NetlistError(f"two instances would be named {name}")
        instance_names.add(name.upper())
        lines.append(f"{name} {' '.join(nodes)} {cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="gate netlist written by Yosys write_verilog")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", help="kit SPICE library (default from PDK_ROOT)")
    args = parser.parse_args(argv)

    cells = args.cells
    if cells is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            parser.error("--cells not given and PDK_ROOT not set")
        cells = os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

    try:
        cell_ports = read_cell_ports(cells)
        with open(args.netlist) as handle:
            module = parse_module(handle.read(), args.top)
        text = convert(module, cell_ports)
    except (NetlistError, OSError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        # drop the previous netlist so nothing downstream simulates a stale one
        if os.path.exists(args.output):
            os.remove(args.output)
        return 1

    temporary = args.output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
