v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VREFH dir=inout}
L 4 -100 20 -80 20 {}
T {VREFH} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
L 4 -100 40 -80 40 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vhigh dir=inout}
L 4 100 0 80 0 {}
T {vhigh} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd_ok dir=out}
L 4 100 20 80 20 {}
T {vdd_ok} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd_gated dir=inout}
L 4 100 40 80 40 {}
T {vdd_gated} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vss_gated dir=inout}
L 4 100 60 80 60 {}
T {vss_gated} 75 54 0 1 0.2 0.2 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
