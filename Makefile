# allquietneuron build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt
PDK ?= sky130A
export PDK
CELLS := bias_mirror leak_ota membrane threshold_comparator refractory_oneshot
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/test_sequencer_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORE := bias_mirror leak_ota membrane threshold_comparator refractory_oneshot
TILE := lif_neuron
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS := $(CORE:%=build/layout/%.gds)
TILE_LAYOUT := build/layout/$(TILE).gds build/layout/$(TILE).lef

# the kit must be there before anything is netlisted or drawn
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech),)
$(error no kit at PDK_ROOT/PDK ('$(PDK_ROOT)/$(PDK)'): set PDK_ROOT to the folder that holds $(PDK))
endif

.PHONY: all netlist layouts symbols rtl ekv neuron corners mc trim core model bist flow datasheet test check clean

all: netlist layouts rtl

# Leaf schematics to SPICE
# xschem needs a .xschem folder in HOME, and undo in memory when several run at once.
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# Symbols are written by xschem's own make_sym.awk from each schematic's pins
symbols:
	for cell in $(CELLS); do \
	  awk -f $$(dirname $$(dirname $$(which xschem)))/share/xschem/make_sym.awk 150 cells/$$cell.sch > /dev/null || exit 1; \
	  sed -i '1s/}$$/\n* Written by make symbols (xschem make_sym.awk) from the schematic\n}/' cells/$$cell.sym; \
	done

# Drawn core
# make core also checks each drawn block and the tile in their own configurations
# and renders the layout pictures for doc/ (written by layout/render.py).
layouts: $(LAYOUTS) $(TILE_LAYOUT)

core: netlist $(LAYOUTS) $(TILE_LAYOUT)
	@for cell in $(CORE) $(TILE); do echo "== signoff run signoff/$$cell.toml"; signoff run signoff/$$cell.toml || exit 1; done
	$(PYTHON_EXE) layout/render.py doc $(LAYOUTS) build/layout/$(TILE).gds

# Each script runs in a clean folder of its own, because Magic refuses to write
# GDS over an older copy of the cell.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@rm -rf build/layout/$* $@
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1 < /dev/null
	@test -f build/layout/$*/$*.gds || { echo "magic wrote no $*.gds, see build/layout/$*/magic.log"; exit 1; }
	cp build/layout/$*/$*.gds $@

# The tile reads the five blocks' GDS, and writes its LEF beside its own
build/layout/$(TILE).gds: $(LAYOUTS)

build/layout/$(TILE).lef: build/layout/$(TILE).gds
	@test -f build/layout/$(TILE)/$(TILE).lef || { echo "magic wrote no $(TILE).lef, see build/layout/$(TILE)/magic.log"; exit 1; }
	cp build/layout/$(TILE)/$(TILE).lef $@

# Test sequencer for d_cosim
rtl: $(COSIM)

# vlnggen writes the library and its _obj_dir into the current folder and names
# them after the first .v file. It exits 0 even when Verilator fails, so the old
# library is removed first and the new one checked for.
$(COSIM): rtl/test_sequencer.sv rtl/test_sequencer_cosim.v
	@rm -rf $@ $(@D)/test_sequencer_cosim_obj_dir
	@mkdir -p $(@D)
	cd $(@D) && ngspice -n vlnggen -- --top-module test_sequencer_cosim $(abspath rtl/test_sequencer.sv) $(abspath rtl/test_sequencer_cosim.v)
	@test -f $@ || { echo "vlnggen built no $@"; exit 1; }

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

# 300 mismatch draws of the resting offset at tt, and their record in doc/rest_mc.txt
# (signoff's summary: the rest check of every draw, the offset's range and sigma, the rows).
# A draw that does not rest stops its run, and signoff fails the whole.
MC_SIM = signoff sim signoff/neuron.toml rest --corner tt --samples 300

mc: all
	@mkdir -p build/mc
	@{ echo "Resting offset over 300 mismatch draws at tt"; \
	  echo "Written by make mc from the summary that signoff sim prints."; \
	  echo ""; \
	  echo "commit    $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain --untracked-files=no)" || echo ' with uncommitted changes')"; \
	  echo "command   $(MC_SIM)"; \
	  echo "date      $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo ""; } > build/mc/header.txt
	$(MC_SIM) > build/mc/signoff_sim.log 2>&1; status=$$?; \
	cat build/mc/signoff_sim.log; \
	if [ $$status -eq 0 ]; then \
	  { cat build/mc/header.txt; grep -E '^(rest tt|row )' build/mc/signoff_sim.log; } > doc/rest_mc.txt; \
	  echo "wrote doc/rest_mc.txt"; \
	else echo "make mc failed, no record written"; fi; \
	exit $$status

# Trim search on 30 mismatch draws at each corner of TRIM_CORNER, and the spread before and
# after in doc/trim_spread.txt, one section a corner (a run at one corner replaces its own).
# signoff runs the draws side by side on as many cores as -j gives it (every core by default).
# signoff sim empties its folder at each run, so each corner's spread is read before the next
# corner starts, and the spread script reads the runs even when signoff fails, so that it
# names every failed draw. A failed draw writes no section, and a draw trimmed outside 0.95
# to 1.05 us fails the target; every corner is run whatever the one before it gave.
# The record's own file is left out of the count of changed files, since the
# corners before have just written it.
TRIM_SAMPLES := 30
TRIM_CORES ?= 2
TRIM_CORNER ?= tt ss_cold ff_hot
TRIM_SIM = signoff sim -j $(TRIM_CORES) signoff/neuron.toml trim --samples $(TRIM_SAMPLES) --corner

trim: all
	@failed=""; for corner in $(TRIM_CORNER); do \
	  mkdir -p build/trim/$$corner; \
	  { echo "commit $$(git rev-parse --short HEAD)"; \
	    echo "changed $$(git status --porcelain --untracked-files=no -- . ':!doc/trim_spread.txt' | wc -l)"; \
	    echo "command $(TRIM_SIM) $$corner"; \
	    echo "started $$(date +%s)"; } > build/trim/$$corner/run.txt; \
	  echo "$(TRIM_SIM) $$corner"; \
	  $(TRIM_SIM) $$corner > build/trim/$$corner/signoff_sim.log 2>&1; status=$$?; \
	  echo "finished $$(date +%s)" >> build/trim/$$corner/run.txt; \
	  cat build/trim/$$corner/signoff_sim.log; \
	  $(PYTHON) benches/trim_spread.py --corner $$corner --samples $(TRIM_SAMPLES) --notes build/trim/$$corner/run.txt \
	    --runs build/signoff/neuron.sim.trim/spec/trim --out doc/trim_spread.txt || status=1; \
	  [ $$status -eq 0 ] || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "make trim failed at:$$failed"; exit 1; fi

# Model parameters from the extracted core at typical, and the model against the transistors
# at the untrimmed code and at the code that the trim search picks.
# The logic bench takes the untrimmed parameters from this run.
model: all
	signoff sim signoff/neuron.toml model --corner tt
	cp build/signoff/neuron.sim.model/spec/model/tt/model_parameters.txt model/parameters_tt.txt

# Production test at the three corners
bist: all
	$(PYTHON) benches/bist.py

# Neuron logic (test sequencer and trim register) through the stock OpenROAD flow, and a picture of the routed block
flow:
	$(PYTHON) flow/flow.py
	$(PYTHON_EXE) layout/render.py build/flow build/flow/results/sky130hd/neuron_logic/base/6_final.gds
	cp build/flow/layout_6_final.png doc/flow_neuron_logic.png

# Datasheet from whole sign-off runs and the model bench at every corner.
# SIGNOFF_RUNS=no takes the sign-off runs that a CI run just left in build/signoff
# instead of running them again, so that the datasheet and CI share their figures.
# The commit is noted before the runs, since the datasheet names it.
# The three corners of the model bench, and then of the trim sweep, run side by
# side in one signoff sim each, and their logs are kept in build/datasheet. The trim's spread
# over mismatch is read from doc/trim_spread.txt, which make trim writes.
SIGNOFF_RUNS ?= yes

datasheet: all
	@mkdir -p build && { git rev-parse --short HEAD; git status --porcelain --untracked-files=no | wc -l; } > build/datasheet_commit.txt
	@if [ "$(SIGNOFF_RUNS)" = yes ]; then \
	  for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done; \
	else echo "taking the sign-off runs already in build/signoff (SIGNOFF_RUNS=$(SIGNOFF_RUNS))"; fi
	rm -rf build/datasheet
	signoff sim -j 3 signoff/neuron.toml model --corner tt,ss_cold,ff_hot || exit 1
	@for corner in tt ss_cold ff_hot; do \
	  mkdir -p build/datasheet/model_$$corner; \
	  cp build/signoff/neuron.sim.model/spec/model/$$corner/command.log build/datasheet/model_$$corner.log || exit 1; \
	  cp build/signoff/neuron.sim.model/spec/model/$$corner/model_parameters.txt build/datasheet/model_$$corner/ || exit 1; \
	done
	signoff sim -j 3 signoff/design/trim_sweep.toml sweep --corner tt,ss_cold,ff_hot || exit 1
	@for corner in tt ss_cold ff_hot; do \
	  cp build/signoff/trim_sweep.sim.sweep/spec/sweep/$$corner/command.log build/datasheet/trim_sweep_$$corner.log || exit 1; \
	done
	signoff sim signoff/neuron.toml power_up --corner tt || exit 1
	cp build/signoff/neuron.sim.power_up/spec/power_up/tt/run.log build/datasheet/power_up_tt.log
	$(PYTHON) doc/datasheet.py

test:
	$(PYTHON) -m pytest -q tests

# What CI calls
check: test all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
