# modramp build and test

SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := mr_cell mr_buf mr_comp mr_ramp mr_bias
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
COSIM := build/rtl/mr_ctrl_cosim.vvp
DRAWN := mr_core mr_bias mr_ramp mr_comp
LAYOUT := $(patsubst %,build/layout/%.gds,$(DRAWN)) build/layout/mr_core.sp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 8

.PHONY: all build netlists rtl layout layout-plots capture transistor-cal drift-sweep test logic-test script-test signoff-run crossings clean

all: build capture

build: netlists rtl layout

netlists: $(NETLISTS)

rtl: $(COSIM)

layout: $(LAYOUT)

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# the script checks its buffer table against the netlist and exits 1 on a difference
# Each drawn block's script checks its device table against the block's netlist
# and exits 1 on a difference.
build/layout/mr_core.gds: build/xschem/mr_buf.spice build/xschem/mr_cell.spice
build/layout/mr_bias.gds: build/xschem/mr_bias.spice
build/layout/mr_ramp.gds: build/xschem/mr_ramp.spice
build/layout/mr_comp.gds: build/xschem/mr_comp.spice
build/layout/%.gds: layout/%.tcl layout/common.tcl layout/run.tcl
	@mkdir -p $(@D)
	LAYOUT_SCRIPT=$< magic -dnull -noconsole -rcfile $(MAGICRC) layout/run.tcl < /dev/null > build/layout/$*.log

# the core for LVS, without the estimated wire loads that the extraction replaces
build/layout/mr_core.sp: spice/mr_core.sp
	@mkdir -p $(@D)
	grep -v '^cw_' $< > $@

# a PNG of each drawn block for doc/, with KLayout's Python module; outside CI
layout-plots: layout
	@for cell in $(DRAWN); do $(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/$${cell}_layout.png --width 1000 || exit 1; done

$(COSIM): rtl/mr_ctrl_cosim.sv rtl/mr_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# the model's calibration from block runs, then a capture of all ten rails at typical
capture: build
	rm -rf build/capture
	signoff sim signoff/modramp.toml capture --corner tt --samples 0 --out build/capture
	@grep -h '^code_\|^err_' build/capture/spec/capture/tt/command.log

# the controller's own calibration on the transistors, then all ten rails; about
# 100 us of transient, so outside CI. Other rows of the limits file have no bench there.
transistor-cal: build
	rm -rf build/transistor_cal
	-signoff sim transistor_cal/transistor_cal.toml capture --corner tt --samples 0 --at all_rails=1 --out build/transistor_cal
	@grep -H '^code_' build/transistor_cal/spec/capture/*/post.log

# calibrated at 27 C, then captured at five temperatures across the range with the
# references through 10 kOhm and 100 pF; outside CI, recorded in doc/datasheet.rst
DRIFT_TEMPS := -40,-10,27,55,85
drift-sweep: build
	rm -rf build/drift_sweep
	-signoff sim signoff/modramp.toml capture_drift --corner tt --at capture_temp=$(DRIFT_TEMPS) -j $(JOBS) --out build/drift_sweep
	@grep -H '^capture_temp_c\|^err_\|^code_' build/drift_sweep/spec/capture_drift/*/command.log

logic-test:
	tests/logic/run

script-test:
	python3 -m unittest discover -s tests/scripts -v

signoff-run: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; done

test: build logic-test script-test signoff-run
	@echo "== signoff/pending"
	@cat signoff/pending

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: build
	signoff run crossings/crossings.toml -j $(JOBS)

clean:
	rm -rf build
