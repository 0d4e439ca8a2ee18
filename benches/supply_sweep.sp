vigilladder slow supply ramps and a brown-out, parked and with a code held, and the supply-first order
.option klu
* gear integration: trapezoidal rings on the source currents between time points
.option method=gear
* 1 TOhm from every node to ground, a few picoamps a node, saves a quarter of Newton's iterations while
* the logic is below its threshold
.option rshunt=1e12
* the truncation error counts charges down to 0.1 fC: at the default 10 fC a flop's inner nodes (a few fF)
* were not counted, one step of a few nanoseconds crossed UPDATE's edge and the master latch took the
* wrong state, so code 0 was not loaded at ss_1v62_m40 and ff_1v98_85; and Newton's tolerance is ten
* times tighter: at the default, on the falling ramp at ff_1v98_85 one step cut to 11 ns settled with
* seven of the register's slave latches in the other state (no clock, an inner node at -1.7 V), a
* solution that the circuit cannot reach
.option chgtol=1e-16 reltol=1e-4
.include spice/vigilladder.spice

* run 0 holds code 0, run 1 code 255; run 2 brings VDD up with the references at 0 V and stays parked
.param run=0
.param code_level={run == 1} supply_first={run == 2}

* VDD moves at 2 mV/us and the references at 5 mV/us, slow enough that the currents are the static ones
.param rate=2e3 refs_rate=5e3 hold=100u
.param top={supply_first ? vdd : max(vdd, 1.98)} dip={supply_first ? vdd : 0.8}
.param rise_time={supply_first ? 20u : top/rate} refs_time={vrefh/refs_rate}

* VDD: up to the top, down to the corner's supply, a brown-out to dip and back, then down to 0 V
.param t_top={10u + rise_time} t_refs={t_top + 50u}
.param t_leave={t_top + hold + supply_first*(50u + refs_time)}
.param t_steady={t_leave + max((top - vdd)/rate, 1u)}
.param t_dip_start={t_steady + hold} dip_time={max((vdd - dip)/rate, 1u)}
.param t_back={t_dip_start + 2*dip_time} t_fall={t_back + hold}
.csparam t_end={t_fall + vdd/rate + 10u}
vdd vdd_src 0 pwl(0 0 10u 0 {t_top} {top} {t_leave} {top} {t_steady} {vdd} {t_dip_start} {vdd}
+ {t_dip_start + dip_time} {dip} {t_back} {vdd} {t_fall} {vdd} {t_fall + vdd/rate} 0)
rdd vdd_src vdd 10

* references up from the start, or from 0 V once VDD is up
vrefh refh_src 0 pwl(0 {(1 - supply_first)*vrefh} {t_refs} {(1 - supply_first)*vrefh} {t_refs + refs_time} {vrefh})
rrefh refh_src vrefh 1k
vrefl refl_src 0 pwl(0 {(1 - supply_first)*vrefl} {t_refs} {(1 - supply_first)*vrefl} {t_refs + refs_time} {vrefl})
rrefl refl_src vrefl 1k

* logic inputs at VDD's level, as the chip's own logic drives them through the brown-out;
* RESET_N released at the top and the code loaded 10 us later, except in the supply-first run;
* with 10 ns edges the kit's schematic flops (--schematic) dropped the code at UPDATE's falling edge
.param t_release={t_top + 40u} t_update={t_top + 50u} edge=100n
vreset_level reset_level 0 pwl(0 0 {t_release} 0 {t_release + edge} {1 - supply_first})
breset reset_src 0 v = v(vdd_src) * v(reset_level)
rreset reset_src reset_n 1k
vupdate_level update_level 0 pwl(0 0 {t_update} 0 {t_update + edge} {1 - supply_first} {t_update + 1u} {1 - supply_first}
+ {t_update + 1u + edge} 0)
bupdate update_src 0 v = v(vdd_src) * v(update_level)
rupdate update_src update 1k
bcode code_src 0 v = v(vdd_src) * {code_level}
rcode code_src code 1k
rpd pd 0 1k

xdut vdd 0 vrefh vrefl code code code code code code code code update reset_n pd
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ outp outn vcm vigilladder
cloadp outp 0 2p
cloadn outn 0 2p
cvcm vcm 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the guard's rail and output where the core holds a guard; a node that the core lacks is not saved
save v(vdd_src) v(vdd) v(vrefh) v(vrefl) v(vcm) v(outp) v(outn) v(update) v(reset_n) i(vrefh) i(vrefl) i(vdd)
+ v(xdut.xcore.vdd_ok) v(xdut.xcore.vhigh) v(xdut.xcore.vdd_gated) v(xdut.xcore.vss_gated) v(xdut.xcore.xguard.vdd_low)
+ v(xdut.up1) v(xdut.dn1) v(xdut.up2) v(xdut.dn2) v(xdut.up3) v(xdut.dn3) v(xdut.up4) v(xdut.dn4) v(xdut.up5) v(xdut.dn5) v(xdut.up6) v(xdut.dn6) v(xdut.up7) v(xdut.dn7) v(xdut.up8) v(xdut.dn8)
+ v(xdut.xcore.xsp3.gm) v(xdut.xcore.xsp3.gmb) v(xdut.xcore.xsp3.gh) v(xdut.xcore.xsp3.gl)

* a held code needs steps of 1 us: with 20 us steps the register's flops took the other state at
* VDD = 1.45 V, before the guard's trip, and the held currents moved by up to 3 uA with them
tran 1u $&t_end 0 1u
wrdata supply_sweep_code0.txt all

alterparam run=1
reset
tran 1u $&t_end 0 1u
wrdata supply_sweep_code255.txt all

alterparam run=2
reset
tran 1u $&t_end 0 20u
wrdata supply_sweep_supply_first.txt all
.endc
.end
