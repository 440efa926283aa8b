# ============================================================================
# Makefile   TERLOK build, netlists, tests and sign-off
# ============================================================================

CELLS    := terlok_bias terlok_pd terlok_slf terlok_swctl terlok_ldo \
            terlok_ring terlok_clkbuf terlok_prescaler terlok_counter terlok_outbuf
NETLISTS := $(CELLS:%=build/netlists/%.spice)
XSCHEM   := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile design/xschemrc

.PHONY: all lock netlists test unit signoff clean

all: lock

lock: netlists
	signoff run signoff/terlok.toml

netlists: $(NETLISTS)

# Each netlist comes from its schematic and the two device symbols.
build/netlists/%.spice: design/%.sch design/symbols/asap7_nfet.sym design/symbols/asap7_pfet.sym design/xschemrc
	@mkdir -p build/netlists $(HOME)/.xschem
	$(XSCHEM) -o build/netlists -N $*.spice $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

unit:
	tclsh tests/run.tcl

# Pending list first, sign-off, then the unit tests, whose count closes the log.
test: netlists
	@echo "--- signoff/pending"
	@cat signoff/pending
	signoff run signoff/terlok.toml
	tclsh tests/run.tcl

clean:
	rm -rf build
