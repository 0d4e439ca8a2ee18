v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vl_supply_guard: vhigh is VDD once VDD is found above VREFH, and VREFH only while VREFH is up and VDD is found low.
Long devices are three 15 um sections in series: L = 20 um has no solution at ss, -40 C with every node at 0 V.} -200 -760 0 0 0.3 0.3 {}
T {bias, one branch on VREFH} -120 -560 0 0 0.25 0.25 {layer=8}
T {VDD against the pfet diode} 160 -560 0 0 0.25 0.25 {layer=8}
T {hysteresis leg} 420 -300 0 0 0.25 0.25 {layer=8}
T {VDD found low} 640 -400 0 0 0.25 0.25 {layer=8}
T {selector, break-before-make} 1280 -640 0 0 0.25 0.25 {layer=8}
T {interlock: each side conducts only once the other is off} 1500 -300 0 0 0.25 0.25 {layer=8}
T {gated driver supplies} 2260 -400 0 0 0.25 0.25 {layer=8}

C {devices/iopin.sym} -200 -660 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -620 0 1 {name=p2 lab=VREFH}
C {devices/iopin.sym} -200 -580 0 1 {name=p3 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MD0 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MD1 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MD2 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MB2 L=15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MB1 L=15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MB0 L=15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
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
4.1 nA at tt, 1.0 at ss,
11 at ff, 85 C} -170 -530 0 0 0.2 0.2 {}
T {MB0..2 1.26/15 each
three units: the
comparison legs
are counted in them} -170 70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 220 -400 0 0 {name=MA0 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} 220 -320 0 0 {name=MA1 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} 220 -240 0 0 {name=MA2 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 220 -120 0 0 {name=MF2 L=15 W=1.47 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 220 -40 0 0 {name=MF1 L=15 W=1.47 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 220 40 0 0 {name=MF0 L=15 W=1.47 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 240 -460 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 240 -320 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 240 -240 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 240 -40 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 240 40 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 240 100 0 1 {name=l16 lab=VSS}
N 240 -460 240 -430 {lab=VDD}
N 240 -370 240 -350 {lab=compare_p1}
N 240 -290 240 -270 {lab=compare_p2}
N 240 -210 240 -180 {lab=cmp}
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
T {MA0..2 0.42/15 each
copy of the diode on VDD:
pulls cmp up once VDD
passes VREFH} 270 -530 0 0 0.2 0.2 {}
T {MF0..2 1.47/15 each
7/6 of the bias: falling
trip 1.48 to 1.52 V} 270 70 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 460 -120 0 0 {name=MK L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 460 -40 0 0 {name=MR2 L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 460 40 0 0 {name=MR1 L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 460 120 0 0 {name=MR0 L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l17 lab=vdd_okb}
C {devices/lab_pin.sym} 480 -120 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 480 -40 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 480 40 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 480 120 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 480 180 0 1 {name=l22 lab=VSS}
N 420 -120 440 -120 {lab=vdd_okb}
N 480 -150 480 -180 {lab=cmp}
N 240 -180 480 -180 {lab=cmp}
N 480 -90 480 -70 {lab=hy}
N 480 -10 480 10 {lab=hysteresis_n2}
N 480 70 480 90 {lab=hysteresis_n1}
N 480 150 480 180 {lab=VSS}
N 200 40 200 200 {lab=g}
N 200 200 440 200 {lab=g}
N 440 200 440 120 {lab=g}
N 440 120 440 40 {lab=g}
N 440 40 440 -40 {lab=g}
T {MK 0.42/0.35
adds MR while
VDD is low} 500 -130 0 0 0.2 0.2 {}
T {MR0..2 0.42/15 each
3/2 of the bias in all:
rising trip 1.56 to 1.58 V} 500 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 720 -240 0 0 {name=MI1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 720 -120 0 0 {name=MI2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 740 -240 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 740 -120 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 740 -60 0 1 {name=l26 lab=VSS}
N 740 -300 740 -270 {lab=VDD}
N 740 -90 740 -60 {lab=VSS}
N 480 -180 600 -180 {lab=cmp}
N 600 -180 600 -340 {lab=cmp}
N 700 -240 700 -180 {lab=vdd_ok}
N 700 -180 700 -120 {lab=vdd_ok}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l53 lab=vdd_ok}
C {devices/lab_pin.sym} 600 -180 0 1 {name=l46 lab=cmp}
N 740 -210 740 -180 {lab=vdd_okb}
N 740 -180 740 -150 {lab=vdd_okb}
N 740 -180 800 -180 {lab=vdd_okb}
C {devices/opin.sym} 800 -180 0 0 {name=p4 lab=vdd_okb}
T {MI1, MI2 0.42/0.35
vdd_okb follows vdd_ok, so the
switches' drivers wake only once
the selector has turned} 760 -110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 920 -320 0 0 {name=MW1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} 920 -240 0 0 {name=MW3 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 920 -120 0 0 {name=MW4 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 920 -40 0 0 {name=MW2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 940 -380 0 1 {name=l27 lab=VREFH}
C {devices/lab_pin.sym} 940 -320 0 1 {name=l54 lab=VREFH}
C {devices/lab_pin.sym} 940 -240 0 1 {name=l28 lab=VREFH}
C {devices/lab_pin.sym} 940 -120 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 940 -40 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 940 20 0 1 {name=l30 lab=VSS}
N 940 -380 940 -350 {lab=VREFH}
N 940 -290 940 -280 {lab=schmitt_p}
N 940 -280 940 -270 {lab=schmitt_p}
C {devices/lab_pin.sym} 940 -280 0 0 {name=l56 lab=schmitt_p}
N 940 -90 940 -80 {lab=schmitt_n}
N 940 -80 940 -70 {lab=schmitt_n}
C {devices/lab_pin.sym} 940 -80 0 0 {name=l57 lab=schmitt_n}
N 940 -10 940 20 {lab=VSS}
N 900 -120 900 -40 {lab=cmp}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -400 0 0 {name=MW5 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 1040 -400 0 0 {name=l58 lab=vdd_low}
C {devices/lab_pin.sym} 1080 -430 0 1 {name=l59 lab=schmitt_p}
C {devices/lab_pin.sym} 1080 -370 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1080 -400 0 1 {name=l61 lab=VREFH}
C {sky130_fd_pr/nfet_01v8.sym} 1060 60 0 0 {name=MW6 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 1040 60 0 0 {name=l62 lab=vdd_low}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l63 lab=VREFH}
C {devices/lab_pin.sym} 1080 90 0 1 {name=l64 lab=schmitt_n}
C {devices/lab_pin.sym} 1080 60 0 1 {name=l65 lab=VSS}
N 600 -340 900 -340 {lab=cmp}
N 900 -340 900 -320 {lab=cmp}
N 900 -320 900 -240 {lab=cmp}
N 900 -240 900 -180 {lab=cmp}
N 900 -180 900 -120 {lab=cmp}
N 940 -210 940 -180 {lab=vdd_low}
N 940 -180 940 -150 {lab=vdd_low}
N 940 -180 1040 -180 {lab=vdd_low}
N 1040 -180 1100 -180 {lab=vdd_low}
C {devices/lab_pin.sym} 1040 -180 0 1 {name=l47 lab=vdd_low}
T {MW1..6 0.42/0.35, Schmitt trigger on VREFH
vdd_low stays at 0 V while VREFH is absent;
MW5 and MW6 snap it over, because cmp moves
at a few nA and the selector chattered on it} 960 -110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1120 -240 0 0 {name=MP1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -120 0 0 {name=MP2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 1140 -300 0 1 {name=lMP1s lab=vhigh}
C {devices/lab_pin.sym} 1140 -240 0 1 {name=lMP1b lab=vhigh}
C {devices/lab_pin.sym} 1140 -120 0 1 {name=lMP2b lab=VSS}
C {devices/lab_pin.sym} 1140 -60 0 1 {name=lMP2s lab=VSS}
N 1140 -300 1140 -270 {lab=vhigh}
N 1140 -90 1140 -60 {lab=VSS}
N 1100 -240 1100 -180 {lab=vdd_low}
N 1100 -180 1100 -120 {lab=vdd_low}
N 1140 -210 1140 -180 {lab=okx}
N 1140 -180 1140 -150 {lab=okx}
N 1140 -180 1300 -180 {lab=okx}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l48 lab=okx}
T {MP1 0.84/0.35, MP2 0.42/0.35
VDD not found low, on vhigh} 1160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -240 0 0 {name=MQ1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -120 0 0 {name=MQ2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 1340 -300 0 1 {name=lMQ1s lab=vhigh}
C {devices/lab_pin.sym} 1340 -240 0 1 {name=lMQ1b lab=vhigh}
C {devices/lab_pin.sym} 1340 -120 0 1 {name=lMQ2b lab=VSS}
C {devices/lab_pin.sym} 1340 -60 0 1 {name=lMQ2s lab=VSS}
N 1340 -300 1340 -270 {lab=vhigh}
N 1340 -90 1340 -60 {lab=VSS}
N 1300 -240 1300 -180 {lab=okx}
N 1300 -180 1300 -120 {lab=okx}
N 1340 -210 1340 -180 {lab=lowx}
N 1340 -180 1340 -150 {lab=lowx}
N 1340 -180 1500 -180 {lab=lowx}
T {MQ1 0.84/0.35, MQ2 0.42/0.35
sharpens the slow edge of cmp} 1360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -240 0 0 {name=MNA1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -240 0 0 {name=MNA2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -120 0 0 {name=MNA3 L=0.35 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -40 0 0 {name=MNA4 L=0.35 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 1540 -300 0 1 {name=lMNA1s lab=vhigh}
C {devices/lab_pin.sym} 1540 -240 0 1 {name=lMNA1b lab=vhigh}
C {devices/lab_pin.sym} 1740 -300 0 1 {name=lMNA2s lab=vhigh}
C {devices/lab_pin.sym} 1740 -240 0 1 {name=lMNA2b lab=vhigh}
C {devices/lab_pin.sym} 1540 -120 0 1 {name=lMNA3b lab=VSS}
C {devices/lab_pin.sym} 1540 -40 0 1 {name=lMNA4b lab=VSS}
C {devices/lab_pin.sym} 1540 20 0 1 {name=lMNA4s lab=VSS}
C {devices/lab_pin.sym} 1700 -240 0 0 {name=lMNA2g lab=sel_vdd}
C {devices/lab_pin.sym} 1500 -40 0 0 {name=lMNA4g lab=sel_vdd}
N 1540 -300 1540 -270 {lab=vhigh}
N 1740 -300 1740 -270 {lab=vhigh}
N 1540 -210 1540 -180 {lab=vdd_ok}
N 1740 -210 1740 -180 {lab=vdd_ok}
N 1540 -180 1740 -180 {lab=vdd_ok}
N 1540 -180 1540 -150 {lab=vdd_ok}
N 1540 -90 1540 -70 {lab=vdd_ok_n}
N 1540 -10 1540 20 {lab=VSS}
N 1500 -240 1500 -180 {lab=lowx}
N 1500 -180 1500 -120 {lab=lowx}
N 1740 -180 1820 -180 {lab=vdd_ok}
C {devices/opin.sym} 1820 -180 0 0 {name=p5 lab=vdd_ok}
T {MNA1..4 1/0.35
vdd_ok falls, turning MSR on, only
once sel_vdd has turned MSD off;
drives the hold of every switch} 1560 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -240 0 0 {name=MNB1 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -240 0 0 {name=MNB2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -120 0 0 {name=MNB3 L=0.35 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -40 0 0 {name=MNB4 L=0.35 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 1940 -300 0 1 {name=lMNB1s lab=vhigh}
C {devices/lab_pin.sym} 1940 -240 0 1 {name=lMNB1b lab=vhigh}
C {devices/lab_pin.sym} 2140 -300 0 1 {name=lMNB2s lab=vhigh}
C {devices/lab_pin.sym} 2140 -240 0 1 {name=lMNB2b lab=vhigh}
C {devices/lab_pin.sym} 1940 -120 0 1 {name=lMNB3b lab=VSS}
C {devices/lab_pin.sym} 1940 -40 0 1 {name=lMNB4b lab=VSS}
C {devices/lab_pin.sym} 1940 20 0 1 {name=lMNB4s lab=VSS}
C {devices/lab_pin.sym} 2100 -240 0 0 {name=lMNB2g lab=vdd_ok}
C {devices/lab_pin.sym} 1900 -40 0 0 {name=lMNB4g lab=vdd_ok}
N 1940 -300 1940 -270 {lab=vhigh}
N 2140 -300 2140 -270 {lab=vhigh}
N 1940 -210 1940 -180 {lab=sel_vdd}
N 2140 -210 2140 -180 {lab=sel_vdd}
N 1940 -180 2140 -180 {lab=sel_vdd}
N 1940 -180 1940 -150 {lab=sel_vdd}
N 1940 -90 1940 -70 {lab=sel_vdd_n}
N 1940 -10 1940 20 {lab=VSS}
N 1900 -240 1900 -180 {lab=okx}
N 1900 -180 1900 -120 {lab=okx}
N 2140 -180 2220 -180 {lab=sel_vdd}
C {devices/lab_pin.sym} 1900 -180 0 0 {name=l49 lab=okx}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l50 lab=sel_vdd}
T {MNB1..4 2/0.35
sel_vdd falls, turning MSD on, only
once vdd_ok has turned MSR off; drives
MSD's 100 um gate} 1960 10 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1320 -420 0 0 {name=MSR L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -420 0 0 {name=MSD L=0.35 W=100 nf=10 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 1340 -480 0 1 {name=l35 lab=VREFH}
C {devices/lab_pin.sym} 1340 -420 0 1 {name=l36 lab=vhigh}
C {devices/lab_pin.sym} 1540 -480 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1540 -420 0 1 {name=l38 lab=vhigh}
C {devices/lab_pin.sym} 1300 -420 0 0 {name=l51 lab=vdd_ok}
C {devices/lab_pin.sym} 1500 -420 0 0 {name=l52 lab=sel_vdd}
N 1340 -480 1340 -450 {lab=VREFH}
N 1540 -480 1540 -450 {lab=VDD}
N 1340 -390 1340 -360 {lab=vhigh}
N 1540 -390 1540 -360 {lab=vhigh}
N 1340 -360 1540 -360 {lab=vhigh}
N 1540 -360 1640 -360 {lab=vhigh}
C {devices/iopin.sym} 1640 -360 0 0 {name=p6 lab=vhigh}
T {MSR 2/0.35
feeds vhigh from VREFH only
while VDD is found low; its
load is leakage then} 1360 -610 0 0 0.2 0.2 {}
T {MSD 100/0.35, 10 fingers
feeds vhigh from VDD; it charges the
VCM pfets' gates (2.4 pF each) of up to
16 switches at once, as their own 20 um
selectors did before} 1560 -610 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2420 -240 0 0 {name=MGP L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -60 0 0 {name=MGN L=0.15 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 2400 -240 0 0 {name=l39 lab=vdd_okb}
C {devices/lab_pin.sym} 2440 -300 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 2440 -240 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 2400 -60 0 0 {name=l42 lab=vdd_ok}
C {devices/lab_pin.sym} 2440 -60 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2440 0 0 1 {name=l44 lab=VSS}
N 2440 -300 2440 -270 {lab=VDD}
N 2440 -30 2440 0 {lab=VSS}
N 2440 -210 2440 -180 {lab=vdd_gated}
N 2440 -180 2520 -180 {lab=vdd_gated}
C {devices/iopin.sym} 2520 -180 0 0 {name=p7 lab=vdd_gated}
N 2440 -90 2440 -120 {lab=vss_gated}
N 2440 -120 2520 -120 {lab=vss_gated}
C {devices/iopin.sym} 2520 -120 0 0 {name=p8 lab=vss_gated}
T {MGP 40/0.15, 4 fingers
feeds the gm and gl drivers
of every switch; cut while
VDD is low} 2560 -260 0 0 0.2 0.2 {}
T {MGN 20/0.15, 2 fingers
grounds the gh drivers;
open while VDD is low} 2560 -80 0 0 0.2 0.2 {}
