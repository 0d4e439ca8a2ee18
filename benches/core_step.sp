vl_ladder_core full-scale step, codes 0 and 255
.option klu

vdd vdd 0 {vdd}
vrefh_src refh_src 0 {vrefh}
rrefh refh_src vrefh 1k
vrefl_src refl_src 0 {vrefl}
rrefl refl_src vrefl 1k
* VCM through more than the VCM buffer's low-frequency output resistance at
* every corner (11.5 kOhm at ss_1v62_m40), so the row judges the drawn core alone
vvcm vcm_src 0 {(vrefh + vrefl) / 2}
rvcm vcm_src vcm 12k
cvcm vcm 0 1p

* code 0 until 2 us, 255 for a 30 us hold, then 0 for another
vup up_src 0 pwl(0 0 2u 0 2.0002u {vdd} 32u {vdd} 32.0002u 0)
vdn dn_src 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0 32u 0 32.0002u {vdd})

* every leg input from its own kit buffer
xbu1 up_src 0 0 vdd vdd up1 sky130_fd_sc_hd__buf_1
xbu2 up_src 0 0 vdd vdd up2 sky130_fd_sc_hd__buf_1
xbu3 up_src 0 0 vdd vdd up3 sky130_fd_sc_hd__buf_1
xbu4 up_src 0 0 vdd vdd up4 sky130_fd_sc_hd__buf_1
xbu5 up_src 0 0 vdd vdd up5 sky130_fd_sc_hd__buf_1
xbu6 up_src 0 0 vdd vdd up6 sky130_fd_sc_hd__buf_1
xbu7 up_src 0 0 vdd vdd up7 sky130_fd_sc_hd__buf_1
xbu8 up_src 0 0 vdd vdd up8 sky130_fd_sc_hd__buf_1
xbd1 dn_src 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_1
xbd2 dn_src 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_1
xbd3 dn_src 0 0 vdd vdd dn3 sky130_fd_sc_hd__buf_1
xbd4 dn_src 0 0 vdd vdd dn4 sky130_fd_sc_hd__buf_1
xbd5 dn_src 0 0 vdd vdd dn5 sky130_fd_sc_hd__buf_1
xbd6 dn_src 0 0 vdd vdd dn6 sky130_fd_sc_hd__buf_1
xbd7 dn_src 0 0 vdd vdd dn7 sky130_fd_sc_hd__buf_1
xbd8 dn_src 0 0 vdd vdd dn8 sky130_fd_sc_hd__buf_1

* trims at code 8
xcore up1 up2 up3 up4 up5 up6 up7 up8 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ vrefh vcm vrefl outp outn vdd 0 vl_ladder_core
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save v(outp) v(outn) v(up_src)
tran 10n 62u 0 20n
let diff = v(outp) - v(outn)
meas tran high find diff at=31.99u
meas tran low find diff at=61.99u
meas tran top max v(up_src)
let half = top / 2
meas tran edge_rise when v(up_src)=$&half rise=1
meas tran edge_fall when v(up_src)=$&half fall=1

* last exit from half an endpoint LSB of the value held at the end
let band = (high - low) / 255 / 2
let error_rise = abs(diff - high)
let error_fall = abs(diff - low)
meas tran last_rise when error_rise=$&band cross=last from=2u to=31.99u
meas tran last_fall when error_fall=$&band cross=last from=32u to=61.99u
let settle_rise_us = (last_rise - edge_rise) * 1e6
let settle_fall_us = (last_fall - edge_fall) * 1e6
let settle_us = settle_fall_us
if settle_rise_us > settle_fall_us
  let settle_us = settle_rise_us
end
let lsb_mv = (high - low) / 255 * 1e3
print lsb_mv settle_rise_us settle_fall_us settle_us
.endc
.end
