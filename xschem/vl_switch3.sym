v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 180 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=UP dir=in}
L 4 -100 0 -80 0 {}
T {UP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=DN dir=in}
L 4 -100 20 -80 20 {}
T {DN} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=inout}
L 4 100 0 80 0 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VREFH dir=inout}
L 4 100 20 80 20 {}
T {VREFH} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VCM dir=inout}
L 4 100 40 80 40 {}
T {VCM} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=VREFL dir=inout}
L 4 100 60 80 60 {}
T {VREFL} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=VDD dir=inout}
L 4 100 80 80 80 {}
T {VDD} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=VSS dir=inout}
L 4 100 100 80 100 {}
T {VSS} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=vhigh dir=inout}
L 4 100 120 80 120 {}
T {vhigh} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=vdd_gated dir=inout}
L 4 100 140 80 140 {}
T {vdd_gated} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=vss_gated dir=inout}
L 4 100 160 80 160 {}
T {vss_gated} 75 154 0 1 0.2 0.2 {}
T {@symname} -40 185 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
