# HANDOFF: behavioural loop model (branch h-model)

This branch adds the behavioural loop model, the block fits on transistors, the `model` bench and the
entry script shared with the `loop` bench. Below is the text for the shared files, which this branch does
not edit. The worktree's `signoff/terlok.toml` carries the toml entries uncommitted, for `signoff sim`.

## 1 What is in the branch

| file | content |
|---|---|
| `model/terlok_osc.va` | phase-domain ring oscillator, divider and switch timing (OpenVAF) |
| `model/terlok_pdm.va` | charge-sampling detector with REF-first memory, and a smooth switch (OpenVAF) |
| `model/terlok_loop.sp` | deck template of the behavioural loop |
| `model/model.tcl` | `model::run` (one loop run) and the loop measurements |
| `model/bench.tcl` | `model::bench`: bandwidth at N = 20, 24, 26, cold start with monitor and forced offset, slow start |
| `model/terlok_ctrl_cosim.sv` | controller wrapper with one input and one output vector for d_cosim |
| `bench/pll.tcl` | entry script: `tclsh bench/pll.tcl model`, `loop` or `fits` |
| `bench/lib/fit.tcl` | `fit::all` (the block fits on transistors) and `fit::report` |
| `bench/fit_vco.sp`, `fit_pd.sp`, `fit_swctl.sp`, `fit_startup.sp`, `fit_bias.sp` | the fit decks |
| `tests/unit/model.test.tcl`, `tests/unit/fit.test.tcl` | unit tests of every measurement added |
| `tests/cases/slf_*.spice`, `tests/cases/div_*.txt` | their inputs |

`tclsh bench/pll.tcl loop` runs the fits and then `source bench/lib/core.tcl; core::loop $fits`. It stops
with "core.tcl missing" until the loop branch provides that file.

The branch has merged h-logic (commit 2bab5bf) for `rtl/terlok_ctrl.sv`. In that merge the logic branch's
HANDOFF.md was replaced by this one; read the logic branch's own copy on h-logic.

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

# vlnggen names the library after the first .v file, so the wrapper is
# copied under a .v name into a clean folder and read with -sv.
cosim: $(COSIM)

$(COSIM): model/terlok_ctrl_cosim.sv rtl/terlok_ctrl.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cp model/terlok_ctrl_cosim.sv build/cosim/terlok_ctrl_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module terlok_ctrl_cosim terlok_ctrl_cosim.v ../../rtl/terlok_ctrl.sv
	test -f $@
```

`lock` and `test` must depend on `osdi` and `cosim` as well as `netlists`: `[spice] osdi` makes every
simulation load the two OSDI libraries, and the model bench loads the controller library. `vlnggen` exits 0
after a Verilator error, hence the closing `test -f`.

## 4 signoff/pending

The model bench prints every figure of the model rows except `jitter_rms_ps`. Rows that pass at the three
corners when the lead runs the bench leave the list: `terlok:spec:loop_bandwidth`, `terlok:spec:lock_time`,
`terlok:spec:monitor_count`, `terlok:spec:monitor_quiet`, `terlok:spec:loss_of_lock` and `terlok_model`. The
jitter rows stay with `noise_budget`, which is not built.

## 5 Figures measured

Every figure below comes from `signoff sim signoff/terlok.toml model --corner C` on this branch with the code
of commit f099752. The fits ran on the schematic netlists of this branch (the ten cells as on main at c1889d0,
before the divider and bias branches), and the loop runs on the model, with the controller co-simulated from
`rtl/terlok_ctrl.sv` of h-logic 2bab5bf. No jitter figure is given. The fitted block figures per corner are
listed first.

| fit | tt | ss_hot | ff_cold |
|---|---|---|---|
| C_P, C_C, C_I (pF, fF, pF) | 1.00, 20.0, 1.00 | 1.15, 23.0, 1.15 | 0.85, 17.0, 0.85 |
| VRING (V), time constant from EN (ns) | 0.5479, 11.53 | 0.5476, 14.18 | 0.5456, 9.34 |
| V_RST, V_MID (V) | 0.6018, 0.3593 | 0.6103, 0.3598 | 0.5989, 0.3586 |
| K_PD (mV/ps), zero offset θ0 (ps) | 0.5612, −13.4 | 0.5679, −8.8 | 0.5878, −18.2 |
| divider latency after RST (VCO cycles) | 6.36 | 7.51 | 6.27 |
| DIV high, TCE lead, S_R lead (VCO cycles) | 2.06, 5.91, 5.82 | 2.09, 5.89, 5.75 | 2.05, 5.93, 5.86 |
| S_P delay, T_PROP, T_INT (ps) | 1356.5, 499.2, 3465.6 | 1369.7, 498.5, 3452.4 | 1348.6, 499.9, 3474.6 |
| gaps S_P to S_I, S_I to S_P, S_P to S_R (ps) | 17.5, 17.5, 25.5 | 24.1, 24.7, 34.6 | 12.8, 12.5, 19.3 |
| band 0 at 0.25 V, band 15 at 0.47 V (GHz) | 3.776, 9.064 | 3.048, 7.260 | 4.563, 11.222 |

The model figures per corner are listed below.

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| bandwidth at N = 20, 24, 26 (MHz) | 15.59, 15.43, 15.45 | 15.78, 16.63, 16.18 | 15.13, 15.16, 15.49 | |
| bandwidth_mhz (largest) | 15.59 | 16.63 | 15.49 | loop_bandwidth ≤ 25, met |
| lock_time_us | 2.5065 | 2.5065 | 2.5065 | lock_time ≤ 3, met |
| settle_time_us | 2.550 | 2.582 | 2.502 | settle_time ≤ 3 (new project row), met |
| band chosen by the search | 10 | 13 | 5 | |
| monitor_error (counts), both windows read 1,024 | 0 | 0 | 0 | monitor_count ≤ 1, met |
| monitor_flags | 0 | 0 | 0 | monitor_quiet = 0, met |
| lol_windows (flag after the forced 1 % offset) | 1 (LOL after 107 ns) | 1 (131 ns) | 1 (115 ns) | loss_of_lock ≤ 2, met |
| slow start: settled (slow_start_ok), time (µs) | 1, 0.200 | 1, 0.400 | 1, 0.248 | R6 and L3 case |
| cpu_s of the whole bench | 957.5 | 990.9 | 851.4 | |

The CPU time is at or over the 15 minutes a corner aimed at. The fits take 475 to 612 s of it (vco 174 to
191 s, startup 96 to 153 s, bias 90 to 108 s, swctl 79 to 117 s, pd 36 to 47 s), about the 10 minutes aimed at
for the fits, and the cold start with two monitor windows and the forced offset about 330 s. The machine was
loaded during these runs, and the same decks vary by up to 50 % in CPU time between runs.

Every model row except the jitter rows is met at the three corners. The lock flag rises 2.5065 µs after reset at
every corner, a time that the controller's sequence sets (wait, four search windows, 48 cycles in LKW); the
phase has settled to 1 ps before or within 80 ns of it.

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
time constant. A free-running oscillator at 6 GHz kept its DIV edges within 0.6 fs of an ideal 4 ns grid over
900 divider cycles (3.6 µs), so the integrated phase loses no precision over a cold start.

The detector is a second Verilog-A module. Three memory nodes, each driven to 0 or 1 in about a picosecond,
hold whether DIV, REF and S_P have been seen in the cycle. I_PD = K_PD·C_P discharges C_P while DIV has been
seen and neither REF nor S_P has. S_P clears the REF memory and S_R the other two, so a REF edge that comes
after S_P and before the next DIV keeps the next window shut and leaves VP at V_RST. This is the defined sign
over the whole cycle that finding L3 asks for, and the transistor detector must show the same on its own bench.
The detector sees REF moved by the fitted zero offset θ0. C_P, C_C and C_I are the values of terlok_slf at the
corner, and the switches are smooth conductances of 1.5 kΩ (S_P), 2 kΩ (S_I) and 5 kΩ (HOLD).

The controller ``rtl/terlok_ctrl.sv`` runs inside the model through d_cosim, compiled by Verilator with
ngspice's ``vlnggen`` script. Its ports are packed into one input and one output vector
(``model/terlok_ctrl_cosim.sv``), since the shim lists ports in its own order, and the shim takes each vector
most significant bit first. The bridges act in 0.1 ps and the shim's outputs after 1 ps, against the 1 ns
default. The DAC bridges start UNKNOWN, and a two-state output that never changes would stay so, so they read
UNKNOWN as 0.

The model's time step is held at 5 ps or less, because the outputs are algebraic in the phase and the
simulator's error control does not see their edges. A phase-step run at tt gave REF-to-DIV offsets within
0.035 ps of the same run at 2 ps, in half the CPU time.

The model bench runs the loop at N = 20, 24 and 26 from its locked point twice, once with a 5 ps reference
phase step and once without. The difference of the DIV edges is the step response, and its discrete Fourier
transform gives the −3 dB frequency of the reference-to-output transfer. A cold start at N = 24 then runs the
controller from reset through the band search to lock, two monitor windows of 1,024 reference cycles (the
reading is taken from the LAST_COUNT register on reg_rdata) and a forced 1 % offset, for which VC is sampled and
held and a step of ln(1.01)/G_c is added at the oscillator input. Last, a run with fixed controls starts one band
below the band that the search chose, with VC and VI at V_MID and the first DIV edge 0.3 ns after REF.
```

A new subsection for section 2, after 2.8:

```rst
2.9 Loop model and block fits
-----------------------------

The first co-simulation of the controller left every output at its reset value or unknown, because the d_cosim
shim takes the bits of a vector most significant first and they had been listed least significant first. The
vectors are now listed from the top bit down.

The detector fit deck failed its operating point at tt (singular matrix at the detector's dummy gates and the
filter's switch complements), although the detector bench with pulse sources converges. The fit deck carries a
shunt of 1 Gohm on every node (``rshunt=1e9``), as the switch timing bench does.

The startup fit first ran the bias, regulator and ring for 90 ns and took 196 s of CPU at tt, half of the fit
budget. It was cut to 44 ns after EN, which is long enough for VRING (at most 27 ns) but not for V_RST: at ss_hot
it read 0.560 V against 0.610 V settled, which would have moved the model's lock offset by about 90 ps. V_RST and
V_MID now come from a run of the bias block alone for 160 ns, which fails unless both have moved by less than
1 mV over its last 30 ns (120 s of CPU at ss_hot).

The first cold start with two monitor windows wrote every DIV sample (6.4 million points over 12.9 µs), and
``wrdata`` of an edge vector collected by ``meas`` crashed ngspice. The edges between 2 and 4.5 µs are now
printed one by one by ``meas`` into a file, and the step limit went from 2 ps to 5 ps, which cut the run from
about 12 to 5 minutes of CPU.

The wrapper's first comment began with the word Verilator, which Verilator reads as a directive
(BADVLTPRAGMA), and ``vlnggen`` names its library after the first ``.v`` file, so a call with only ``.sv``
files wrote a hidden ``.so``. The comment was reworded, and the build copies the wrapper under a ``.v`` name.

At ss_hot and ff_cold the band search ended one band below the table's choice, on band 13 (5.976 GHz at V_MID,
0.4 % under the target) and band 5 (5.988 GHz, 0.2 % under). Both lie inside the 0.8 % resolution of the
128-cycle count, so the search can end on a band slightly slow at V_MID rather than on the fast side. The loop
locked from both, and the slow-start run starts one band below the band that the search chose, not the table's.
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
     - model bench cold start at every corner (cold_start_band, lock_time_us, settle_time_us).
   * - R2
     - β spread of 3.4 : 1 could take the bandwidth over 25 MHz at ff_cold or at 5 GHz.
     - B
     - Bandwidth measured by the model at each corner for N = 20, 24 and 26, from the response to a 5 ps
       reference phase step against a run without the step. The row takes the largest.
     - model bench, row loop_bandwidth (figures bandwidth_mhz_n20, _n24 and _n26).
   * - R6
     - A slow start with a late first DIV edge drove VP to 0 and slowed the ring further.
     - A
     - REF-first memory in the detector model (VP left at V_RST when REF comes first, including a REF edge
       during the precharge). The controller restarts the counter from REF.
     - model bench slow start at every corner: band one step below the searched band, VC and VI at V_MID,
       first DIV 0.3 ns after REF (figures slow_start_ok and slow_start_settle_us).
```

## 8 Open points

- The jitter rows (`jitter_rms_ps`) are not printed: the noise budget is not built.
- The model bench takes 851 to 991 s of CPU a corner, over the 15 minutes aimed at (section 5).
- The detector model has the defined sign over the whole cycle that finding L3 asks for. Whether the transistor
  detector has it is for its own bench to show; the model does not check it.
- The divider latency after RST is fitted from one release (6.3 to 7.5 VCO cycles). The counter's notes give 6 to
  8 cycles, since the prescaler's phase during RST is unknown, so the model's first DIV edge after a release can
  be a cycle off the transistor divider's.
- The fits ran on the cells as on main at c1889d0. The divider branch gives the prescaler an RST port; the loop
  branch already ties it low in `fit_vco.sp` and `fit_startup.sp` (commit fbf9b5e), and that change must come
  with the merge.
- `tclsh bench/pll.tcl loop` was not run on this branch, since `bench/lib/core.tcl` lives on the loop branch.
