export DESIGN_NAME = vl_recoder
export DESIGN_NICKNAME = vl_recoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(RECODER_ROOT)/rtl/vl_recoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RECODER_ROOT)/flow/constraint.sdc

# slow is the project's ss corner at -40 C; fast is the fastest view in the kit, so hold is judged at its worst
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 20
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.1

# the port buffers drive the switch inputs, so delay cells stay off them as in synth/vl_recoder.ys
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate*

export POST_FINAL_REPORT_TCL = $(RECODER_ROOT)/flow/corner_slack.tcl
