vigilladder VCM offset and VCM current at every code, from DC operating points
.option klu

vdd vdd 0 {vdd}
vrefh refh_src 0 {vrefh}
rrefh refh_src vrefh 1k
vrefl refl_src 0 {vrefl}
rrefl refl_src vrefl 1k
xbuffer vrefh vrefl vcm_out vdd 0 0 vl_vcm_buffer
vprobe vcm_out vcm 0
cvcm vcm 0 1p
xcore up1 up2 up3 up4 up5 up6 up7 up8 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ vrefh vcm vrefl outp outn vdd 0 vl_ladder_core

* the code as one swept source, recoded into leg inputs by bench-only behavioural sources
vcode code 0 0
bup1 up1_src 0 v = v(vdd)*floor(v(code)/128)*(floor(v(code)/64) - 2*floor(v(code)/128))
bdn1 dn1_src 0 v = v(vdd)*(1-floor(v(code)/128))*(1-(floor(v(code)/64) - 2*floor(v(code)/128)))
bup2 up2_src 0 v = v(vdd)*floor(v(code)/128)*(floor(v(code)/32) - 2*floor(v(code)/64))
bdn2 dn2_src 0 v = v(vdd)*(1-floor(v(code)/128))*(1-(floor(v(code)/32) - 2*floor(v(code)/64)))
bup3 up3_src 0 v = v(vdd)*floor(v(code)/128)*(floor(v(code)/16) - 2*floor(v(code)/32))
bdn3 dn3_src 0 v = v(vdd)*(1-floor(v(code)/128))*(1-(floor(v(code)/16) - 2*floor(v(code)/32)))
bup4 up4_src 0 v = v(vdd)*floor(v(code)/128)*(floor(v(code)/8) - 2*floor(v(code)/16))
bdn4 dn4_src 0 v = v(vdd)*(1-floor(v(code)/128))*(1-(floor(v(code)/8) - 2*floor(v(code)/16)))
bup5 up5_src 0 v = v(vdd)*floor(v(code)/128)*(floor(v(code)/4) - 2*floor(v(code)/8))
bdn5 dn5_src 0 v = v(vdd)*(1-floor(v(code)/128))*(1-(floor(v(code)/4) - 2*floor(v(code)/8)))
bup6 up6_src 0 v = v(vdd)*floor(v(code)/128)*(floor(v(code)/2) - 2*floor(v(code)/4))
bdn6 dn6_src 0 v = v(vdd)*(1-floor(v(code)/128))*(1-(floor(v(code)/2) - 2*floor(v(code)/4)))
bup7 up7_src 0 v = v(vdd)*floor(v(code)/128)*(floor(v(code)) - 2*floor(v(code)/2))
bdn7 dn7_src 0 v = v(vdd)*(1-floor(v(code)/128))*(1-(floor(v(code)) - 2*floor(v(code)/2)))
bup8 up8_src 0 v = v(vdd)*floor(v(code)/128)
bdn8 dn8_src 0 v = v(vdd)*(1-floor(v(code)/128))
rup1 up1_src up1 1k
rdn1 dn1_src dn1 1k
rup2 up2_src up2 1k
rdn2 dn2_src dn2 1k
rup3 up3_src up3 1k
rdn3 dn3_src dn3 1k
rup4 up4_src up4 1k
rdn4 dn4_src dn4 1k
rup5 up5_src up5 1k
rdn5 dn5_src dn5 1k
rup6 up6_src up6 1k
rdn6 dn6_src dn6 1k
rup7 up7_src up7 1k
rdn7 dn7_src dn7 1k
rup8 up8_src up8 1k
rdn8 dn8_src dn8 1k

.control
set num_threads=1
save v(vcm) v(vrefh) v(vrefl) i(vprobe)
* the code sits half a step off the integers
dc vcode 0.5 255.5 1
let offset = 1000 * (v(vcm) - (v(vrefh) + v(vrefl)) / 2)
let drawn = 1e9 * i(vprobe)
let worst_offset = vecmax(abs(offset))
let worst_current = vecmax(abs(drawn))
let highest = vecmax(offset)
let lowest = vecmin(offset)
if length(offset) = 256
  echo "vcm_offset_worst_mv = $&worst_offset"
  echo "vcm_offset_high_mv = $&highest"
  echo "vcm_offset_low_mv = $&lowest"
  echo "vcm_current_worst_na = $&worst_current"
end
.endc
.end
