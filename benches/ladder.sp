vigilladder ladder current against a complementary binary R-2R pair
.include benches/vl_binary_pair.spice
* KLU and 1 TOhm from every node to ground (about 1 nA in all on the reference, under 0.1% of the ladder's current):
* with the supply guard a point needs gmin stepping at almost every code, and these halve the bench's time
.option klu rshunt=1e12

vdd vdd 0 {vdd}

* ternary core, its own references
vrefht reft_h 0 {vrefh}
rrefht reft_h vrefh_t 1k
vreflt reft_l 0 {vrefl}
rreflt reft_l vrefl_t 1k
xbuffer buf_h buf_l vcm vdd 0 0 vl_vcm_buffer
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

* the code as one swept source, recoded into leg inputs for both ladders
vcode code 0 0
bsign sign 0 v = floor(v(code)/128)
bbit6 bit6 0 v = floor(v(code)/64) - 2*floor(v(code)/128)
bbit5 bit5 0 v = floor(v(code)/32) - 2*floor(v(code)/64)
bbit4 bit4 0 v = floor(v(code)/16) - 2*floor(v(code)/32)
bbit3 bit3 0 v = floor(v(code)/8) - 2*floor(v(code)/16)
bbit2 bit2 0 v = floor(v(code)/4) - 2*floor(v(code)/8)
bbit1 bit1 0 v = floor(v(code)/2) - 2*floor(v(code)/4)
bbit0 bit0 0 v = floor(v(code)) - 2*floor(v(code)/2)
bup1 up1 0 v = v(vdd)*v(sign)*v(bit6)
bdn1 dn1 0 v = v(vdd)*(1-v(sign))*(1-v(bit6))
bup2 up2 0 v = v(vdd)*v(sign)*v(bit5)
bdn2 dn2 0 v = v(vdd)*(1-v(sign))*(1-v(bit5))
bup3 up3 0 v = v(vdd)*v(sign)*v(bit4)
bdn3 dn3 0 v = v(vdd)*(1-v(sign))*(1-v(bit4))
bup4 up4 0 v = v(vdd)*v(sign)*v(bit3)
bdn4 dn4 0 v = v(vdd)*(1-v(sign))*(1-v(bit3))
bup5 up5 0 v = v(vdd)*v(sign)*v(bit2)
bdn5 dn5 0 v = v(vdd)*(1-v(sign))*(1-v(bit2))
bup6 up6 0 v = v(vdd)*v(sign)*v(bit1)
bdn6 dn6 0 v = v(vdd)*(1-v(sign))*(1-v(bit1))
bup7 up7 0 v = v(vdd)*v(sign)*v(bit0)
bdn7 dn7 0 v = v(vdd)*(1-v(sign))*(1-v(bit0))
bup8 up8 0 v = v(vdd)*v(sign)
bdn8 dn8 0 v = v(vdd)*(1-v(sign))
bb1 b1 0 v = v(vdd)*v(sign)
bnb1 nb1 0 v = v(vdd)*(1-v(sign))
bb2 b2 0 v = v(vdd)*v(bit6)
bnb2 nb2 0 v = v(vdd)*(1-v(bit6))
bb3 b3 0 v = v(vdd)*v(bit5)
bnb3 nb3 0 v = v(vdd)*(1-v(bit5))
bb4 b4 0 v = v(vdd)*v(bit4)
bnb4 nb4 0 v = v(vdd)*(1-v(bit4))
bb5 b5 0 v = v(vdd)*v(bit3)
bnb5 nb5 0 v = v(vdd)*(1-v(bit3))
bb6 b6 0 v = v(vdd)*v(bit2)
bnb6 nb6 0 v = v(vdd)*(1-v(bit2))
bb7 b7 0 v = v(vdd)*v(bit1)
bnb7 nb7 0 v = v(vdd)*(1-v(bit1))
bb8 b8 0 v = v(vdd)*v(bit0)
bnb8 nb8 0 v = v(vdd)*(1-v(bit0))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the code sits half a step off the integers
dc vcode 0.5 255.5 1
wrdata ladder.txt i(vrefht) i(vrefhn) v(outp_t) v(outn_t) v(outp_b) v(outn_b)
.endc
.end
