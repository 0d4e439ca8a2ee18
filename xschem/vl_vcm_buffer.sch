v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference divider, 4 MOhm} -560 -840 0 0 0.3 0.3 {}
T {bias from VREFH} -260 -840 0 0 0.3 0.3 {}
T {source legs, blocked by MK while VDD is off} 120 -840 0 0 0.3 0.3 {}
T {replica and follower} 60 -460 0 0 0.3 0.3 {}
T {shunt} 480 -160 0 0 0.3 0.3 {}
T {nfet mirror, 3.5/8 um fingers} -240 440 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -760 0 0 {name=p1 lab=VREFH}
C {devices/ipin.sym} -600 -100 0 0 {name=p2 lab=VREFL}
C {devices/opin.sym} 900 -200 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -60 -800 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 400 0 0 {name=p5 lab=VSS}
N -600 -760 -400 -760 {lab=VREFH}
N -400 -760 -200 -760 {lab=VREFH}
N -400 -700 -400 -680 {lab=DT}
N -200 -700 -200 -680 {lab=BT}
N -400 -620 -400 -585 {lab=DH}
N -400 -585 -400 -550 {lab=DH}
N -400 -585 -440 -585 {lab=DH}
N -400 -490 -400 -400 {lab=MID}
N -400 -400 -400 -330 {lab=MID}
N -400 -400 100 -400 {lab=MID}
N 100 -400 100 -330 {lab=MID}
N -400 -270 -400 -200 {lab=DL}
N -400 -140 -400 -100 {lab=VREFL}
N -600 -100 -400 -100 {lab=VREFL}
N -200 -620 -200 -550 {lab=RB}
N -200 -490 -200 240 {lab=NB}
N -200 240 -200 270 {lab=NB}
N -240 300 -240 240 {lab=NB}
N -240 240 -200 240 {lab=NB}
N -60 -800 -60 -720 {lab=VDD}
N -60 -720 300 -720 {lab=VDD}
N 300 -720 500 -720 {lab=VDD}
N -60 -720 -60 -680 {lab=VDD}
N 300 -720 300 -680 {lab=VDD}
N 500 -720 500 -680 {lab=VDD}
N -60 -620 -60 -600 {lab=PB}
N -100 -650 -100 -600 {lab=PB}
N -100 -600 -60 -600 {lab=PB}
N -60 -600 -60 70 {lab=PB}
N -60 130 -60 270 {lab=PC}
N 300 -620 300 -560 {lab=Y}
N 500 -620 500 -560 {lab=Y}
N 300 -560 500 -560 {lab=Y}
N 500 -560 700 -560 {lab=Y}
N 700 -560 700 -510 {lab=Y}
N 700 -450 700 -400 {lab=VCM}
N 700 -400 700 -200 {lab=VCM}
N 700 -200 700 -100 {lab=VCM}
N 300 -400 700 -400 {lab=VCM}
N 300 -400 300 -330 {lab=VCM}
N 700 -200 820 -200 {lab=VCM}
N 820 -200 900 -200 {lab=VCM}
N 820 -270 820 -200 {lab=VCM}
N 820 -370 820 -330 {lab=CH}
N 500 -100 700 -100 {lab=VCM}
N 500 -100 500 -30 {lab=VCM}
N 60 -300 60 -240 {lab=VG}
N 60 -240 100 -240 {lab=VG}
N 100 -270 100 -240 {lab=VG}
N 100 -240 100 270 {lab=VG}
N 100 -240 200 -240 {lab=VG}
N 200 -240 200 -300 {lab=VG}
N 200 -300 260 -300 {lab=VG}
N 300 -270 300 0 {lab=X}
N 300 0 300 80 {lab=X}
N 300 80 300 270 {lab=X}
N 300 0 460 0 {lab=X}
N 300 80 400 80 {lab=X}
N 400 140 400 160 {lab=XZ}
N 500 30 500 90 {lab=S2}
N -600 400 -200 400 {lab=VSS}
N -200 400 -60 400 {lab=VSS}
N -60 400 100 400 {lab=VSS}
N 100 400 300 400 {lab=VSS}
N 300 400 400 400 {lab=VSS}
N 400 400 500 400 {lab=VSS}
N -200 330 -200 400 {lab=VSS}
N -60 330 -60 400 {lab=VSS}
N 100 330 100 400 {lab=VSS}
N 300 330 300 400 {lab=VSS}
N 500 150 500 190 {lab=S3}
N 400 220 400 400 {lab=VSS}
N 500 250 500 400 {lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -400 -650 0 0 {name=RD1 L=353 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -420 -650 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {short top piece, taps DH for the clamp} -380 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -400 -520 0 0 {name=RD2 L=3708 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -420 -520 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {upper half 405 um short, so MID sits} -380 -540 0 0 0.2 0.2 {}
T {28 mV high before the replica loads it} -380 -520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -440 -585 0 0 {name=l3 sig_type=std_logic lab=DH}
C {sky130_fd_pr/res_high_po_0p69.sym} -400 -300 0 0 {name=RD3 L=2233 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -400 -170 0 0 {name=RD4 L=2233 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -420 -170 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {tap Thevenin 1 MOhm} -380 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -200 -650 0 0 {name=RB1 L=8480 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -220 -650 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -200 -520 0 0 {name=RB2 L=8480 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -220 -520 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {8 MOhm: 110 nA at ss, 150 nA at ff} -180 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -220 300 0 0 {name=MNB L=8 W=14 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 300 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {4 fingers, unit u is one finger} -330 340 0 0 0.2 0.2 {}
T {L=8: DIBL against the gate that RB charges} -330 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 300 0 0 {name=MNP L=8 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 300 0 0 {name=l9 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -60 300 2 0 {name=l10 sig_type=std_logic lab=VSS}
T {2u into the pfet mirror} -50 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 100 0 0 {name=MNC L=1 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 100 0 0 {name=l11 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -60 100 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {cascode holds MNP near the} -50 60 0 0 0.2 0.2 {}
T {drain voltage of the other sinks} -50 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -80 -650 0 0 {name=MPB L=1 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 -650 2 0 {name=l13 sig_type=std_logic lab=VDD}
T {2 fingers of 3.5/1 um carry 2u} -40 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -650 0 0 {name=MPF L=1 W=42 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -650 0 0 {name=l14 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 300 -650 2 0 {name=l15 sig_type=std_logic lab=VDD}
T {follower leg, 12u, matches MNS} 320 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -650 0 0 {name=MPH L=1 W=56 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -650 0 0 {name=l16 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 500 -650 2 0 {name=l17 sig_type=std_logic lab=VDD}
T {shunt leg, 16u: M2 keeps 0.35 uA at ss} 520 -640 0 0 0.2 0.2 {}
T {against at most 0.08 uA drawn by the ladders} 520 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -480 0 0 {name=MK L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -480 0 0 {name=l18 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 700 -480 2 0 {name=l19 sig_type=std_logic lab=VSS}
T {nfet blocker, off with VDD at 0 V or in PD, so the} 720 -530 0 0 0.2 0.2 {}
T {source drains never see VCM above VDD} 720 -510 0 0 0.2 0.2 {}
T {4/0.5 um: 15 mV drop at ss} 720 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -300 0 0 {name=MR L=4 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 -300 2 0 {name=l20 sig_type=std_logic lab=MID}
T {replica, one u; 28 um2 for offset} 120 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -300 0 0 {name=M1 L=4 W=84 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -300 2 0 {name=l21 sig_type=std_logic lab=VCM}
T {follower, 12 replica fingers at 12u} 320 -350 0 0 0.2 0.2 {}
T {L=4 keeps DIBL off the offset} 320 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 300 0 0 {name=MNR L=8 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 300 0 0 {name=l22 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 100 300 2 0 {name=l23 sig_type=std_logic lab=VSS}
T {replica sink, u} 110 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 300 0 0 {name=MNS L=8 W=42 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 300 0 0 {name=l24 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 300 300 2 0 {name=l25 sig_type=std_logic lab=VSS}
T {follower sink, 12u, slews X after start-up} 310 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=M2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 0 2 0 {name=l26 sig_type=std_logic lab=VSS}
T {wide, so X stays low enough} 520 -20 0 0 0.2 0.2 {}
T {to keep M1 saturated} 520 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 120 0 0 {name=RS L=1000 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 120 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {460 kOhm degeneration holds the shunt's} 520 100 0 0 0.2 0.2 {}
T {transconductance near 2 uS at 0.35 to 0.7 uA} 520 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 190 0 0 {name=CX model=cap_mim_m3_1 W=71 L=71 MF=1 spiceprefix=X}
T {CX 10 pF: dominant pole at X} 120 210 0 0 0.2 0.2 {}
T {RZ 1.0 MOhm: zero near 16 kHz; the loop gain} 120 230 0 0 0.2 0.2 {}
T {above it stays within 2 dB of unity at codes 0 and 255} 120 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l28 sig_type=std_logic lab=VREFH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -400 0 0 {name=MCS L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l62 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 820 -400 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -350 2 0 {name=l64 sig_type=std_logic lab=CH}
T {off with VDD at 0 V or in PD, so the clamp} 840 -450 0 0 0.2 0.2 {}
T {adds no VREFH current on a dead supply} 840 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l29 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 820 -300 2 0 {name=l30 sig_type=std_logic lab=VSS}
T {start-up clamp from VREFH: pulls VCM to DH} 840 -360 0 0 0.2 0.2 {}
T {less a threshold, nearly off at the midpoint} 840 -340 0 0 0.2 0.2 {}
T {4/1 um keeps up with the ramp into 135 pF, 41 nA in use at ff} 840 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l40 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -200 240 0 0 {name=l41 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -60 -600 0 0 {name=l42 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 100 -240 0 0 {name=l43 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 300 0 0 0 {name=l44 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 500 -560 0 0 {name=l45 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 500 90 0 0 {name=l46 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} -200 -550 0 0 {name=l47 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} -400 -200 0 0 {name=l48 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} -60 270 0 0 {name=l49 sig_type=std_logic lab=PC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MXC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l50 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 180 100 0 0 {name=l51 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 220 100 2 0 {name=l52 sig_type=std_logic lab=VSS}
N 220 130 300 130 {lab=X}
T {holds X near 0.4 V while VCM} 120 150 0 0 0.2 0.2 {}
T {is low, off in operation; fed from BT, so PD cuts it} 120 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 220 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 220 0 0 {name=l54 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 500 220 2 0 {name=l55 sig_type=std_logic lab=VSS}
T {off with VDD at 0 V or in PD, so the shunt} 520 210 0 0 0.2 0.2 {}
T {draws nothing from VCM; a few mV in use} 520 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 190 0 0 {name=l56 sig_type=std_logic lab=S3}
C {sky130_fd_pr/nfet_01v8.sym} 880 120 0 0 {name=MD L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 90 2 0 {name=l57 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 860 120 0 0 {name=l58 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 900 120 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 150 2 0 {name=l60 sig_type=std_logic lab=S3}
T {bypasses RS past its working drop, so} 920 100 0 0 0.2 0.2 {}
T {a VCM held high is pulled down fast} 920 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 110 0 0 {name=RZ L=2123 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 110 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {VDD-off detector from VREFH, holds Y at VSS} 1420 -840 0 0 0.3 0.3 {}
N 1500 -780 1500 -750 {lab=VREFH}
N 1500 -690 1500 -660 {lab=VDDOFF}
N 1500 -660 1500 -630 {lab=VDDOFF}
N 1500 -660 1940 -660 {lab=VDDOFF}
N 1940 -660 1940 -600 {lab=VDDOFF}
N 1500 -570 1500 -540 {lab=VSS}
N 1980 -630 1980 -690 {lab=Y}
N 1980 -570 1980 -540 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -720 0 0 {name=MOP L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -780 2 0 {name=l65 sig_type=std_logic lab=VREFH}
C {devices/lab_pin.sym} 1460 -720 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 -720 2 0 {name=l67 sig_type=std_logic lab=VREFH}
T {0.42/4 um in its own VREFH well, on while VDD is off;} 1580 -760 0 0 0.2 0.2 {}
T {0.12 V off bias at VDD = 1.62 V leaves a few pA} 1580 -740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -660 0 0 {name=l68 sig_type=std_logic lab=VDDOFF}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -600 0 0 {name=MON L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -600 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 -600 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 -540 2 0 {name=l71 sig_type=std_logic lab=VSS}
T {0.42/1 um outpulls MOP once VDD} 1580 -620 0 0 0.2 0.2 {}
T {passes one threshold} 1580 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -600 0 0 {name=MYD L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -690 2 0 {name=l72 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1980 -600 2 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 -540 2 0 {name=l74 sig_type=std_logic lab=VSS}
T {0.42/1 um sinks MK's leakage from VCM, so} 2100 -640 0 0 0.2 0.2 {}
T {the source legs' drains never forward-bias} 2100 -620 0 0 0.2 0.2 {}
T {into the dead VDD well; off in use} 2100 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 -730 0 0 {name=MPD L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -440 -730 0 0 {name=l101 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -400 -730 2 0 {name=l102 sig_type=std_logic lab=VREFH}
C {sky130_fd_pr/pfet_01v8.sym} -220 -730 0 0 {name=MPS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 -730 0 0 {name=l103 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -200 -730 2 0 {name=l104 sig_type=std_logic lab=VREFH}
T {power-down: PDB drives every blocker, PD holds the inner nodes} 1420 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} 1400 -440 0 0 {name=p6 lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -380 0 0 {name=MIP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -380 0 0 {name=l105 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1500 -410 2 0 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 -380 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -290 0 0 {name=MIN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -290 0 0 {name=l108 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1500 -260 2 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 -290 2 0 {name=l110 sig_type=std_logic lab=VSS}
N 1500 -350 1500 -335 {lab=PDB}
N 1500 -335 1500 -320 {lab=PDB}
N 1500 -335 1560 -335 {lab=PDB}
C {devices/lab_pin.sym} 1560 -335 2 0 {name=l111 sig_type=std_logic lab=PDB}
T {long channels keep the inverter's leakage low} 1420 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -290 0 0 {name=MXH L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -290 0 0 {name=l112 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1700 -320 2 0 {name=l113 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1700 -260 2 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -290 2 0 {name=l115 sig_type=std_logic lab=VSS}
T {holds X at VSS, so M2 stays off} 1640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -290 0 0 {name=MNH L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -290 0 0 {name=l116 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1900 -320 2 0 {name=l117 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1900 -260 2 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 -290 2 0 {name=l119 sig_type=std_logic lab=VSS}
T {holds NB at VSS, every sink off} 1840 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -380 0 0 {name=MPBH L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -380 0 0 {name=l120 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2100 -410 2 0 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 -350 2 0 {name=l122 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2100 -380 2 0 {name=l123 sig_type=std_logic lab=VDD}
T {holds PB at VDD, every source off} 2040 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -400 -680 2 0 {name=l120 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} -200 -680 2 0 {name=l121 sig_type=std_logic lab=BT}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -420 0 0 {name=MDB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -420 0 0 {name=l122 sig_type=std_logic lab=VDDOFF}
C {devices/lab_pin.sym} 1700 -450 2 0 {name=l123 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1700 -390 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -420 2 0 {name=l125 sig_type=std_logic lab=VSS}
T {0.42/1 um holds PDB at VSS while VDD is off, as VDD} 1800 -460 0 0 0.2 0.2 {}
T {held the blockers' gates before; off in use} 1800 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -240 0 0 {name=MVH L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -240 0 0 {name=l126 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2100 -270 2 0 {name=l127 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2100 -210 2 0 {name=l128 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2100 -240 2 0 {name=l129 sig_type=std_logic lab=VSS}
T {shorts the replica, so VG sits at MID (VREFL) and M1} 2180 -260 0 0 0.2 0.2 {}
T {lets VCM fall no lower than about VREFL} 2180 -240 0 0 0.2 0.2 {}
T {MPD 4/0.5 um: under 2 mV at 0.3 uA,} -1000 -740 0 0 0.2 0.2 {}
T {so MID moves under 1 mV} -1000 -720 0 0 0.2 0.2 {}
T {MPS 1/0.5 um cuts the 8 MOhm bias} -1000 -690 0 0 0.2 0.2 {}
T {both in VREFH wells, off with PD at VDD} -1000 -670 0 0 0.2 0.2 {}
