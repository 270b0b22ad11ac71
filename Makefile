export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST := build/netlist

SCHEMATICS := $(wildcard cells/*.sch)
SPICE_LEAVES := magfet
NETLISTS := $(patsubst cells/%.sch,$(NETLIST)/%.spice,$(SCHEMATICS)) \
            $(patsubst %,$(NETLIST)/%.spice,$(SPICE_LEAVES))

.PHONY: all netlists model clean
all: netlists model

netlists: $(NETLISTS)

# the real-number model with its testbench, at its default parameters; the model bench compiles its own
model: build/model/model_tb.vvp
build/model/model_tb.vvp: model/brovik_model.sv benches/model_tb.sv
	@mkdir -p $(@D)
	: >$(@D)/model_params.svh
	iverilog -g2012 -I $(@D) -o $@ model/brovik_model.sv benches/model_tb.sv

# the counter's benches in Icarus, and the counter through the stock OpenROAD flow, by hand in build/
.PHONY: counter flow
counter:
	python3 benches/counter.py

flow:
	python3 benches/flow.py

# xschem comments out the top cell's .subckt, so it is restored for the upper levels
$(NETLIST)/%.spice: cells/%.sch
	@mkdir -p $(@D) build/xschem/$* $(HOME)/.xschem
	cd build/xschem/$* && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem/$* $(CURDIR)/$< >xschem.log 2>&1
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/xschem/$*/$*.spice >$@

$(NETLIST)/%.spice: src/%.spice
	@mkdir -p $(@D)
	cp $< $@

clean:
	rm -rf build/netlist build/xschem build/model

.PHONY: test unit signoff sweep pending
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

unit:
	python3 tests/run_tests.py

signoff: netlists layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: netlists model
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	python3 tests/run_tests.py || status=1; \
	exit $$status

sweep: netlists layout
	signoff sim signoff/brovik.toml sweep --corner tt

# recorded in the design notes, outside CI because of their cost
.PHONY: ripple harmonics crossings
JOBS ?= $(shell nproc)
ripple: netlists layout
	signoff sim signoff/brovik.toml ripple --corner slow

# one run a crossing: k is the k-th from -120 mT, -k the k-th from +120 mT, 100 + k the k-th nearest zero;
# every crossing at tt (ten lie within 120 mT there), and at slow and fast the two nearest each end and zero
HARMONIC_CROSSINGS ?= 1,2,3,4,5,6,7,8,9,10
HARMONIC_ENDS ?= 1,2,101,102,-2,-1
HALF_JOBS := $(shell expr \( $(JOBS) + 1 \) / 2)
harmonics: netlists layout
	@mkdir -p build/harmonics
	signoff sim signoff/brovik.toml harmonics --corner tt --at crossing_index=$(HARMONIC_CROSSINGS) -j $(HALF_JOBS) \
	  --out build/harmonics/tt >build/harmonics/tt.log 2>&1 & typical=$$!; \
	signoff sim signoff/brovik.toml harmonics --corner slow,fast --at crossing_index=$(HARMONIC_ENDS) -j $(HALF_JOBS) \
	  --out build/harmonics/ends >build/harmonics/ends.log 2>&1 & ends=$$!; \
	wait $$typical; typical_status=$$?; wait $$ends; ends_status=$$?; \
	cat build/harmonics/tt.log build/harmonics/ends.log; \
	grep -h "^crossing ring" build/harmonics/*/spec/harmonics/*/run.log; \
	test $$typical_status = 0 && test $$ends_status = 0

# the pair's square-law residue, nominal and with five mismatch samples, at each corner
.PHONY: pair-mismatch
pair-mismatch: layout
	signoff sim signoff/ring_pair.toml pair --corner tt,slow,fast --samples 5 -j $(JOBS) --out build/pair_mismatch
	@grep -H "^even_order_pct_fs =" build/pair_mismatch/spec/pair/*/run.log | \
	  sed -e 's|^build/pair_mismatch/spec/pair/||' -e 's|/run.log:| |'

# supply and ibias currents with en low and with the rings running, and the start-up curve
.PHONY: current startup-curve plots
current: netlists layout
	signoff sim signoff/brovik.toml current --corner tt,slow,fast -j $(JOBS) --out build/current

startup-curve: netlists layout
	signoff sim signoff/brovik.toml startup --corner tt,slow,fast -j $(JOBS) --out build/startup

# datasheet plots from a run's printed figures (RUN, a sign-off or sim folder); needs matplotlib
RUN ?= build/signoff/brovik
RUN_LABEL ?= $(RUN)
PLOTS ?= transfer,nonlinearity,trim,startup
plots:
	python3 benches/plots.py $(RUN) doc --only $(PLOTS) --label "$(RUN_LABEL)"

# each block's shortest bench where the specification's ranges cross
CROSSINGS := ss_cold,ff_hot_low,tt_wcs,tt_bcs,ss_bcs,ff_wcs
crossings: netlists layout
	signoff sim benches/crossings/brovik.toml loop dac noise convert startup --corner $(CROSSINGS) -j $(JOBS) \
	  --out build/crossings/brovik
	signoff sim benches/crossings/brovik.toml supply --corner tt_wcs,tt_bcs -j $(JOBS) --out build/crossings/supply
	signoff sim benches/crossings/ring_pair.toml pair --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/ring_pair

# offset of one mismatch sample split by source, outside CI because of its cost (SEED, TEMP)
.PHONY: offset-split
offset-split: netlists layout
	signoff extract signoff/brovik.toml ring_pair
	python3 benches/offset_split.py --seed $(or $(SEED),1) --temp $(or $(TEMP),27) --ring-parts

# extracted capacitance of each ring node, ring A beside ring B
.PHONY: ring-caps
ring-caps: netlists layout
	signoff extract signoff/brovik.toml ring_pair
	python3 layout/node_caps.py build/extracted/ring_pair.spice

# drawn ring pair core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
RING_PAIR_GDS := build/gds/ring_pair.gds
RING_PAIR_LVS := build/lvs/ring_pair.spice

.PHONY: layout layout-plot
layout: $(RING_PAIR_GDS) $(RING_PAIR_LVS)

# magic reads the script from the project root; a Tcl error leaves no GDS behind
$(RING_PAIR_GDS): layout/ring_pair.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring_pair.tcl </dev/null >$(@D)/ring_pair.log 2>&1
	@test -s $@ || { tail -20 $(@D)/ring_pair.log; exit 1; }

# one file for signoff's lvs, without the wire-load estimates that the layout replaces
$(RING_PAIR_LVS): src/ring_pair.spice src/ring.spice $(NETLIST)/delay_cell.spice $(NETLIST)/shifter.spice
	@mkdir -p $(@D)
	{ cat src/ring_pair.spice; sed '/^cwire_/d' src/ring.spice; \
	  cat $(NETLIST)/delay_cell.spice $(NETLIST)/shifter.spice; } >$@

layout-plot: doc/ring_pair_layout.png
doc/ring_pair_layout.png: $(RING_PAIR_GDS) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
