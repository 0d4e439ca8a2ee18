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
* outside load
cvcm vcm 0 1p
.ends

vdd vdd 0 {vdd}

* digits: park, then codes 0, 42, 64, 85, 127, 128 and 170 as the recoder gives them
xpark vcm_park vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 loop_case
xc0 vcm_c0 vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd loop_case
xc42 vcm_c42 vdd 0 0 0 0 0 0 0 0 vdd 0 vdd 0 vdd 0 vdd vdd loop_case
xc64 vcm_c64 vdd 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd loop_case
xc85 vcm_c85 vdd 0 0 0 0 0 0 0 0 0 vdd 0 vdd 0 vdd 0 vdd loop_case
xc127 vcm_c127 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd loop_case
xc128 vcm_c128 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 loop_case
xc170 vcm_c170 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 0 0 0 0 0 0 0 loop_case

* current injection for the return ratio of the shunt M2
ipark 0 vcm_park dc 0 ac 1
ic0 0 vcm_c0 dc 0 ac 1
ic42 0 vcm_c42 dc 0 ac 1
ic64 0 vcm_c64 dc 0 ac 1
ic85 0 vcm_c85 dc 0 ac 1
ic127 0 vcm_c127 dc 0 ac 1
ic128 0 vcm_c128 dc 0 ac 1
ic170 0 vcm_c170 dc 0 ac 1

.control
set num_threads=1
op
let offset = 1000 * (v(vcm_park) - (v(xpark.vrefh) + v(xpark.vrefl)) / 2)
let supply = 1e6 * i(v.xpark.vbuf)
let reference = 1e6 * i(v.xpark.vbufh)
echo "vcm_offset_mv = $&offset"
echo "ivdd_ua = $&supply"
echo "iref_ua = $&reference"

* shunt current and the resistance under its source, read back in the ac run
let shunt_min = 1
foreach case park c0 c42 c64 c85 c127 c128 c170
  let shunt_{$case} = @m.x{$case}.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
  let rs_{$case} = v(x{$case}.xbuf.s2) / shunt_{$case}
  let shunt_min = min(shunt_min, shunt_{$case})
  let shunt_na = 1e9 * shunt_{$case}
  let offset_mv = 1000 * (v(vcm_{$case}) - (v(x{$case}.vrefh) + v(x{$case}.vrefl)) / 2)
  echo "{$case}: shunt $&shunt_na nA, offset $&offset_mv mV"
end
let shunt_min_na = 1e9 * shunt_min
echo "shunt_min_na = $&shunt_min_na"

ac dec 10 10 10meg

* M2 and the resistance under its source form one transconductor, so its ac current is read across that
* resistance, taken from the operating point (the bypass MD is off there).
* With unit current injected at vcm, T = i(M2) / (1 - i(M2)).
let worst = 180
let gain_min = 1e9
foreach case park c0 c42 c64 c85 c127 c128 c170
  let returned = v(x{$case}.xbuf.s2) / op1.rs_{$case}
  let gain = returned / (1 - returned)
  let mag = abs(gain)
  let phase = 180 / pi * cph(gain)
  meas ac unity when mag=1 fall=last
  meas ac lag find phase at=unity
  let margin = 180 + lag
  let low = 20 * log10(mag[0])
  echo "{$case}: gain $&low dB at 10 Hz, unity $&unity Hz, margin $&margin deg"
  let worst = min(worst, margin)
  let gain_min = min(gain_min, low)
  unlet unity lag
end
echo "phase_margin_deg = $&worst"
echo "dc_loop_gain_db = $&gain_min"
.endc
.end
