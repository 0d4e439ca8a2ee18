import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Schematic, write_symbol  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PORTS = [
    ("UP", "in"), ("DN", "in"), ("OUT", "inout"), ("VREFH", "inout"),
    ("VCM", "inout"), ("VREFL", "inout"), ("VDD", "inout"), ("VSS", "inout"),
]

NFET = "nfet_01v8"
PFET = "pfet_01v8"


def main():
    sch = Schematic("scripts/xschem/gen_vl_switch3.py")
    for index, (name, direction) in enumerate(PORTS):
        sch.port("ipin" if direction == "in" else "iopin", name, 40 * index)
    sch.text("UP alone selects VREFH, DN alone VREFL, neither or both VCM", -400, -120, 0.3)
    sch.text("A direct change between VREFH and VREFL has no interlock of its own."
             " The long channels of M14 and M29 make that gap", -400, -90, 0.3)

    # level devices
    sch.mos("M1", "pfet_01v8_lvt", 0, 0, "OUT", "gh", "VREFH", "VREFH", 28, 0.35, nf=4,
            reason="about 190 Ohm at every corner, because its well at VREFH fixes VSG at 1.5 V")
    sch.mos("M2", "nfet_01v8_lvt", 0, 200, "OUT", "gl", "VREFL", "VSS", 6, 0.15, nf=1,
            reason="about 170 Ohm at every corner, set between the VCM gate at ff and at ss")
    sch.mos("M3", "nfet_01v8_lvt", 0, 400, "OUT", "gm", "VCM", "VREFL", 60, 0.15, nf=8,
            reason="p-well at VREFL in deep n-well. Carries the VCM gate at tt and ff")
    sch.mos("M4", "pfet_01v8_lvt", 0, 600, "OUT", "gmb", "VCM", "VREFH", 100, 0.35, nf=10,
            reason="n-well at VREFH. Wide because it carries the VCM gate at ss, -40 C, 1.62 V (about 200 Ohm)")

    # input inverter and level compare
    sch.text("logic at L = 0.35 um and near minimum width for low leakage, except where noted", 800, -120, 0.3)
    sch.mos("M5", PFET, 800, 0, "dnb", "DN", "VDD", "VDD", 0.84, 0.35)
    sch.mos("M6", NFET, 800, 100, "dnb", "DN", "VSS", "VSS", 0.42, 0.35)
    sch.text("x = UP xor DN: UP selects DN or dnb through transmission gates."
             " UP and DN reach only gates and selected nodes, so no input can hold the other", 1000, -60)
    sch.mos("M7", PFET, 1000, 0, "upb", "UP", "VDD", "VDD", 0.84, 0.35)
    sch.mos("M8", NFET, 1000, 100, "upb", "UP", "VSS", "VSS", 0.42, 0.35)
    sch.mos("M9", NFET, 1200, 0, "x", "upb", "DN", "VSS", 0.42, 0.35)
    sch.mos("M10", PFET, 1200, 100, "x", "UP", "DN", "VDD", 0.84, 0.35)
    sch.mos("M33", NFET, 1400, 0, "x", "UP", "dnb", "VSS", 0.42, 0.35)
    sch.mos("M34", PFET, 1400, 100, "x", "upb", "dnb", "VDD", 0.84, 0.35)

    # VREFH gate: nand of UP, dnb and VCM off
    sch.text("gh falls only once gmb is high, so the VCM gate is off before VREFH conducts", 800, 260)
    sch.mos("M11", PFET, 800, 300, "gh", "UP", "VDD", "VDD", 2, 0.35)
    sch.mos("M12", PFET, 900, 300, "gh", "dnb", "VDD", "VDD", 1, 0.35)
    sch.mos("M13", PFET, 1000, 300, "gh", "gmb", "VDD", "VDD", 1, 0.35)
    sch.mos("M14", NFET, 800, 400, "gh", "gmb", "ghs1", "VSS", 0.42, 4,
            reason="long channel next to gh slows the turn-on of VREFH, also after a direct change from VREFL")
    sch.mos("M15", NFET, 900, 400, "ghs1", "dnb", "ghs2", "VSS", 1, 0.35)
    sch.mos("M16", NFET, 1000, 400, "ghs2", "UP", "VSS", "VSS", 1, 0.35)

    # VREFH on, with a high threshold
    sch.mos("M17", PFET, 800, 600, "hon", "gh", "VDD", "VDD", 1, 0.35)
    sch.mos("M18", NFET, 800, 700, "hon", "gh", "VSS", "VSS", 0.42, 1.5,
            reason="weak pull-down keeps hon high until gh has nearly turned the VREFH pfet off")

    # VCM gate: nor of x, hon and gl
    sch.text("gm rises only once VREFH and VREFL are off and the inputs ask for VCM", 800, 860)
    sch.mos("M19", PFET, 800, 900, "gms1", "x", "VDD", "VDD", 1, 0.35)
    sch.mos("M20", PFET, 900, 900, "gms2", "hon", "gms1", "VDD", 1, 0.35)
    sch.mos("M21", PFET, 1000, 900, "gm", "gl", "gms2", "VDD", 1, 0.35)
    sch.mos("M22", NFET, 800, 1000, "gm", "x", "VSS", "VSS", 0.5, 0.35)
    sch.mos("M23", NFET, 900, 1000, "gm", "hon", "VSS", "VSS", 0.5, 0.35)
    sch.mos("M24", NFET, 1000, 1000, "gm", "gl", "VSS", "VSS", 0.5, 0.35)
    sch.mos("M25", PFET, 1200, 900, "gmb", "gm", "VDD", "VDD", 4, 0.35,
            reason="drives the 100 um VCM pfet")
    sch.mos("M26", NFET, 1200, 1000, "gmb", "gm", "VSS", "VSS", 2, 0.35)

    # VREFL gate: nor of UP, dnb and VCM on
    sch.text("gl rises only once gm is low, so the VCM gate is off before VREFL conducts", 800, 1160)
    sch.mos("M27", PFET, 800, 1200, "gls1", "UP", "VDD", "VDD", 1, 0.35)
    sch.mos("M28", PFET, 900, 1200, "gls2", "dnb", "gls1", "VDD", 1, 0.35)
    sch.mos("M29", PFET, 1000, 1200, "gl", "gm", "gls2", "VDD", 0.42, 5,
            reason="long channel next to gl holds VREFL off until the wide VCM pfet has turned off,"
                   " because gm falls one stage before gmb rises")
    sch.mos("M30", NFET, 800, 1300, "gl", "UP", "VSS", "VSS", 0.5, 0.35)
    sch.mos("M31", NFET, 900, 1300, "gl", "dnb", "VSS", "VSS", 0.5, 0.35)
    sch.mos("M32", NFET, 1000, 1300, "gl", "gm", "VSS", "VSS", 0.5, 0.35)

    sch.write(os.path.join(ROOT, "xschem", "vl_switch3.sch"))
    write_symbol(os.path.join(ROOT, "xschem", "vl_switch3.sym"), PORTS)


if __name__ == "__main__":
    main()
