v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=DN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VREFH}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VCM}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VREFL}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {decoding: UP alone selects VREFH, DN alone VREFL, neither or both VCM} -400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VREFH}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VREFH}
T {sized down to match the VCM gate at ss, -40 C, 1.62 V; well at VREFH so VSG stays 1.5 V at any VDD} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M2 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 250 0 0 {name=l6 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 20 280 0 0 {name=l7 sig_type=std_logic lab=VREFL}
C {devices/lab_pin.sym} 20 250 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {sized down to match the VCM gate at the slow corner} 60 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=M3 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 500 0 0 {name=l10 sig_type=std_logic lab=gmn}
C {devices/lab_pin.sym} 20 530 0 0 {name=l11 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 500 0 0 {name=l12 sig_type=std_logic lab=VREFL}
T {deep n-well, p-well at VREFL: low VT keeps the VCM gate near 1.7 kOhm at the slow corner} 60 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 750 0 0 {name=M4 L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l13 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -20 750 0 0 {name=l14 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 20 780 0 0 {name=l15 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 750 0 0 {name=l16 sig_type=std_logic lab=VREFH}
T {n-well at VREFH, so no junction forward-biases at any level} 60 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M6 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l21 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 780 100 0 0 {name=l22 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 820 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M7 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l27 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l29 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 980 100 0 0 {name=l30 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M9 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {drives the VREFH pfet gate directly} 860 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M10 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 300 0 0 {name=l38 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 920 330 0 0 {name=l39 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 920 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M11 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 300 0 0 {name=l42 sig_type=std_logic lab=loff}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l43 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M12 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l46 sig_type=std_logic lab=moff}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l47 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M13 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l49 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 780 400 0 0 {name=l50 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 820 430 0 0 {name=l51 sig_type=std_logic lab=gh_s0}
C {devices/lab_pin.sym} 820 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M14 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l53 sig_type=std_logic lab=gh_s0}
C {devices/lab_pin.sym} 880 400 0 0 {name=l54 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 920 430 0 0 {name=l55 sig_type=std_logic lab=gh_s1}
C {devices/lab_pin.sym} 920 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M15 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l57 sig_type=std_logic lab=gh_s1}
C {devices/lab_pin.sym} 980 400 0 0 {name=l58 sig_type=std_logic lab=loff}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l59 sig_type=std_logic lab=gh_s2}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M16 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l61 sig_type=std_logic lab=gh_s2}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l62 sig_type=std_logic lab=moff}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M17 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l66 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 820 630 0 0 {name=l67 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 820 600 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M18 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 600 0 0 {name=l70 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 920 630 0 0 {name=l71 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 920 600 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M19 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 600 0 0 {name=l74 sig_type=std_logic lab=hoff}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l75 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=M20 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l78 sig_type=std_logic lab=moff}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l79 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M21 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l81 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 780 700 0 0 {name=l82 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 820 730 0 0 {name=l83 sig_type=std_logic lab=glb_s0}
C {devices/lab_pin.sym} 820 700 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=M22 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l85 sig_type=std_logic lab=glb_s0}
C {devices/lab_pin.sym} 880 700 0 0 {name=l86 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 920 730 0 0 {name=l87 sig_type=std_logic lab=glb_s1}
C {devices/lab_pin.sym} 920 700 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=M23 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l89 sig_type=std_logic lab=glb_s1}
C {devices/lab_pin.sym} 980 700 0 0 {name=l90 sig_type=std_logic lab=hoff}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l91 sig_type=std_logic lab=glb_s2}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=M24 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l93 sig_type=std_logic lab=glb_s2}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l94 sig_type=std_logic lab=moff}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=M25 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l98 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l99 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=M26 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 0 {name=l101 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l102 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 700 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M27 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 900 0 0 {name=l106 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 820 930 0 0 {name=l107 sig_type=std_logic lab=selhb}
C {devices/lab_pin.sym} 820 900 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M28 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 900 0 0 {name=l110 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 920 930 0 0 {name=l111 sig_type=std_logic lab=selhb}
C {devices/lab_pin.sym} 920 900 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M29 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l113 sig_type=std_logic lab=selhb}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l114 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l115 sig_type=std_logic lab=selhb_s0}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M30 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l117 sig_type=std_logic lab=selhb_s0}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l118 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 900 0 0 {name=M31 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l122 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l123 sig_type=std_logic lab=sellb}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M32 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l126 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l127 sig_type=std_logic lab=sellb}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=M33 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 970 0 0 {name=l129 sig_type=std_logic lab=sellb}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l130 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1120 1030 0 0 {name=l131 sig_type=std_logic lab=sellb_s0}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M34 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l133 sig_type=std_logic lab=sellb_s0}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l134 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M35 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l138 sig_type=std_logic lab=selhb}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l139 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {VCM when neither or both inputs are set} 860 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=M36 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l142 sig_type=std_logic lab=sellb}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l143 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=M37 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l146 sig_type=std_logic lab=hoff}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l147 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=M38 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1170 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l150 sig_type=std_logic lab=loff}
C {devices/lab_pin.sym} 1120 1230 0 0 {name=l151 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 1120 1200 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=M39 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l153 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l154 sig_type=std_logic lab=selhb}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l155 sig_type=std_logic lab=gmp_s0}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=M40 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l157 sig_type=std_logic lab=gmp_s0}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l158 sig_type=std_logic lab=sellb}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l159 sig_type=std_logic lab=gmp_s1}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=M41 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l161 sig_type=std_logic lab=gmp_s1}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l162 sig_type=std_logic lab=hoff}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l163 sig_type=std_logic lab=gmp_s2}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1300 0 0 {name=M42 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 0 0 {name=l165 sig_type=std_logic lab=gmp_s2}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l166 sig_type=std_logic lab=loff}
C {devices/lab_pin.sym} 1120 1330 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=M43 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l170 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l171 sig_type=std_logic lab=gmn}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=M44 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1270 0 0 {name=l173 sig_type=std_logic lab=gmn}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l174 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 1320 1330 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 1300 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M45 L=3.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l178 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l179 sig_type=std_logic lab=hd}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {long channels set the break-before-make gap without a current starved stage} 1760 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M46 L=3.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l181 sig_type=std_logic lab=hd}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l182 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M47 L=3.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l186 sig_type=std_logic lab=hd}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l187 sig_type=std_logic lab=hoff}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M48 L=3.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l189 sig_type=std_logic lab=hoff}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l190 sig_type=std_logic lab=hd}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=M49 L=3.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l194 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l195 sig_type=std_logic lab=ld1}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=M50 L=3.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l197 sig_type=std_logic lab=ld1}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l198 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=M51 L=3.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l202 sig_type=std_logic lab=ld1}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l203 sig_type=std_logic lab=ld2}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=M52 L=3.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l205 sig_type=std_logic lab=ld2}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l206 sig_type=std_logic lab=ld1}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=M53 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l210 sig_type=std_logic lab=ld2}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l211 sig_type=std_logic lab=loff}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M54 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l213 sig_type=std_logic lab=loff}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l214 sig_type=std_logic lab=ld2}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=M55 L=3.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l218 sig_type=std_logic lab=gmn}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l219 sig_type=std_logic lab=md1}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=M56 L=3.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l221 sig_type=std_logic lab=md1}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l222 sig_type=std_logic lab=gmn}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 700 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=M57 L=3.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l226 sig_type=std_logic lab=md1}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l227 sig_type=std_logic lab=md2}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=M58 L=3.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 0 {name=l229 sig_type=std_logic lab=md2}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l230 sig_type=std_logic lab=md1}
C {devices/lab_pin.sym} 1920 730 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 700 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=M59 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l234 sig_type=std_logic lab=md2}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l235 sig_type=std_logic lab=moff}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=M60 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l237 sig_type=std_logic lab=moff}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l238 sig_type=std_logic lab=md2}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l240 sig_type=std_logic lab=VSS}
