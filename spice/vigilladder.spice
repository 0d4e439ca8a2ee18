* vigilladder: recoder, ladder core and VCM buffer

.include build/recoder/vl_recoder.spice

.subckt vigilladder VDD VSS VREFH VREFL
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 UPDATE RESET_N PD
+ TRIM_T1P0 TRIM_T1P1 TRIM_T1P2 TRIM_T1P3 TRIM_T1N0 TRIM_T1N1 TRIM_T1N2 TRIM_T1N3
+ TRIM_T2P0 TRIM_T2P1 TRIM_T2P2 TRIM_T2P3 TRIM_T2N0 TRIM_T2N1 TRIM_T2N2 TRIM_T2N3
+ OUTP OUTN VCM

xrecoder CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 UPDATE RESET_N PD
+ UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 VDD VSS vl_recoder

xcore UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8
+ TRIM_T1P0 TRIM_T1P1 TRIM_T1P2 TRIM_T1P3 TRIM_T1N0 TRIM_T1N1 TRIM_T1N2 TRIM_T1N3
+ TRIM_T2P0 TRIM_T2P1 TRIM_T2P2 TRIM_T2P3 TRIM_T2N0 TRIM_T2N1 TRIM_T2N2 TRIM_T2N3
+ VREFH VCM VREFL OUTP OUTN VDD VSS vl_ladder_core

xbuffer VREFH VREFL VCM VDD VSS PD vl_vcm_buffer

* estimated wire loads of the digit bus, each net reaching one switch of each ladder
cwu1 UP1 VSS 10f
cwu2 UP2 VSS 10f
cwu3 UP3 VSS 10f
cwu4 UP4 VSS 10f
cwu5 UP5 VSS 10f
cwu6 UP6 VSS 10f
cwu7 UP7 VSS 10f
cwu8 UP8 VSS 10f
cwd1 DN1 VSS 10f
cwd2 DN2 VSS 10f
cwd3 DN3 VSS 10f
cwd4 DN4 VSS 10f
cwd5 DN5 VSS 10f
cwd6 DN6 VSS 10f
cwd7 DN7 VSS 10f
cwd8 DN8 VSS 10f
.ends vigilladder
