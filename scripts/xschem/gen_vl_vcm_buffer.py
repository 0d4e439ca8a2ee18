import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Schematic, add_capacitor, write_symbol  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PORTS = [("VREFH", "in"), ("VREFL", "in"), ("VCM", "out"), ("VDD", "inout"), ("VSS", "inout")]
PIN_KIND = {"in": "ipin", "out": "opin", "inout": "iopin"}

# every ratioed device uses 7 um fingers, the kit's widest width bin, so the
# finger count sets the ratio whether ngspice bins on W or on W/nf
FINGER = 7

SIZES = dict(
    divider_top=353.0, divider_upper=3467.0, divider_lower=2330.0,
    bias_length=4240.0,
    sink_length=16.0, bias_fingers=4, follower_sink_fingers=12, mirror_sink_fingers=3,
    source_length=2.0, source_diode_fingers=6, source_fingers=29,
    lvt_length=2.0, follower_fingers=12,
    shunt_width=0.42, shunt_length=6.0,
    cascode_length=1.0,
    clamp_width=1.0, clamp_length=1.0,
    cap_side=90.0,
)


def build(size):
    sch = Schematic("scripts/xschem/gen_vl_vcm_buffer.py")
    for index, (name, direction) in enumerate(PORTS):
        sch.port(PIN_KIND[direction], name, 40 * index)

    # reference divider
    sch.resistor("RD1", 0, -600, "VREFH", "DH", "VSS", size["divider_top"],
                 reason="upper half drawn short, so MID sits high by the replica current times 1 MOhm. DH near 1.45 V gates the clamp")
    sch.resistor("RD2", 100, -600, "DH", "MID", "VSS", size["divider_upper"])
    sch.resistor("RD3", 200, -600, "MID", "DL", "VSS", size["divider_lower"],
                 reason="lower half, 4 MOhm in all")
    sch.resistor("RD4", 300, -600, "DL", "VREFL", "VSS", size["divider_lower"])

    # bias from the upper reference
    sch.resistor("RB1", 500, -600, "VREFH", "RB", "VSS", size["bias_length"],
                 reason="4 MOhm from VREFH, about 0.25 uA into MNB")
    sch.resistor("RB2", 600, -600, "RB", "NB", "VSS", size["bias_length"])

    # nfet mirror
    length = size["sink_length"]
    fingers = size["bias_fingers"]
    sch.mos("MNB", "nfet_01v8", 0, -300, "NB", "NB", "VSS", "VSS", FINGER * fingers, length, nf=fingers,
            reason="mirror L=16 against DIBL in weak inversion")
    sch.mos("MNR", "nfet_01v8", 300, -300, "VG", "NB", "VSS", "VSS", FINGER, length,
            reason="replica sink, a quarter of MNB")
    fingers = size["follower_sink_fingers"]
    sch.mos("MNS", "nfet_01v8", 600, -300, "X", "NB", "VSS", "VSS", FINGER * fingers, length, nf=fingers,
            reason="follower sink, one replica current per M1 finger")
    fingers = size["mirror_sink_fingers"]
    sch.mos("MNP", "nfet_01v8", 900, -300, "PC", "NB", "VSS", "VSS", FINGER * fingers, length, nf=fingers)
    sch.mos("MNC", "nfet_01v8", 900, -500, "PB", "MID", "PC", "VSS", FINGER, size["cascode_length"],
            reason="cascode holds MNP near the drain voltage of MNB, so the source current tracks the sinks")

    # pfet source into VCM
    length = size["source_length"]
    fingers = size["source_diode_fingers"]
    sch.mos("MPB", "pfet_01v8", 0, 0, "PB", "PB", "VDD", "VDD", FINGER * fingers, length, nf=fingers)
    fingers = size["source_fingers"]
    sch.mos("MPS", "pfet_01v8", 300, 0, "VCM", "PB", "VDD", "VDD", FINGER * fingers, length, nf=fingers,
            reason="29/6 of MPB: the follower current plus 2.5 units for M2, which must stay on at ss with mismatch")

    # replica and follower
    length = size["lvt_length"]
    fingers = size["follower_fingers"]
    sch.mos("MR", "pfet_01v8_lvt", 0, 300, "VG", "VG", "MID", "MID", FINGER, length,
            reason="replica, 14 um2 keeps 2 sigma of the pair near 6 mV")
    sch.mos("M1", "pfet_01v8_lvt", 300, 300, "X", "VG", "VCM", "VCM", FINGER * fingers, length, nf=fingers,
            reason="follower, replica fingers at the replica's current density")

    # shunt, clamp and compensation
    sch.mos("M2", "nfet_01v8_lvt", 0, 600, "VCM", "X", "VSS", "VSS", size["shunt_width"], size["shunt_length"],
            reason="moderate inversion: about 2 uS with CX gives a 16 kHz crossover, and it still sinks uA at start-up")
    sch.mos("MC", "nfet_01v8", 300, 600, "VDD", "DH", "VCM", "VSS", size["clamp_width"], size["clamp_length"],
            reason="start-up clamp, pulls VCM to DH less a threshold and is off near the midpoint")
    add_capacitor(sch, "CX", 600, 600, "X", "VSS", size["cap_side"], size["cap_side"],
                  reason="dominant pole at X, sized for the 47 pF that the park state puts on VCM")
    return sch


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(ROOT, "xschem"))
    parser.add_argument("sizes", nargs="*", help="name=value overrides")
    args = parser.parse_args()
    size = dict(SIZES)
    for item in args.sizes:
        key, value = item.split("=")
        size[key] = type(SIZES[key])(value)
    build(size).write(os.path.join(args.out, "vl_vcm_buffer.sch"))
    write_symbol(os.path.join(args.out, "vl_vcm_buffer.sym"), PORTS)


if __name__ == "__main__":
    main()
