# keep the including makefile's default goal, wherever this file is included
RECODER_SAVED_GOAL := $(.DEFAULT_GOAL)

RECODER_DIR := build/recoder
RECODER_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RECODER_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
RECODER_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

.PHONY: recoder recoder-tb recoder-flow

recoder: $(RECODER_DIR)/vl_recoder.spice

# abc hangs without a terminal type or with a long TMPDIR
$(RECODER_DIR)/vl_recoder.v: rtl/vl_recoder.sv synth/vl_recoder.ys
	@mkdir -p $(@D)
	ln -sf $(RECODER_LIBERTY) $(RECODER_DIR)/liberty.lib
	TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l $(RECODER_DIR)/yosys.log -s synth/vl_recoder.ys
	@test -s $@

$(RECODER_DIR)/vl_recoder.spice: $(RECODER_DIR)/vl_recoder.v synth/netlist_to_spice.py
	$(PYTHON) synth/netlist_to_spice.py $< --top vl_recoder --cells $(RECODER_CELLS) -o $@

# rtl and gate netlist against the reference model; fails on any failure or reset unknown
recoder-tb: $(RECODER_DIR)/vl_recoder.v
	$(PYTHON) -m vigilladder.bench_recoder --strict

# placed and routed by the stock flow at the slow and fast corners, run folders in build/flow
RECODER_FLOW_REPORT := build/flow/reports/sky130hd/vl_recoder/base/6_corner_slack.rpt

recoder-flow: $(RECODER_FLOW_REPORT)

$(RECODER_FLOW_REPORT): rtl/vl_recoder.sv flow/recoder_flow.sh flow/config.mk flow/constraint.sdc flow/corner_slack.tcl
	flow/recoder_flow.sh
	@test -s $@

.DEFAULT_GOAL := $(RECODER_SAVED_GOAL)
