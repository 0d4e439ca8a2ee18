vigilladder whole macro, every code held until its static current settles
.option klu
* the default charge tolerance: counting charges down to 0.1 fC, as the sim deck does so that no step
* crosses UPDATE's edge past a flop's inner nodes, moved the average by under 0.1 % here (3.318 uA
* against 3.32 uA) and doubled the run to 77 CPU-minutes (clean-clone CI run of commit 4676249)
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
