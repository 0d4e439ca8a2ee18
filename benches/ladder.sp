vigilladder ladder current against a complementary binary R-2R pair
.include spice/vl_ladder_core.spice
.include benches/vl_binary_pair.spice
.option sparse

vdd vdd 0 {vdd}

* ternary core, its own references
vrefht reft_h 0 {vrefh}
rrefht reft_h vrefh_t 1k
vreflt reft_l 0 {vrefl}
rreflt reft_l vrefl_t 1k
xbuffer buf_h buf_l vcm vdd 0 vl_vcm_buffer
vrefhb buf_hs 0 {vrefh}
rrefhb buf_hs buf_h 1k
vreflb buf_ls 0 {vrefl}
rreflb buf_ls buf_l 1k
xcore up1 up2 up3 up4 up5 up6 up7 up8 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ vrefh_t vcm vrefl_t outp_t outn_t vdd 0 vl_ladder_core

* binary pair, its own references
vrefhn refb_h 0 {vrefh}
rrefhn refb_h vrefh_b 1k
vrefln refb_l 0 {vrefl}
rrefln refb_l vrefl_b 1k
xbinary b1 b2 b3 b4 b5 b6 b7 b8 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8
+ vrefh_b vcm vrefl_b outp_b outn_b vdd 0 vl_binary_pair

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
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0
vb8 b8 0 0
vnb1 nb1 0 0
vnb2 nb2 0 0
vnb3 nb3 0 0
vnb4 nb4 0 0
vnb5 nb5 0 0
vnb6 nb6 0 0
vnb7 nb7 0 0
vnb8 nb8 0 0

.control
set num_threads=1
op
let supply = v(vdd)
setplot const
let vd = op1.supply
let code = 0
while code < 256
  setplot const
  let sign = floor(code/128)
  let bit6 = floor(code/64) - 2*floor(code/128)
  let bit5 = floor(code/32) - 2*floor(code/64)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  * ternary legs: up when sign and bit, down when neither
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
  * binary legs, most significant first
  alter vb1 dc = vd*sign
  alter vnb1 dc = vd*(1-sign)
  alter vb2 dc = vd*bit6
  alter vnb2 dc = vd*(1-bit6)
  alter vb3 dc = vd*bit5
  alter vnb3 dc = vd*(1-bit5)
  alter vb4 dc = vd*bit4
  alter vnb4 dc = vd*(1-bit4)
  alter vb5 dc = vd*bit3
  alter vnb5 dc = vd*(1-bit3)
  alter vb6 dc = vd*bit2
  alter vnb6 dc = vd*(1-bit2)
  alter vb7 dc = vd*bit1
  alter vnb7 dc = vd*(1-bit1)
  alter vb8 dc = vd*bit0
  alter vnb8 dc = vd*(1-bit0)
  op
  let ternary = -i(vrefht)
  let binary = -i(vrefhn)
  let diff_t = v(outp_t) - v(outn_t)
  let diff_b = v(outp_b) - v(outn_b)
  echo "ladder $&const.code $&ternary $&binary $&diff_t $&diff_b"
  destroy all
  let const.code = const.code + 1
end
.endc
.end
