* switch load: charge drawn by the up and dn pins of vl_switch3, for the recoder's set_load

vdd vdd 0 {vdd}
vrefh vrefh 0 {vrefh}
vrefl vrefl 0 {vrefl}
vcm vcm 0 0.9
xguard vdd vrefh 0 vhigh vdd_ok vdd_gated vss_gated vl_supply_guard

* up stepped with dn held low, then dn stepped with up held low
vup up 0 pwl(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0)
vlow low 0 0
xup up low upout vrefh vcm vrefl vdd 0 vhigh vdd_gated vss_gated vl_switch3
rup upout vcm 250k

vdn dn 0 pwl(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0)
vlow2 low2 0 0
xdn low2 dn dnout vrefh vcm vrefl vdd 0 vhigh vdd_gated vss_gated vl_switch3
rdn dnout vcm 250k

.control
set num_threads=1
tran 0.05n 500n

* charge over each edge, leakage taken out with the current just before it
meas tran uprise integ i(vup) from=99n to=200n
meas tran upfall integ i(vup) from=299n to=400n
meas tran upbase avg i(vup) from=80n to=99n
meas tran dnrise integ i(vdn) from=99n to=200n
meas tran dnfall integ i(vdn) from=299n to=400n
meas tran dnbase avg i(vdn) from=80n to=99n

let supply = v(vdd)[0]
let cuprise = -(uprise - upbase * 101n) / supply * 1e15
let cupfall = (upfall - upbase * 101n) / supply * 1e15
let cdnrise = -(dnrise - dnbase * 101n) / supply * 1e15
let cdnfall = (dnfall - dnbase * 101n) / supply * 1e15
let cup = (cuprise + cupfall + abs(cuprise - cupfall)) / 2
let cdn = (cdnrise + cdnfall + abs(cdnrise - cdnfall)) / 2
let pair = cup + cdn
echo "up_rise_ff = $&cuprise"
echo "up_fall_ff = $&cupfall"
echo "dn_rise_ff = $&cdnrise"
echo "dn_fall_ff = $&cdnfall"
echo "up_pin_ff = $&cup"
echo "dn_pin_ff = $&cdn"
echo "up_dn_pair_ff = $&pair"
.endc
.end
