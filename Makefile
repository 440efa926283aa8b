# ============================================================================
# Makefile   TERLOK build, netlists, tests and sign-off
# ============================================================================

CELLS    := terlok_bias terlok_pd terlok_slf terlok_swctl terlok_ldo \
            terlok_ring terlok_clkbuf terlok_prescaler terlok_counter terlok_outbuf
NETLISTS := $(CELLS:%=build/netlists/%.spice)
OSDI     := build/osdi/terlok_osc.osdi build/osdi/terlok_pdm.osdi
COSIM    := build/cosim/terlok_ctrl_cosim.so
JOBS     ?= $(shell nproc)
XSCHEM   := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile design/xschemrc

.PHONY: all lock build netlists osdi cosim test unit logic reset logic-lint \
        flow flow-plot crossings lock-full mismatch-draws wire-report area clean

all: lock

lock: build
	signoff run signoff/terlok.toml

build: netlists osdi cosim

# ----------------------------------------------------------------------------
# Netlists, Verilog-A and the co-simulated controller
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# Each netlist comes from its schematic and the two device symbols.
build/netlists/%.spice: design/%.sch design/symbols/asap7_nfet.sym design/symbols/asap7_pfet.sym design/xschemrc
	@mkdir -p build/netlists $(HOME)/.xschem
	$(XSCHEM) -o build/netlists -N $*.spice $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# vlnggen names the library after the first .v file and exits 0 after a
# Verilator error, so the wrapper is copied under a .v name and the library
# is checked afterwards.
cosim: $(COSIM)

$(COSIM): model/terlok_ctrl_cosim.sv rtl/terlok_ctrl.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cp model/terlok_ctrl_cosim.sv build/cosim/terlok_ctrl_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module terlok_ctrl_cosim terlok_ctrl_cosim.v ../../rtl/terlok_ctrl.sv
	test -f $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

unit:
	tclsh tests/run.tcl

# Pending list first, sign-off, then the unit tests, whose count closes the log.
test: build
	@echo "--- signoff/pending"
	@cat signoff/pending
	signoff run signoff/terlok.toml
	tclsh tests/run.tcl

# Controller benches by hand, in a temporary run folder
logic:
	tclsh bench/logic/logic.tcl

reset:
	tclsh bench/logic/reset.tcl

# Controller lint and a synthesis that must hold no latch
logic-lint:
	verilator --lint-only -Wall rtl/terlok_ctrl.sv
	yosys -q -p 'read_slang rtl/terlok_ctrl.sv; synth -top terlok_ctrl; select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_*'

# ----------------------------------------------------------------------------
# Controller layout
# ----------------------------------------------------------------------------

# Stock ORFS flow on ASAP7 in build/flow, about 9 minutes of CPU on two threads
flow:
	FLOW_RUN=$(CURDIR)/build/flow tclsh bench/flow/flow.tcl

# Routed controller of the last make flow, into doc/plots/routed_ctrl.png
flow-plot:
	FLOW_RUN=$(CURDIR)/build/flow QT_QPA_PLATFORM=offscreen openroad -no_splash -exit doc/plots/routed_ctrl.tcl

# ----------------------------------------------------------------------------
# Long runs outside CI, their results recorded in doc/
# ----------------------------------------------------------------------------

# Shortest block benches, the supply bench and the model at the corner
# crossings, into doc/crossings.rst
crossings: build
	tclsh bench/crossings.tcl -jobs $(JOBS) startup vco supply clkbuf vmid pd pdbias swctl divider coreop model

# Forty reference cycles on transistors at every corner and both crossings,
# about 40 minutes of CPU a case, into doc/lock_full.rst
lock-full: build
	tclsh bench/loop/lock_full.tcl

# A hundred draws of bias, detector and filter at tt and at ss with -40 C,
# block fits only, about two minutes of CPU a draw, into doc/mismatch_draws.rst
mismatch-draws: build
	tclsh bench/pd/draws.tcl -jobs $(JOBS)

# vco, loop and supply benches at the three corners with the wire loads at
# one and two times, into doc/wire_report.rst
wire-report: build
	tclsh bench/wire_report.tcl -jobs $(JOBS)

# Capacitor total and area estimate from the cell netlists, into doc/area.rst
area: netlists
	tclsh bench/area.tcl

clean:
	rm -rf build
