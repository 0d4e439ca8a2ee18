vcm loop gain with the ladder core attached
.option klu
.param up=0 dn=0

vdd vdd 0 {vdd}
vrefh_src refh_src 0 {vrefh}
vrefl_src refl_src 0 {vrefl}
rrefh refh_src vrefh 1k
rrefl refl_src vrefl 1k
vbuf vdd vdd_buf 0
vbufh vrefh refh_buf 0
xbuf refh_buf vrefl vcm vdd_buf 0 0 vl_vcm_buffer
xcore up1 up2 up3 up4 up5 up6 up7 up8 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ vrefh vcm vrefl outp outn vdd 0 vl_ladder_core
coutp outp 0 2p
coutn outn 0 2p
* outside load
cvcm vcm 0 1p

* leg k of the positive ladder is bit k-1 of each mask, as the recoder gives the code
vup1 up1 0 {vdd*(floor(up/1) - 2*floor(up/2))}
vup2 up2 0 {vdd*(floor(up/2) - 2*floor(up/4))}
vup3 up3 0 {vdd*(floor(up/4) - 2*floor(up/8))}
vup4 up4 0 {vdd*(floor(up/8) - 2*floor(up/16))}
vup5 up5 0 {vdd*(floor(up/16) - 2*floor(up/32))}
vup6 up6 0 {vdd*(floor(up/32) - 2*floor(up/64))}
vup7 up7 0 {vdd*(floor(up/64) - 2*floor(up/128))}
vup8 up8 0 {vdd*(floor(up/128) - 2*floor(up/256))}
vdn1 dn1 0 {vdd*(floor(dn/1) - 2*floor(dn/2))}
vdn2 dn2 0 {vdd*(floor(dn/2) - 2*floor(dn/4))}
vdn3 dn3 0 {vdd*(floor(dn/4) - 2*floor(dn/8))}
vdn4 dn4 0 {vdd*(floor(dn/8) - 2*floor(dn/16))}
vdn5 dn5 0 {vdd*(floor(dn/16) - 2*floor(dn/32))}
vdn6 dn6 0 {vdd*(floor(dn/32) - 2*floor(dn/64))}
vdn7 dn7 0 {vdd*(floor(dn/64) - 2*floor(dn/128))}
vdn8 dn8 0 {vdd*(floor(dn/128) - 2*floor(dn/256))}

* current injection for the return ratio of the shunt M2
iinj 0 vcm dc 0 ac 1

* One die takes every load in turn, which keeps its mismatch and holds one core in memory.
* Loads: park, codes 0, 42, 64, 85, 127, 128, 170 and 255.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
compose codes values 0 0 42 64 85 127 128 170 255
compose ups values 0 0 0 0 0 0 128 170 255
compose dns values 0 255 213 254 170 128 0 0 0
let worst = 180
let gain_min = 1e9
let shunt_min = 1
let index = 0
while index < 9
  let up_mask = ups[index]
  let dn_mask = dns[index]
  alterparam up = $&up_mask
  alterparam dn = $&dn_mask
  reset
  op
  if index = 0
    let offset = 1000 * (v(vcm) - (v(vrefh) + v(vrefl)) / 2)
    let supply = 1e6 * i(vbuf)
    let reference = 1e6 * i(vbufh)
    echo "vcm_offset_mv = $&offset"
    echo "ivdd_ua = $&supply"
    echo "iref_ua = $&reference"
  end

  * M2 and the resistance under its source form one transconductor, so its ac current is read
  * across that resistance, taken from the operating point (the bypass MD is off there)
  let shunt = @m.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
  let source_ohm = v(xbuf.s2) / shunt
  set source_ohm = "$&source_ohm"
  let shunt_min = min(shunt_min, shunt)
  let shunt_na = 1e9 * shunt
  let offset_mv = 1000 * (v(vcm) - (v(vrefh) + v(vrefl)) / 2)
  let code = codes[index]
  if index = 0
    echo "load $&index (park): shunt $&shunt_na nA, offset $&offset_mv mV"
  else
    echo "load $&index (code $&code): shunt $&shunt_na nA, offset $&offset_mv mV"
  end

  * with unit current injected at vcm, T = i(M2) / (1 - i(M2))
  ac dec 10 10 10meg
  let returned = v(xbuf.s2) / $source_ohm
  let gain = returned / (1 - returned)
  let mag = abs(gain)
  let phase = 180 / pi * cph(gain)
  meas ac unity when mag=1 fall=last
  meas ac lag find phase at=unity
  let margin = 180 + lag
  let low = 20 * log10(mag[0])
  echo "load $&index: gain $&low dB at 10 Hz, unity $&unity Hz, margin $&margin deg"
  set load = "$&index"
  wrdata vcm_loop_load{$load}.txt mag phase
  let worst = min(worst, margin)
  let gain_min = min(gain_min, low)
  unlet unity lag
  let index = index + 1
end
let shunt_min_na = 1e9 * shunt_min
echo "shunt_min_na = $&shunt_min_na"
echo "phase_margin_deg = $&worst"
echo "dc_loop_gain_db = $&gain_min"
.endc
.end
