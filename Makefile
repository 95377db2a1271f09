# ------------------------------------------------------------------------------
# Makefile   build, simulate and check the siapush macro
# ------------------------------------------------------------------------------
SHELL  := /bin/bash
BUILD  := build
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

.PHONY: all netlist cosim

all: netlist cosim

# leaf netlists
netlist: $(LEAVES:%=$(BUILD)/netlist/%.spice)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)/netlist $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(BUILD)/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; rm -f $@; exit 1; }

# sequencer for d_cosim
cosim: $(BUILD)/cosim/sequencer.vvp

$(BUILD)/cosim/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s sequencer -o $@ $<

# ------------------------------------------------------------------------------
# Simulation and checks
# ------------------------------------------------------------------------------
.PHONY: sim check test signoff

# whole VCO at typical: 2f0, output power and current at each code
sim: netlist cosim
	signoff sim signoff/siapush.toml tune --corner tt --out $(BUILD)/signoff/sim
	python3 benches/tune_post.py $(BUILD)/signoff/sim/spec/tune/tt/tune.dat

test:
	python3 -m pytest -q tests

signoff: netlist cosim
	signoff run signoff/siapush.toml
	python3 benches/run_times.py build/signoff/siapush

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending
