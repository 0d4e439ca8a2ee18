vigilladder start-up from the park state, both orders of supply and references
.option klu
* charges down to 0.1 fC count in the truncation error (default 10 fC), so that a step does not cross
* UPDATE's edge past the register flops' inner nodes: with the default, code 128 read 0 mV after code 127
* at ff_1v98_85 and 1.98 V (sim, extracted core)
.option chgtol=1e-16
.include spice/vigilladder.spice

.param t_supply=1u t_refs=21u ramp=10u supply_start=0 refs_start=0 reset_level=0 forced=0

vdd vdd_src 0 pwl(0 {supply_start} {t_supply} {supply_start} {t_supply+ramp} {vdd})
rdd vdd_src vdd 10
vrefh refh_src 0 pwl(0 {refs_start*vrefh} {t_refs} {refs_start*vrefh} {t_refs+ramp} {vrefh})
rrefh refh_src vrefh 1k
vrefl refl_src 0 pwl(0 {refs_start*vrefl} {t_refs} {refs_start*vrefl} {t_refs+ramp} {vrefl})
rrefl refl_src vrefl 1k
vreset reset_src 0 {reset_level*vdd}
rreset reset_src reset_n 1k
rlow low 0 1k
vpd pd_src 0 0
rpd pd_src pd 1k

xdut vdd 0 vrefh vrefl low low low low low low low low low reset_n pd
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ outp outn vcm vigilladder
cloadp outp 0 2p
cloadn outn 0 2p
cvcm vcm 0 1p

* leg 1's up and down flops, forced to 1 only in the third run
.ic v(xdut.xrecoder.xup_held_1.a_1108_47)={forced} v(xdut.xrecoder.xup_held_1.a_1283_21)=0 v(xdut.up1)={forced}
.ic v(xdut.xrecoder.xdn_held_1.a_1108_47)={forced} v(xdut.xrecoder.xdn_held_1.a_1283_21)=0 v(xdut.dn1)={forced}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vcm) v(vrefh) v(vrefl) v(vdd) v(vdd_src) v(refh_src) v(refl_src) v(xdut.xbuffer.x) v(xdut.up1) v(xdut.dn1) i(vrefh) i(vrefl)
* diffusions on the VCM side: the buffer's nodes in M1's well and the VDD well, and every net of the core
* (extracted names) with a diffusion in the VREFL p-well or a low-VT pfet's VREFH n-well
save v(xdut.xbuffer.y)
save v(xdut.xcore.sp1) v(xdut.xcore.sp2) v(xdut.xcore.sp3) v(xdut.xcore.sp4) v(xdut.xcore.sp5) v(xdut.xcore.sp6)
+ v(xdut.xcore.sp7) v(xdut.xcore.sp8) v(xdut.xcore.spt)
save v(xdut.xcore.sn1) v(xdut.xcore.sn2) v(xdut.xcore.sn3) v(xdut.xcore.sn4) v(xdut.xcore.sn5) v(xdut.xcore.sn6)
+ v(xdut.xcore.sn7) v(xdut.xcore.sn8) v(xdut.xcore.snt)
save v(xdut.xcore.tp1) v(xdut.xcore.tp2) v(xdut.xcore.tn1) v(xdut.xcore.tn2)
save v(xdut.xcore.xtp1_net1) v(xdut.xcore.xtp1_net2) v(xdut.xcore.xtp1_net3) v(xdut.xcore.xtp1_net4)
+ v(xdut.xcore.xtp1_net6) v(xdut.xcore.xtp1_net7) v(xdut.xcore.xtp1_net11)
save v(xdut.xcore.xtp2_net1) v(xdut.xcore.xtp2_net2) v(xdut.xcore.xtp2_net3) v(xdut.xcore.xtp2_net4)
+ v(xdut.xcore.xtp2_net6) v(xdut.xcore.xtp2_net7) v(xdut.xcore.xtp2_net11)
save v(xdut.xcore.xtn1_net1) v(xdut.xcore.xtn1_net2) v(xdut.xcore.xtn1_net3) v(xdut.xcore.xtn1_net4)
+ v(xdut.xcore.xtn1_net6) v(xdut.xcore.xtn1_net7) v(xdut.xcore.xtn1_net11)
save v(xdut.xcore.xtn2_net1) v(xdut.xcore.xtn2_net2) v(xdut.xcore.xtn2_net3) v(xdut.xcore.xtn2_net4)
+ v(xdut.xcore.xtn2_net6) v(xdut.xcore.xtn2_net7) v(xdut.xcore.xtn2_net11)
tran 50n 120u
wrdata startup_supply_first.txt v(vcm) v(vrefh) v(vrefl) v(vdd_src) v(refh_src) v(refl_src) v(xdut.xbuffer.x) i(vrefh)
let final_supply = v(vdd)[length(v(vdd)) - 1]
setplot const
let supply = tran1.final_supply
alterparam t_supply=21u
alterparam t_refs=1u
reset
tran 50n 120u
wrdata startup_references_first.txt v(vcm) v(vrefh) v(vrefl) v(vdd_src) v(refh_src) v(refl_src) v(xdut.xbuffer.x) i(vrefh)
wrdata startup_dead_junctions.txt v(vdd_src) v(refh_src) v(refl_src) v(vdd) v(vrefh) v(vrefl) v(vcm)
+ v(xdut.xbuffer.x) v(xdut.xbuffer.y)
+ v(xdut.xcore.sp1) v(xdut.xcore.sp2) v(xdut.xcore.sp3) v(xdut.xcore.sp4) v(xdut.xcore.sp5) v(xdut.xcore.sp6)
+ v(xdut.xcore.sp7) v(xdut.xcore.sp8) v(xdut.xcore.spt)
+ v(xdut.xcore.sn1) v(xdut.xcore.sn2) v(xdut.xcore.sn3) v(xdut.xcore.sn4) v(xdut.xcore.sn5) v(xdut.xcore.sn6)
+ v(xdut.xcore.sn7) v(xdut.xcore.sn8) v(xdut.xcore.snt)
+ v(xdut.xcore.tp1) v(xdut.xcore.tp2) v(xdut.xcore.tn1) v(xdut.xcore.tn2)
+ v(xdut.xcore.xtp1_net1) v(xdut.xcore.xtp1_net2) v(xdut.xcore.xtp1_net3) v(xdut.xcore.xtp1_net4)
+ v(xdut.xcore.xtp1_net6) v(xdut.xcore.xtp1_net7) v(xdut.xcore.xtp1_net11)
+ v(xdut.xcore.xtp2_net1) v(xdut.xcore.xtp2_net2) v(xdut.xcore.xtp2_net3) v(xdut.xcore.xtp2_net4)
+ v(xdut.xcore.xtp2_net6) v(xdut.xcore.xtp2_net7) v(xdut.xcore.xtp2_net11)
+ v(xdut.xcore.xtn1_net1) v(xdut.xcore.xtn1_net2) v(xdut.xcore.xtn1_net3) v(xdut.xcore.xtn1_net4)
+ v(xdut.xcore.xtn1_net6) v(xdut.xcore.xtn1_net7) v(xdut.xcore.xtn1_net11)
+ v(xdut.xcore.xtn2_net1) v(xdut.xcore.xtn2_net2) v(xdut.xcore.xtn2_net3) v(xdut.xcore.xtn2_net4)
+ v(xdut.xcore.xtn2_net6) v(xdut.xcore.xtn2_net7) v(xdut.xcore.xtn2_net11)
* supplies and references up from the start, RESET_N high, one flop pair at (1, 1)
alterparam supply_start=$&const.supply
alterparam refs_start=1
alterparam reset_level=1
alterparam forced=$&const.supply
reset
tran 10n 20u
wrdata startup_forced.txt v(xdut.up1) v(xdut.dn1) i(vrefh) i(vrefl) v(vdd)
.endc
.end
