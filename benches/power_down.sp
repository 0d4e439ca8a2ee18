vigilladder power-down from a held code, and the wake-up
.option klu
* charges down to 0.1 fC count in the truncation error (default 10 fC), so that a step does not cross
* UPDATE's edge past the register flops' inner nodes: with the default, code 128 read 0 mV after code 127
* at ff_1v98_85 and 1.98 V (sim, extracted core)
.option chgtol=1e-16
* gear integration: trapezoidal rings on I(VDD) between time points
.option method=gear
.include spice/vigilladder.spice

* code 200 loaded at 5 us, PD high from 30 us for 300 us, then 100 us awake
vdd vdd 0 {vdd}
vrefh refh_src 0 {vrefh}
rrefh refh_src vrefh 1k
vrefl refl_src 0 {vrefl}
rrefl refl_src vrefl 1k
vreset reset_src 0 pwl(0 0 2u 0 2.001u {vdd})
rreset reset_src reset_n 1k
vupdate update_src 0 pwl(0 0 5u 0 5.001u {vdd} 5.1u {vdd} 5.101u 0)
rupdate update_src update 1k
vpd pd_src 0 pwl(0 0 30u 0 30.001u {vdd} 330u {vdd} 330.001u 0)
rpd pd_src pd 1k
vhigh high_src 0 {vdd}
rhigh high_src high 1k
rlow low 0 1k

* code 200 is 11001000
xdut vdd 0 vrefh vrefl low low low high low low high high update reset_n pd
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ outp outn vcm vigilladder
cloadp outp 0 2p
cloadn outn 0 2p
cvcm vcm 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vcm) v(pd) v(vrefh) v(vrefl) i(vdd) i(vrefh) i(vrefl)
+ v(xdut.xbuffer.x) v(xdut.xbuffer.mid) v(xdut.xbuffer.vg) v(xdut.xbuffer.nb)
tran 100n 430u
wrdata power_down.txt v(outp) v(outn) v(vcm) v(pd) v(vrefh) v(vrefl) i(vdd) i(vrefh) i(vrefl)
+ v(xdut.xbuffer.x) v(xdut.xbuffer.mid) v(xdut.xbuffer.vg) v(xdut.xbuffer.nb)
.endc
.end
