# HANDOFF from h-loop (closed loop on transistors)

Branch h-loop. It has merged h-model (block fits, model, bench/pll.tcl), h-pdswctl (switch timing idle while
LOOP_EN is low), h-divider (self-correcting counter, no shunt in the divider) and h-bias (reference over
corners), each as it stood at about 14:12 (h-model at 7ba0ea2, h-pdswctl at 11c8720, h-divider at 11a941a,
h-bias at 862bb95). Their later commits are not merged here, because the figures below were being made from
this state; merging them after 15:35 met a conflict in bench/swctl.sp between h-divider and h-pdswctl, which
was left to the final merge. Every HANDOFF.md conflict was resolved to this file alone, so the other branches'
hand-offs must be taken from their own branches.

## 1. What the branch adds

| file | what |
|---|---|
| bench/lib/core.tcl | `core::loop $fits` (two-run loop bench, called by `tclsh bench/pll.tcl loop`), `core::full $fits` (forty cycles on transistors), presets from the fits, CK count, first-correction and trajectory measures |
| bench/loop.sp | core deck; carries `rshunt=1e10` itself (L8); the presets on S_R, S_P, S_I and VP are gone (L1) |
| bench/loop_settle.sp | bias, LDO, ring and buffers alone at the preset; a second run starts its bias from the first |
| bench/loop_div.sp | new: behavioural oscillator and dividers alone, for the settling run's first DIV edge (5 s) |
| bench/behav/terlok_vco.spice | new: oscillator stand-in, ln f quadratic through the fitted points of the preset band |
| bench/behav/{logic,terlok_prescaler,terlok_counter}.spice | divider stand-ins, kept |
| bench/lock_full.tcl | `make lock-full`: forty cycles on transistors at every corner and crossing, writes doc/lock_full.rst |
| doc/plots/lock.tcl | PNG of a lock transient (offset per cycle, VC and VI) from a run folder. Pure Tcl with a 5x7 font and Tcl's zlib, because neither matplotlib nor gnuplot is installed |
| doc/plots/lock_tt.png | drawn by it from the tt transistor run of section 4 |
| tests/unit/core.test.tcl | known-answer tests of the new procedures (49 checks: known answers, both orders where a worst is picked, garbled and missing input) |

Removed: bench/loop.tcl (its flow lives on as `core::full`, with presets from the fits instead of the secant
search, L9) and the stand-ins that only its `-behav` mode used (terlok_bias, pd, slf, swctl, ldo, ring, clkbuf,
outbuf). design_notes 1.5 and 2.8 mention `tclsh bench/loop.tcl -behav all`; section 5 below replaces them.

## 2. signoff/terlok.toml

The loop bench entry becomes:

```toml
[[bench]]
name    = "loop"
command = "tclsh bench/pll.tcl loop"
cell    = ["terlok_bias", "terlok_pd", "terlok_slf", "terlok_swctl", "terlok_ldo",
           "terlok_ring", "terlok_clkbuf", "terlok_prescaler", "terlok_counter", "terlok_outbuf"]
minutes = 45
```

The long run is its own bench, which only `make lock-full` runs and which has no row:

```toml
[[bench]]
name    = "lock_full"
command = "tclsh bench/lock_full.tcl"
cell    = ["terlok_bias", "terlok_pd", "terlok_slf", "terlok_swctl", "terlok_ldo",
           "terlok_ring", "terlok_clkbuf", "terlok_prescaler", "terlok_counter", "terlok_outbuf"]
minutes = 75
```

Project rows:

```toml
[[spec]]
name   = "first_correction"
figure = "loop.first_correction_ok"
min    = 1
about  = "the first two corrections of the transistor run each bring the offset closer to lock (review finding L2)"

[[spec]]
name   = "divider_count"
figure = "loop.count_ok"
min    = 1
about  = "every reference cycle of the transistor run holds exactly 24 CK cycles between DIV edges"
```

Pending lines, replacing the present ones for these rows (figures from section 4):

```
terlok:spec:reference_spur         -34.9 dBc at ss_hot from the 12-cycle transistor run, whose last four cycles are still settling (offset moving 1.1 to 1.7 ps a cycle); a transistor run in lock is owed (tt: -44 dBc)
terlok:spec:model_agreement        41.4 % at ss_hot (13.8 % at tt): the transistor loop undershoots to -15.5 ps where the model reaches -8.8 ps, so the model's integral path is too weak at ss_hot
loop_two_run_form                  the two-run loop bench took 2430 s of CPU at ss_hot on a loaded machine (about 1670 s idle at tt), over the 30 minutes a corner; the fits take a quarter of it and the settling run needs its 40 cycles for the slow integral tail
```

The lines for `lock_start` and `lock` can go: both rows are met at tt, ss_hot and ff_cold (section 4), though
`lock_start` holds at ss_hot by 1.5 ps only (section 7).

## 3. Makefile

```make
# Forty reference cycles on transistors at every corner and both crossings,
# about 40 minutes of CPU a case; writes doc/lock_full.rst
lock-full: netlists
	tclsh bench/lock_full.tcl
```

and `lock-full` joins `.PHONY`. The script runs each case through `signoff sim signoff/terlok.toml lock_full
--corner C [--at ...]` and reads the bench's own figures from its log. It has not been run (see section 7).

## 4. Figures per corner

All figures below come from `signoff sim signoff/terlok.toml loop --corner C` on this branch (schematic,
every cell on transistors in the transistor run; oscillator and dividers behavioural in the settling run), with
the loop command set to `tclsh bench/pll.tcl loop` in the working copy (tt and ss_hot ran the code of commit
fbf9b5e, ss_hot under a second bench name with the same command so that two corners could run at once;
ff_cold ran b713ee6, which adds only the bias start of the second settled run). The runs shared the machine with up to
eight other simulations, so the CPU times are high.

| figure | run | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| initial_error_ps (>= 30) | settling | 47.17 | 31.53 | 48.46 |
| lock_error_ps (<= 1) | settling | 0.395 | 0.076 | 0.56 |
| count_ok | transistor | 1 | 1 | 1 |
| first_correction_ok | transistor | 1 | 1 | 1 |
| power_mw (<= 20 at tt) | transistor, last 4 cycles | 0.99 | 0.95 | 1.113 |
| spur_dbc (<= -35 at ss_hot) | transistor, last 4 cycles | -44 | **-34.9** | -37.4 |
| model_error_pct (<= 20) | model against transistor | 13.78 | **41.37** | 11.99 |
| check_initial_error_ps | transistor | 39.05 | 39.04 | 39.06 |
| preset_band | fits | 10 | 14 | 5 |
| preset_vc (V) | fits, one settled point | 0.3038 | 0.2885 | 0.3473 |
| preset_error_pct | settled run at the preset | +0.029 | -0.004 | -0.009 |
| cpu_s | whole bench, fits included | lost (see below) | 2430.1 | 1989.8 |

Offsets per cycle (ps, REF-to-DIV, positive when DIV leads):

* tt, settling run: 584.25 573.83 563.56 554.64 547.14 540.99 536.09 532.32 529.60 527.74 526.63 526.14
  526.13 526.50 527.15 527.99 528.95 529.97 530.99 531.98 532.92 533.77 534.54 535.21 535.78 536.24 536.63
  536.93 537.15 537.29 537.39 537.45 537.47 537.46 537.42 537.36 537.29 537.22 537.15 537.08 (fitted lock
  offset 543.77 ps).
* tt, transistor run, error from the lock offset 513.81 ps: 39.05 32.84 25.81 19.07 13.03 7.81 3.48 0.05
  -2.53 -4.33 -5.48 -6.06; model from the same start: 39.05 29.35 20.90 13.69 7.66 2.75 -1.15 -4.14 -6.33
  -7.82 -8.73 -9.16.
* ff_cold, settling run: 465.95 455.03 444.63 435.55 427.83 421.42 416.28 412.31 409.40 407.42 406.23
  405.69 405.69 406.12 406.83 407.76 408.82 409.95 411.08 412.18 413.21 414.15 414.99 415.71 416.34 416.85
  417.26 417.55 417.79 417.95 418.03 418.06 418.05 418.01 417.94 417.85 417.76 417.66 417.57 417.49 (fitted
  lock offset 425.70 ps). The ff_cold sign-off run was started at 15:23 after the settled-run fix of section 5.
* ff_cold, transistor run: 447.04 436.55 426.52 418.22 411.66 406.79 403.44 401.37 400.34 400.10 400.44
  401.17 (lock offset 407.98 ps from the settling run); transistor errors 39.06 28.57 18.54 10.24 3.68 -1.19
  -4.54 -6.61 -7.65 -7.88 -7.54 -6.82 against model errors 39.06 29.78 21.55 14.41 8.36 3.36 -0.66 -3.78 -6.11
  -7.74 -8.77 -9.30. CPU: fits 469 s, settled runs 72 s, settling run 927 s, transistor run 516 s.
* ss_hot, settling run: 521.16 518.23 520.54 525.63 531.72 537.68 543.05 547.49 551.15 553.95 556.02 557.41
  558.33 558.80 558.96 558.80 558.46 558.07 557.49 556.98 556.36 555.82 555.29 554.81 554.37 554.03 553.66
  553.39 553.21 553.04 552.89 552.77 552.69 552.64 552.62 552.61 552.62 552.63 552.66 552.68 (fitted lock
  offset 480.18 ps).
* ss_hot, transistor run: 577.41 559.03 544.65 534.52 528.22 524.75 523.18 522.88 523.44 524.58 526.06
  527.76 (lock offset 538.37 ps from the settling run); model errors 39.04 28.38 19.41 12.00 6.01 1.27 -2.36
  -5.02 -6.87 -8.04 -8.64 -8.81 against transistor errors 39.04 20.67 6.28 -3.85 -10.15 -13.62 -15.19 -15.48
  -14.92 -13.79 -12.30 -10.61.

The long form was run once at tt (`signoff sim signoff/terlok.toml lock_full --corner tt`, the lock_full
bench of section 2, started 15:05): forty cycles with every cell on transistors from the same fitted preset.

| figure | tt, forty cycles on transistors |
|---|---|
| initial_error_ps | 44.41 |
| lock_error_ps | 0.562 |
| count_ok | 1 |
| first_correction_ok | 1 |
| power_mw | 0.99 |
| spur_dbc | -53.5 |
| f_lock_ghz | 5.9999 |
| lock_offset_ps (fitted 520.50) | 515.14 |
| cpu_s (fits included, loaded machine) | 2176.3 |

Its offsets: 559.55 551.93 543.52 535.49 528.29 522.10 516.99 512.97 509.98 507.91 506.64 506.04 505.97
506.31 506.93 507.75 508.68 509.66 510.64 511.57 512.42 513.18 513.84 514.39 514.84 515.19 515.45 515.62
515.73 515.78 515.79 515.75 515.70 515.62 515.54 515.45 515.36 515.28 515.21 515.14. The settling run at tt
has the same shape (a fall of 58 ps to cycle 12, then 11 ps back over 20 cycles, against 54 ps and 9 ps here),
which supports the two-run form at tt. The plot is doc/plots/lock_tt_full.png. doc/lock_full.rst was not
written, since the driver's loop over all five cases was not run.

CPU at ss_hot: fits 579 s, two settled runs 88 s, settling run 1089 s, transistor run 666 s (first-DIV run
included), model and stand-in runs about 10 s. The tt run folder was emptied by the next `signoff sim` before
its cpu_s was copied; its parts seen in the log were fits 549 s and settled runs 94 s. On an idle machine at
13:30 the same flow measured fits 412 s, settled runs 47 s, transistor run 369 s + 38 s and settling run
about 800 s (5 s/ns), about 1670 s in all.

Plots (committed, drawn by `tclsh doc/plots/lock.tcl RUN_FOLDER NAME OUT.png TITLE` from the run folders):
doc/plots/lock_ss_hot_check.png (ss_hot transistor run), doc/plots/lock_ss_hot_settling.png (ss_hot settling
run) and doc/plots/lock_tt_full.png (tt, forty cycles on transistors).


## 5. Design notes (replacing 1.5 Loop bench, adding to 1.6 and 2.8)

Replace section 1.5 with:

```rst
1.5 Loop bench
--------------

The loop bench (``tclsh bench/pll.tcl loop``) measures the block fits of its own corner first. The preset band
is the one that the controller's binary search leaves when it is replayed on the fitted frequency at V_MID, and VC
comes from the fitted curve of that band. Bias, regulator, ring and buffers are then settled alone at that preset
for 12 ns. Three fitted points can leave ln f about 1 % off between them (0.95 % at tt), so the settled point
takes the place of the farthest fitted one, VC is solved once more, and a second settled run at the new VC checks
it. Its node voltages start every transistor run.

A single run from preset to lock would take about 40 minutes of CPU a corner, over the 30 minutes of the
specification, so two runs stand in for it, as the specification allows:

* The settling run covers 40 reference cycles with the oscillator and dividers behavioural and the detector,
  filter, switch timing and bias on transistors. The oscillator stand-in follows the fitted curve of the preset
  band, and the divider stand-ins count as the counter does. It starts at the fitted VC with REF 40 ps later
  than the fitted lock offset and gives the initial error and the lock error (spread over the last eight
  cycles).
* The transistor run covers 12 reference cycles with all ten cells on transistors at N = 24. It starts at the
  settled preset with REF 40 ps later than the settling run's lock offset, moved to this VC by the detector
  slope. It gives the CK count per DIV, the direction of the first two corrections, and the power and spur over
  its last four cycles.

The model is started from the fitted VC with the transistor run's initial error, and the model error is the
largest difference of the two error trajectories over the transistor run's cycles, as a share of the initial
error. The bench log names the run behind each figure. The long form, 40 cycles with every cell on transistors
from the same preset, is ``make lock-full`` (``bench/lock_full.tcl``), whose results are kept in
``doc/lock_full.rst``.
```

In section 1.6, replace the paragraph on the loop bench's presets with:

```rst
The loop bench presets V_RST, VC and VI, and starts the bias and oscillator from their settled node voltages,
CK among them, because the ring has no DC state of its own and needs that kick to start. The switch timing
holds S_R on while LOOP_EN is low, so S_R, S_P, S_I and VP get no preset. The deck sets the 10 GΩ shunt itself
now that the divider's own file no longer does.
```

Add to section 2.8:

```rst
* In the first two-run transistor runs at tt (before the switch timing had an idle state) the offset moved
  99 to 131 ps away from lock in the first cycle, and at ff_cold it first moved 2.9 ps away and then fell 185 ps
  over ten cycles, far past lock. The switch timing fired an S_P 0.1 ns after LOOP_EN rose, before any DIV
  edge, and shared the precharged V_RST on C_P onto C_C. VC rose toward V_RST (0.46 to 0.60 V) and VI by 8 to 15 mV,
  so the ring ran 0.7 to 1.4 % fast until the integral path pulled it back. The first DIV edge after the release
  then also met C_P still at V_RST and gave a second such share. This first charge sharing is the cause of the
  24 ps excursion at ff_cold (review finding L2). With the switch timing held idle while LOOP_EN is low, the
  transistor run at tt and ss_hot moves toward lock from its first cycle (by 6.2 and 18.4 ps).
* The VC preset from the three fitted points ran the ring 0.95 % slow at tt, because G_c changes from 0.6 to
  0.9 /V between the fitted control voltages. The settled point now replaces one fitted point, which leaves
  0.03 % at tt.
* The settling run's first DIV edge was not found within the fitted divider latency of 6.4 cycles, because the
  divider stand-in restarts from its own reset state. Its first DIV edge now comes from a run of the stand-ins
  alone over a whole divider cycle.
* The transistor loop settled 21 ps below the lock offset from the detector fit at tt, where C_P was held 7 mV
  above VC at each S_P in lock, so the S_P and S_I switches inject charge that the detector bench does not see.
  At ss_hot the settling run locked 72 ps above the fitted offset. The transistor run is now placed and judged
  by the settling run's final offset, which holds the same detector and switches.
* At ff_cold the operating point of the second settled run (bias, LDO and ring alone at the corrected VC of
  0.3473 V) failed with a time step too small at the bias node NB, after the first at 0.3416 V had converged.
  The second settled run now starts the bias from the node voltages of the first.
* The model in its fixed-control mode holds LOOP_EN high from the start, so its switch timing fired an S_P
  before the first DIV edge and raised VC by 5.7 mV. The comparison starts the model's C_P at VC, which makes
  that share a no-op.


## 6. Review rows (section 3 of doc/design_review.rst)

In the list-table format of sections 1 and 2 (Case, Failing case, Sev., Fix, Test or run). Each row names
only the loop part; the rest of L1 belongs to the switch timing, detector and divider rows.

```rst
   * - L1
     - The loop bench's operating point failed at ss_hot, and presets on CK, S_R, S_P and S_I hid the missing
       DC state at tt.
     - A
     - The switch timing holds S_R on while LOOP_EN is low and the divider nodes take a state from RST, so the
       loop deck presets only V_RST, VC, VI and the settled bias and oscillator nodes (CK among them, since
       the ring needs a kick).
     - loop bench at tt, ss_hot and ff_cold (transistor run); the crossings and N = 20 and 26 in
       ``make lock-full`` and the divider and core operating-point benches.
   * - L2
     - At ff_cold the offset moved 24 ps away from lock over four cycles before settling.
     - B
     - The cause was an S_P fired as LOOP_EN rose, before any DIV edge, which shared V_RST onto C_C and ran the
       ring up to 1.4 % fast. The switch timing now stays idle until LOOP_EN, and the preset VC is solved again
       from a settled point (0.03 % at tt).
     - project row ``first_correction`` (loop.first_correction_ok = 1 at every corner).
   * - L9
     - The loop bench trimmed VC itself by a secant search from runs too short to settle, failed to converge
       with the band one step slow and stepped VC to −1.26 V at ss with −40 C.
     - B
     - The band is the binary search replayed on the fits of the same script at V_MID, and VC comes from the
       fitted curve, checked by one settled run. No search is left in the bench.
     - loop bench (preset band and VC printed); model cold start from the searched band at V_MID.
```


## 7. Open

* **CPU.** The whole loop bench took 2430 s at ss_hot and 1990 s at ff_cold on a loaded machine (at ss_hot:
  fits 579 s, settling run 1089 s, transistor run 666 s), over the 30 minutes a corner. On an idle machine the same flow came to about 1670 s.
  The settling run needs its 40 cycles: at tt the integral path still moved the offset by 1.7 ps over cycles
  25 to 32. Keep `loop_two_run_form` in the pending list until the sign-off run prints cpu_s under 1800; the
  fits (a quarter of it) and the slow integral tail of the loop are the places to cut.
* **Spur at ss_hot, -34.9 dBc** (limit -35). The transistor run is 12 cycles long and its last four cycles
  are still settling (offset moving 1.1 to 1.7 ps a cycle at ss_hot), so the figure holds the settling
  transient and is pessimistic; tt, which had settled further, gave -44 dBc. A spur in lock needs a transistor
  run started at the lock offset with no error, or `make lock-full`. The row stays failing until then.
* **Model agreement at ss_hot, 41 %.** The transistor loop undershoots to -15.5 ps where the model reaches
  -8.8 ps; VI fell by 2 mV in the first three transistor cycles. The comparison itself is the brief's metric
  (largest gap of the error trajectories over the 12 shared cycles, over the initial error). The model's
  integral path is weaker than the transistors' at ss_hot; this is for the model.
* **Initial error margin at ss_hot, 31.53 ps.** The settling run places REF 40 ps from the fitted lock offset,
  which was 72 ps below the settled one at ss_hot, so the error came out 31.5 ps and of the other sign. Its
  first S_P also moved VC the wrong way (0.2804 to 0.274 V) while later ones were right; the cause was not
  found. A one-cycle run of the same deck that reads C_P at S_P (as the old bench's offset run did) before
  placing REF would make the 30 ps margin safe.
* **Fits.** The fitted VC runs the ring 0.6 to 1.1 % slow at every corner tried (three points cannot follow
  G_c, which changes from 0.6 to 0.9 /V between them). The bench corrects its own preset; the model uses the
  table as fitted. More VC points in `fit::vco` would help both.
* **Model in fixed-control mode.** `model::run` holds LOOP_EN high from t = 0, so the oscillator model fires
  S_P between the release and the first DIV edge whenever its latency is under about 20 cycles. The loop bench
  works round it with `vp0 = vc0`; the model bench's own runs may see it too.
* **Presets left.** V_RST, VC and VI (the filter and follower capacitors), and the settled bias and oscillator
  nodes with CK, because the ring has no DC state and needs a kick. `rshunt=1e10` stays in bench/loop.sp as
  the divider branch asked, and was not tried without.
* **Not run.** `make lock-full` over all five cases (the driver was dry-run with a stub signoff command to
  check its report, and its tt case was run alone, section 4); the crossings; N = 20 and 26.
* Decks of other branches fixed here for the prescaler's new RST port: bench/fit_startup.sp, bench/fit_vco.sp
  (model branch) and bench/vmid.sp (bias branch).

