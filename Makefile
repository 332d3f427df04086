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

.PHONY: all netlist osdi test pytest signoff ring loop tuning bench benches clean pump pump_preset pump_hold pumpedge loop_corners
.SECONDEXPANSION:

all: netlist osdi cosim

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

# Main job
# The closed loop at one corner, by hand, with its lock-transient plot.
CORNER ?= tt

loop: all
	$(PYTHON) -m clewlock.loopbench --corner $(CORNER) --plots doc/img

# The closed loop at every corner, one after another, each log kept
loop_corners: all
	@mkdir -p $(BUILD)/run/loop
	@set -o pipefail; status=0; for corner in tt ff ss; do \
	    $(PYTHON) -m clewlock.loopbench --corner $$corner 2>&1 | tee $(BUILD)/run/loop/$$corner.out || status=1; \
	done; exit $$status

# Model bench at one corner, by hand
.PHONY: model
model: all
	$(PYTHON) -m clewlock.modelbench --corner $(CORNER)

# make ring CORNER=ss runs the ring bench by hand at one corner, two runs at a
# time. RING_ARGS=--quick leaves out the mismatch seeds, --ranges keeps the
# bias restart and the band edges only, about VCM and about the pump's
# common-mode balance.
RING_ARGS ?=

ring: all
	$(PYTHON) -m clewlock.ringbench --corner $(CORNER) --jobs 2 $(RING_ARGS)

# Band edges, pump balance and bias restart at three crossings that the
# corners leave out: slow-cold, fast-hot at low supply and fast-hot at high
# supply. signoff run takes the band edges about VCM at every crossing
# (bench ringrange); these runs add the common mode in lock.
.PHONY: ring_crossings
ring_crossings: all
	$(PYTHON) -m clewlock.ringbench --crossing slow_cold ss 0.665 -40 1.2 --ranges --jobs 2
	$(PYTHON) -m clewlock.ringbench --crossing fast_hot_low ff 0.665 125 0.8 --ranges --jobs 2
	$(PYTHON) -m clewlock.ringbench --crossing fast_hot_high ff 0.735 125 0.8 --ranges --jobs 2

# Tuning curves of every band at one corner, four runs at a time
tuning: all
	$(PYTHON) -m clewlock.loopbench --corner $(CORNER) --tuning doc/img --jobs 4

# Pump bench
# Static phase error, spur, charge per ps, Icp spread and the lock
# detector's verdicts over the fixed seeds, at one corner. signoff runs the
# same bench as pump.
pump: all
	$(PYTHON) -m clewlock.pumpbench --corner $(CORNER)

# Preset from discharged filter capacitors and from a held 0.2 V differential
pump_preset: all
	$(PYTHON) -m clewlock.pumpbench --corner $(CORNER) --preset

# Hold leakage at the window edge over the nominal run and the seeds
pump_hold: all
	$(PYTHON) -m clewlock.pumpbench --corner $(CORNER) --hold

# The nominal pump at zero control and at both window edges; signoff runs the
# same bench as pumpedge.
pumpedge: all
	$(PYTHON) -m clewlock.pumpbench --corner $(CORNER) --edges

# Block benches
# make bench BENCH=ring_tune CORNER=ss runs one block bench at one corner.
CELLS_pfd_phase       := pfd
CELLS_div2_toggle     := div2
CELLS_counter_modulus := div2,tspc_dff
SPICE_counter_modulus := spice/counter.spice
RING_CELLS            := ring_stage,v2i,bias,div2,outgate
CELLS_ring_tune       := $(RING_CELLS)
SPICE_ring_tune       := spice/ring.spice
CELLS_ring_kvco       := $(RING_CELLS)
SPICE_ring_kvco       := spice/ring.spice
CELLS_ring_run        := $(RING_CELLS)
SPICE_ring_run        := spice/ring.spice
CELLS_v2i_dc          := $(RING_CELLS)
SPICE_v2i_dc          := spice/ring.spice
CP_CELLS              := cp_slice,cp_driver,cp_buffer,cp_replica,cp_cmfb,bias,lpf,lockdet
CELLS_cp_current      := $(CP_CELLS)
SPICE_cp_current      := spice/cp.spice
CELLS_cp_lock         := $(CP_CELLS)
SPICE_cp_lock         := spice/cp.spice
CELLS_cp_hold         := $(CP_CELLS)
SPICE_cp_hold         := spice/cp.spice
CELLS_bias_dc         := $(CP_CELLS)
SPICE_bias_dc         := spice/cp.spice
CELLS_outbuf_drive    := outgate,outbuf
CELLS_outgate_gating  := outgate,outbuf
CELLS_outgate_window  := outgate,outbuf
CELLS_model_vco       :=

# make benches CORNER=ss runs every block bench at one corner, one after
# another, each into its own log, and names the decks that failed.
BENCH_DECKS := $(basename $(notdir $(wildcard benches/*.sp)))

benches: all
	@mkdir -p $(BUILD)/run/bench
	@failed=""; for deck in $(BENCH_DECKS); do \
	    if $(MAKE) -s bench BENCH=$$deck CORNER=$(CORNER) > $(BUILD)/run/bench/$$deck.$(CORNER).log 2>&1; \
	    then echo "bench $$deck at $(CORNER): ran"; else echo "bench $$deck at $(CORNER): FAILED, see $(BUILD)/run/bench/$$deck.$(CORNER).log"; failed="$$failed $$deck"; fi; \
	done; test -z "$$failed" || { echo "benches that failed at $(CORNER):$$failed"; exit 1; }

bench: all
	@test -n "$(BENCH)" || { echo "give BENCH=name, one of: $(basename $(notdir $(wildcard benches/*.sp)))"; exit 2; }
	@test -f benches/$(BENCH).sp || { echo "no bench benches/$(BENCH).sp"; exit 2; }
	$(PYTHON) -m clewlock.sim benches/$(BENCH).sp --corner $(CORNER) --dir $(BUILD)/run/bench/$(BENCH)/$(CORNER) \
	    --cells "$(CELLS_$(BENCH))" $(addprefix --spice ,$(SPICE_$(BENCH)))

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
	    start=$$(date +%s); \
	    signoff run $$config -j $(JOBS) || status=1; \
	    echo "signoff run $$config took $$(( $$(date +%s) - start )) s on $(JOBS) jobs"; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)

# Logic
# The d_cosim library of clewlock_ctrl, built by ngspice's vlnggen. vlnggen
# names its output after a .v source, so the library is renamed here.
RTL_SOURCES := rtl/clewlock_ctrl_cosim.sv rtl/clewlock_ctrl.sv rtl/clewlock_sync.sv rtl/clewlock_count.sv rtl/clewlock_lor.sv
COSIM_LIB   := $(BUILD)/cosim/clewlock_ctrl.so

.PHONY: cosim logic
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(RTL_SOURCES)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice -b vlnggen -- --top-module clewlock_ctrl_cosim $(addprefix ../../,$(RTL_SOURCES)) > vlnggen.log 2>&1
	@test -f $(BUILD)/cosim/.so || { echo "vlnggen built no library, see $(BUILD)/cosim/vlnggen.log"; exit 1; }
	mv $(BUILD)/cosim/.so $@

# The logic bench by hand, outside signoff
logic: all cosim
	$(PYTHON) -m clewlock.logicbench
