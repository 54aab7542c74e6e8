# modramp build and test

SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := mr_cell mr_buf mr_comp mr_ramp mr_bias
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
COSIM := build/rtl/mr_ctrl_cosim.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 8

.PHONY: all build netlists rtl capture test logic-test script-test signoff-run clean

all: build capture

build: netlists rtl

netlists: $(NETLISTS)

rtl: $(COSIM)

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

$(COSIM): rtl/mr_ctrl_cosim.sv rtl/mr_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# calibration, power-down and a capture of all ten rails at typical
capture: build
	signoff sim signoff/modramp.toml capture --corner tt --samples 0 --at all_rails=1 --out build/capture

logic-test:
	tests/logic/run

script-test:
	python3 -m unittest discover -s tests/scripts -v

signoff-run: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; done

test: build logic-test script-test signoff-run
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
