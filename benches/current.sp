vigilladder whole macro, every code held until its static current settles
.option klu
* charges down to 0.1 fC count in the truncation error (default 10 fC), so that a step does not cross
* UPDATE's edge past the register flops' inner nodes: with the default, code 128 read 0 mV after code 127
* at ff_1v98_85 and 1.98 V (sim, extracted core)
.option chgtol=1e-16
.include spice/vigilladder.spice
.include benches/current_stimulus.spice
* gear integration: trapezoidal rings on I(VDD) between time points
.option method=gear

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
save v(update) v(vcm) v(vrefh) v(vrefl) i(vdd) i(vrefh) i(vrefl)
tran 200n 1092u
wrdata current.txt v(update) v(vcm) v(vrefh) v(vrefl) i(vdd) i(vrefh) i(vrefl)
.endc
.end
