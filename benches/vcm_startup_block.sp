vcm buffer start-up with the ladder core at park, supply and references in both orders
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vrefh=1.5 vrefl=0.3

* xschem writes each leaf without its .subckt line
.subckt vl_vcm_buffer VREFH VREFL VCM VDD VSS
.include build/xschem/vl_vcm_buffer.spice
.ends
.subckt vl_switch3 UP DN OUT VREFH VCM VREFL VDD VSS
.include build/xschem/vl_switch3.spice
.ends
.subckt vl_trim4 A B T0 T1 T2 T3 VREFH VREFL VDD VSS
.include build/xschem/vl_trim4.spice
.ends
.include spice/vl_ladder_core.spice

.subckt start_case vcm vdd_src refh_src refl_src
rdd vdd_src vdd 10
rrefh refh_src vrefh 1k
rrefl refl_src vrefl 1k
xbuf vrefh vrefl vcm vdd 0 vl_vcm_buffer
xcore 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ vrefh vcm vrefl outp outn vdd 0 vl_ladder_core
cvcm vcm 0 1p
coutp outp 0 2p
coutn outn 0 2p
.ends

* supply first: supply 1 to 11 us, references 21 to 31 us
vdd_a vdd_a 0 pwl(0 0 1u 0 11u {vdd})
vrefh_a refh_a 0 pwl(0 0 21u 0 31u {vrefh})
vrefl_a refl_a 0 pwl(0 0 21u 0 31u {vrefl})
xa vcm_a vdd_a refh_a refl_a start_case

* references first: references 1 to 11 us, supply 21 to 31 us
vdd_b vdd_b 0 pwl(0 0 21u 0 31u {vdd})
vrefh_b refh_b 0 pwl(0 0 1u 0 11u {vrefh})
vrefl_b refl_b 0 pwl(0 0 1u 0 11u {vrefl})
xb vcm_b vdd_b refh_b refl_b start_case

.save v(vcm_a) v(vcm_b) v(xa.vrefh) v(xa.vrefl) v(xb.vrefh) v(xb.vrefl)

.control
set num_threads=1
tran 50n 150u 0 200n

* judged from the end of the supply ramp, as the whole-macro bench does
let error_a = abs(v(vcm_a) - (v(xa.vrefh) + v(xa.vrefl)) / 2)
let error_b = abs(v(vcm_b) - (v(xb.vrefh) + v(xb.vrefl)) / 2)
let final_a = error_a[length(error_a) - 1]
let final_b = error_b[length(error_b) - 1]
let leave_a = -1
let leave_b = -1
meas tran leave_a when error_a=0.02 cross=last from=11u
meas tran leave_b when error_b=0.02 cross=last from=31u

* no figure for a case that ends outside the band; no crossing after the ramp means it never left
if final_a < 0.02
  let settle_a = 1e6 * (leave_a - 11u)
  if leave_a < 0
    let settle_a = 0
  end
  echo "vcm_settle_supply_first_us = $&settle_a"
else
  echo "supply first: VCM ends $&final_a V from the midpoint, no figure"
end
if final_b < 0.02
  let settle_b = 1e6 * (leave_b - 31u)
  if leave_b < 0
    let settle_b = 0
  end
  echo "vcm_settle_references_first_us = $&settle_b"
else
  echo "references first: VCM ends $&final_b V from the midpoint, no figure"
end
.endc
.end
