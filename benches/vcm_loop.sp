vcm loop gain with the ladder core attached

.subckt loop_case vcm vdd up1 up2 up3 up4 up5 up6 up7 up8 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
vrefh_src refh_src 0 {vrefh}
vrefl_src refl_src 0 {vrefl}
rrefh refh_src vrefh 1k
rrefl refl_src vrefl 1k
vbuf vdd vdd_buf 0
vbufh vrefh refh_buf 0
xbuf refh_buf vrefl vcm vdd_buf 0 vl_vcm_buffer
xcore up1 up2 up3 up4 up5 up6 up7 up8 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ vrefh vcm vrefl outp outn vdd 0 vl_ladder_core
coutp outp 0 2p
coutn outn 0 2p
* 1 pF outside plus 0.3 pF of wiring to the 18 switches
cvcm vcm 0 1.3p
.ends

vdd vdd 0 {vdd}

* digits: park, codes 0, 64, 127 and 128
xpark vcm_park vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 loop_case
xc0 vcm_c0 vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd loop_case
xc64 vcm_c64 vdd 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd loop_case
xc127 vcm_c127 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd loop_case
xc128 vcm_c128 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 loop_case

* current injection for the return ratio of the shunt M2
ipark 0 vcm_park dc 0 ac 1
ic0 0 vcm_c0 dc 0 ac 1
ic64 0 vcm_c64 dc 0 ac 1
ic127 0 vcm_c127 dc 0 ac 1
ic128 0 vcm_c128 dc 0 ac 1

.control
set num_threads=1
op
let offset = 1000 * (v(vcm_park) - (v(xpark.vrefh) + v(xpark.vrefl)) / 2)
let supply = 1e6 * i(v.xpark.vbuf)
let reference = 1e6 * i(v.xpark.vbufh)
let gm_park = @m.xpark.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_c0 = @m.xc0.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_c64 = @m.xc64.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_c127 = @m.xc127.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_c128 = @m.xc128.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "vcm_offset_mv = $&offset"
echo "ivdd_ua = $&supply"
echo "iref_ua = $&reference"

ac dec 10 10 100meg

* T = gm2 H / (Y - gm2 H), H = v(x) / v(vcm), Y the closed-loop admittance at vcm
let shunt = op1.gm_park * v(xpark.xbuf.x) / v(vcm_park)
let gain_park = shunt / (1 / v(vcm_park) - shunt)
let mag_park = abs(gain_park)
let phase_park = 180 / pi * cph(gain_park)
meas ac unity_park when mag_park=1 fall=last
meas ac lag_park find phase_park at=unity_park
let margin_park = 180 + lag_park
let low_park = mag_park[0]
echo "park: gain $&low_park at 10 Hz, unity $&unity_park Hz, margin $&margin_park deg"

let shunt = op1.gm_c0 * v(xc0.xbuf.x) / v(vcm_c0)
let gain_c0 = shunt / (1 / v(vcm_c0) - shunt)
let mag_c0 = abs(gain_c0)
let phase_c0 = 180 / pi * cph(gain_c0)
meas ac unity_c0 when mag_c0=1 fall=last
meas ac lag_c0 find phase_c0 at=unity_c0
let margin_c0 = 180 + lag_c0
let low_c0 = mag_c0[0]
echo "c0: gain $&low_c0 at 10 Hz, unity $&unity_c0 Hz, margin $&margin_c0 deg"

let shunt = op1.gm_c64 * v(xc64.xbuf.x) / v(vcm_c64)
let gain_c64 = shunt / (1 / v(vcm_c64) - shunt)
let mag_c64 = abs(gain_c64)
let phase_c64 = 180 / pi * cph(gain_c64)
meas ac unity_c64 when mag_c64=1 fall=last
meas ac lag_c64 find phase_c64 at=unity_c64
let margin_c64 = 180 + lag_c64
let low_c64 = mag_c64[0]
echo "c64: gain $&low_c64 at 10 Hz, unity $&unity_c64 Hz, margin $&margin_c64 deg"

let shunt = op1.gm_c127 * v(xc127.xbuf.x) / v(vcm_c127)
let gain_c127 = shunt / (1 / v(vcm_c127) - shunt)
let mag_c127 = abs(gain_c127)
let phase_c127 = 180 / pi * cph(gain_c127)
meas ac unity_c127 when mag_c127=1 fall=last
meas ac lag_c127 find phase_c127 at=unity_c127
let margin_c127 = 180 + lag_c127
let low_c127 = mag_c127[0]
echo "c127: gain $&low_c127 at 10 Hz, unity $&unity_c127 Hz, margin $&margin_c127 deg"

let shunt = op1.gm_c128 * v(xc128.xbuf.x) / v(vcm_c128)
let gain_c128 = shunt / (1 / v(vcm_c128) - shunt)
let mag_c128 = abs(gain_c128)
let phase_c128 = 180 / pi * cph(gain_c128)
meas ac unity_c128 when mag_c128=1 fall=last
meas ac lag_c128 find phase_c128 at=unity_c128
let margin_c128 = 180 + lag_c128
let low_c128 = mag_c128[0]
echo "c128: gain $&low_c128 at 10 Hz, unity $&unity_c128 Hz, margin $&margin_c128 deg"

let worst = margin_park
let worst = min(worst, margin_c0)
let worst = min(worst, margin_c64)
let worst = min(worst, margin_c127)
let worst = min(worst, margin_c128)
echo "phase_margin_deg = $&worst"
.endc
.end
