# =============================================================================
# Makefile  clewlock build, benches and tests
# =============================================================================

SHELL      := /bin/bash
PYTHON     ?= python3
BUILD      := build
XSCHEM_RC  := $(CURDIR)/xschemrc

LEAVES     := $(notdir $(wildcard cells/*))
NETLISTS   := $(LEAVES:%=$(BUILD)/netlist/%.spice)
VAMODELS   := $(notdir $(basename $(wildcard model/*.va)))
OSDI       := $(VAMODELS:%=$(BUILD)/osdi/%.osdi)

.PHONY: all netlist osdi test pytest signoff lock plots clean
.SECONDEXPANSION:

all: netlist osdi

# Leaf netlists
# xschem needs a writable ~/.xschem, so it gets a home of its own. Runs started in the same second can
# exit with no netlist unless undo is kept in memory.
netlist: $(NETLISTS)

$(BUILD)/netlist/%.spice: cells/$$*/$$*.sch tools/wireload.py $(wildcard sym/*.sym sym/*/*.sym)
	@mkdir -p $(BUILD)/xschem $(BUILD)/netlist $(BUILD)/home/.xschem
	HOME=$(CURDIR)/$(BUILD)/home xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' \
	    -o $(BUILD)/xschem -N $*.spice $<
	@grep -q 'IS MISSING' $(BUILD)/xschem/$*.spice && { echo "$<: a symbol is missing"; exit 1; } || true
	$(PYTHON) tools/wireload.py $(BUILD)/xschem/$*.spice $@

# Verilog-A models
osdi: $(OSDI)

$(BUILD)/osdi/%.osdi: model/%.va
	@mkdir -p $(BUILD)/osdi
	openvaf -o $@ $<

# Tests and sign-off
# make test is the project's test command. The pending list is printed
# whatever the verdict, so that every open item is seen.
JOBS ?= $(shell nproc)

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
