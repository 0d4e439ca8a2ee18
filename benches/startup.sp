vigilladder start-up from the park state, both orders of supply and references
.include spice/vigilladder.spice

.param t_supply=1u t_refs=21u ramp=10u

vdd vdd_src 0 pwl(0 0 {t_supply} 0 {t_supply+ramp} {vdd})
rdd vdd_src vdd 10
vrefh refh_src 0 pwl(0 0 {t_refs} 0 {t_refs+ramp} {vrefh})
rrefh refh_src vrefh 1k
vrefl refl_src 0 pwl(0 0 {t_refs} 0 {t_refs+ramp} {vrefl})
rrefl refl_src vrefl 1k
rlow low 0 1k

xdut vdd 0 vrefh vrefl low low low low low low low low low low
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ outp outn vcm vigilladder
cloadp outp 0 2p
cloadn outn 0 2p
cvcm vcm 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vcm) v(vrefh) v(vrefl) v(vdd)
tran 50n 120u
wrdata startup_supply_first.txt v(vcm) v(vrefh) v(vrefl) v(vdd)
alterparam t_supply=21u
alterparam t_refs=1u
reset
tran 50n 120u
wrdata startup_references_first.txt v(vcm) v(vrefh) v(vrefl) v(vdd)
.endc
.end
