vigilladder differential output noise
.option sparse

vdd vdd 0 {vdd}
vrefht refh_src 0 {vrefh} ac 1
rrefh refh_src vrefh 1k
vreflt refl_src 0 {vrefl}
rrefl refl_src vrefl 1k
xbuffer vrefh vrefl vcm vdd 0 0 vl_vcm_buffer
xcore up1 up2 up3 up4 up5 up6 up7 up8 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ vrefh vcm vrefl outp outn vdd 0 vl_ladder_core
cloadp outp 0 2p
cloadn outn 0 2p
cvcm vcm 0 1p

* one unit alone with 2 pF, to show that the poly resistors make noise
vunit unit_src 0 0 ac 1
xunit unit_src unit 0 sky130_fd_pr__res_high_po_0p69 l=530
cunit unit 0 2p
vprobe probe 0 1
xprobe probe 0 0 sky130_fd_pr__res_high_po_0p69 l=530

vup1 up1 0 0
vup2 up2 0 0
vup3 up3 0 0
vup4 up4 0 0
vup5 up5 0 0
vup6 up6 0 0
vup7 up7 0 0
vup8 up8 0 0
vdn1 dn1 0 0
vdn2 dn2 0 0
vdn3 dn3 0 0
vdn4 dn4 0 0
vdn5 dn5 0 0
vdn6 dn6 0 0
vdn7 dn7 0 0
vdn8 dn8 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let unit_ohm = -1/i(vprobe)
echo "unit_resistor $&unit_ohm"
setplot const
let vd = op1.supply
noise v(unit) vunit dec 20 1 1meg
echo "unit_noise $&onoise_total"
destroy all
foreach code 0 64 127 128 191 255
  setplot const
  let code = $code
  let sign = floor(code/128)
  let bit6 = floor(code/64) - 2*floor(code/128)
  let bit5 = floor(code/32) - 2*floor(code/64)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter vup1 dc = vd*sign*bit6
  alter vdn1 dc = vd*(1-sign)*(1-bit6)
  alter vup2 dc = vd*sign*bit5
  alter vdn2 dc = vd*(1-sign)*(1-bit5)
  alter vup3 dc = vd*sign*bit4
  alter vdn3 dc = vd*(1-sign)*(1-bit4)
  alter vup4 dc = vd*sign*bit3
  alter vdn4 dc = vd*(1-sign)*(1-bit3)
  alter vup5 dc = vd*sign*bit2
  alter vdn5 dc = vd*(1-sign)*(1-bit2)
  alter vup6 dc = vd*sign*bit1
  alter vdn6 dc = vd*(1-sign)*(1-bit1)
  alter vup7 dc = vd*sign*bit0
  alter vdn7 dc = vd*(1-sign)*(1-bit0)
  alter vup8 dc = vd*sign
  alter vdn8 dc = vd*(1-sign)
  noise v(outp,outn) vrefht dec 20 1 1meg
  echo "output_noise $code $&onoise_total"
  setplot previous
  wrdata noise_code{$code}.txt onoise_spectrum
  destroy all
end
.endc
.end
