* switch bench: vl_switch3 alone and followed by vl_trim4

.param rdrive=1k

* references, supply and logic drive
vdd vdd 0 {vdd}
vrefh vrefh 0 {vrefh}
vrefl vrefl 0 {vrefl}
vcm vcm 0 0.9
vup uplevel 0 0
vdn dnlevel 0 0
rup uplevel up {rdrive}
rdn dnlevel dn {rdrive}

* the supply guard that feeds the switch row's rail and driver supplies in the core
xguard vdd vrefh 0 vhigh vdd_ok vdd_gated vss_gated vl_supply_guard

* static paths, each fed the probe current at its far end
.subckt trimmed a b up dn vcm vrefh vrefl vdd vhigh vdd_gated vss_gated params: code=8
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}
xs up dn a vrefh vcm vrefl vdd 0 vhigh vdd_gated vss_gated vl_switch3
xt a b t0 t1 t2 t3 vrefh vrefl vdd 0 vl_trim4
.ends

iset 0 probe dc 0 ac 1
vsense probe 0 0
xsw up dn sw vrefh vcm vrefl vdd 0 vhigh vdd_gated vss_gated vl_switch3
fsw 0 sw vsense 1
xc0 c0a c0b up dn vcm vrefh vrefl vdd vhigh vdd_gated vss_gated trimmed code=0
xc8 c8a c8b up dn vcm vrefh vrefl vdd vhigh vdd_gated vss_gated trimmed code=8
xc15 c15a c15b up dn vcm vrefh vrefl vdd vhigh vdd_gated vss_gated trimmed code=15
fc0 0 c0b vsense 1
fc8 0 c8b vsense 1
fc15 0 c15b vsense 1

* trim path whose code is stepped through all 16 values
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
xks up dn ka vrefh vcm vrefl vdd 0 vhigh vdd_gated vss_gated vl_switch3
xkt ka kb k0 k1 k2 k3 vrefh vrefl vdd 0 vl_trim4
fk 0 kb vsense 1

* reference 2R
vr2 r2top 0 {vrefh}
xr2a r2top r2mid 0 sky130_fd_pr__res_high_po_0p69 l=530
xr2b r2mid vrefl 0 sky130_fd_pr__res_high_po_0p69 l=530

* break-before-make cell, 0.3 ns edges through the drive resistance
vddt vddt 0 {vdd}
xguardt vddt vrefh 0 vhight vdd_okt vdd_gatedt vss_gatedt vl_supply_guard
vupt upsrc 0 pwl(0 0 100n 0 100.3n {vdd} 200n {vdd} 200.3n 0 500n 0 500.3n {vdd} 600n {vdd} 600.3n 0
+ 700n 0 700.3n {vdd} 800n {vdd} 800.3n 0)
vdnt dnsrc 0 pwl(0 0 300n 0 300.3n {vdd} 400n {vdd} 400.3n 0 600n 0 600.3n {vdd} 700n {vdd} 700.3n 0)
rupt upsrc upt {rdrive}
rdnt dnsrc dnt {rdrive}
xbbm upt dnt legt vrefh vcm vrefl vddt 0 vhight vdd_gatedt vss_gatedt vl_switch3
xlega legt legm 0 sky130_fd_pr__res_high_po_0p69 l=530
xlegb legm vcm 0 sky130_fd_pr__res_high_po_0p69 l=530

* both inputs set, on its own references so their current can be read
vbothh bothh 0 {vrefh}
vbothl bothl 0 {vrefl}
rbothup vddt bothup {rdrive}
rbothdn vddt bothdn {rdrive}
xboth bothup bothdn bothout bothh vcm bothl vddt 0 vhight vdd_gatedt vss_gatedt vl_switch3

* reference leakage, each cell on its own VREFH source with its leg open or held
.subckt leaky up dn vcm vrefl vdd vhigh vdd_gated vss_gated
vown own 0 {vrefh}
xs up dn open own vcm vrefl vdd 0 vhigh vdd_gated vss_gated vl_switch3
.ends
.subckt leakytrim vrefl vdd params: code=0 level=0.3
vown own 0 {vrefh}
vlevel held 0 {level}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}
xt held open t0 t1 t2 t3 own vrefl vdd 0 vl_trim4
.ends
xleakh vddt 0 vcm vrefl vddt vhight vdd_gatedt vss_gatedt leaky
xleakl 0 vddt vcm vrefl vddt vhight vdd_gatedt vss_gatedt leaky
xleakm 0 0 vcm vrefl vddt vhight vdd_gatedt vss_gatedt leaky
xleakb vddt vddt vcm vrefl vddt vhight vdd_gatedt vss_gatedt leaky
* a leg held at the VREFH level is itself fed from VREFH, so its source counts too
xleakth0 vrefl vddt leakytrim code=0 level={vrefh}
xleakth15 vrefl vddt leakytrim code=15 level={vrefh}
xleaktm0 vrefl vddt leakytrim code=0 level=0.9
xleaktm15 vrefl vddt leakytrim code=15 level=0.9
xleaktl0 vrefl vddt leakytrim code=0 level={vrefl}
xleaktl15 vrefl vddt leakytrim code=15 level={vrefl}

* references up with VDD at 0 V: one switch and its trim with a guard of its own, every input low
vdeadsrc deadsrc 0 0
rdead deadsrc deadvdd 1k
vdeadh deadhsrc 0 {vrefh}
rdeadh deadhsrc deadh 1k
vdeadl deadlsrc 0 {vrefl}
rdeadl deadlsrc deadl 1k
rdeadcm deadcm deadvdd 10k
rdeadin deadvdd deadin {rdrive}
xdeadguard deadvdd deadh 0 deadvhigh deadok deadvddg deadvssg vl_supply_guard
xdeads deadin deadin deada deadh deadcm deadl deadvdd 0 deadvhigh deadvddg deadvssg vl_switch3
xdeadt deada deadb deadin deadin deadin deadin deadh deadl deadvdd 0 vl_trim4
xdeadra deadb deadrm 0 sky130_fd_pr__res_high_po_0p69 l=530
xdeadrb deadrm deadcm 0 sky130_fd_pr__res_high_po_0p69 l=530

.save v(vdd) i(vdd) v(vrefh) v(vrefl) v(vcm) v(sw) v(c0b) v(c8a) v(c8b) v(c15b) i(vr2)
.save v(legt) v(xbbm.gh) v(xbbm.gl) v(xbbm.gm) v(xbbm.gmb) i(vddt) i(vbothh) v(ka) v(kb)
.save i(v.xleakh.vown) i(v.xleakl.vown) i(v.xleakm.vown) i(v.xleakb.vown)
.save i(v.xleakth0.vown) i(v.xleakth15.vown) i(v.xleaktl0.vown) i(v.xleaktl15.vown)
.save i(v.xleaktm0.vown) i(v.xleaktm15.vown) i(v.xleakth0.vlevel) i(v.xleakth15.vlevel)
.save i(vdeadh) v(deadvdd) v(deadh) v(deadl) v(deadcm) v(deadin) v(deada) v(deadb)
.save v(xdeads.upb) v(xdeads.dnb) v(xdeads.x) v(xdeads.gm) v(xdeads.gl) v(deadvhigh)
.save v(deadok) v(deadvddg) v(deadvssg) v(xdeads.gmb) v(xdeads.gh)
.save v(xdeadt.tb0) v(xdeadt.tb1) v(xdeadt.tb2) v(xdeadt.tb3)

.control
set num_threads=1

* gaps between one path leaving and the next conducting; a gate counts as on
* from 0.25 V of overdrive against the lower (nfet) or higher (pfet) terminal,
* which is below every threshold here, so the gap reads short
tran 0.25n 1000n

let hon = v(vrefh) - v(xbbm.gh) - 0.25
let lon = v(xbbm.gl) - v(vrefl) - 0.25
let nlow = (v(legt) + v(vcm) - abs(v(legt) - v(vcm))) / 2
let phigh = (v(legt) + v(vcm) + abs(v(legt) - v(vcm))) / 2
let mn = v(xbbm.gm) - nlow - 0.25
let mp = phigh - v(xbbm.gmb) - 0.25
let mon = (mn + mp + abs(mn - mp)) / 2
meas tran off1 when mon=0 fall=1 from=100n to=200n
meas tran on1 when hon=0 rise=1 from=100n to=200n
meas tran off2 when hon=0 fall=1 from=200n to=300n
meas tran on2 when mon=0 rise=1 from=200n to=300n
meas tran off3 when mon=0 fall=1 from=300n to=400n
meas tran on3 when lon=0 rise=1 from=300n to=400n
meas tran off4 when lon=0 fall=1 from=400n to=500n
meas tran on4 when mon=0 rise=1 from=400n to=500n
meas tran off5 when hon=0 fall=1 from=600n to=700n
meas tran on5 when lon=0 rise=1 from=600n to=700n
meas tran off6 when lon=0 fall=1 from=700n to=800n
meas tran on6 when hon=0 rise=1 from=700n to=800n
meas tran idle avg i(vddt) from=950n to=1000n
meas tran pathsidle avg i(vdd) from=950n to=1000n
meas tran bothleak avg i(vbothh) from=950n to=1000n
meas tran leakh avg i(v.xleakh.vown) from=950n to=1000n
meas tran leakl avg i(v.xleakl.vown) from=950n to=1000n
meas tran leakm avg i(v.xleakm.vown) from=950n to=1000n
meas tran leakb avg i(v.xleakb.vown) from=950n to=1000n
meas tran leakth0 avg i(v.xleakth0.vown) from=950n to=1000n
meas tran levelth0 avg i(v.xleakth0.vlevel) from=950n to=1000n
meas tran leakth15 avg i(v.xleakth15.vown) from=950n to=1000n
meas tran levelth15 avg i(v.xleakth15.vlevel) from=950n to=1000n
meas tran leaktm0 avg i(v.xleaktm0.vown) from=950n to=1000n
meas tran leaktm15 avg i(v.xleaktm15.vown) from=950n to=1000n
meas tran leaktl0 avg i(v.xleaktl0.vown) from=950n to=1000n
meas tran leaktl15 avg i(v.xleaktl15.vown) from=950n to=1000n
meas tran dead avg i(vdeadh) from=950n to=1000n
meas tran deadrail avg v(deadvdd) from=950n to=1000n
let vddwell = v(xdeads.upb)
foreach node v(xdeads.dnb) v(xdeads.x) v(xdeads.gm) v(xdeads.gl) v(deadin) v(xdeadt.tb0) v(xdeadt.tb1) v(xdeadt.tb2) v(xdeadt.tb3) v(deadvdd) v(deadok) v(deadvddg)
  let vddwell = (vddwell + $node + abs(vddwell - $node)) / 2
end
let highwell = v(deadvdd)
foreach node v(deadh) v(deadvssg) v(xdeads.gmb) v(xdeads.gh)
  let highwell = (highwell + $node + abs(highwell - $node)) / 2
end
let refwell = (v(deada) + v(deadcm) + abs(v(deada) - v(deadcm))) / 2
let refwell = (refwell + v(deadb) + abs(refwell - v(deadb))) / 2
let pwell = (v(deada) + v(deadcm) - abs(v(deada) - v(deadcm))) / 2
let pwell = (pwell + v(deadb) - abs(pwell - v(deadb))) / 2
let fwdvdd = vddwell - v(deadvdd)
let fwdhigh = highwell - v(deadvhigh)
let fwdref = refwell - v(deadh)
let fwdpwell = v(deadl) - pwell
meas tran fwdvddmax max fwdvdd from=950n to=1000n
meas tran fwdhighmax max fwdhigh from=950n to=1000n
meas tran fwdrefmax max fwdref from=950n to=1000n
meas tran fwdpwellmax max fwdpwell from=950n to=1000n

* a measure that fails leaves its gap at the negative start value
let gaps = vector(6) * 0 - 1
let gaps[0] = on1 - off1
let gaps[1] = on2 - off2
let gaps[2] = on3 - off3
let gaps[3] = on4 - off4
let gaps[4] = on5 - off5
let gaps[5] = on6 - off6
let bbmmin = vecmin(gaps) * 1e9
let bbmmax = vecmax(gaps) * 1e9
let idlena = -idle * 1e9
let pathsna = -pathsidle * 1e9
let bothna = -bothleak * 1e9

if vecmin(gaps) > 0
  echo "bbm_min_ns = $&bbmmin"
  echo "bbm_max_ns = $&bbmmax"
end

* a failed meas reads exactly 0, and every source here delivers some current
if idle < 0
  echo "switch_idle_na = $&idlena"
end
if pathsidle < 0
  echo "paths_idle_na = $&pathsna"
end
if bothleak < 0
  echo "both_set_leak_na = $&bothna"
end

* reference leakage: current delivered by each cell's own VREFH sources, worst
* static state; a failed meas reads exactly 0
let switchleak = vector(4)
let switchleak[0] = -leakh
let switchleak[1] = -leakl
let switchleak[2] = -leakm
let switchleak[3] = -leakb
let trimleak = vector(6)
let trimleak[0] = -leakth0 - levelth0
let trimleak[1] = -leakth15 - levelth15
let trimleak[2] = -leaktm0
let trimleak[3] = -leaktm15
let trimleak[4] = -leaktl0
let trimleak[5] = -leaktl15
let switchna = vecmax(switchleak) * 1e9
let trimna = vecmax(trimleak) * 1e9
let leakna = (switchna + trimna + abs(switchna - trimna)) / 2
if vecmin(abs(switchleak)) > 0
  if vecmin(abs(trimleak)) > 0
    echo "switch_vrefh_leak_na = $&switchna"
    echo "trim_vrefh_leak_na = $&trimna"
    echo "vrefh_leak_na = $&leakna"
  end
end
let deadua = -dead * 1e6
let deadmv = deadrail * 1e3
if dead < 0
  echo "vrefh_dead_vdd_ua = $&deadua"
  echo "dead_vdd_rail_mv = $&deadmv"
end

* forward bias of the unpowered cells' junctions, the guard's among them: p+ diffusions against the VDD, vhigh
* and VREFH wells, and the VREFL p-well against its n+ diffusions. VCM is tied to the dead
* rail here, lower than the macro holds it (startup prints the macro's own figure).
let forward = vector(4)
let forward[0] = fwdvddmax
let forward[1] = fwdhighmax
let forward[2] = fwdrefmax
let forward[3] = fwdpwellmax
let forwardmv = vecmax(forward) * 1e3
if abs(fwdpwellmax) > 0
  echo "dead_forward_bias_tied_vcm_mv = $&forwardmv"
end
print switchleak trimleak gaps forward

let supply = v(vdd)[0]
set supplyv = "$&supply"

* on-resistance: the static paths in six states, each read as the small-signal
* impedance at 1 Hz, so the operating point's tolerance does not enter
* columns: vrefh, vrefl, vcm 0.88, 0.90, 0.92, both inputs set at 0.90
destroy all
op
let r = (v(vrefh) - v(vrefl)) / i(vr2)
set r2v = "$&r"
destroy all
setplot const
let upstates = vector(6)
let dnstates = vector(6)
let vcmstates = vector(6)
compose upstates values 1 0 0 0 0 1
compose dnstates values 0 1 0 0 0 1
compose vcmstates values 0.9 0.9 0.88 0.9 0.92 0.9
let rsw = vector(6)
let rc0 = vector(6)
let rc8 = vector(6)
let rc15 = vector(6)
let rtrim8 = vector(6)
let k = 0
while k < 6
  let value = upstates[k] * $supplyv
  alter vup dc = $&value
  let value = dnstates[k] * $supplyv
  alter vdn dc = $&value
  let value = vcmstates[k]
  alter vcm dc = $&value
  destroy all
  ac lin 1 1 1
  let r = real(v(sw))
  set rswv = "$&r"
  let r = real(v(c0b))
  set rc0v = "$&r"
  let r = real(v(c8b))
  set rc8v = "$&r"
  let r = real(v(c15b))
  set rc15v = "$&r"
  let r = real(v(c8b) - v(c8a))
  set rtrim8v = "$&r"
  setplot const
  let rsw[k] = $rswv
  let rc0[k] = $rc0v
  let rc8[k] = $rc8v
  let rc15[k] = $rc15v
  let rtrim8[k] = $rtrim8v
  let k = k + 1
end
let r2 = abs($r2v)

* every trim code at each level: VREFH, VREFL, then VCM
let codes = vector(48) * 0 - 1
let levelup = vector(3)
let leveldn = vector(3)
compose levelup values 1 0 0
compose leveldn values 0 1 0
alter vcm dc = 0.9
let level = 0
while level < 3
  let value = levelup[level] * $supplyv
  alter vup dc = $&value
  let value = leveldn[level] * $supplyv
  alter vdn dc = $&value
  let k = 0
  while k < 16
    let value = $supplyv * (k - 2 * floor(k / 2))
    alter vk0 dc = $&value
    let value = $supplyv * (floor(k / 2) - 2 * floor(k / 4))
    alter vk1 dc = $&value
    let value = $supplyv * (floor(k / 4) - 2 * floor(k / 8))
    alter vk2 dc = $&value
    let value = $supplyv * floor(k / 8)
    alter vk3 dc = $&value
    destroy all
    ac lin 1 1 1
    let r = real(v(kb))
    set rcodev = "$&r"
    setplot const
    let index = 16 * level + k
    let codes[index] = $rcodev
    let k = k + 1
  end
  let level = level + 1
end
let stepsh = codes[1,15] - codes[0,14]
let stepsl = codes[17,31] - codes[16,30]
let stepsm = codes[33,47] - codes[32,46]
let stepmin = vecmin(stepsh)
let stepmin = (stepmin + vecmin(stepsl) - abs(stepmin - vecmin(stepsl))) / 2
let stepmin = (stepmin + vecmin(stepsm) - abs(stepmin - vecmin(stepsm))) / 2
let stepmax = vecmax(stepsh)
let stepmax = (stepmax + vecmax(stepsl) + abs(stepmax - vecmax(stepsl))) / 2
let stepmax = (stepmax + vecmax(stepsm) + abs(stepmax - vecmax(stepsm))) / 2

* spread between levels at every trim code, vcm at 0.90
let codehigh = codes[0,15]
let codelow = codes[16,31]
let codemid = codes[32,47]
let top = (codehigh + codelow + abs(codehigh - codelow)) / 2
let top = (top + codemid + abs(top - codemid)) / 2
let bottom = (codehigh + codelow - abs(codehigh - codelow)) / 2
let bottom = (bottom + codemid - abs(bottom - codemid)) / 2
let codespread = vecmax(top - bottom)

* spread between levels per vcm column, worst over the four paths and the code sweep
let worst = 0
let paths = 0
foreach path rsw rc0 rc8 rc15
  let data = $path
  let high = data[0]
  let low = data[1]
  let mid = data[2,5]
  let top = (high + low + abs(high - low)) / 2
  let top = (top + mid + abs(top - mid)) / 2
  let bottom = (high + low - abs(high - low)) / 2
  let bottom = (bottom + mid - abs(bottom - mid)) / 2
  let spread = vecmax(top - bottom)
  let worst = (worst + spread + abs(worst - spread)) / 2
  if vecmin(data) > 1
    if vecmax(data) < 1e5
      let paths = paths + 1
    end
  end
end

let worst = (worst + codespread + abs(worst - codespread)) / 2

* the switch alone, as in the legs without a trim
let high = rsw[0]
let low = rsw[1]
let mid = rsw[2,4]
let top = (high + low + abs(high - low)) / 2
let top = (top + mid + abs(top - mid)) / 2
let bottom = (high + low - abs(high - low)) / 2
let bottom = (bottom + mid - abs(bottom - mid)) / 2
let switchspread = vecmax(top - bottom)

let ronh = rsw[0]
let ronm = rsw[3]
let ronl = rsw[1]
let trim8 = rtrim8[3]
let trim8h = rtrim8[0]
let trim8l = rtrim8[1]
let step = (rc15[3] - rc0[3]) / 15
let trimswitch = vecmax(rtrim8) - 8 * step
let mismatch = 100 * worst / r2
echo "ron_vrefh_ohm = $&ronh"
echo "ron_vcm_ohm = $&ronm"
echo "ron_vrefl_ohm = $&ronl"
let ronmax = vecmax(rsw)
echo "ron_max_ohm = $&ronmax"
echo "trim8_ohm = $&trim8"
echo "trim8_vrefh_ohm = $&trim8h"
echo "trim8_vrefl_ohm = $&trim8l"
echo "trim_step_ohm = $&step"
echo "trim_switch_ohm = $&trimswitch"
echo "r2_ohm = $&r2"
let bothset = rsw[5]
echo "both_set_ohm = $&bothset"
if vecmin(codes) > 10
  echo "trim_step_min_ohm = $&stepmin"
  echo "trim_step_max_ohm = $&stepmax"
  let codespreadpct = 100 * codespread / r2
  echo "trim_level_spread_pct = $&codespreadpct"
end
print rsw rc0 rc8 rc15 rtrim8 codes

* a path that reads open, shorted or unsolved leaves the figure out
if paths = 4
  if r2 > 1e5
    echo "ron_mismatch_pct = $&mismatch"
    let switchmismatch = 100 * switchspread / r2
    echo "switch_mismatch_pct = $&switchmismatch"
  end
end
.endc

.end
