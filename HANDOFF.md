# HANDOFF from h-loop (closed loop on transistors)

Branch h-loop. Merged: h-model (block fits, model, pll.tcl). Not yet landed when this was written:
h-pdswctl, h-divider, h-bias (see "Open" at the end).

## 1. What the branch adds

| file | what |
|---|---|
| bench/lib/core.tcl | `core::loop $fits` (two-run loop bench), `core::full $fits` (forty cycles on transistors), presets from the fits, CK count, first-correction and trajectory measures |
| bench/loop.sp | core deck; now carries `rshunt=1e10` itself (L8), start file from the settled run |
| bench/loop_settle.sp | bias, LDO, ring and buffers alone at the preset (unchanged deck) |
| bench/loop_div.sp | new: behavioural oscillator and dividers alone, first DIV edge for the settling run |
| bench/behav/terlok_vco.spice | new: oscillator stand-in fitted at the preset band (ln f quadratic from the band table) |
| bench/behav/{logic,terlok_prescaler,terlok_counter}.spice | divider stand-ins, kept |
| bench/lock_full.tcl | `make lock-full`: forty-cycle all-transistor run at every corner and crossing, writes doc/lock_full.rst |
| doc/plots/lock.tcl | PNG of a lock transient (offset per cycle, VC and VI) from a run folder; pure Tcl, since neither matplotlib nor gnuplot is installed |
| doc/plots/*.png | plots drawn by it (see section 6) |
| tests/unit/core.test.tcl | known-answer tests of the new procedures |

Removed: bench/loop.tcl (its flow is `core::full`, with presets from the fits instead of the secant search)
and the stand-ins that only its `-behav` mode used (terlok_bias, pd, slf, swctl, ldo, ring, clkbuf, outbuf).

## 2. signoff/terlok.toml

Replace the loop bench entry with:

```toml
[[bench]]
name    = "loop"
command = "tclsh bench/pll.tcl loop"
cell    = ["terlok_bias", "terlok_pd", "terlok_slf", "terlok_swctl", "terlok_ldo",
           "terlok_ring", "terlok_clkbuf", "terlok_prescaler", "terlok_counter", "terlok_outbuf"]
minutes = 45
```

Add the long run as its own bench (only `make lock-full` runs it; it has no row):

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
about  = "the first two corrections of the transistor run move the offset toward the fitted lock offset (L2)"

[[spec]]
name   = "divider_count"
figure = "loop.count_ok"
min    = 1
about  = "every reference cycle of the transistor run holds exactly 24 CK cycles between DIV edges"
```

## 3. Makefile

```make
# Forty cycles on transistors at every corner and crossing; about 40 min of CPU a case
lock-full: netlists
	tclsh bench/lock_full.tcl
```

(and `lock-full` in `.PHONY`).

## 4. Figures per corner

(filled in below as runs finish)

## 5. Design notes

(see below)

## 6. Review rows

(see below)
