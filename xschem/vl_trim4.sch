v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vl_trim4: bit b passes through its 2^b steps and one gate, or through its bypass gate
of the same size, so the same four gate sizes conduct at every code. T = 1 inserts the steps.} -200 -640 0 0 0.3 0.3 {}
T {steps: res_high_po_5p73, L = 16.3 um, about 1.0 kOhm (0.2% of 2R at typical), contact heads 7% of it} 3200 -520 0 0 0.25 0.25 {}

C {devices/iopin.sym} -200 -460 0 1 {name=p7 lab=VREFH}
C {devices/iopin.sym} -200 -420 0 1 {name=p8 lab=VREFL}
N -200 620 3800 620 {lab=VDD}
N -200 920 3800 920 {lab=VSS}
C {devices/iopin.sym} -200 620 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} -200 920 0 1 {name=p10 lab=VSS}
C {devices/iopin.sym} -100 -300 0 1 {name=p1 lab=A}
N -100 -300 620 -300 {lab=A}

T {bit 0} 0 -380 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -220 0 0 {name=M0BN L=0.15 W=100 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -220 2 1 {name=M0BP L=0.35 W=800 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l1 lab=tb0}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l2 lab=VREFL}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l3 lab=T0}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l4 lab=VREFH}
N 20 -300 20 -250 {lab=A}
N 220 -300 220 -250 {lab=A}
N 20 -190 20 -160 {lab=n1}
N 220 -190 220 -160 {lab=n1}
N 20 -160 220 -160 {lab=n1}
N 120 -160 120 500 {lab=n1}
T {M0BN 100/0.15 x10
low VT, p-well at VREFL} 30 -205 0 0 0.2 0.2 {}
T {M0BP 800/0.35 x20
low VT as the VCM path.
W carries VCM at ss, -40 C.
L is set per bit by the off
bypass at VREFH (0.12 V of off
bias at ff, 85 C, 1.62 V), which
shunts the bit's steps} 230 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -220 0 0 {name=M0RN L=0.15 W=100 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -220 2 1 {name=M0RP L=0.35 W=800 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l5 lab=T0}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l6 lab=VREFL}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l7 lab=tb0}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l8 lab=VREFH}
N 420 -300 420 -250 {lab=A}
N 620 -300 620 -250 {lab=A}
N 420 -190 420 -160 {}
N 620 -190 620 -160 {}
N 420 -160 620 -160 {}
N 520 -160 520 -130 {}
T {M0RN 100/0.15 x10
as M0BN} 430 -205 0 0 0.2 0.2 {}
T {M0RP 800/0.35 x20
as M0BP, so each bit puts
one equal gate in the leg
at either setting} 630 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 -100 2 1 {name=R0 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l9 lab=VSS}
T {R0} 535 -108 0 0 0.2 0.2 {}
N 520 -70 520 500 {lab=n1}
N 120 500 940 500 {lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 300 680 0 0 {name=M0I1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 300 840 0 0 {name=M0I2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 320 680 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 320 840 0 1 {name=l11 lab=VSS}
N 320 620 320 650 {lab=VDD}
N 320 710 320 810 {lab=tb0}
N 320 870 320 920 {lab=VSS}
N 280 680 280 840 {lab=T0}
N 200 760 280 760 {lab=T0}
C {devices/ipin.sym} 200 760 0 0 {name=p3 lab=T0}
N 320 760 400 760 {lab=tb0}
C {devices/lab_pin.sym} 400 760 0 1 {name=l12 lab=tb0}
T {M0I1 0.84/0.35
M0I2 0.42/0.35
static drive: small,
long for low leakage} 420 790 0 0 0.2 0.2 {}

T {bit 1} 1000 -380 0 0 0.25 0.25 {layer=8}
N 940 500 940 -300 {lab=n1}
N 940 -300 1620 -300 {lab=n1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -220 0 0 {name=M1BN L=0.15 W=100 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -220 2 1 {name=M1BP L=0.5 W=800 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 980 -220 0 0 {name=l13 lab=tb1}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l14 lab=VREFL}
C {devices/lab_pin.sym} 1180 -220 0 0 {name=l15 lab=T1}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l16 lab=VREFH}
N 1020 -300 1020 -250 {lab=n1}
N 1220 -300 1220 -250 {lab=n1}
N 1020 -190 1020 -160 {lab=n2}
N 1220 -190 1220 -160 {lab=n2}
N 1020 -160 1220 -160 {lab=n2}
N 1120 -160 1120 500 {lab=n2}
T {M1BN 100/0.15 x10
as M0BN} 1030 -205 0 0 0.2 0.2 {}
T {M1BP 800/0.5 x20
longer than bit 0, as the
off gate shunts 2 steps} 1230 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -220 0 0 {name=M1RN L=0.15 W=100 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -220 2 1 {name=M1RP L=0.5 W=800 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 1380 -220 0 0 {name=l17 lab=T1}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l18 lab=VREFL}
C {devices/lab_pin.sym} 1580 -220 0 0 {name=l19 lab=tb1}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l20 lab=VREFH}
N 1420 -300 1420 -250 {lab=n1}
N 1620 -300 1620 -250 {lab=n1}
N 1420 -190 1420 -160 {}
N 1620 -190 1620 -160 {}
N 1420 -160 1620 -160 {}
N 1520 -160 1520 -130 {}
T {M1RN 100/0.15 x10
as M0BN} 1430 -205 0 0 0.2 0.2 {}
T {M1RP 800/0.5 x20
as M1BP} 1630 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1520 -100 0 0 {name=R1 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_5p73.sym} 1520 -20 2 1 {name=R2 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {devices/lab_pin.sym} 1500 -100 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1500 -20 0 0 {name=l22 lab=VSS}
T {R1} 1535 -108 0 0 0.2 0.2 {}
T {R2} 1535 -28 0 0 0.2 0.2 {}
N 1520 -70 1520 -50 {}
N 1520 10 1520 500 {lab=n2}
N 1120 500 1940 500 {lab=n2}
C {sky130_fd_pr/pfet_01v8.sym} 1300 680 0 0 {name=M1I1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 1300 840 0 0 {name=M1I2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 1320 680 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1320 840 0 1 {name=l24 lab=VSS}
N 1320 620 1320 650 {lab=VDD}
N 1320 710 1320 810 {lab=tb1}
N 1320 870 1320 920 {lab=VSS}
N 1280 680 1280 840 {lab=T1}
N 1200 760 1280 760 {lab=T1}
C {devices/ipin.sym} 1200 760 0 0 {name=p4 lab=T1}
N 1320 760 1400 760 {lab=tb1}
C {devices/lab_pin.sym} 1400 760 0 1 {name=l25 lab=tb1}
T {M1I1 0.84/0.35
M1I2 0.42/0.35
as bit 0} 1420 790 0 0 0.2 0.2 {}

T {bit 2} 2000 -380 0 0 0.25 0.25 {layer=8}
N 1940 500 1940 -300 {lab=n2}
N 1940 -300 2620 -300 {lab=n2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -220 0 0 {name=M2BN L=0.15 W=100 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -220 2 1 {name=M2BP L=0.5 W=800 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 1980 -220 0 0 {name=l26 lab=tb2}
C {devices/lab_pin.sym} 2020 -220 0 1 {name=l27 lab=VREFL}
C {devices/lab_pin.sym} 2180 -220 0 0 {name=l28 lab=T2}
C {devices/lab_pin.sym} 2220 -220 0 1 {name=l29 lab=VREFH}
N 2020 -300 2020 -250 {lab=n2}
N 2220 -300 2220 -250 {lab=n2}
N 2020 -190 2020 -160 {lab=n3}
N 2220 -190 2220 -160 {lab=n3}
N 2020 -160 2220 -160 {lab=n3}
N 2120 -160 2120 500 {lab=n3}
T {M2BN 100/0.15 x10
as M0BN} 2030 -205 0 0 0.2 0.2 {}
T {M2BP 800/0.5 x20
as M1BP} 2230 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -220 0 0 {name=M2RN L=0.15 W=100 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -220 2 1 {name=M2RP L=0.5 W=800 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 2380 -220 0 0 {name=l30 lab=T2}
C {devices/lab_pin.sym} 2420 -220 0 1 {name=l31 lab=VREFL}
C {devices/lab_pin.sym} 2580 -220 0 0 {name=l32 lab=tb2}
C {devices/lab_pin.sym} 2620 -220 0 1 {name=l33 lab=VREFH}
N 2420 -300 2420 -250 {lab=n2}
N 2620 -300 2620 -250 {lab=n2}
N 2420 -190 2420 -160 {}
N 2620 -190 2620 -160 {}
N 2420 -160 2620 -160 {}
N 2520 -160 2520 -130 {}
T {M2RN 100/0.15 x10
as M0BN} 2430 -205 0 0 0.2 0.2 {}
T {M2RP 800/0.5 x20
as M1BP} 2630 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2520 -100 0 0 {name=R3 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_5p73.sym} 2520 -20 2 1 {name=R4 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_5p73.sym} 2520 60 0 0 {name=R5 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_5p73.sym} 2520 140 2 1 {name=R6 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {devices/lab_pin.sym} 2500 -100 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 2500 -20 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2500 60 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 2500 140 0 0 {name=l37 lab=VSS}
T {R3} 2535 -108 0 0 0.2 0.2 {}
T {R4} 2535 -28 0 0 0.2 0.2 {}
T {R5} 2535 52 0 0 0.2 0.2 {}
T {R6} 2535 132 0 0 0.2 0.2 {}
N 2520 -70 2520 -50 {}
N 2520 10 2520 30 {}
N 2520 90 2520 110 {}
N 2520 170 2520 500 {lab=n3}
N 2120 500 2940 500 {lab=n3}
C {sky130_fd_pr/pfet_01v8.sym} 2300 680 0 0 {name=M2I1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 2300 840 0 0 {name=M2I2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 2320 680 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 2320 840 0 1 {name=l39 lab=VSS}
N 2320 620 2320 650 {lab=VDD}
N 2320 710 2320 810 {lab=tb2}
N 2320 870 2320 920 {lab=VSS}
N 2280 680 2280 840 {lab=T2}
N 2200 760 2280 760 {lab=T2}
C {devices/ipin.sym} 2200 760 0 0 {name=p5 lab=T2}
N 2320 760 2400 760 {lab=tb2}
C {devices/lab_pin.sym} 2400 760 0 1 {name=l40 lab=tb2}
T {M2I1 0.84/0.35
M2I2 0.42/0.35
as bit 0} 2420 790 0 0 0.2 0.2 {}

T {bit 3} 3000 -380 0 0 0.25 0.25 {layer=8}
N 2940 500 2940 -300 {lab=n3}
N 2940 -300 3620 -300 {lab=n3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -220 0 0 {name=M3BN L=0.15 W=100 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -220 2 1 {name=M3BP L=0.75 W=1000 nf=25 mult=1 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 2980 -220 0 0 {name=l41 lab=tb3}
C {devices/lab_pin.sym} 3020 -220 0 1 {name=l42 lab=VREFL}
C {devices/lab_pin.sym} 3180 -220 0 0 {name=l43 lab=T3}
C {devices/lab_pin.sym} 3220 -220 0 1 {name=l44 lab=VREFH}
N 3020 -300 3020 -250 {lab=n3}
N 3220 -300 3220 -250 {lab=n3}
N 3020 -190 3020 -160 {lab=B}
N 3220 -190 3220 -160 {lab=B}
N 3020 -160 3220 -160 {lab=B}
N 3120 -160 3120 500 {lab=B}
T {M3BN 100/0.15 x10
as M0BN} 3030 -205 0 0 0.2 0.2 {}
T {M3BP 1000/0.75 x25
longer still across 8 steps,
wider to hold the VCM level} 3230 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 -220 0 0 {name=M3RN L=0.15 W=100 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -220 2 1 {name=M3RP L=0.75 W=1000 nf=25 mult=1 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 3380 -220 0 0 {name=l45 lab=T3}
C {devices/lab_pin.sym} 3420 -220 0 1 {name=l46 lab=VREFL}
C {devices/lab_pin.sym} 3580 -220 0 0 {name=l47 lab=tb3}
C {devices/lab_pin.sym} 3620 -220 0 1 {name=l48 lab=VREFH}
N 3420 -300 3420 -250 {lab=n3}
N 3620 -300 3620 -250 {lab=n3}
N 3420 -190 3420 -160 {}
N 3620 -190 3620 -160 {}
N 3420 -160 3620 -160 {}
N 3520 -160 3520 -130 {}
T {M3RN 100/0.15 x10
as M0BN} 3430 -205 0 0 0.2 0.2 {}
T {M3RP 1000/0.75 x25
as M3BP} 3630 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3520 -100 0 0 {name=R7 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_5p73.sym} 3520 -20 2 1 {name=R8 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_5p73.sym} 3520 60 0 0 {name=R9 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_5p73.sym} 3520 140 2 1 {name=R10 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_5p73.sym} 3520 220 0 0 {name=R11 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_5p73.sym} 3520 300 2 1 {name=R12 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_5p73.sym} 3520 380 0 0 {name=R13 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_5p73.sym} 3520 460 2 1 {name=R14 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {devices/lab_pin.sym} 3500 -100 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 3500 -20 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 3500 60 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 3500 140 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 3500 220 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 3500 300 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 3500 380 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 3500 460 0 0 {name=l56 lab=VSS}
T {R7} 3535 -108 0 0 0.2 0.2 {}
T {R8} 3535 -28 0 0 0.2 0.2 {}
T {R9} 3535 52 0 0 0.2 0.2 {}
T {R10} 3535 132 0 0 0.2 0.2 {}
T {R11} 3535 212 0 0 0.2 0.2 {}
T {R12} 3535 292 0 0 0.2 0.2 {}
T {R13} 3535 372 0 0 0.2 0.2 {}
T {R14} 3535 452 0 0 0.2 0.2 {}
N 3520 -70 3520 -50 {}
N 3520 10 3520 30 {}
N 3520 90 3520 110 {}
N 3520 170 3520 190 {}
N 3520 250 3520 270 {}
N 3520 330 3520 350 {}
N 3520 410 3520 430 {}
N 3520 490 3520 500 {lab=B}
N 3120 500 3760 500 {lab=B}
C {devices/iopin.sym} 3760 500 0 0 {name=p2 lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 3300 680 0 0 {name=M3I1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 3300 840 0 0 {name=M3I2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 3320 680 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 3320 840 0 1 {name=l58 lab=VSS}
N 3320 620 3320 650 {lab=VDD}
N 3320 710 3320 810 {lab=tb3}
N 3320 870 3320 920 {lab=VSS}
N 3280 680 3280 840 {lab=T3}
N 3200 760 3280 760 {lab=T3}
C {devices/ipin.sym} 3200 760 0 0 {name=p6 lab=T3}
N 3320 760 3400 760 {lab=tb3}
C {devices/lab_pin.sym} 3400 760 0 1 {name=l59 lab=tb3}
T {M3I1 0.84/0.35
M3I2 0.42/0.35
as bit 0} 3420 790 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_5p73.sym} 3960 -100 0 0 {name=R_dummy0 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_5p73.sym} 3960 60 0 0 {name=R_dummy1 L=16.3 model=res_high_po_5p73 spiceprefix=X mult=1 hide_texts=true}
C {devices/lab_pin.sym} 3940 -100 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 3940 60 0 0 {name=l61 lab=VSS}
N 3960 -130 3960 -150 {lab=VSS}
N 3960 -70 3960 -50 {lab=VSS}
N 3960 30 3960 10 {lab=VSS}
N 3960 90 3960 110 {lab=VSS}
C {devices/lab_pin.sym} 3960 -150 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 3960 -50 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 3960 10 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 3960 110 0 1 {name=l65 lab=VSS}
T {R_dummy0, R_dummy1
dummies at the two ends
of the step row, tied to VSS} 4000 140 0 0 0.2 0.2 {}
