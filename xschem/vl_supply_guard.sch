v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vl_supply_guard: vhigh is VDD once VDD is found above VREFH, and VREFH only while VREFH is up and VDD is found low.
Every stage is driven by its inputs alone: no latch and no hysteresis, so each supply pair has one operating point.
Long devices are three 15 um sections in series: L = 20 um has no solution at ss, -40 C with every node at 0 V.} -200 -780 0 0 0.3 0.3 {}
T {bias, one branch on VREFH} -120 -560 0 0 0.25 0.25 {layer=8}
T {VDD against the pfet diode} 160 -560 0 0 0.25 0.25 {layer=8}
T {VDD found low, on VREFH} 460 -340 0 0 0.25 0.25 {layer=8}
T {vdd_ok, on VDD} 720 -340 0 0 0.25 0.25 {layer=8}
T {selector} 860 -640 0 0 0.25 0.25 {layer=8}
T {gated driver supplies} 980 -340 0 0 0.25 0.25 {layer=8}

C {devices/iopin.sym} -200 -660 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -620 0 1 {name=p2 lab=VREFH}
C {devices/iopin.sym} -200 -580 0 1 {name=p3 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MD0 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MD1 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MD2 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MB2 L=15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MB1 L=15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MB0 L=15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l1 lab=VREFH}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l2 lab=VREFH}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l3 lab=VREFH}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l4 lab=VREFH}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 40 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
N 20 -460 20 -430 {lab=VREFH}
N 20 -370 20 -350 {lab=bias_p1}
N 20 -290 20 -270 {lab=bias_p2}
N 20 -210 20 -180 {lab=g}
N 20 -180 20 -150 {lab=g}
N 20 -90 20 -70 {lab=bias_n2}
N 20 -10 20 10 {lab=bias_n1}
N 20 70 20 100 {lab=VSS}
N -20 -400 -20 -320 {lab=g}
N -20 -320 -20 -240 {lab=g}
N -20 -240 -20 -180 {lab=g}
N -20 -180 -20 -120 {lab=g}
N -20 -120 -20 -40 {lab=g}
N -20 -40 -20 40 {lab=g}
N -20 -180 20 -180 {lab=g}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l45 lab=g}
T {MD0..2 0.42/15 each
pfet diode, 0.42/45 in all:
sets g one VSG below VREFH;
3.7 nA at tt, 0.9 at ss,
9.7 at ff, 85 C} -170 -530 0 0 0.2 0.2 {}
T {MB0..2 0.84/15 each
two 0.42 units;
MF is three} -170 70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 220 -400 0 0 {name=MA L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 220 -120 0 0 {name=MF2 L=15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 220 -40 0 0 {name=MF1 L=15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 220 40 0 0 {name=MF0 L=15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 240 -460 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 240 -40 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 240 40 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 240 100 0 1 {name=l16 lab=VSS}
N 240 -460 240 -430 {lab=VDD}
N 240 -370 240 -180 {lab=cmp}
N 240 -180 240 -150 {lab=cmp}
N 240 -90 240 -70 {lab=compare_n2}
N 240 -10 240 10 {lab=compare_n1}
N 240 70 240 100 {lab=VSS}
N 200 -400 200 -320 {lab=g}
N 200 -320 200 -240 {lab=g}
N 200 -240 200 -180 {lab=g}
N 200 -180 200 -120 {lab=g}
N 200 -120 200 -40 {lab=g}
N 200 -40 200 40 {lab=g}
N 20 -180 200 -180 {lab=g}
T {MA 0.42/20, one section
copy of the diode on VDD; a stack's
inner nodes starve in gmin stepping,
drop cmp and flip the whole core
on the way to the operating point} 270 -530 0 0 0.2 0.2 {}
T {MF0..2 1.26/15 each
3/2 of the bias against MA at
2.25 times the diode's W/L:
trip 1.46 to 1.48 V} 270 70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 520 -240 0 0 {name=MC1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 520 -120 0 0 {name=MC2 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l17 lab=VREFH}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l18 lab=VREFH}
C {devices/lab_pin.sym} 540 -120 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 540 -60 0 1 {name=l20 lab=VSS}
N 540 -300 540 -270 {lab=VREFH}
N 540 -90 540 -60 {lab=VSS}
N 240 -180 380 -180 {lab=cmp}
C {devices/lab_pin.sym} 380 -180 0 1 {name=l21 lab=cmp}
N 380 -180 500 -180 {lab=cmp}
N 500 -240 500 -180 {lab=cmp}
N 500 -180 500 -120 {lab=cmp}
N 540 -210 540 -180 {lab=vdd_low}
N 540 -180 540 -150 {lab=vdd_low}
N 540 -180 640 -180 {lab=vdd_low}
C {devices/lab_pin.sym} 640 -180 0 1 {name=l22 lab=vdd_low}
N 640 -180 740 -180 {lab=vdd_low}
T {MC1, MC2 0.42/2
long: under 1 uA from
VREFH while cmp passes
mid-rail; vdd_low stays
at 0 V without VREFH} 560 -110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 760 -240 0 0 {name=MO1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 760 -120 0 0 {name=MO2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 780 -240 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 780 -120 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l26 lab=VSS}
N 780 -300 780 -270 {lab=VDD}
N 780 -90 780 -60 {lab=VSS}
N 740 -240 740 -180 {lab=vdd_low}
N 740 -180 740 -120 {lab=vdd_low}
N 780 -210 780 -180 {lab=vdd_ok}
N 780 -180 780 -150 {lab=vdd_ok}
N 780 -180 880 -180 {lab=vdd_ok}
C {devices/opin.sym} 880 -180 0 0 {name=p4 lab=vdd_ok}
T {MO1, MO2 0.42/1
a VREFH-level input keeps
MO1 off while VDD is low} 800 -110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -460 0 0 {name=MSR L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -460 0 0 {name=MSD L=0.35 W=100 nf=10 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 920 -520 0 1 {name=l27 lab=VREFH}
C {devices/lab_pin.sym} 920 -460 0 1 {name=l28 lab=vhigh}
C {devices/lab_pin.sym} 880 -460 0 0 {name=l29 lab=vdd_ok}
C {devices/lab_pin.sym} 1120 -520 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1120 -460 0 1 {name=l31 lab=vhigh}
C {devices/lab_pin.sym} 1080 -460 0 0 {name=l32 lab=vdd_low}
N 920 -520 920 -490 {lab=VREFH}
N 1120 -520 1120 -490 {lab=VDD}
N 920 -430 920 -400 {lab=vhigh}
N 1120 -430 1120 -400 {lab=vhigh}
N 920 -400 1120 -400 {lab=vhigh}
N 1120 -400 1220 -400 {lab=vhigh}
C {devices/iopin.sym} 1220 -400 0 0 {name=p5 lab=vhigh}
T {MSR 1/1
weak on purpose: while vdd_low
falls both pfets conduct for a
moment, and VDD is within tens
of mV of VREFH there; its load
is leakage while VDD is low} 760 -620 0 0 0.2 0.2 {}
T {MSD 100/0.35, 10 fingers
charges the VCM pfets' gates
(2.4 pF each) of up to 16
switches at once} 1160 -620 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -240 0 0 {name=MGP L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 0 {name=MGN L=0.35 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l37 lab=vdd_low}
N 1020 -300 1020 -270 {lab=VDD}
N 1020 -90 1020 -60 {lab=VSS}
N 980 -240 980 -180 {lab=vdd_low}
N 980 -180 980 -120 {lab=vdd_low}
N 1020 -210 1020 -180 {lab=vdd_gated}
N 1020 -180 1020 -150 {lab=vdd_gated}
N 1020 -180 1120 -180 {lab=vdd_gated}
C {devices/iopin.sym} 1120 -180 0 0 {name=p6 lab=vdd_gated}
T {MGP 40/0.15, 4 fingers
feeds the gm and gl drivers
of every switch} 1040 -290 0 0 0.2 0.2 {}
T {MGN 1/0.35
holds the drivers' supply
at VSS while VDD is low;
small, as it carries only
the crossing current} 1040 -110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1260 -240 0 0 {name=MVP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -120 0 0 {name=MVN L=0.35 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 1280 -300 0 1 {name=l38 lab=vhigh}
C {devices/lab_pin.sym} 1280 -240 0 1 {name=l39 lab=vhigh}
C {devices/lab_pin.sym} 1280 -120 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1280 -60 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1240 -180 0 0 {name=l42 lab=vdd_ok}
N 1280 -300 1280 -270 {lab=vhigh}
N 1280 -90 1280 -60 {lab=VSS}
N 1240 -240 1240 -180 {lab=vdd_ok}
N 1240 -180 1240 -120 {lab=vdd_ok}
N 1280 -210 1280 -180 {lab=vss_gated}
N 1280 -180 1280 -150 {lab=vss_gated}
N 1280 -180 1380 -180 {lab=vss_gated}
C {devices/iopin.sym} 1380 -180 0 0 {name=p7 lab=vss_gated}
T {MVP 1/0.35
lifts the gh drivers' ground
to vhigh while VDD is low,
so no gh can fall} 1300 -290 0 0 0.2 0.2 {}
T {MVN 5/0.35
sinks the gh edges; L = 0.35
keeps its leakage from vhigh low} 1300 -110 0 0 0.2 0.2 {}
