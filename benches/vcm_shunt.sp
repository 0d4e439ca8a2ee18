vcm shunt current against the ladders' dc draw from vcm
.include spice/vl_ladder_core_wires.spice

.subckt shunt_case vdd up1 up2 up3 up4 up5 up6 up7 up8 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
vrefh_src refh_src 0 {vrefh}
vrefl_src refl_src 0 {vrefl}
rrefh refh_src vrefh 1k
rrefl refl_src vrefl 1k
xbuf vrefh vrefl vcm vdd 0 vl_vcm_buffer
* probe: the current that the ladders draw from the buffer output
vprobe vcm vcm_core 0
xcore up1 up2 up3 up4 up5 up6 up7 up8 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ vrefh vcm_core vrefl outp outn vdd 0 vl_ladder_core_wired
.ends

vdd vdd 0 {vdd}

* park, then codes 42, 85, 170 and 213 as the recoder gives them
xpark vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 shunt_case
xc42 vdd 0 0 0 0 0 0 0 0 vdd 0 vdd 0 vdd 0 vdd vdd shunt_case
xc85 vdd 0 0 0 0 0 0 0 0 0 vdd 0 vdd 0 vdd 0 vdd shunt_case
xc170 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 0 0 0 0 0 0 0 shunt_case
xc213 vdd vdd 0 vdd 0 vdd 0 vdd vdd 0 0 0 0 0 0 0 0 shunt_case

.control
set num_threads=1
op
let shunt_min = 1
let ladder_max = 0
foreach case park c42 c85 c170 c213
  let shunt = @m.x{$case}.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
  let ladder = abs(i(v.x{$case}.vprobe))
  let shunt_min = min(shunt_min, shunt)
  let ladder_max = max(ladder_max, ladder)
  let shunt_na = 1e9 * shunt
  let ladder_na = 1e9 * i(v.x{$case}.vprobe)
  let offset_mv = 1000 * (v(x{$case}.vcm) - (v(x{$case}.vrefh) + v(x{$case}.vrefl)) / 2)
  echo "{$case}: shunt $&shunt_na nA, ladders draw $&ladder_na nA, offset $&offset_mv mV"
end
let shunt_min_na = 1e9 * shunt_min
let ladder_max_na = 1e9 * ladder_max
let ratio = shunt_min / ladder_max
echo "shunt_min_na = $&shunt_min_na"
echo "ladder_max_na = $&ladder_max_na"
echo "shunt_ratio = $&ratio"
.endc
.end
