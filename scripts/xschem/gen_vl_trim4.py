import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Schematic, write_symbol  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PORTS = [
    ("A", "inout"), ("B", "inout"), ("T0", "in"), ("T1", "in"), ("T2", "in"), ("T3", "in"),
    ("VREFH", "inout"), ("VREFL", "inout"), ("VDD", "inout"), ("VSS", "inout"),
]

GATE_NFET_W = 100
GATE_NFET_NF = 10
GATE_PFET_W = 400
GATE_PFET_NF = 40
UNIT_LENGTH = 1.0


def gate(sch, name, x, y, left, right, on, off, reason=None):
    """Low-VT transmission gate with the wells of the VCM path, closed when on is high."""
    sch.mos(f"M{name}", "nfet_01v8_lvt", x, y, left, on, right, "VREFL",
            GATE_NFET_W, 0.15, nf=GATE_NFET_NF, reason=reason)
    sch.mos(f"M{name + 1}", "pfet_01v8_lvt", x + 300, y, left, off, right, "VREFH",
            GATE_PFET_W, 0.35, nf=GATE_PFET_NF)


def main():
    sch = Schematic("scripts/xschem/gen_vl_trim4.py")
    for index, (name, direction) in enumerate(PORTS):
        sch.port("ipin" if direction == "in" else "iopin", name, 40 * index)
    sch.text("Steered string. Bit i passes through 2^i units and one gate, or through its bypass gate,"
             " so four gates conduct at every code", -400, -120, 0.3)

    nodes = ["A", "n1", "n2", "n3", "B"]
    device = 1
    resistor = 1
    for bit in range(4):
        x = 800 * bit
        pin, inverse = f"T{bit}", f"tb{bit}"
        start, end = nodes[bit], nodes[bit + 1]

        sch.text(f"bit {bit}", x, 260, 0.3)
        sch.mos(f"M{device}", "pfet_01v8", x, 300, inverse, pin, "VDD", "VDD", 0.84, 0.35,
                reason="static drive, so a small inverter at L = 0.35 um for low leakage" if bit == 0 else None)
        sch.mos(f"M{device + 1}", "nfet_01v8", x, 400, inverse, pin, "VSS", "VSS", 0.42, 0.35)
        device += 2

        reason = None
        if bit == 0:
            reason = ("four gates in series move the leg by under 200 Ohm from 27 C, 1.8 V to any corner."
                      " The 400 um pfet carries the VCM level at ss, the 100 um nfet VREFL")
        gate(sch, device, x, 600, start, f"s{bit}", pin, inverse, reason)
        device += 2
        gate(sch, device, x, 800, start, end, inverse, pin)
        device += 2

        previous = f"s{bit}"
        units = 2 ** bit
        for unit in range(units):
            following = end if unit == units - 1 else f"r{bit}_{unit + 1}"
            sch.resistor(f"R{resistor}", x + 100 * (unit % 4), 1100 + 200 * (unit // 4), previous, following, "VSS",
                         UNIT_LENGTH, reason="unit r, about 1 kOhm, 0.2% of 2R" if resistor == 1 else None)
            previous = following
            resistor += 1

    sch.write(os.path.join(ROOT, "xschem", "vl_trim4.sch"))
    write_symbol(os.path.join(ROOT, "xschem", "vl_trim4.sym"), PORTS)


if __name__ == "__main__":
    main()
