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

## 6 Design notes (doc/design_notes.rst)

A new subsection for section 1, after 1.6:

```rst
1.7 Loop model
--------------

The behavioural loop (``model/``) keeps the transistor loop's structure and takes every number from block
simulations that the same script runs at the same corner (``bench/lib/fit.tcl``). The oscillator is a
Verilog-A module compiled by OpenVAF. It integrates f/N onto an internal node, so the node holds the phase in
divider cycles, and it derives DIV, TCE, LKW, S_P, S_I, S_R and CK as tanh steps of the position inside the
divider cycle. The position is taken with floor() at a point 12.5 VCO cycles after DIV, where every output is
flat, so no event function is needed (OpenVAF's cross, timer, transition, idtmod and absdelay compile but give
wrong results). The frequency is interpolated per band as ln f, quadratic through the fitted points at VC =
0.25, 0.36 and 0.47 V and straight beyond them. RST pulls the phase to the point from which the first DIV edge
comes the fitted latency after the release, and EN scales the frequency by a first-order supply with the fitted
time constant.

The detector is a second Verilog-A module. Three memory nodes, each driven to 0 or 1 in about a picosecond, hold
whether DIV, REF and S_P have been seen in the cycle. I_PD = K_PD·C_P discharges C_P while DIV has been seen and
neither REF nor S_P has. S_P clears the REF memory and S_R the other two, so a REF edge that comes after S_P and
before the next DIV keeps the next window shut and leaves VP at V_RST, the defined speed-up over the whole cycle
that finding L3 asks for. The detector sees REF moved by the fitted zero offset θ0. C_P, C_C and C_I are the
values of terlok_slf at the corner, and the switches are smooth conductances of 1.5 kΩ (S_P), 2 kΩ (S_I) and
5 kΩ (HOLD).

The controller ``rtl/terlok_ctrl.sv`` runs inside the model through d_cosim, compiled by Verilator with ngspice's
``vlnggen`` script. Its ports are packed into one input and one output vector (``model/terlok_ctrl_cosim.sv``),
since the shim lists ports in its own order, and the shim takes each vector most significant bit first. The
bridges act in 0.1 ps and the shim's outputs after 1 ps, against the 1 ns default. The DAC bridges start
UNKNOWN, and a two-state output that never changes would stay so, so they read UNKNOWN as 0.

A free-running oscillator at 6 GHz kept its DIV edges within 0.6 fs of an ideal 4 ns grid over 900 divider
cycles (3.6 µs, time step at most 2 ps), so the integrated phase loses no precision over a cold start. The
model's time step is held at 2 ps, because the outputs are algebraic in the phase and the simulator's error
control does not see their edges.
```

A new subsection for section 2, after 2.8:

```rst
2.9 Loop model and block fits
-----------------------------

The first co-simulation of the controller left every output at its reset value or unknown: the d_cosim shim
takes the bits of a vector most significant first, and they had been listed least significant first. The
vectors are now listed from the top bit down.

The detector fit deck failed its operating point at tt (singular matrix at the detector's dummy gates and the
filter's switch complements), although the detector bench with pulse sources converges. The fit deck carries a
10 Gohm-per-volt shunt (``rshunt=1e9``), as the divider decks do.

The startup fit first ran the bias, regulator and ring for 90 ns and took 196 s of CPU at tt, half of the fit
budget. It now stops 44 ns after EN and takes the settled levels from its last 8 ns (94 s at tt). VRING settles
within 1 % in at most 27 ns at the three corners.

The wrapper's first comment began with the word Verilator, which Verilator reads as a directive
(BADVLTPRAGMA), and ``vlnggen`` names its library after the first ``.v`` file, so a call with only ``.sv``
files wrote a hidden ``.so``. The comment was reworded, and the build copies the wrapper under a ``.v`` name.
```

## 7 Review rows (doc/design_review.rst, section 3)

```rst
   * - L5
     - LKW is 34 % of T_REF, so a loop slipping by up to 2.1 % can be declared locked.
     - C
     - The model bench reports, beside the lock flag, the first time from cold start at which the REF-to-DIV
       phase error stays within 1 ps over eight reference cycles.
     - model bench, rows lock_time and settle_time (project row, at most 3 µs), with the controller
       co-simulated at every corner.
   * - L9
     - The loop bench locked only from a VC that it trimmed itself, and with the band one step slow its search
       did not converge.
     - B
     - The model and the loop bench take their presets from the block fits of the same script
       (``bench/pll.tcl``, ``fit::all``). The model shows lock from the band that the co-simulated search
       leaves, from V_MID.
     - model bench cold start at every corner: cold_start_band, lock_time_us, settle_time_us.
   * - R2
     - β spread of 3.4 : 1 could take the bandwidth over 25 MHz at ff_cold or at 5 GHz.
     - B
     - Bandwidth measured by the model at each corner for N = 20, 24 and 26, from the response to a 5 ps
       reference phase step against a run without the step; the row takes the largest.
     - model bench, row loop_bandwidth (figures bandwidth_mhz_n20, _n24, _n26).
   * - R6
     - A slow start with a late first DIV edge drove VP to 0 and slowed the ring further.
     - A
     - REF-first memory in the detector model (VP left at V_RST when REF comes first, including a REF edge
       during the precharge); counter restarted from REF by the controller.
     - model bench slow start at every corner: band one step below the searched band, VC and VI at V_MID, first
       DIV 0.3 ns after REF; figures slow_start_ok and slow_start_settle_us.
```
