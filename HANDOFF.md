# HANDOFF: behavioural loop model (branch h-model)

This branch adds the behavioural loop model, the block fits on transistors, the `model` bench and the
entry script shared with the `loop` bench. Everything below is text for the shared files, which this
branch does not edit (the worktree's `signoff/terlok.toml` carries the same entries uncommitted, for
`signoff sim`).

## 1 What is in the branch

| file | content |
|---|---|
| `model/terlok_osc.va` | phase-domain ring oscillator, divider and switch timing (OpenVAF) |
| `model/terlok_pdm.va` | charge-sampling detector with REF-first memory, and a smooth switch (OpenVAF) |
| `model/terlok_loop.sp` | deck template of the behavioural loop |
| `model/model.tcl` | `model::run` (one loop run) and the loop measurements |
| `model/bench.tcl` | `model::bench`: bandwidth at N = 20, 24, 26, cold start, slow start |
| `model/terlok_ctrl_cosim.sv` | controller wrapper with one input and one output vector for d_cosim |
| `bench/pll.tcl` | entry script: `tclsh bench/pll.tcl model`, `loop` or `fits` |
| `bench/lib/fit.tcl` | `fit::all`, the block fits on transistors, and `fit::report` |
| `bench/fit_vco.sp`, `fit_pd.sp`, `fit_swctl.sp`, `fit_startup.sp` | the fit decks |
| `tests/unit/model.test.tcl`, `tests/unit/fit.test.tcl` | unit tests of every measurement added |
| `tests/cases/slf_*.spice`, `tests/cases/div_*.txt` | their inputs |

`tclsh bench/pll.tcl loop` runs the fits and then `source bench/lib/core.tcl; core::loop $fits`; it stops
with "core.tcl missing" until the loop branch provides that file.

The wrapper needs `rtl/terlok_ctrl.sv` from the logic branch. This branch does not hold it: the runs below
used a local copy of the logic branch's work in progress, built into `build/` and never committed.

## 2 signoff/terlok.toml

Under `[spice]`, after `options`:

```toml
osdi    = ["build/osdi/terlok_osc.osdi", "build/osdi/terlok_pdm.osdi"]
```

New bench, in the section of benches with locked rows:

```toml
[[bench]]
name    = "model"
command = "tclsh bench/pll.tcl model"
cell    = ["terlok_bias", "terlok_pd", "terlok_slf", "terlok_swctl", "terlok_ldo",
           "terlok_ring", "terlok_clkbuf", "terlok_prescaler", "terlok_counter", "terlok_outbuf"]
minutes = 30
```

The loop bench's command changes to the shared entry script:

```toml
command = "tclsh bench/pll.tcl loop"
```

New project row, with the other project rows:

```toml
[[spec]]
name   = "settle_time"
figure = "model.settle_time_us"
max    = 3
unit   = "us"
about  = "cold start to the REF-to-DIV phase error staying within 1 ps over eight reference cycles, N = 24, band search included"
```

## 3 Makefile

```make
OSDI  := build/osdi/terlok_osc.osdi build/osdi/terlok_pdm.osdi
COSIM := build/cosim/terlok_ctrl_cosim.so

.PHONY: osdi cosim

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# vlnggen names the library after the first .v file and reads SystemVerilog
# with -sv, so the wrapper is copied under a .v name into a clean folder.
cosim: $(COSIM)

$(COSIM): model/terlok_ctrl_cosim.sv rtl/terlok_ctrl.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cp model/terlok_ctrl_cosim.sv build/cosim/terlok_ctrl_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module terlok_ctrl_cosim terlok_ctrl_cosim.v ../../rtl/terlok_ctrl.sv
	test -f $@
```

`lock` and `test` must depend on `osdi` and `cosim` as well as `netlists`, because `[spice] osdi` makes every
simulation load the two libraries and the model bench loads the controller library.

## 4 signoff/pending

Rows to remove once the lead has run the model bench at the three corners and they pass:
`terlok:spec:loop_bandwidth`, `terlok:spec:lock_time`, `terlok_model`. Rows that stay, with a new reason:

```
terlok:spec:monitor_count   the model bench does not yet run two monitor windows in lock
terlok:spec:monitor_quiet   the model bench does not yet run two monitor windows in lock
terlok:spec:loss_of_lock    the model bench does not yet force the 1 % offset with VC held
```

FIGURES

FAILURES

NOTES

REVIEW
