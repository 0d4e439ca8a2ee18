# keep the including makefile's default goal, wherever this file is included
RECODER_SAVED_GOAL := $(.DEFAULT_GOAL)

RECODER_DIR := build/recoder
RECODER_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RECODER_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
RECODER_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

.PHONY: recoder recoder-tb

recoder: $(RECODER_DIR)/vl_recoder.spice

# abc hangs without a terminal type or with a long TMPDIR
$(RECODER_DIR)/vl_recoder.v: rtl/vl_recoder.sv synth/vl_recoder.ys
	@mkdir -p $(@D)
	ln -sf $(RECODER_LIBERTY) $(RECODER_DIR)/liberty.lib
	TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l $(RECODER_DIR)/yosys.log -s synth/vl_recoder.ys
	@test -s $@

$(RECODER_DIR)/vl_recoder.spice: $(RECODER_DIR)/vl_recoder.v synth/netlist_to_spice.py
	$(PYTHON) synth/netlist_to_spice.py $< --top vl_recoder --cells $(RECODER_CELLS) -o $@

$(RECODER_DIR)/tb_rtl.vvp: tb/vl_recoder_tb.sv rtl/vl_recoder.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

$(RECODER_DIR)/tb_gates.vvp: tb/vl_recoder_tb.sv $(RECODER_DIR)/vl_recoder.v
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ \
		$(RECODER_MODELS)/primitives.v $(RECODER_MODELS)/sky130_fd_sc_hd.v $^

# the bench prints its counts and exits non-zero on any failure
recoder-tb: $(RECODER_DIR)/tb_rtl.vvp $(RECODER_DIR)/tb_gates.vvp
	$(VVP) -n $(RECODER_DIR)/tb_rtl.vvp
	$(VVP) -n $(RECODER_DIR)/tb_gates.vvp

.DEFAULT_GOAL := $(RECODER_SAVED_GOAL)
