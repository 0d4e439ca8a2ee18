v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/xschem/gen_vl_trim4.py} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=T0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=T1}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=T2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=T3}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VREFH}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VREFL}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
T {Steered string. Bit i passes through 2^i units and one gate, or through its bypass gate, so four gates conduct at every code} -400 -120 0 0 0.3 0.3 {}
T {bit 0} 0 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l1 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {static drive, so a small inverter at L = 0.35 um for low leakage} 60 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l5 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l6 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M3 L=0.15 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 600 0 0 {name=l10 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l11 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 20 600 0 0 {name=l12 sig_type=std_logic lab=VREFL}
T {four gates in series move the leg by under 200 Ohm from 27 C, 1.8 V to any corner. The 400 um pfet carries the VCM level at ss, the 100 um nfet VREFL} 60 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=M4 L=0.35 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 280 600 0 0 {name=l14 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 320 570 0 0 {name=l15 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 320 600 0 0 {name=l16 sig_type=std_logic lab=VREFH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M5 L=0.15 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l17 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 20 830 0 0 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 sig_type=std_logic lab=VREFL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=M6 L=0.35 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 0 {name=l21 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 280 800 0 0 {name=l22 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 320 770 0 0 {name=l23 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 320 800 0 0 {name=l24 sig_type=std_logic lab=VREFH}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1100 0 0 {name=R1 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l25 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l26 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {unit r, about 1 kOhm, 0.2% of 2R} 30 1080 0 0 0.25 0.25 {}
T {bit 1} 800 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M7 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l28 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l29 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 820 270 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 300 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l32 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 780 400 0 0 {name=l33 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 820 430 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=M9 L=0.15 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l36 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l37 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 820 630 0 0 {name=l38 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 820 600 0 0 {name=l39 sig_type=std_logic lab=VREFL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 600 0 0 {name=M10 L=0.35 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l40 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l41 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l42 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l43 sig_type=std_logic lab=VREFH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=M11 L=0.15 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l44 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 780 800 0 0 {name=l45 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 820 830 0 0 {name=l46 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 820 800 0 0 {name=l47 sig_type=std_logic lab=VREFL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 800 0 0 {name=M12 L=0.35 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l48 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l49 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l50 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l51 sig_type=std_logic lab=VREFH}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1100 0 0 {name=R2 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l52 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l53 sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 1100 0 0 {name=R3 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l55 sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l56 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {bit 2} 1600 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M13 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l58 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l59 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M14 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l62 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l63 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=M15 L=0.15 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l66 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l67 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l68 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l69 sig_type=std_logic lab=VREFL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 600 0 0 {name=M16 L=0.35 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l70 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l71 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l72 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l73 sig_type=std_logic lab=VREFH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 800 0 0 {name=M17 L=0.15 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l74 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l75 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l76 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l77 sig_type=std_logic lab=VREFL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 800 0 0 {name=M18 L=0.35 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 830 0 0 {name=l78 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l79 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1920 770 0 0 {name=l80 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1920 800 0 0 {name=l81 sig_type=std_logic lab=VREFH}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 1100 0 0 {name=R4 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l82 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l83 sig_type=std_logic lab=r2_1}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 1100 0 0 {name=R5 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l85 sig_type=std_logic lab=r2_1}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l86 sig_type=std_logic lab=r2_2}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 1100 0 0 {name=R6 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l88 sig_type=std_logic lab=r2_2}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l89 sig_type=std_logic lab=r2_3}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 1100 0 0 {name=R7 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 1070 0 0 {name=l91 sig_type=std_logic lab=r2_3}
C {devices/lab_pin.sym} 1900 1130 0 0 {name=l92 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1880 1100 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {bit 3} 2400 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=M19 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l94 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l95 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M20 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l98 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l99 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 600 0 0 {name=M21 L=0.15 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l102 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l103 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l104 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l105 sig_type=std_logic lab=VREFL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 600 0 0 {name=M22 L=0.35 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l106 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l107 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l108 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l109 sig_type=std_logic lab=VREFH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 800 0 0 {name=M23 L=0.15 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l110 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l111 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l112 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l113 sig_type=std_logic lab=VREFL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 800 0 0 {name=M24 L=0.35 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 830 0 0 {name=l114 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l115 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 2720 770 0 0 {name=l116 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2720 800 0 0 {name=l117 sig_type=std_logic lab=VREFH}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 1100 0 0 {name=R8 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1070 0 0 {name=l118 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2400 1130 0 0 {name=l119 sig_type=std_logic lab=r3_1}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 1100 0 0 {name=R9 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1070 0 0 {name=l121 sig_type=std_logic lab=r3_1}
C {devices/lab_pin.sym} 2500 1130 0 0 {name=l122 sig_type=std_logic lab=r3_2}
C {devices/lab_pin.sym} 2480 1100 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 1100 0 0 {name=R10 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 1070 0 0 {name=l124 sig_type=std_logic lab=r3_2}
C {devices/lab_pin.sym} 2600 1130 0 0 {name=l125 sig_type=std_logic lab=r3_3}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 1100 0 0 {name=R11 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 1070 0 0 {name=l127 sig_type=std_logic lab=r3_3}
C {devices/lab_pin.sym} 2700 1130 0 0 {name=l128 sig_type=std_logic lab=r3_4}
C {devices/lab_pin.sym} 2680 1100 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 1300 0 0 {name=R12 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1270 0 0 {name=l130 sig_type=std_logic lab=r3_4}
C {devices/lab_pin.sym} 2400 1330 0 0 {name=l131 sig_type=std_logic lab=r3_5}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 1300 0 0 {name=R13 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1270 0 0 {name=l133 sig_type=std_logic lab=r3_5}
C {devices/lab_pin.sym} 2500 1330 0 0 {name=l134 sig_type=std_logic lab=r3_6}
C {devices/lab_pin.sym} 2480 1300 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 1300 0 0 {name=R14 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 1270 0 0 {name=l136 sig_type=std_logic lab=r3_6}
C {devices/lab_pin.sym} 2600 1330 0 0 {name=l137 sig_type=std_logic lab=r3_7}
C {devices/lab_pin.sym} 2580 1300 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 1300 0 0 {name=R15 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 1270 0 0 {name=l139 sig_type=std_logic lab=r3_7}
C {devices/lab_pin.sym} 2700 1330 0 0 {name=l140 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2680 1300 0 0 {name=l141 sig_type=std_logic lab=VSS}
