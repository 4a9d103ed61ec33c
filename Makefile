# allquietneuron build and checks

PYTHON ?= python3
CORNER ?= tt
CELLS := bias_mirror leak_ota membrane threshold_comparator refractory_oneshot
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/test_sequencer_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist rtl ekv neuron corners mc test check clean

all: netlist rtl

# Leaf schematics to SPICE
# xschem needs a .xschem folder in HOME, and undo in memory when several run at once.
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# Test sequencer for d_cosim
rtl: $(COSIM)

$(COSIM): rtl/test_sequencer.sv rtl/test_sequencer_cosim.v
	@mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen $(abspath rtl/test_sequencer.sv) $(abspath rtl/test_sequencer_cosim.v)

# EKV parameters and leak OTA bounds
ekv:
	$(PYTHON) ekv/extract.py --corner $(CORNER)

# Whole neuron at typical
neuron: all
	signoff sim signoff/neuron.toml neuron --corner tt

corners: all
	for bench in leak ripple rest neuron testmode loop ripple_rate; do \
	  for corner in tt ss_cold ff_hot; do signoff sim signoff/neuron.toml $$bench --corner $$corner || exit 1; done; \
	done

mc: all
	signoff sim signoff/neuron.toml rest --corner tt --samples 300

test:
	$(PYTHON) -m pytest -q tests

# What CI calls
check: test all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
