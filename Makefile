# ------------------------------------------------------------------------------
# Makefile   build, simulate and check the siapush macro
# ------------------------------------------------------------------------------
SHELL  := /bin/bash
BUILD  := build
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

.PHONY: all netlist cosim layout layout-png

all: netlist cosim layout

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

# drawn core, with the kit layers that Magic leaves out added to its GDS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/vco_core.gds

$(BUILD)/layout/vco_core.gds: layout/vco_core.tcl layout/fix_gds.py
	@mkdir -p $(@D)
	rm -f $(@D)/vco_core_magic.gds $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/vco_core.tcl \
	    < /dev/null > magic.log 2>&1
	@test -s $(@D)/vco_core_magic.gds || { tail -20 $(@D)/magic.log; exit 1; }
	klayout -b -r layout/fix_gds.py -rd input=$(@D)/vco_core_magic.gds -rd output=$@

# picture of the drawn core for the design notes
layout-png: $(BUILD)/layout/vco_core.gds
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/vco_core_layout.png

# ------------------------------------------------------------------------------
# Simulation and checks
# ------------------------------------------------------------------------------
.PHONY: sim check test signoff

# whole VCO at typical: 2f0, output power and current at each code
sim: netlist cosim layout
	signoff sim signoff/siapush.toml tune --corner tt --out $(BUILD)/signoff/sim
	python3 benches/tune_post.py $(BUILD)/signoff/sim/spec/tune/tt/tune.dat

test:
	python3 -m pytest -q tests

signoff: netlist cosim layout
	signoff run signoff/vco_core.toml
	signoff run signoff/siapush.toml
	python3 benches/run_times.py build/signoff/siapush

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending
