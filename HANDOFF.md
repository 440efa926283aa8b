# HANDOFF: V_REG reference under mismatch, third attempt (branch `biasmm3`)

The branch starts from main at 1ae64f5 and holds the reference of the second attempt (commit b0cc715 of branch
`biasmm`, with its vco-bench and noise-source tap changes 29b2054 and 92580ef), changed as follows. The noise
filters of terlok_ldo and terlok_bias (RF/CF, RRF/CRF and their start-up bypasses) and the start-up circuit are
kept unchanged.

| commit | change |
|---|---|
| d8c9fe3 | cherry-pick of b0cc715: V_REG = V_GS(NQ) times a divider ratio, threshold-difference chain and its amplifier removed |
| 758de90, 65020a6 | cherry-picks of 29b2054 and 92580ef (tap resistors of the G_s runs) |
| a64f90b | this attempt's design: NQP load, NQ density and arrays, unit arrays in the core and the LDO amplifier, divider |
| 699f668 | vco bench and noise sources: 140k into the feedback tap |
| 03e2e7c | size note of NQ reworded (comment only) and this file |

## What was changed and why

- **NQP load (supply).** RQG (50 kΩ from ga to VSS) is replaced by a stacked NMOS sink from the core's `nb`
  (NQS1x over NQS2x, 4 × 4 fins each, 4 core units, 9.6 µA). With the resistor, NQP's current was ga/RQG and
  followed VDD, and V_REG moved 0.84 mV per 1 % of supply. The sink's current does not follow VDD, and NQP's
  source-drain voltage is the pass device's V_SG, so V_REG now moves −0.12 mV per 1 % at ss_hot (supply bench).
- **NQ density (corners).** NQ is six 1-fin units at 5.3 µA/fin instead of one 2-fin device at 16 µA/fin. A single
  V_GS moves with the ss and ff cards (at 25 C, 0.70 V and rscale 1: +8 to +13 % on ss, −6 to −10 % on ff for 16 to
  2 µA/fin, scratch decks), and the sign-off corners pair the cards with temperature and rscale. At 5.3 µA/fin V_GS falls by
  −0.31 mV/K (as V_REG), and that drift, the card shift and the rscale shift cancel at ss_hot and at ff_cold to
  within 0.5 mV of main's V_REG (table below). 2, 4, 8 and 16 fins at the same current gave +6.5/−3.5 %,
  +1.3/−0.8 %, −4.3/+1.9 % and −9.6/+4.6 % at ss_hot/ff_cold against tt. The divider is 6.9k over 0.78k over
  12.32k, so the tap `fb` (0.34 V) now sits below `mr` (0.36 V, which V_MID follows and which is unchanged), and
  V_REG = V_GS·20k/12.32k. CDA (2.9 pF) and CDB (1.53 pF, now from `mr` to VSS) give 20 ns with RDA and with
  RDM + RDB. CDM is removed, since RDM alone would need 26 pF.
- **Unit arrays (mismatch).** Mismatch is drawn per instance (architecture, section on the bands), so a wide
  device drawn as parallel units averages as a real array does. The devices that set V_REG and VRING are drawn
  as unit arrays with their total fins unchanged: NQ (6 × 1), NQP (4 × 1), NQS1/NQS2 (4 × 4 each), the beta
  multiplier NM1A/NM1B (4 × 1 each), NM2A/NM2B (4 × 4 each), NP3A/NP3B/NP4A/NP4B (2 × 1 each), and in terlok_ldo
  the input pair N1A/N1B/N2A/N2B (4 × 4 each) and the loads NL1A/NL1B/NL2A/NL2B (4 × 16 each). The nominal
  circuit is the same: the DC operating point of bias and LDO agrees to the printed digit before and after the
  split (scratch deck). terlok_bias has 87 devices (main 71) and terlok_ldo 43 (main 19).
- **Tap resistor of the G_s runs.** The vco bench and the noise sources lower V_REG by a current from VDD into
  `xbias.fb`. The tap now sits 7.68k below V_REG, and 140k steps VRING by about 20 mV as 300k did on main
  (bench/vco.tcl `supplyLoad`, bench/lib/noise.tcl `tap`). A first run with 180k (15.8 mV step, commit a64f90b)
  read G_s at band 8 as 2.299 /V at tt against main's 2.391 /V; with 140k it reads 2.390 /V.

The linearised sensitivity of V_REG to a 20 mV threshold step of each device (scratch deck, tt, DC operating
point of bias and LDO with a 1.8 kΩ ring load) gives σ(V_REG) = 196 mV on main and 29.6 mV for this design with NQ
as six units but before the other unit arrays, of which the beta multiplier was 22 mV. Sixteen seeded draws of the same deck gave
σ(V_REG) = 179.7 mV on main (0.235 to 0.677 V) and 27.5 mV on this branch (0.479 to 0.585 V), with σ(VRING) =
31.5 mV (0.480 to 0.607 V). The deck draws in the bench's order: its VRING for seeds 1 to 8 (0.527, 0.532,
0.539, 0.567, 0.607, 0.569, 0.570 and 0.565 V) follows the bench's band-0 VRING below within 1 to 10 mV, the
difference being the resistor in place of the ring. Seed 9 gives the lowest V_REG and VRING of the sixteen,
0.479 and 0.480 V.

## Figures

All runs are `signoff sim` in this worktree, schematic netlists with wire loads, one thread each, on a machine
shared with other runs. Folders are under build/signoff/ of the worktree. The runs listed at 699f668 started at
699f668 or at 5f03c4b, which adds only this file.

| bench | corner | figure | limit | this branch | main | commit |
|---|---|---|---|---|---|---|
| mismatch | tt | f_low_ghz, worst of 8 (seed 5) | ≤ 5.0 | 4.2746 | not printed (seed 5 not measured) | a64f90b |
| mismatch | tt | f_high_ghz, worst of 8 (seed 2) | ≥ 6.5 | 8.5908 | not printed | a64f90b |
| mismatch | tt | overlap_min_pct, worst of 8 (seed 5, bands 13/14) | ≥ 2 | 7.79 | not printed | a64f90b |
| supply | ss_hot | shift_pct_per_pct (band 15) | ≤ 0.2 | 0.0395 | 0.0638 (band 0) | 699f668 |
| supply | ss_hot | V_REG, VRING moved per 1 % of VDD (mV) | | −0.119, +0.001 | +0.219, +0.328 | 699f668 |
| vco | tt | f_low_ghz, f_high_ghz, overlap_min_pct | ≤ 5.0, ≥ 6.5, ≥ 2 | 3.8242, 9.1611, 10.83 | 3.8231, 9.1583, 10.83 | 699f668 |
| vco | ss_hot | f_low_ghz, f_high_ghz, overlap_min_pct | ≤ 5.0, ≥ 6.5, ≥ 2 | 3.0649, 7.2808, 10.18 | 3.0630, 7.2760, 10.19 | 699f668 |
| vco | ff_cold | f_low_ghz, f_high_ghz, overlap_min_pct | ≤ 5.0, ≥ 6.5, ≥ 2 | 4.6490, 11.4147, 10.72 | 4.6438, 11.4016, 10.71 | 699f668 |
| startup | tt | EN to VRING within 1 % (ns) | ≤ 64 | 19.18 | 21.58 | a64f90b |
| startup | ss_hot | EN to VRING within 1 % (ns) | ≤ 64 | 30.74 | 32.10 | 699f668 |
| startup | ff_cold | EN to VRING within 1 % (ns) | ≤ 64 | 16.20 | 20.14 | 699f668 |
| vmid | tt | v_mid_v, v_mid_dev_mv, t_mid_ns, vring_dev_mv | | 0.3614, 2.17, 1.40, 0.001 | 0.3613, 2.17, 1.39, 0.001 | 699f668 |

The vco runs at tt and ss_hot were repeated with the 140k tap. The figures of the first runs (a64f90b, 180k tap)
are the same to the printed digit for f_low, f_high, overlap, G_c and the band table, and G_s at band 8 was
2.299 and 2.176 /V. The vco run at ff_cold ran once, on 699f668. CPU: mismatch 2083.6 s (main 3556.1 s), vco
331.3, 423.4 and 349.0 s, supply 349.4 s, startup at tt 863.1 s, at ss_hot 696.6 s and at ff_cold 614.1 s, vmid 808.8 s.

## V_REG, VRING and K_VCO against main

V_REG and VRING are the startup bench's settled values, VRING at band 8 and the band-8 figures come from the vco
bench at V_C = 0.36 V, and K_VCO = G_c·f at band 8 over the lower and upper halves of the V_C range. Main's
figures are those of its sign-off run (startup, vco).

| corner | V_REG (V) | VRING, startup (V) | VRING at band 8 (V) | f at band 8 (GHz) | G_c lo, hi (/V) | K_VCO lo, hi (GHz/V) | G_s at band 8 (/V) |
|---|---|---|---|---|---|---|---|
| tt, main | 0.55160 | 0.55014 | 0.5502 | 5.7126 | 0.763, 0.741 | 4.36, 4.23 | 2.391 |
| tt, biasmm3 | 0.55173 | 0.55026 | 0.5503 | 5.7144 | 0.762, 0.741 | 4.35, 4.23 | 2.390 |
| ss_hot, main | 0.54893 | 0.54613 | 0.5462 | 4.6228 | 0.811, 0.667 | 3.75, 3.08 | 2.174 |
| ss_hot, biasmm3 | 0.54924 | 0.54640 | 0.5465 | 4.6255 | 0.810, 0.667 | 3.75, 3.09 | 2.172 |
| ff_cold, main | 0.55290 | 0.55154 | 0.5517 | 6.9468 | 0.711, 0.778 | 4.94, 5.40 | 2.426 |
| ff_cold, biasmm3 | 0.55336 | 0.55199 | 0.5522 | 6.9568 | 0.709, 0.777 | 4.93, 5.41 | 2.450 |

V_REG moves by +0.1 mV at tt, +0.3 mV at ss_hot and +0.5 mV at ff_cold, and VRING at band 8 by +0.1, +0.3
and +0.5 mV. The band-8 frequency moves by +0.03 %, +0.06 % and +0.14 %, and K_VCO by at most 0.2 %. The loop and
model benches were not run on this branch. Their inputs from the bias block (V_REG, VRING, V_MID, IB_OTA and
IB_PD) are within these figures of main's (startup bench: IB_OTA 9.336 against 9.335 µA and IB_PD 18.096
against 18.093 µA at tt), but the bias block draws 157 µW against 146 µW at tt (RQ carries 32 µA).

## Mismatch draws

The mismatch bench at tt, commit a64f90b, with VRING at bands 0 and 8 from the bench's own table:

| seed | f_low (GHz) | f_high (GHz) | overlap_min (%) | VRING band 0 (V) | VRING band 8 (V) |
|---|---|---|---|---|---|
| 1 | 3.7337 | 8.8906 | 11.66 | 0.5345 | 0.5327 |
| 2 | 3.5464 | 8.5909 | 12.62 | 0.5261 | 0.5252 |
| 3 | 3.7845 | 9.0588 | 9.78 | 0.5483 | 0.5460 |
| 4 | 3.6677 | 8.7843 | 9.54 | 0.5602 | 0.5596 |
| 5 | 4.2746 | 10.2838 | 7.79 | 0.6125 | 0.6124 |
| 6 | 3.9136 | 9.3248 | 12.02 | 0.5738 | 0.5729 |
| 7 | 4.1436 | 9.9064 | 9.53 | 0.5711 | 0.5706 |
| 8 | 4.1944 | 9.7471 | 10.21 | 0.5608 | 0.5587 |

VRING spans −24 to +62 mV about its 0.5503 V without mismatch, against 0.316 to 0.652 V on main (seven
measured draws) and −40 to +79 mV in the second attempt.

## Crossings and the spread over process (not a sign-off corner)

The price of a reference built on one gate-source voltage is its spread over the cards at a fixed temperature.
The sign-off corners pair ss with 125 C and ff with −40 C, where the drifts cancel; the crossings pair them the
other way. DC operating point of bias and LDO (scratch deck, 1.8 kΩ ring load, commit a64f90b):

| case | V_REG, this branch (V) | V_REG, main (V) |
|---|---|---|
| ss card, −40 C, 0.665 V, rscale 1.15 | 0.5939 | 0.5510 |
| ff card, 125 C, 0.665 V, rscale 0.85 | 0.5012 | 0.5563 |
| tt, −40 C | 0.5702 | 0.5526 |
| tt, 125 C | 0.5187 | 0.5549 |
| ss card, 125 C, 0.665 V, rscale 0.85 (passives at −15 % at ss_hot) | 0.6158 | 0.5395 |
| ff card, −40 C, 0.735 V, rscale 1.15 (passives at +15 % at ff_cold) | 0.5206 | 0.5540 |
| all 81 cases of ss/tt/ff, −40/25/125 C, 0.665/0.70/0.735 V, rscale 0.85/1/1.15 | 0.450 to 0.640 | 0.540 to 0.562 |

The extremes of the sweep are 0.640 V (VRING 0.627 V, ss, −40 C, 0.665 V, rscale 0.85) and 0.450 V (ff, 125 C,
0.735 V, rscale 1.15). The spread comes from NQ's current, which is a voltage over RQ and so follows rscale
(about ∓35 mV at V_REG for ±15 %), and from the cards (about ±45 mV at 25 C).

At ss with −40 C and 0.665 V, V_REG = 0.594 V leaves the pass devices of V_REG and terlok_ldo about 71 mV,
against the 115 mV they are sized for. The design notes (section 2.1) name 0.586 and 0.507 V at these crossings
as a failure of an earlier reference, so these crossings are the risk of this design. A weaker drift over
temperature moves the sign-off corners away from main: with NQP at 2 fins (scratch deck, V_REG set to 0.5517 V
at tt) the crossings came to 0.586 and 0.529 V, and ss_hot moved +33 mV from main; with 8 NQ units +21.5 mV.
The startup and vco benches were run at the two crossings of `make crossings` and the vco bench also at ss_hot
with the passives at −15 % (`signoff sim`, HEAD 5f03c4b, whose design is that of 699f668). Main's figures are
those of `make crossings` at commit 5ee6063 (doc/crossings.rst), whose bias block is main's.

| bench | case | figure | limit | this branch | main (5ee6063) |
|---|---|---|---|---|---|
| startup | ss, −40 C | EN to VRING within 1 % (ns) | ≤ 64 | 46.34 | 50.04 |
| startup | ss, −40 C | V_REG, VRING, V_RST, V_MID (V) | | 0.5943, 0.5921, 0.6480, 0.3893 | 0.5508, 0.5496, 0.6017, 0.3608 |
| startup | ff, 125 C, 0.665 V | EN to VRING within 1 % (ns) | ≤ 64 | 11.46 | 13.24 |
| startup | ff, 125 C, 0.665 V | V_REG, VRING, V_RST, V_MID (V) | | 0.5016, 0.4993, 0.5584, 0.3287 | 0.5563, 0.5522, 0.6149, 0.3645 |
| vco | ss, −40 C | f_low, f_high (GHz), overlap (%) | ≤ 5.0, ≥ 6.5, ≥ 2 | 3.973, 9.045, 10.40 | 3.571, 8.170, 12.72 |
| vco | ss, −40 C | VRING at band 8 (V), G_c min/max, G_s at band 8 (/V) | | 0.5922, 0.564/0.860, 2.303 | –, 0.657/0.928, 2.906 |
| vco | ff, 125 C, 0.665 V | f_low, f_high (GHz), overlap (%) | ≤ 5.0, ≥ 6.5, ≥ 2 | 3.601, 9.147, 9.52 | 4.026, 10.25, 7.96 |
| vco | ff, 125 C, 0.665 V | VRING at band 8 (V), G_c min/max, G_s at band 8 (/V) | | 0.4994, 0.551/0.913, 2.331 | –, 0.557/0.787, 1.900 |
| vco | ss_hot, passives at −15 % | f_low, f_high (GHz), overlap (%) | ≤ 5.0, ≥ 6.5, ≥ 2 | 3.445, 8.311, 8.20 | 3.015, 7.229, 10.30 |
| vco | ss_hot, passives at −15 % | VRING at band 8 (V), G_c min/max, G_s at band 8 (/V) | | 0.6075, 0.636/0.695, 1.804 | –, 0.649/0.838, 2.239 |

Every row holds at these crossings. IB_PD at ss with −40 C is 12.29 µA against 11.83 µA. With the passives at −15 % at ss_hot, VRING sits at 0.608 V from a 0.665 V
supply, and the 20 mV step of V_REG in the G_s run moved VRING by only 9.4 to 10.2 mV, so terlok_ldo is at the
edge of dropout there. V_MID is the tap mr of V_REG's divider, so it follows V_REG there (+28 mV at
ss with −40 C), and V_RST follows V_REG as well. G_c and G_s change by up to 16 % and 23 % at the crossings,
so the loop's gain there differs from main's. The loop, model, swctl and coreop benches were not run at the
crossings.

## What is left

- The loop, model, noise-sources, coreop, swctl and pd benches were not run on this branch, at any corner.
  `make crossings` was not run; only the startup and vco benches ran at the crossings above. The noise
  sources' tap was changed (140k) and not run. V_REG's noise now comes from NQ, NQP, its load and RQ instead of
  the threshold-difference chain, and it reaches VRING through RF/CF and V_RST through RRF/CRF as before. The
  noise budget was not rerun.
- V_REG is flat only at the three sign-off corners. Over the PVT sweep it spans 0.450 to 0.640 V, against 0.540
  to 0.562 V on main, and with it VRING, V_RST and V_MID move at the crossings (+43/−55 mV at V_REG for the
  crossings of temperature and process, +76/−33 mV for those of the passives, scratch deck). terlok_ldo is at the edge of
  dropout at ss_hot with the passives at −15 %. A reference whose current does not follow rscale (for example
  NQ in weak inversion at the core's current with a PTAT term taken from a resistor ratio) would remove most
  of this, and is not built.
- V_RST's own amplifier is not drawn as arrays, and its spread under mismatch is not measured on this branch.
- The unit tests pass (`tclsh tests/run.tcl`: 16 files, 486 passed, 0 failed).

## Recommendation

The branch meets the three mismatch rows, lowers the supply figure to 0.039 %/%, and moves V_REG, VRING, K_VCO,
G_s, V_MID, IB_OTA and IB_PD at tt, ss_hot and ff_cold by no more than 0.5 mV or 0.3 % against main, so the
loop and model benches at those corners should read as before. It is a candidate for merging on that basis.
Against that, V_REG is no longer flat over the crossings (table above). Every row run there holds, but the
loop, model and coreop benches were not run at the crossings, and the crossing of ss with −40 C already
carried the lock-flag case on the pending list. If the crossings must keep main's V_REG, the branch should not
be merged as it is.

## Design notes (doc/design_notes.rst)

Append to section 2.12 "Threshold mismatch and the mismatch bench":

```rst
* A third reference (mismatch bench at tt, commit a64f90b) met the three rows: f_low 4.27 GHz, f_high
  8.59 GHz and least overlap 7.79 % over the eight draws, with VRING between 0.526 and 0.613 V. V_REG is
  V_GS of six 1-fin lvt units (NQ) at 5.3 µA/fin times 20k/12.32k. NQ's current is NQP's V_SG across 10 kΩ,
  and NQP is loaded by a mirror of the core (9.6 µA) instead of a resistor, so its current no longer follows
  VDD. The supply bench gave 0.039 %/% at ss_hot (commit 699f668), against 0.180 %/% for the second attempt
  and 0.064 %/% for the reference of threshold differences. At 5.3 µA/fin V_GS drifts by −0.31 mV/K, which
  cancels the shift of the ss and ff cards and of rscale at ss_hot and ff_cold, so V_REG stays within 0.5 mV
  of the earlier reference at the three corners (startup bench) and the vco bench's band-8 frequency within
  0.14 %. At the crossings it does not cancel: V_REG is 0.594 V at ss with −40 C and 0.665 V and 0.501 V at
  ff with 125 C and 0.665 V (scratch deck), against 0.551 and 0.556 V before.
* Mismatch is drawn per instance, so the devices that set V_REG and VRING are drawn as unit arrays with
  their fins unchanged: NQ, NQP and its load, the beta multiplier and terlok_ldo's input pair and loads.
  Linearised over 20 mV steps of single devices (scratch deck), σ(V_REG) was 196 mV for the reference of
  threshold differences and 29.6 mV for the new reference before the arrays, of which the beta multiplier
  gave 22 mV through NQP's load. Sixteen seeded draws of bias and LDO gave σ(V_REG) = 27.5 mV and
  σ(VRING) = 31.5 mV, against 180 mV for V_REG before.
```

In section 1.1 "Bias and references", replace the second paragraph ("The beta multiplier and the reference run
from V_REG ...") with:

```rst
The beta multiplier runs from V_REG. V_REG has its own regulator, whose reference is the gate-source voltage
of NQ, six 1-fin lvt units at 32 µA in all. The regulator holds NQ's gate at the tap fb of a 20 kΩ divider,
so V_REG = V_GS·20k/12.32k = 0.55 V. NQ's current comes from VDD through 10 kΩ, whose drop is the source-gate
voltage of the second stage (NQP, four 1-fin lvt units), and NQP drives the gate of the pass device. NQP is
loaded by four core units (9.6 µA), so neither current follows VDD or V_REG. At 5.3 µA/fin V_GS drifts by
−0.31 mV/K, and this drift cancels the shift of the ss and ff cards and of rscale at the ss_hot and ff_cold
corners: V_REG is 0.5517, 0.5493 and 0.5534 V at tt, ss_hot and ff_cold (scratch deck) and 0.594 and 0.501 V
at the crossings of ss with −40 C and ff with 125 C, both at 0.665 V. A DC sweep of bias and LDO over ss, tt
and ff, −40 to 125 C, 0.665 to 0.735 V and rscale 0.85 to 1.15 (a scratch deck) gives V_REG between 0.450 and
0.640 V, against 0.540 to 0.562 V for the earlier reference of threshold differences, because NQ's current
follows rscale and its V_GS follows the card. NQ, NQP, its load, the beta multiplier and terlok_ldo's amplifier
are drawn as unit arrays, so that the 20 mV draws per instance average.
```

and in the third paragraph replace "The loads of all three amplifiers (V_REG, V_RST and terlok_ldo) are two
devices in series, and so are the input pairs of V_RST and terlok_ldo, for output resistance and supply
rejection. The V_REG amplifier keeps single input devices, because its tail has less than 0.1 V at an input of
0.26 V." with:

```rst
The loads and the input pairs of the V_RST and terlok_ldo amplifiers are two devices in series, for output
resistance and supply rejection.
```

The V_MID paragraph stays: the follower's input is still the divider tap mr at 0.36 V.

## signoff/pending

Remove the three lines `terlok:spec:band_overlap_mismatch`, `terlok:spec:range_low_mismatch` and
`terlok:spec:range_high_mismatch`: the mismatch run above meets all three rows. If the branch is not merged,
their reasons can read:

```
terlok:spec:band_overlap_mismatch  V_REG follows each device's 20 mV draw through its reference (threshold differences of device flavours and an amplifier, multiplied by 2.15) and spreads from about 0.25 to 0.69 V, so some draws cannot be measured; a third reference (one lvt gate-source voltage from six unit devices, its second stage loaded by a core mirror, unit arrays in the core and the LDO amplifier) gave 7.79 % least overlap over the eight draws at tt and 0.039 %/% supply sensitivity at ss_hot, and holds V_REG within 0.5 mV of the present one at the three corners, but sits at 0.594 and 0.501 V at the crossings of ss with -40 C and ff with 125 C
terlok:spec:range_low_mismatch     not printed for the same cause as band_overlap_mismatch; the third reference gave 4.27 GHz at tt (seed 5)
terlok:spec:range_high_mismatch    in the sign-off run of 6d77917 the top band of seeds 2, 3, 4 and 7 stays at 4.29, 4.32, 3.44 and 3.31 GHz, because V_REG falls toward 0.3 V in those draws; the third reference gave 8.59 GHz at tt (seed 2)
```

## README

Startup row (EN to VRING within 1 %, ns, limit 64): tt 19.18, ss_hot 30.74, ff_cold 16.20 (startup,
schematic). Mismatch rows at tt: f_low 4.27 GHz, f_high 8.59 GHz, least overlap 7.79 % (mismatch, schematic,
commit a64f90b). Supply row at ss_hot: 0.0395 %/% (supply, schematic, commit 699f668). These come from
`signoff sim` runs, not from a sign-off run.

## Design failures met

- Scratch decks of bias and LDO stopped on "Unknown model type bsimcmg_va". The kit's BSIM-CMG must be loaded
  with `pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi` ahead of the netlist.
- The DC operating point of several single-device steps (NM2A, NP4A, NOM2, NS1 of main's bias) failed in gmin
  and source stepping with no shunt, and converged with a 1 GΩ shunt, which moved V_REG by 0.1 mV.
- The divider of the second attempt has fb above mr. At 5.3 µA/fin NQ's V_GS is 0.34 V, below mr (0.36 V),
  so that divider could not reach it. The order of the taps was swapped, and the equal-time-constant capacitor
  across RDM (0.78k, which would need 26 pF) was replaced by one from mr to VSS.
- The first vco runs with a 180k tap stepped VRING by 15.8 mV instead of about 20 mV, and G_s at band 8 read
  3.8 % low at tt. With 140k the step is 20.2 mV and G_s agrees with main within 0.1 %.
- The first runs at ff with 125 C and 0.665 V stopped at once with "at.temp takes numbers": `--at
  temp=125,vdd=0.665` is read as a sweep of temp. Each setting needs its own `--at`, as in `make crossings`.
