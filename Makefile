CORNER ?= tt_1v80_27
SEEDS ?= 40
PYTHON ?= python3
CONFIG := signoff/vigilladder.toml
export TMPDIR ?= /tmp

LEAVES := vl_switch3 vl_trim4 vl_vcm_buffer vl_supply_guard
LEAF_NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: signoff FORCE all setup netlist schematics sim mc model crossings trim generated test clean layout layout-png datasheet

include synth/Makefile.inc

all: setup netlist recoder layout build/extracted/vl_ladder_core_merged.spice

# python packages that the measurements and tests import
setup: build/.setup
build/.setup:
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest
	@touch $@

netlist: $(LEAF_NETLISTS)

# xschem needs a writable ~/.xschem; CI runs with an empty HOME
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

# pictures of the leaves; xschem draws a PNG only through an X server, so a virtual one is started
schematics: $(LEAVES:%=build/schematics/%.png)

build/schematics/%.png: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xvfb-run -a -s '-screen 0 1920x1200x24' xschem --rcfile xschem/xschemrc \
	  --tcl 'set dark_colorscheme 0; set undo_type memory' \
	  --command 'xschem zoom_full; xschem print png $(abspath $@) 3200 1400; xschem exit closewindow force' $<
	@test -s $@

# ladder core layout, and the schematic that LVS holds it to
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vl_ladder_core.gds build/layout/vl_ladder_core.spice

build/layout/vl_ladder_core.gds: layout/vl_ladder_core.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vl_ladder_core.tcl </dev/null >magic.log 2>&1
	@test -s $@

# xschem writes a leaf's ports as a comment; the core's schematic needs them as subcircuits
build/layout/vl_ladder_core.spice: build/xschem/vl_switch3.spice build/xschem/vl_trim4.spice build/xschem/vl_supply_guard.spice spice/vl_ladder_core.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(filter build/xschem/%,$^) >$@
	cat spice/vl_ladder_core.spice >>$@

# a picture of the drawn core for the documents
PYTHON_EXE ?= python3

# Magic's extraction of the core with each transistor's fingers merged, which the benches simulate
build/extracted/vl_ladder_core_merged.spice: build/layout/vl_ladder_core.gds build/layout/vl_ladder_core.spice scripts/merge_fingers.py
	signoff extract signoff/vl_ladder_core.toml vl_ladder_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/vl_ladder_core.spice $@

layout-png: doc/plots/vl_ladder_core_layout.png

doc/plots/vl_ladder_core_layout.png: build/layout/vl_ladder_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@ 1400

# the datasheet from the last sign-off runs and the model's output; it runs no bench
datasheet: build/.setup-plots layout-png schematics
	$(PYTHON) scripts/datasheet.py

build/.setup-plots:
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib pillow
	@touch $@

GENERATED := spice/vl_ladder_core.spice benches/vl_binary_pair.spice benches/sim_stimulus.spice benches/current_stimulus.spice

sim: all
	signoff sim $(CONFIG) sim --corner $(CORNER)

# the mismatch set of the ladder, each seed trimmed by the production procedure
mc: all
	signoff sim $(CONFIG) linearity --corner $(CORNER) --samples $(SEEDS)
	$(PYTHON) -m vigilladder.mc_table build/signoff/vigilladder.sim.linearity/spec/linearity $(CORNER) $(SEEDS)

# each block's shortest bench once at the crossings of the operating range (outside CI)
CROSSINGS := ss_1v62_85_rhigh ss_1v62_m40_rlow ff_1v62_85 tt_1v62_85 ff_1v98_85_rhigh sf_1v80_27 fs_1v80_27
CROSSING_BENCHES := switch vcm_shunt vcm_loop linearity

# one process a bench, because runs of one bench share its run folder
crossings: all
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  samples=; [ $$bench = linearity ] && samples="--samples 2"; \
	  ( for corner in $(CROSSINGS); do \
	      signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner $$samples -j 2 \
	        >build/crossings/$$bench.$$corner.log 2>&1 || true; done ) & \
	done; \
	( for corner in $(CROSSINGS); do \
	    signoff sim signoff/crossings/core_crossings.toml core_step --corner $$corner \
	      >build/crossings/core_step.$$corner.log 2>&1 || true; done ) & \
	wait
	$(PYTHON) scripts/crossings_table.py build/crossings

# the model against the transistors at typical, its noise beside .noise, and long runs on the model alone;
# the few seeds at the other corners give the switches' spread there
MODEL_DICE ?= 1000
MODEL_SPREAD_SEEDS ?= 4

model: all
	signoff sim $(CONFIG) model --corner tt_1v80_27 --samples $(SEEDS) -j 2 --out build/model/tt_1v80_27
	signoff sim $(CONFIG) model --corner ss_1v62_m40 --samples $(MODEL_SPREAD_SEEDS) -j 2 --out build/model/ss_1v62_m40
	signoff sim $(CONFIG) model --corner ff_1v98_85 --samples $(MODEL_SPREAD_SEEDS) -j 2 --out build/model/ff_1v98_85
	signoff sim $(CONFIG) noise --corner tt_1v80_27 --out build/model/noise
	$(PYTHON) -m vigilladder.model_report build/model $(SEEDS) $(MODEL_DICE) > build/model/model_report.txt
	cat build/model/model_report.txt

# the production trim hands the tester its own exit status (0, 2 or 3), so make runs it
# through a plugin that ends make with that status; make alone would turn 3 into 2
STATUS_PLUGIN := build/make/make_status.so
ifneq ($(filter trim,$(MAKECMDGOALS)),)
-load $(STATUS_PLUGIN)
endif

$(STATUS_PLUGIN): scripts/make_status.c
	@mkdir -p $(@D)
	$(CC) -shared -fPIC -O2 -Wall -o $@ $<

trim:
	@$(if $(filter $(STATUS_PLUGIN),$(.LOADED)),,echo "make trim: $(STATUS_PLUGIN) did not load" >&2; exit 1)
	@$(if $(MEAS),$(exit-with $(PYTHON) -m vigilladder.trim '$(MEAS)'),echo "usage: make trim MEAS=meas.csv" >&2; exit 2)

# generated sources are committed; regenerate and compare
generated:
	$(PYTHON) scripts/gen_ladder_core.py spice/vl_ladder_core.spice benches/vl_binary_pair.spice
	$(PYTHON) scripts/gen_stimulus.py
	$(PYTHON) scripts/gen_trim_cases.py
	$(PYTHON) scripts/gen_supply_sweep_case.py

test: all recoder-flow
	$(PYTHON) -m pytest -q tests
	$(MAKE) recoder-tb
	$(MAKE) -j --output-sync=target signoff
	@echo "signoff/pending:"; cat signoff/pending

# every configuration in signoff/ at once, each log printed whole when its run ends
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: $(SIGNOFF_CONFIGS:signoff/%.toml=build/logs/%.signoff)

build/logs/%.signoff: FORCE
	@mkdir -p $(@D)
	@echo "signoff run signoff/$*.toml"
	@signoff run signoff/$*.toml >$@ 2>&1; status=$$?; cat $@; exit $$status

FORCE:

clean:
	rm -rf build
