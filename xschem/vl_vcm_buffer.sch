v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/xschem/gen_vl_vcm_buffer.py} -400 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=VREFH}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=VREFL}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -600 0 0 {name=RD1 L=353.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 sig_type=std_logic lab=VREFH}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {upper half drawn short, so MID sits high by the replica current times 1 MOhm. DH near 1.45 V gates the clamp} 30 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 -600 0 0 {name=RD2 L=3467.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -630 0 0 {name=l4 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 100 -570 0 0 {name=l5 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -600 0 0 {name=RD3 L=2330.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l7 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l8 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {lower half, 4 MOhm in all} 230 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -600 0 0 {name=RD4 L=2330.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l10 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l11 sig_type=std_logic lab=VREFL}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 -600 0 0 {name=RB1 L=4240.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -630 0 0 {name=l13 sig_type=std_logic lab=VREFH}
C {devices/lab_pin.sym} 500 -570 0 0 {name=l14 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {4 MOhm from VREFH, about 0.25 uA into MNB} 530 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 -600 0 0 {name=RB2 L=4240.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l16 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l17 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MNB L=16.0 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l19 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l20 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {mirror L=16 against DIBL in weak inversion} 60 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MNR L=16.0 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l23 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l24 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {replica sink, a quarter of MNB} 360 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MNS L=16.0 W=84 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l27 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l28 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {follower sink, one replica current per M1 finger} 660 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MNP L=16.0 W=21 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l31 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l32 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 0 {name=MNC L=1.0 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l35 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l36 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l37 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {cascode holds MNP near the drain voltage of MNB, so the source current tracks the sinks} 960 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB L=2.0 W=42 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l39 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l40 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPS L=2.0 W=203 nf=29 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l43 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 280 0 0 0 {name=l44 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {29/6 of MPB: the follower current plus 2.5 units for M2, which must stay on at ss with mismatch} 360 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MR L=2.0 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l47 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} -20 300 0 0 {name=l48 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 270 0 0 {name=l49 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 20 300 0 0 {name=l50 sig_type=std_logic lab=MID}
T {replica, 14 um2 keeps 2 sigma of the pair near 6 mV} 60 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=M1 L=2.0 W=84 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 0 {name=l51 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l52 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 320 270 0 0 {name=l53 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 320 300 0 0 {name=l54 sig_type=std_logic lab=VCM}
T {follower, replica fingers at the replica's current density} 360 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M2 L=6.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l55 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -20 600 0 0 {name=l56 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {moderate inversion: about 2 uS with CX gives a 16 kHz crossover, and it still sinks uA at start-up} 60 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MC L=1.0 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l60 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 320 630 0 0 {name=l61 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 320 600 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {start-up clamp, pulls VCM to DH less a threshold and is off near the midpoint} 360 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CX model=cap_mim_m3_1 W=90.0 L=90.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l63 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 600 630 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {dominant pole at X, sized for the 47 pF that the park state puts on VCM} 630 580 0 0 0.25 0.25 {}
