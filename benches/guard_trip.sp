vigilladder supply guard alone: trip points on a slow VDD ramp, and its own current

* VDD crosses the trip window at 0.4 mV/us, slow enough that the guard's few nanoamps keep up
.param top={max(vdd, 1.7)}
vdd vdd 0 pwl(0 1.2 100u 1.2 {100u+(top-1.2)/0.4e3} {top} {300u+(top-1.2)/0.4e3} {top}
+ {300u+2*(top-1.2)/0.4e3} 1.2 {400u+2*(top-1.2)/0.4e3} 1.2)
vrefh refh_src 0 {vrefh}
rrefh refh_src vrefh 1k

xguard vdd vrefh 0 vhigh vdd_ok vdd_gated vss_gated vl_supply_guard

* the loads that the switch row will put on the guard's outputs, estimated from a drawing of the core
* with the guard: the vhigh wells and gates, the vdd_ok strap, the gated driver supplies
cvhigh vhigh 0 40p
cok vdd_ok 0 0.3p
cgated vdd_gated 0 2p
csgated vss_gated 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vrefh) v(vhigh) v(vdd_ok) v(vdd_gated) v(vss_gated) v(xguard.cmp) v(xguard.vdd_low) i(vdd) i(vrefh)
tran 0.5u 4.4m 0 2u
wrdata guard_trip.txt v(vdd) v(vhigh) v(vdd_ok) v(vdd_gated) v(vss_gated) v(xguard.cmp) v(xguard.vdd_low) i(vdd) i(vrefh)
let top = vecmax(v(vdd))
meas tran t_top find time when v(vdd)=$&top rise=1
meas tran t_leave find time when v(vdd)=$&top fall=1
let t_from = t_leave - 100u
meas tran trip_rising find v(vdd) when v(vdd_ok)=0.75 rise=1
meas tran trip_falling find v(vdd) when v(vdd_ok)=0.75 fall=last
meas tran ok_vdd avg i(vdd) from=$&t_from to=$&t_leave
meas tran ok_vrefh avg i(vrefh) from=$&t_from to=$&t_leave
meas tran low_vdd avg i(vdd) from=20u to=90u
meas tran low_vrefh avg i(vrefh) from=20u to=90u
let ok_na = -(ok_vdd + ok_vrefh) * 1e9
let low_na = -(low_vdd + low_vrefh) * 1e9
let current_na = (ok_na + low_na + abs(ok_na - low_na)) / 2
echo "trip_rising_v = $&trip_rising"
echo "trip_falling_v = $&trip_falling"
let hysteresis = (trip_rising - trip_falling) * 1e3
echo "hysteresis_mv = $&hysteresis"
echo "guard_current_na = $&current_na"
.endc
.end
