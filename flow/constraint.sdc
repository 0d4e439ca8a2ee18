current_design vl_recoder

set period 20.0
set port_delay [expr {$period / 3.0}]

# each output drives an up pin and the mirrored dn pin, 14.3 and 11.0 fF by benches/switch_load.sp at ff_1v98_85,
# and the 10 fF wire estimate of spice/vigilladder.spice (pF)
set switch_load 0.036

create_clock -name update -period $period [get_ports update]

set_input_delay $port_delay -clock update [all_inputs -no_clocks]
set_output_delay $port_delay -clock update [all_outputs]
set_load $switch_load [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
