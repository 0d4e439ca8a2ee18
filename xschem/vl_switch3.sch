v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/xschem/gen_vl_switch3.py} -400 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=DN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VREFH}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VCM}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VREFL}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {UP alone selects VREFH, DN alone VREFL, neither or both VCM} -400 -120 0 0 0.3 0.3 {}
T {A direct change between VREFH and VREFL has no interlock of its own. The long channels of M14 and M29 make that gap} -400 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VREFH}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VREFH}
T {about 190 Ohm at every corner, because its well at VREFH fixes VSG at 1.5 V} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=VREFL}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {about 170 Ohm at every corner, set between the VCM gate at ff and at ss} 60 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M3 L=0.15 W=60 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=VREFL}
T {p-well at VREFL in deep n-well. Carries the VCM gate at tt and ff} 60 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M4 L=0.35 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=gmb}
C {devices/lab_pin.sym} 20 570 0 0 {name=l15 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=VREFH}
T {n-well at VREFH. Wide because it carries the VCM gate at ss, -40 C, 1.62 V (about 200 Ohm)} 60 580 0 0 0.25 0.25 {}
T {logic at L = 0.35 um and near minimum width for low leakage, except where noted} 800 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M6 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l21 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 780 100 0 0 {name=l22 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 820 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {x = UP xor DN: UP selects DN or dnb through transmission gates. UP and DN reach only gates and selected nodes, so no input can hold the other} 1000 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M7 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l25 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l29 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 980 100 0 0 {name=l30 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M9 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l33 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l35 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M10 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l37 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l38 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l39 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M33 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l41 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l42 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l43 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=M34 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l45 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l46 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l47 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {gh falls only once gmb is high, so the VCM gate is off before VREFH conducts} 800 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M11 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l49 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 780 300 0 0 {name=l50 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 820 270 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 300 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M12 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 330 0 0 {name=l53 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 880 300 0 0 {name=l54 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 920 270 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 300 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M13 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l57 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 980 300 0 0 {name=l58 sig_type=std_logic lab=gmb}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M14 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l61 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 780 400 0 0 {name=l62 sig_type=std_logic lab=gmb}
C {devices/lab_pin.sym} 820 430 0 0 {name=l63 sig_type=std_logic lab=ghs1}
C {devices/lab_pin.sym} 820 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {long channel next to gh slows the turn-on of VREFH, also after a direct change from VREFL} 860 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M15 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l65 sig_type=std_logic lab=ghs1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l66 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 920 430 0 0 {name=l67 sig_type=std_logic lab=ghs2}
C {devices/lab_pin.sym} 920 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M16 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l69 sig_type=std_logic lab=ghs2}
C {devices/lab_pin.sym} 980 400 0 0 {name=l70 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M17 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l73 sig_type=std_logic lab=hon}
C {devices/lab_pin.sym} 780 600 0 0 {name=l74 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 820 570 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 600 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M18 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l77 sig_type=std_logic lab=hon}
C {devices/lab_pin.sym} 780 700 0 0 {name=l78 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 820 730 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 700 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {weak pull-down keeps hon high until gh has nearly turned the VREFH pfet off} 860 680 0 0 0.25 0.25 {}
T {gm rises only once VREFH and VREFL are off and the inputs ask for VCM} 800 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M19 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l81 sig_type=std_logic lab=gms1}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 870 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 900 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M20 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 930 0 0 {name=l85 sig_type=std_logic lab=gms2}
C {devices/lab_pin.sym} 880 900 0 0 {name=l86 sig_type=std_logic lab=hon}
C {devices/lab_pin.sym} 920 870 0 0 {name=l87 sig_type=std_logic lab=gms1}
C {devices/lab_pin.sym} 920 900 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=M21 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l89 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 980 900 0 0 {name=l90 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l91 sig_type=std_logic lab=gms2}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M22 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l93 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l94 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M23 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l97 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l98 sig_type=std_logic lab=hon}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=M24 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l101 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l102 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M25 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l105 sig_type=std_logic lab=gmb}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l106 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {drives the 100 um VCM pfet} 1260 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M26 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l109 sig_type=std_logic lab=gmb}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l110 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {gl rises only once gm is low, so the VCM gate is off before VREFL conducts} 800 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M27 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l113 sig_type=std_logic lab=gls1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l114 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=M28 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l117 sig_type=std_logic lab=gls2}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l118 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l119 sig_type=std_logic lab=gls1}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=M29 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l121 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l122 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l123 sig_type=std_logic lab=gls2}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {long channel next to gl holds VREFL off until the wide VCM pfet has turned off, because gm falls one stage before gmb rises} 1060 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=M30 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l125 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l126 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=M31 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l129 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l130 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=M32 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l133 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l134 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l136 sig_type=std_logic lab=VSS}
