export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST := build/netlist

SCHEMATICS := $(wildcard cells/*.sch)
SPICE_LEAVES := magfet
NETLISTS := $(patsubst cells/%.sch,$(NETLIST)/%.spice,$(SCHEMATICS)) \
            $(patsubst %,$(NETLIST)/%.spice,$(SPICE_LEAVES))

.PHONY: all netlists clean
all: netlists

netlists: $(NETLISTS)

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
	rm -rf build/netlist build/xschem

.PHONY: test unit signoff sweep pending
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

unit:
	python3 tests/run_tests.py

signoff: netlists
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: netlists
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	python3 tests/run_tests.py || status=1; \
	exit $$status

sweep: netlists
	signoff sim signoff/brovik.toml sweep --corner tt

# recorded in the design notes, outside CI because of its cost
harmonics: netlists
	signoff sim signoff/brovik.toml harmonics --corner tt,slow,fast
