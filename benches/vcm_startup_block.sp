vcm buffer start-up alone, supply and references in both orders
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* xschem writes the top level without its .subckt line
.subckt vl_vcm_buffer VREFH VREFL VCM VDD VSS
.include build/xschem/vl_vcm_buffer.spice
.ends

.subckt start_case vcm vdd_src refh_src refl_src
rrefh refh_src vrefh 1k
rrefl refl_src vrefl 1k
xbuf vrefh vrefl vcm vdd_src 0 vl_vcm_buffer
* ladder stand-in at park: switch and wiring capacitance, outputs through the legs
cvcm vcm 0 5.3p
rlegp vcm outp 250k
rlegn vcm outn 250k
coutp outp 0 2p
coutn outn 0 2p
.ends

* supply first: VDD ramps 1 to 11 us, references 21 to 31 us
vdd_a vdd_a 0 pwl(0 0 1u 0 11u 1.8)
vrefh_a refh_a 0 pwl(0 0 21u 0 31u 1.5)
vrefl_a refl_a 0 pwl(0 0 21u 0 31u 0.3)
xa vcm_a vdd_a refh_a refl_a start_case

* references first: references 1 to 11 us, VDD 21 to 31 us
vdd_b vdd_b 0 pwl(0 0 21u 0 31u 1.8)
vrefh_b refh_b 0 pwl(0 0 1u 0 11u 1.5)
vrefl_b refl_b 0 pwl(0 0 1u 0 11u 0.3)
xb vcm_b vdd_b refh_b refl_b start_case

.save v(vcm_a) v(vcm_b) v(xa.vrefh) v(xa.vrefl) v(xb.vrefh) v(xb.vrefl)

.control
set num_threads=1
tran 20n 150u 0 100n
let error_a = abs(v(vcm_a) - (v(xa.vrefh) + v(xa.vrefl)) / 2)
let error_b = abs(v(vcm_b) - (v(xb.vrefh) + v(xb.vrefl)) / 2)
let final_a = error_a[length(error_a) - 1]
let final_b = error_b[length(error_b) - 1]
meas tran leave_a when error_a=0.02 cross=last
meas tran leave_b when error_b=0.02 cross=last

* a case that ends outside the band prints no figure
if final_a < 0.02
  let settle_a = 1e6 * (leave_a - 31u)
  echo "vcm_settle_supply_first_us = $&settle_a"
else
  echo "supply first: VCM ends $&final_a V from the midpoint, no figure"
end
if final_b < 0.02
  let settle_b = 1e6 * (leave_b - 31u)
  echo "vcm_settle_references_first_us = $&settle_b"
else
  echo "references first: VCM ends $&final_b V from the midpoint, no figure"
end
.endc
.end
