v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vl_switch3: UP alone selects VREFH, DN alone VREFL, neither or both VCM.
Logic at L = 0.35 um and near minimum width for low leakage, except where noted.
While the guard finds VDD low, vdd_gated is at VSS, vss_gated at vhigh and MM5, ML7 hold gm and gl at VSS, so no level gate can turn on.} -1720 -700 0 0 0.3 0.3 {}
T {input inverters} -1640 -360 0 0 0.25 0.25 {layer=8}
T {x = UP xor DN} -1160 -360 0 0 0.25 0.25 {layer=8}
T {gm = not (x or gl), on vdd_gated} -660 -360 0 0 0.25 0.25 {layer=8}
T {gl = DN and not UP and not gm, on vdd_gated} -180 -360 0 0 0.25 0.25 {layer=8}
T {gmb = not gm} 520 -340 0 0 0.25 0.25 {layer=8}
T {gh low = UP and not DN and not gm, down to vss_gated} 760 -340 0 0 0.25 0.25 {layer=8}
T {level switches} 1540 -300 0 0 0.25 0.25 {layer=8}

N -1720 -300 -1340 -300 {lab=VDD}
N -1720 300 580 300 {lab=VSS}
C {devices/iopin.sym} -1720 -300 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -1720 300 0 1 {name=p8 lab=VSS}

C {devices/ipin.sym} -1680 -90 0 0 {name=p1 lab=UP}
N -1680 -90 -1620 -90 {lab=UP}
N -1620 -240 -1620 60 {lab=UP}
C {sky130_fd_pr/pfet_01v8.sym} -1600 -240 0 0 {name=MI1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} -1600 60 0 0 {name=MI2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} -1580 -240 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -1580 60 0 1 {name=l2 lab=VSS}
N -1580 -300 -1580 -270 {lab=VDD}
N -1580 -210 -1580 30 {lab=upb}
N -1580 90 -1580 300 {lab=VSS}
N -1580 -90 -1500 -90 {lab=upb}
C {devices/lab_pin.sym} -1500 -90 0 1 {name=l3 lab=upb}
T {MI1 0.84/0.35
twice the nfet width} -1570 -230 0 0 0.2 0.2 {}
T {MI2 0.42/0.35
minimum width} -1570 70 0 0 0.2 0.2 {}

C {devices/ipin.sym} -1440 -10 0 0 {name=p2 lab=DN}
N -1440 -10 -1380 -10 {lab=DN}
N -1380 -240 -1380 60 {lab=DN}
C {sky130_fd_pr/pfet_01v8.sym} -1360 -240 0 0 {name=MI3 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} -1360 60 0 0 {name=MI4 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} -1340 -240 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} -1340 60 0 1 {name=l5 lab=VSS}
N -1340 -300 -1340 -270 {lab=VDD}
N -1340 -210 -1340 30 {lab=dnb}
N -1340 90 -1340 300 {lab=VSS}
N -1340 -90 -1260 -90 {lab=dnb}
C {devices/lab_pin.sym} -1260 -90 0 1 {name=l6 lab=dnb}
T {MI3 0.84/0.35
twice the nfet width} -1330 -230 0 0 0.2 0.2 {}
T {MI4 0.42/0.35
minimum width} -1330 70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -1120 -180 0 0 {name=MX2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} -1120 -60 0 0 {name=MX1 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} -1100 -180 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -1100 -60 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -1140 -180 0 0 {name=l9 lab=UP}
C {devices/lab_pin.sym} -1140 -60 0 0 {name=l10 lab=upb}
N -1100 -210 -1100 -240 {lab=DN}
C {devices/lab_pin.sym} -1100 -240 0 1 {name=l11 lab=DN}
N -1100 -30 -1100 0 {lab=DN}
C {devices/lab_pin.sym} -1100 0 0 1 {name=l12 lab=DN}
N -1100 -150 -1100 -90 {lab=x}
T {MX2 0.84/0.35} -1090 -168 0 0 0.2 0.2 {}
T {MX1 0.42/0.35
passes DN while UP is low} -1090 -48 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -880 -180 0 0 {name=MX4 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} -880 -60 0 0 {name=MX3 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} -860 -180 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -860 -60 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -900 -180 0 0 {name=l15 lab=upb}
C {devices/lab_pin.sym} -900 -60 0 0 {name=l16 lab=UP}
N -860 -210 -860 -240 {lab=dnb}
C {devices/lab_pin.sym} -860 -240 0 1 {name=l17 lab=dnb}
N -860 -30 -860 0 {lab=dnb}
C {devices/lab_pin.sym} -860 0 0 1 {name=l18 lab=dnb}
N -860 -150 -860 -120 {lab=x}
N -860 -120 -860 -90 {lab=x}
N -1100 -120 -680 -120 {lab=x}
N -760 -120 -760 -150 {lab=x}
C {devices/lab_pin.sym} -760 -150 0 1 {name=l75 lab=x}
T {MX4 0.84/0.35} -850 -168 0 0 0.2 0.2 {}
T {MX3 0.42/0.35
passes dnb while UP is high} -850 -48 0 0 0.2 0.2 {}

N -680 -240 -680 60 {lab=x}
N -680 -240 -640 -240 {lab=x}
N -680 60 -640 60 {lab=x}
C {sky130_fd_pr/pfet_01v8.sym} -620 -240 0 0 {name=MM1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} -620 -160 0 0 {name=MM2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} -620 60 0 0 {name=MM3 L=0.35 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} -400 60 0 0 {name=MM4 L=0.35 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} -600 -240 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} -600 -160 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} -600 60 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -380 60 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -640 -160 0 0 {name=l23 lab=gl}
C {devices/lab_pin.sym} -420 60 0 0 {name=l24 lab=gl}
C {devices/iopin.sym} -700 -300 0 1 {name=p10 lab=vdd_gated}
N -700 -300 -600 -300 {lab=vdd_gated}
N -600 -300 -120 -300 {lab=vdd_gated}
N -600 -300 -600 -270 {lab=vdd_gated}
N -600 -210 -600 -190 {}
N -600 -130 -600 30 {lab=gm}
N -600 0 -380 0 {lab=gm}
N -380 0 -380 30 {lab=gm}
N -600 90 -600 300 {lab=VSS}
N -380 90 -380 300 {lab=VSS}
N -380 0 -300 0 {lab=gm}
C {devices/lab_pin.sym} -300 0 0 1 {name=l25 lab=gm}
T {MM1 1/0.35} -590 -230 0 0 0.2 0.2 {}
T {MM2 1/0.35
VCM on within 20 ns
at ss, -40 C} -590 -150 0 0 0.2 0.2 {}
T {MM3 0.5/0.35
turns the VCM gate
off early} -590 70 0 0 0.2 0.2 {}
T {MM4 0.5/0.35} -370 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -240 60 0 0 {name=MM5 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} -260 60 0 0 {name=l76 lab=vss_gated}
C {devices/lab_pin.sym} -220 60 0 1 {name=l77 lab=VSS}
N -300 0 -220 0 {lab=gm}
N -220 0 -220 30 {lab=gm}
N -220 90 -220 300 {lab=VSS}
T {MM5 0.42/0.35
holds gm at VSS while the
guard finds VDD low: MM1
and MM2 stop a threshold
above it} -370 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -140 -240 0 0 {name=ML1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} -140 -160 0 0 {name=ML2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} -140 -80 0 0 {name=ML3 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} -140 60 0 0 {name=ML4 L=0.35 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 80 60 0 0 {name=ML5 L=0.35 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=ML6 L=0.35 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} -120 -240 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} -120 -160 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} -120 -80 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} -120 60 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 100 60 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 320 60 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -160 -240 0 0 {name=l32 lab=UP}
C {devices/lab_pin.sym} -160 -160 0 0 {name=l33 lab=dnb}
C {devices/lab_pin.sym} -160 -80 0 0 {name=l34 lab=gm}
C {devices/lab_pin.sym} -160 60 0 0 {name=l35 lab=UP}
C {devices/lab_pin.sym} 60 60 0 0 {name=l36 lab=dnb}
C {devices/lab_pin.sym} 280 60 0 0 {name=l37 lab=gm}
N -120 -300 -120 -270 {lab=vdd_gated}
N -120 -210 -120 -190 {}
N -120 -130 -120 -110 {}
N -120 -50 -120 30 {lab=gl}
N -120 0 320 0 {lab=gl}
N 100 0 100 30 {lab=gl}
N 320 0 320 30 {lab=gl}
N -120 90 -120 300 {lab=VSS}
N 100 90 100 300 {lab=VSS}
N 320 90 320 300 {lab=VSS}
N 320 0 400 0 {lab=gl}
C {devices/lab_pin.sym} 400 0 0 1 {name=l38 lab=gl}
T {ML1 1/0.35} -110 -230 0 0 0.2 0.2 {}
T {ML2 1/0.35} -110 -150 0 0 0.2 0.2 {}
T {ML3 0.42/8
long: the VREFL switch
turns on after the VCM
pfet is off} -110 -70 0 0 0.2 0.2 {}
T {ML4 0.5/0.35
turns the VREFL
switch off early} -110 70 0 0 0.2 0.2 {}
T {ML5 0.5/0.35} 110 70 0 0 0.2 0.2 {}
T {ML6 0.5/0.35} 330 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 140 0 0 {name=ML7 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 420 140 0 0 {name=l78 lab=vss_gated}
C {devices/lab_pin.sym} 460 140 0 1 {name=l79 lab=VSS}
N 400 0 460 0 {lab=gl}
N 460 0 460 110 {lab=gl}
N 460 170 460 300 {lab=VSS}
T {ML7 0.42/0.35
holds gl at VSS while
the guard finds VDD low} 330 180 0 0 0.2 0.2 {}

C {devices/iopin.sym} 1340 -360 0 0 {name=p9 lab=vhigh}
N 580 -360 1340 -360 {lab=vhigh}
T {vhigh: VDD while the guard finds VDD up, VREFH while it finds VDD low} 640 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 560 -240 0 0 {name=MB1 L=0.35 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 560 60 0 0 {name=MB2 L=0.35 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 580 -240 0 1 {name=l49 lab=vhigh}
C {devices/lab_pin.sym} 580 60 0 1 {name=l50 lab=VSS}
N 580 -360 580 -270 {lab=vhigh}
N 580 -210 580 30 {lab=gmb}
N 580 90 580 300 {lab=VSS}
N 540 -240 540 60 {lab=gm}
N 480 -90 540 -90 {lab=gm}
C {devices/lab_pin.sym} 480 -90 0 0 {name=l51 lab=gm}
N 580 -120 740 -120 {lab=gmb}
N 740 -120 740 -60 {lab=gmb}
N 740 -60 780 -60 {lab=gmb}
N 660 -120 660 -150 {lab=gmb}
C {devices/lab_pin.sym} 660 -150 0 1 {name=l71 lab=gmb}
T {MB1 12/0.35 x2
turns the VCM pfet
(2.4 pF of gate) off fast} 590 -230 0 0 0.2 0.2 {}
T {MB2 2/0.35} 590 70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 -240 0 0 {name=MH1 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -240 0 0 {name=MH2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -240 0 0 {name=MH3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=MH4 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 800 20 0 0 {name=MH5 L=0.35 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MH6 L=0.35 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l52 lab=vhigh}
C {devices/lab_pin.sym} 1060 -240 0 1 {name=l53 lab=vhigh}
C {devices/lab_pin.sym} 1300 -240 0 1 {name=l54 lab=vhigh}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 820 20 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l58 lab=UP}
C {devices/lab_pin.sym} 1020 -240 0 0 {name=l59 lab=dnb}
C {devices/lab_pin.sym} 1260 -240 0 0 {name=l60 lab=gmb}
C {devices/lab_pin.sym} 780 20 0 0 {name=l61 lab=dnb}
C {devices/lab_pin.sym} 780 100 0 0 {name=l62 lab=UP}
N 820 -360 820 -270 {lab=vhigh}
N 1060 -360 1060 -270 {lab=vhigh}
N 1300 -360 1300 -270 {lab=vhigh}
N 820 -210 820 -180 {lab=gh}
N 1060 -210 1060 -180 {lab=gh}
N 1300 -210 1300 -180 {lab=gh}
N 820 -180 1300 -180 {lab=gh}
N 820 -180 820 -90 {lab=gh}
N 820 -30 820 -10 {}
N 820 50 820 70 {}
N 820 130 820 200 {lab=vss_gated}
C {devices/iopin.sym} 820 200 0 0 {name=p11 lab=vss_gated}
N 1300 -180 1500 -180 {lab=gh}
N 1500 -180 1500 -140 {lab=gh}
N 1500 -140 1540 -140 {lab=gh}
N 1400 -180 1400 -210 {lab=gh}
C {devices/lab_pin.sym} 1400 -210 0 1 {name=l72 lab=gh}
T {MH1 2/0.35
turns the VREFH
switch off fast} 830 -230 0 0 0.2 0.2 {}
T {MH2 1/0.35} 1070 -230 0 0 0.2 0.2 {}
T {MH3 1/0.35} 1310 -230 0 0 0.2 0.2 {}
T {MH4 0.42/4
long: the VREFH switch
turns on late} 830 -50 0 0 0.2 0.2 {}
T {MH5 1/0.35} 830 30 0 0 0.2 0.2 {}
T {MH6 1/0.35} 830 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1560 -140 0 0 {name=MH L=0.35 W=50 nf=8 mult=1 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 20 0 0 {name=ML L=0.15 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -140 0 0 {name=MMP L=2 W=140 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 20 0 0 {name=MMN L=0.15 W=240 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 1580 -140 0 1 {name=l63 lab=VREFH}
C {devices/lab_pin.sym} 1580 20 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1820 -140 0 1 {name=l65 lab=VREFH}
C {devices/lab_pin.sym} 1820 20 0 1 {name=l66 lab=VREFL}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l67 lab=gl}
C {devices/lab_pin.sym} 1780 -140 0 0 {name=l68 lab=gmb}
C {devices/lab_pin.sym} 1780 20 0 0 {name=l69 lab=gm}
N 1580 -110 1580 -60 {lab=OUT}
N 1580 -60 1580 -10 {lab=OUT}
N 1820 -110 1820 -60 {lab=OUT}
N 1820 -60 1820 -10 {lab=OUT}
N 1580 -60 2060 -60 {lab=OUT}
C {devices/iopin.sym} 2060 -60 0 0 {name=p3 lab=OUT}
N 1580 -170 1580 -220 {lab=VREFH}
C {devices/iopin.sym} 1580 -220 0 0 {name=p4 lab=VREFH}
N 1820 -170 1820 -220 {lab=VCM}
C {devices/iopin.sym} 1820 -220 0 0 {name=p5 lab=VCM}
N 1820 50 1820 100 {lab=VCM}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l70 lab=VCM}
N 1580 50 1580 100 {lab=VREFL}
C {devices/iopin.sym} 1580 100 0 0 {name=p6 lab=VREFL}
T {MH 50/0.35, 8 fingers
standard VT, as it has only
0.12 V of off bias at 1.62 V;
mid-range of the VCM path} 1590 -130 0 0 0.2 0.2 {}
T {ML 5/0.15, low VT
set mid-range of
the VCM path} 1590 30 0 0 0.2 0.2 {}
T {MMP 140/2, 10 fingers
low VT in the VREFH well;
L = 2 keeps its off leakage
near 2.6 nA at ff, 85 C, 1.62 V} 1830 -130 0 0 0.2 0.2 {}
T {MMN 240/0.15, 24 fingers
low VT, p-well at VREFL in
deep n-well; carries VCM at
ss, -40 C, where the path
reads 420 Ohm at 0.92 V} 1830 30 0 0 0.2 0.2 {}
