# ------------------------------------------------------------------------------
# Makefile   build, simulate and check the siapush macro
# ------------------------------------------------------------------------------
SHELL  := /bin/bash
BUILD  := build
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

.PHONY: all netlist cosim layout extracted layout-png

all: netlist cosim layout extracted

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

# sequencer through the stock OpenROAD flow, with its slack, routing and
# gate-level figures; every result stays under build/flow
.PHONY: flow

flow:
	flow/run.sh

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

# Magic's extraction of the core, matched to the schematic, with the fingers of
# each device merged so that the benches run at the schematic's pace
extracted: $(BUILD)/extracted/vco_core_merged.spice

$(BUILD)/extracted/vco_core_merged.spice: $(BUILD)/layout/vco_core.gds $(BUILD)/netlist/vco_core.spice layout/extract.toml \
                                          layout/merge_fingers.py
	signoff extract layout/extract.toml vco_core
	python3 layout/merge_fingers.py $(BUILD)/extracted/vco_core.spice $@

# picture of the drawn core for the design notes
layout-png: $(BUILD)/layout/vco_core.gds
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/vco_core_layout.png

# ------------------------------------------------------------------------------
# Simulation and checks
# ------------------------------------------------------------------------------
.PHONY: build sim check test signoff datasheet

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

build: netlist cosim extracted

# whole VCO at typical: 2f0, output power and current at each code
sim: netlist cosim extracted
	@echo "sim: the tune bench at tt with the core extracted, about 162,000 transient steps,"
	@echo "     15 to 25 minutes on one core with no output until it ends"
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

# datasheet and its plots from the last sign-off run and the model's records
datasheet: model-records pnoise-corners
	python3 benches/datasheet.py $(BUILD)/signoff/siapush --records $(BUILD)/model/records \
	    --pnoise-corners $(BUILD)/pnoise/corners --out doc/datasheet.rst

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------
.PHONY: model model-check model-ends model-records

CODE          ?= 3
VTUNE         ?= 0.4
CORNER        ?= tt
MODEL_CORNERS := tt slow_cold fast_hot ss_27 ff_27

# The point is checked before anything is built or simulated.
model-check:
	python3 -m model check --code $(CODE) --vtune $(VTUNE) --corner $(CORNER)

# model at one code and VTUNE, fed by block benches at CORNER
model: model-check
	@$(MAKE) --no-print-directory netlist extracted
	rm -rf $(BUILD)/model/point
	signoff sim benches/model.toml model_point --corner $(CORNER) --at code=$(CODE) --at vtune=$(VTUNE) \
	    --out $(BUILD)/model/point
	cat $(BUILD)/model/point/spec/model_point/*/model_point.txt

# the model bench at both VTUNE ends, tt, outside CI's step budget
model-ends: build
	status=0; for vtune in 0.1 1.1; do \
	  signoff sim signoff/siapush.toml model --corner tt --at vtune=$$vtune \
	    --out $(BUILD)/model/ends/v$$vtune || status=1; \
	done; exit $$status

# tuning curves and offsets of the model at every corner for the datasheet,
# one corner a target, so that make -j5 runs the five side by side. The
# largest ngspice run of a corner held 30.8 MB (model_records at tt,
# 2026-12-21, design notes 7.10).
model-records: $(MODEL_CORNERS:%=model-record-%)

model-record-%: netlist extracted
	rm -rf $(BUILD)/model/records/$* $(BUILD)/model/records-run/$*
	signoff sim benches/model.toml model_records --corner $* --out $(BUILD)/model/records-run/$*
	mkdir -p $(BUILD)/model/records/$*
	cp $(BUILD)/model/records-run/$*/spec/model_records/$*/tuning.csv \
	   $(BUILD)/model/records-run/$*/spec/model_records/$*/offset.csv $(BUILD)/model/records/$*/

# ------------------------------------------------------------------------------
# Runs outside CI, recorded in the design notes
# ------------------------------------------------------------------------------
.PHONY: crossings ksweep buffer-crossings selfheat code-step modulation pnoise-corners

KVALUES   := 0.40 0.47 0.538 0.61 0.68
CROSSINGS := tt slow_cold fast_hot ss_bcs ff_wcs slow_hot fast_hot_low fast_cold_high

# 2f0 match, output and drain common mode against the coupling factor, tt,
# one run at a time and every k run even when one fails
ksweep: netlist
	status=0; for k in $(KVALUES); do \
	  signoff sim benches/buffer.toml ksweep --corner tt --at k=$$k --out $(BUILD)/buffer/ksweep/k$$k || status=1; \
	done; exit $$status

# Each block's shortest bench once at the crossings of the specification's
# ranges, failures too, tabled in doc/crossings.rst.
CROSSING_CORNERS := ss_bcs,ff_wcs,slow_hot,fast_hot_low,fast_cold_high,ff_cold_wcs
CROSSING_BENCHES := tune startup buffer decide strongarm

crossings: build
	@status=0; \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 2 \
	    --out $(BUILD)/crossings || status=1; \
	  python3 benches/crossings_report.py $(BUILD)/crossings --corners $(CROSSING_CORNERS) \
	    > doc/crossings.rst || status=1; \
	  exit $$status

# buffer block bench at the locked corners and the crossings
buffer-crossings: netlist
	status=0; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml buffer --corner $$corner --out $(BUILD)/buffer/crossings/$$corner || status=1; \
	done; exit $$status

# whole circuit at tt with HBT self-heating on, against the selft=0 tune run
selfheat: netlist cosim extracted
	@mkdir -p $(BUILD)/selfheat
	cp $(BUILD)/netlist/*.spice $(BUILD)/selfheat/
	sed -i 's/selft=0 dtemp=[0-9.]*/selft=1 dtemp=0/' $(BUILD)/selfheat/buffer.spice
	@grep -q 'selft=1' $(BUILD)/selfheat/buffer.spice || { echo "no HBT in the buffer netlist"; exit 1; }
	signoff sim benches/selfheat.toml tune --corner tt --out $(BUILD)/buffer/selfheat

# code 7 held against code 0 and code 6 stepped to 7, tt, f0 once settled
code-step: build
	signoff sim benches/records.toml codestep --corner tt --out $(BUILD)/code-step

# pushing of code 3 at 100 MHz against the static pushing of the pnoise bench, tt
modulation: build
	@status=0; \
	  signoff sim benches/records.toml modulation pnoise --corner tt -j 2 --out $(BUILD)/modulation || status=1; \
	  python3 benches/modulation_post.py $(BUILD)/modulation/spec/modulation/tt/modulation.dat \
	    --static $(BUILD)/modulation/spec/pnoise/tt/post.log || status=1; \
	  exit $$status

# phase-noise estimate at the two extreme corners, side by side
pnoise-corners: build
	signoff sim signoff/siapush.toml pnoise --corner slow_cold,fast_hot -j 2 --out $(BUILD)/pnoise/corners
