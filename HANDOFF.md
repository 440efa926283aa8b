# Hand-off: the mismatch bench

Branch `mismatch`. Figures below are schematic simulations (ngspice 45, ASAP7 tt card, 0.70 V, 25 C).

## 1 What is on the branch

| file | contents |
|---|---|
| `bench/mismatch.tcl`, `bench/mismatch.sp` | command bench: band edges at both ends of the control range over eight fixed seeds (1 to 8) of `delvtrand` |
| `bench/lib/bands.tcl` | the vco bench's probe, schedule, stimulus and sweep procedures, moved out of `bench/vco.tcl`, plus `bands::edges` (band edges of one draw) and `bands::worst` (worst of the draws) |
| `bench/vco.tcl` | now sources `bench/lib/bands.tcl`; its figures section is unchanged |
| `tests/unit/mismatch.test.tcl` | known answers, both orders, missing and garbled inputs for `bands::edges`, `bands::worst` and the window schedule |

`tclsh tests/run.tcl` ends with `351 passed, 0 failed` (11 files).

The bench, per seed: a probe run (bands 0 and 15 at VC = 0.25 V) sets the window floor of that draw, then one
transient steps the 16 bands through VC = 0.25 and 0.47 V (32 settings, serpentine order so that VC never steps at
a band change), four CK periods a window, the prescaler load on CK, every stimulus through 200 ohm with 20 ps edges.
`bands::edges` gives f_low (lowest f(b, 0.25 V)), f_high (highest f(b, 0.47 V)) and the least overlap
100 * (f(b-1, 0.47) - f(b, 0.25)) / f(b, 0.25) with its band pair. `bands::worst` takes the highest f_low, the
lowest f_high and the least overlap of the eight draws. A draw that cannot be measured (operating point fails,
too few edges) is listed in the log as `seed N  not measured: ...`, the other draws still run, and the bench then
exits with an error and prints no figure, so the rows read as not measured, never as passed.

## 2 Entry for signoff/terlok.toml

Place it after the `vco` bench:

```toml
[[bench]]
name    = "mismatch"
command = "tclsh bench/mismatch.tcl"
cell    = ["terlok_bias", "terlok_ldo", "terlok_ring", "terlok_clkbuf", "terlok_prescaler"]
minutes = 90
```

The `minutes` value is twice the 45 minutes of CPU that the bench took with the present bias block (section 4),
where the slow draws cost most. Eight draws near the nominal bank would take about 27 minutes, so once the bias
block is mended the limit can come down to 60. Note that a 45-minute bench lengthens CI, whose aim is 30 minutes.

## 3 Pending list

No change yet. The three rows `band_overlap_mismatch`, `range_low_mismatch` and `range_high_mismatch` stay on the
list. Their reason text could now read:

```
terlok:spec:band_overlap_mismatch  the mismatch bench runs, but the bias block's threshold-difference reference moves V_REG from 0.25 to 0.69 V over the eight draws, so two draws cannot be measured and three others reach only 2.4 to 4.7 GHz
terlok:spec:range_low_mismatch     as band_overlap_mismatch
terlok:spec:range_high_mismatch    as band_overlap_mismatch
```

## 4 Runs and figures

Every run below is `signoff sim signoff/terlok.toml BENCH --corner tt`, with the `[[bench]]` entry of section 2
added to the worktree's copy of the configuration (not committed). The last commit of the branch changes only a
comment of the deck and this file after run 2.

| run | commit | start (UTC) | result |
|---|---|---|---|
| vco, before the library | 47f0c9a | 2026-12-21 00:01 | f_low 3.8233, f_high 9.1587 GHz, overlap 10.831 %, cpu 302 s |
| vco, with bench/lib/bands.tcl | ec77d8c | 2026-12-21 00:07 | the same log line for line, cpu 296 s |
| vco, with the final bench/lib/bands.tcl | d28df3c | 2026-12-21 00:36 | the same log line for line, cpu 249 s |
| mismatch, first attempt | ec77d8c | 2026-12-21 00:15 | stopped at the operating point of seed 1 (time step too small with 10 GΩ) |
| mismatch, run 1 (`--out /tmp/mm_run1`) | ce93907 | 2026-12-21 00:16 | seeds 1 to 3 measured, seed 4 stopped the bench (probe window too short) |
| mismatch, run 2 (`--out /tmp/mm_run2`) | d28df3c | 2026-12-21 00:34 | seeds 5 and 7 not measured, no figure; 2723 s of CPU, ended 01:22 |

The per-seed lines of run 2 are listed below (schematic, tt, vt_sigma = 20 mV on every device of bias, LDO, ring,
clock buffer and prescaler). The rows ask for f_low <= 5.0 GHz, f_high >= 6.5 GHz and overlap >= 2 %.

| seed | f_low (GHz) | f_high (GHz) | least overlap (%) | bands | VRING at band 0 (V) | CPU with repeats (s) |
|---|---|---|---|---|---|---|
| 1 | 3.8473 | 9.2197 | 11.80 | 7/8 | 0.551 | 197 |
| 2 | 1.7594 | 4.6081 | 27.96 | 13/14 | 0.386 | 265 |
| 3 | 1.8340 | 4.6819 | 29.90 | 7/8 | 0.360 | 276 |
| 4 | 0.9929 | 2.4166 | 44.08 | 11/12 | 0.286 | 524 |
| 5 | not measured (band 0 0.838 GHz, band 15 1.490 GHz at VC = 0.25 V in the probe) | | | | 0.294 | 605 |
| 6 | 4.3507 | 10.7646 | 6.85 | 13/14 | 0.627 | 139 |
| 7 | not measured (band 0 0.891 GHz, band 15 1.592 GHz at VC = 0.25 V in the probe) | | | | 0.288 | 581 |
| 8 | 4.5621 | 11.0598 | 6.59 | 13/14 | 0.644 | 186 |

Worst of the six measured draws: f_low 4.5621 GHz (seed 8), f_high 2.4166 GHz (seed 4), least overlap 6.59 %
(seed 8, bands 13/14). The bench printed these as a log line only and exited with an error, so signoff reports the
three rows as not measured. f_high misses by a wide margin at seeds 2, 3 and 4 (and at 5 and 7, whose rings run
below 1.6 GHz). f_low and the overlap would pass on the measured draws. Seeds 5 and 7 failed because a window of
the main sweep caught only three CK edges: their rings run near 1 GHz and VRING was still drifting, so the floor
taken from the probe did not hold.

CPU: a draw near the nominal bank takes 186 to 213 s (seed 1, seed 8 and the nominal check below), so eight such
draws take about 27 minutes, slightly over the 25 minutes aimed at. The probe is about 30 s of that, kept per
draw because the floor moves with the draw. Slow draws cost 520 to 600 s each. Run 2 took 2723 s (45 minutes)
of CPU by the bench's own count, which leaves out the runs that stopped and were repeated with 1 Gohm (2 to 8 s
each).

Checks made:

* Seeds give different frequencies: band 0 at VC = 0.25 V runs at 3.8473, 1.7594, 1.8340, 0.9929, 4.3507 and
  4.5621 GHz for seeds 1, 2, 3, 4, 6 and 8.
* The same seed gives the same figures: runs 1 and 2 printed the same 57 lines (band tables and seed lines) for
  seeds 1 to 3, and a third run of seed 1 alone (a scratch script on the same library) gave the same frequencies
  to six digits.
* The two-point serpentine schedule against the vco bench: with `mismatch=0` (a scratch copy of the deck) the 32
  frequencies agree with the vco bench's within 0.31 % (band 8 at 0.25 V) and the least overlap is 10.53 %
  (bands 13/14) against 10.83 % (bands 14/15). The difference alternates between even and odd bands, which is
  the order of the serpentine and the prescaler's alternate periods.

## 5 Design failure: V_REG under threshold mismatch (for the design notes)

Proposed as a new subsection of section 2 of the design notes:

```rst
2.12 Threshold mismatch and the mismatch bench
----------------------------------------------

The runs are the mismatch bench at tt (commit d28df3c) and scratch decks of its first draws.

* A seed option placed after the corner header was ignored. ngspice takes the first ``seed`` option of a deck and
  only warns about later ones, so every draw would have used the header's seed 1. The bench now places its seed
  option ahead of the header, and two runs give identical figures for the same seed.
* The operating points of several draws stop on a time step too small with the 10 GΩ shunt (seeds 1, 4, 6 and 8) and
  converge with 1 GΩ. Seed 7 converges with 10 GΩ and fails with 1 GΩ (scratch deck). The bench repeats a run with 1 GΩ, as the
  oscillator fit does.
* Over eight draws of 20 mV per device, V_REG ranged from 0.25 to 0.69 V against 0.55 V without mismatch, and
  VRING followed it from 0.29 to 0.64 V. The ring's band range moved from 3.85 to 9.22 GHz (seed 1) down to 0.99 to
  2.42 GHz (seed 4), so the highest band reached 6.5 GHz in only three draws. Drawn one group at a time (scratch
  decks at seeds 2, 4 and 5), the bias block alone reproduces the shift, while the regulator's draw moves VRING by
  3 to 13 mV and the ring's by less than 1 mV. Inside the bias block, the reference chain of V_X alone moved V_REG
  by −268, −159 and −53 mV, the V_REG amplifier alone by +77, −69 and −272 mV and the beta multiplier alone by −19,
  −30 and −69 mV. V_X is a sum of four threshold differences, so its own spread is at least 40 mV, and the
  divider multiplies it and the amplifier's offset by 2.15. The chain also runs from V_REG, so a low V_REG starves
  it further.
```

Proposed fix, not made here: V_REG needs a spread some ten times smaller (about 20 mV or less, since the ring
moves by about 4.7 /V of VRING at large signal: seed 2 lost 0.77 in ln f for 165 mV). The options are, in order of
cost: (1) build each matched device of the V_X chain, the V_REG amplifier (input pair and loads) and the beta
multiplier from 16 to 32 separate unit instances, which the per-instance draw averages as a common-centroid array
does in silicon (20 mV per unit gives 3.5 to 5 mV per device); whether the stated 20 mV is meant per unit device
or per drawn device is for the specification's owner to confirm; (2) run the V_X chain from VDD rather than V_REG,
so that a low V_REG no longer lowers V_X; (3) a reference with a gain of one to V_REG. A trim of V_REG is ruled out,
because the band search is the only calibration. The bench needs no change for any of these; rerun it with
`signoff sim signoff/terlok.toml mismatch --corner tt` after the bias block changes.

Also proposed for section 1.6 of the design notes, in the sentence that lists the runs repeated with 1 GΩ:
"The oscillator fit, the clkbuf bench, the mismatch bench and the loop decks repeat a run once with 1 GΩ ...".

## 6 README results

Proposed rows for the table of locked rows in section 3, after the three vco rows, with the last row of that table
changed from "jitter, mismatch, supply, controller flow" to "jitter, supply, controller flow":

```
| lowest frequency of any band, worst of eight mismatch draws (GHz) | ≤ 5.0 at tt | not measured (4.56 over six draws) | | | mismatch, schematic, commit d28df3c |
| highest frequency of any band, worst of eight mismatch draws (GHz) | ≥ 6.5 at tt | not measured (2.42 over six draws) | | | mismatch, schematic, commit d28df3c |
| least overlap of adjacent bands, worst of eight mismatch draws (%) | ≥ 2 at tt | not measured (6.59 over six draws) | | | mismatch, schematic, commit d28df3c |
```

and one sentence below the table: "The mismatch bench draws a threshold offset of 20 mV on every device of bias,
regulator, ring, clock buffer and prescaler for seeds 1 to 8. In a run of commit d28df3c by `signoff sim`, V_REG
spread from 0.25 to 0.69 V over the draws, so two draws could not be measured and the bench gives no figure (see
the design notes, 2.12)."

## 7 Not done

* The bench's figures cannot pass until the bias block is changed; that change is outside this branch.
* The mismatch bench was run at tt only. It keys nothing on the corner's name and should run at the other corners,
  but it was not tried there.
* The `[[bench]]` entry is not committed, since the configuration is shared.
* Draws whose ring runs near 1 GHz with VRING still drifting (seeds 5 and 7 now) can leave a window of the main
  sweep with three CK edges, and the draw is then listed as not measured. Repeating such a sweep with windows twice
  as long would measure them, at about 1000 s of CPU a draw. It was not added, because it matters only while the
  bias block is out of its range and it could not be run again before the hand-off.
