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
.PHONY: build sim check test signoff

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

build: netlist cosim

# whole VCO at typical: 2f0, output power and current at each code
sim: netlist cosim
	signoff sim signoff/siapush.toml tune --corner tt --out $(BUILD)/signoff/sim
	python3 benches/tune_post.py $(BUILD)/signoff/sim/spec/tune/tt/tune.dat

test:
	python3 -m pytest -q tests

# Every configuration in signoff/ runs whole, then the steps and time of every
# run, their sum and the 2-core estimate are printed against the step budget.
signoff:
	@mkdir -p $(BUILD)
	@start=$$(date +%s); $(MAKE) --no-print-directory build || exit 1; \
	  echo $$(( $$(date +%s) - start )) > $(BUILD)/build_seconds
	@status=0; \
	  for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  python3 benches/run_times.py $(patsubst signoff/%.toml,$(BUILD)/signoff/%,$(CONFIGS)) \
	    --builds $$(cat $(BUILD)/build_seconds) || status=1; \
	  exit $$status

check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status
