# HANDOFF: two circuit faults for the sign-off

Branch `faults`. Two patches were added under `tests/faults/`, each a one-line slip in a schematic, with a
plain-text head saying that it is a deliberate test bug:

| patch | schematic | slip | row that catches it | corners of the row |
|---|---|---|---|---|
| `tests/faults/circuit_filter_unit.patch` | `design/terlok_ldo.sch` | CF `'2p*cscale'` written `'2f*cscale'` | `jitter` (model bench) | tt |
| `tests/faults/circuit_precharge_source.patch` | `design/terlok_pd.sch` | source pin of NPRE labelled `VDD` instead of `V_RST` | `core_operating_point` (coreop bench) | tt, ss_hot, ff_cold |

Both patch a schematic, so the copy's netlists must be rebuilt (`build/netlists/*.spice` come from
`design/*.sch` through the Makefile, and the patched file is newer than its netlist, so `make netlists` remakes it).
No file of the product was changed.

## 1. Entries for signoff/terlok.toml

To be added after the existing `logic_lock_count` entry, under the "Faults" title:

```toml
[[fault]]
name  = "circuit_filter_unit"
patch = "tests/faults/circuit_filter_unit.patch"
build = "make netlists"
fails = "spec:jitter"

[[fault]]
name  = "circuit_precharge_source"
patch = "tests/faults/circuit_precharge_source.patch"
build = "make netlists"
fails = "spec:core_operating_point"
```

## 2. Figures with and without each patch

How the figures were made: the worktree was copied to a scratch folder, the patch applied with `patch -p1`,
`make netlists` run there, and then `signoff sim signoff/terlok.toml BENCH --corner C`. All runs are on the
schematic, at commit 1ae64f5 (the patches were committed after it; the design files are those of 6d77917,
sign-off run D).

### circuit_filter_unit, model bench at tt

| figure | without (clean, tt) | with the patch (tt) | row limit |
|---|---|---|---|
| model.jitter_rms_ps (estimate) | 3.0701 | 25.8684 | ≤ 4 (row jitter), ≤ 3 (jitter_stretch) |
| jitter_supply_ps (VRING through G_s, estimate) | 2.73 | 25.83 | |
| jitter_ring_white_ps | 1.18 | 1.19 | |
| jitter_detector_ps | 0.65 | 0.65 | |
| l_1mhz_dbc_hz (free-running ring) | −62.46 | −55.62 | |
| model.bandwidth_mhz | 15.966 | 16.121 | ≤ 25 |
| model.lock_time_us | 2.5145 | 2.5145 | ≤ 3 |
| model.monitor_error | 0 | 0 | ≤ 1 |
| model.monitor_flags | 0 | 0 | 0 |
| model.lol_windows | 1 | 1 | ≤ 2 |
| model.settle_time_us | 2.486 | 2.51 | ≤ 3 |

With the patch every model row still printed and was judged (no crash); only `jitter` and `jitter_stretch` were
missed. The clean run repeats sign-off run D (6d77917), which gave 3.07 ps at tt. The patch also changes the
regulator's fitted time constant (fit_ldo_tau_ns 16.48 to 15.77), the N = 24 bandwidth (+0.16 MHz) and the
settle time (+0.024 µs), far inside their limits.

CPU time of the fault run (model bench at tt, the only corner of row jitter): the bench printed cpu_s = 1417.3;
the `signoff sim` process took 24 min 01 s wall and 23 min 11 s user time. The clean run took cpu_s = 1524.2,
25 min 59 s wall, on a machine loaded with about nine other simulations.

### circuit_precharge_source, coreop bench at every corner

| corner | without: op_ok (VP, V_RST) | with the patch: op_ok (VP, V_RST) | bench cpu_s with the patch |
|---|---|---|---|
| tt | 1 (0.6000 V, 0.6000 V) | 0 (0.7000 V, 0.6000 V) | 10.5 |
| ss_hot | 1 (0.6000 V, 0.6000 V) | 0 (0.6650 V, 0.6000 V) | 6.3 |
| ff_cold | 1 (0.6000 V, 0.6000 V) | 0 (0.7350 V, 0.6000 V) | 14.8 |

V_RST is preset to 0.6 V by the coreop deck. The same at N = 20, 24 and 26 at each corner; S_R, S_P and S_I were at their idle levels (S_R at VDD, S_P and
S_I at 0 V) in both. The clean runs took cpu_s 10.5, 5.8 and 15.3. The fault run (patch, `make netlists` and
the three corners) took 35 s wall and 33 s user time.

Before this slip, a gate-polarity slip on the same switch (NPRE's gate on S_R instead of SRB) was tried and
rejected: the switch is then off while idle, but its leakage holds VP at 0.5965 V at tt (3.5 mV off, missed),
0.5995 V at ss_hot (met) and 0.1108 V at ff_cold (missed). It would be caught, but at tt only by leakage and
not at ss_hot, so the source slip, which misses by 65 to 135 mV at every corner, was kept.

## 3. Design notes (doc/design_notes.rst)

A new section after section 2.13:

```rst
3 Planted faults
================

Each planted fault is a patch in ``tests/faults/`` that the sign-off applies to a copy of the project before it
rebuilds the netlists and reruns one row. A fault is caught when that row, met by the design, is missed.

3.1 Regulator reference filter
------------------------------

``circuit_filter_unit`` writes terlok_ldo's filter capacitor CF as 2 fF instead of 2 pF, a unit slip. The
pole with the 160 kΩ RF moves from 0.5 MHz to 0.5 GHz, above the 125 MHz end of the jitter band, so the bias
core's noise on V_REG reaches the regulator's input and VRING without a filter (section 1.4). Row jitter
catches it. The model bench at tt estimates 25.87 ps, of which VRING through G_s gives 25.83 ps, against
3.07 ps without the patch (schematic, commit 1ae64f5). Every other model row is still met, since a
capacitor does not move the DC level at the regulator's input.

3.2 Detector precharge source
-----------------------------

``circuit_precharge_source`` labels the source of terlok_pd's precharge switch NPRE as VDD, the label of its
bulk, instead of V_RST. While LOOP_EN is low, S_R is high and the precharge holds VP at the supply instead of
at the reset level. Row core_operating_point catches it, because the coreop bench requires VP within 1 mV of
V_RST. VP sits at 0.700, 0.665 and 0.735 V at tt, ss_hot and ff_cold against V_RST at 0.600 V, at N = 20, 24 and
26 (schematic, commit 1ae64f5). The coreop bench takes about 30 s of CPU over the three corners.
```

## 4. Design review (doc/design_review.rst), optional

Both faults fall under existing findings. The "Test or run" cell of R3 could end with:

```rst
       Planted fault circuit_filter_unit (CF at 2 fF) raises the estimate to 25.87 ps, a miss of row jitter.
```

and that of L1 with:

```rst
       Planted fault circuit_precharge_source (NPRE's source on VDD) leaves VP at VDD, a miss of row
       core_operating_point at the three corners.
```

## 5. Design failures met

None in the product. One note on the scratch copies: a copied worktree keeps the `.git` file that points to the
worktree's own git folder, so `git diff` in a copy compares against the worktree's index and HEAD. The first
draft of a patch made that way listed a patch file committed meanwhile as deleted. The filter patch was then
remade with `git diff` in the worktree itself (the slip applied, the diff written, the file checked out again).
Each patch was applied with `patch -p1` to a fresh `git archive` of HEAD with the built files: the filter
patch's rebuilt netlist matched the one measured, and the precharge patch was rerun there at the three corners
(the figures in its table come from that copy).
