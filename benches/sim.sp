vigilladder whole macro, stepped code pattern
.option klu
.include spice/vigilladder.spice
.include benches/sim_stimulus.spice

vdd vdd 0 {vdd}
vrefh refh_src 0 {vrefh}
rrefh refh_src vrefh 1k
vrefl refl_src 0 {vrefl}
rrefl refl_src vrefl 1k
vpd pd_src 0 0
rpd pd_src pd 1k

xdut vdd 0 vrefh vrefl code0 code1 code2 code3 code4 code5 code6 code7 update reset_n pd
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ outp outn vcm vigilladder

cloadp outp 0 2p
cloadn outn 0 2p
cvcm vcm 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(update) v(vcm) i(vdd) i(vrefh) i(vrefl)
tran 50n 316u
wrdata sim.txt v(outp) v(outn) v(update) v(vcm) i(vdd) i(vrefh) i(vrefl)
.endc
.end
