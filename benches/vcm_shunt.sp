vcm shunt current against the ladders' dc draw from vcm

* leg k of the positive ladder is bit k-1 of each mask
.param up=0 dn=0

vdd vdd 0 {vdd}
vrefh_src refh_src 0 {vrefh}
vrefl_src refl_src 0 {vrefl}
rrefh refh_src vrefh 1k
rrefl refl_src vrefl 1k
xbuf vrefh vrefl vcm vdd 0 0 vl_vcm_buffer
* probe: the current that the ladders draw from the buffer output
vprobe vcm vcm_core 0
xcore up1 up2 up3 up4 up5 up6 up7 up8 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ vrefh vcm_core vrefl outp outn vdd 0 vl_ladder_core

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

* One die takes every code in turn: separate instances would each draw their own mismatch.
* Codes: park, 42 (dn 213), 85 (dn 170), 170 (up 170), 213 (up 213).
.control
set num_threads=1
op
let shunt = @m.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let ladder = i(vprobe)
let offset = 1000 * (v(vcm) - (v(vrefh) + v(vrefl)) / 2)
echo "park: shunt $&shunt A, ladders draw $&ladder A, offset $&offset mV"

alterparam dn=213
reset
op
let shunt = @m.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let ladder = i(vprobe)
let offset = 1000 * (v(vcm) - (v(vrefh) + v(vrefl)) / 2)
echo "c42: shunt $&shunt A, ladders draw $&ladder A, offset $&offset mV"

alterparam dn=170
reset
op
let shunt = @m.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let ladder = i(vprobe)
let offset = 1000 * (v(vcm) - (v(vrefh) + v(vrefl)) / 2)
echo "c85: shunt $&shunt A, ladders draw $&ladder A, offset $&offset mV"

alterparam dn=0
alterparam up=170
reset
op
let shunt = @m.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let ladder = i(vprobe)
let offset = 1000 * (v(vcm) - (v(vrefh) + v(vrefl)) / 2)
echo "c170: shunt $&shunt A, ladders draw $&ladder A, offset $&offset mV"

alterparam up=213
reset
op
let shunt = @m.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let ladder = i(vprobe)
let offset = 1000 * (v(vcm) - (v(vrefh) + v(vrefl)) / 2)
echo "c213: shunt $&shunt A, ladders draw $&ladder A, offset $&offset mV"

setplot const
let shunt_least = min(min(min(op1.shunt, op2.shunt), min(op3.shunt, op4.shunt)), op5.shunt)
let ladder_most = max(max(max(abs(op1.ladder), abs(op2.ladder)), max(abs(op3.ladder), abs(op4.ladder))), abs(op5.ladder))
let shunt_min_na = 1e9 * shunt_least
let ladder_max_na = 1e9 * ladder_most
let ratio = shunt_least / ladder_most
echo "shunt_min_na = $&shunt_min_na"
echo "ladder_max_na = $&ladder_max_na"
echo "shunt_ratio = $&ratio"
.endc
.end
