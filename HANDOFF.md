# HANDOFF from h-divider

Branch `h-divider`. Findings L4 and L8 are fixed, and so is the divider's part of L1: the divider needs no shunt
while RST is high. The figures below come from `signoff sim signoff/terlok.toml divider --corner C` on the
schematic netlists of this branch (no model, no extraction), unless a line says that a scratch deck made them.

## What changed

| file | change |
|---|---|
| `design/terlok_counter.sch` | stage 0 takes not O4 and not (I0 and I3), which makes the counter self-correcting; NP03 holds X0 directly; 1-fin PMOS keepers on Y1, X2, Y3, X4 and 1-fin NMOS keepers on A0, A1, A3 force state 5 while RST is high; RSTB inverter 2 fins |
| `design/terlok_prescaler.sch` | new port RST (ports now `VDD VSS CK MC RST CK2`); RSTB inverter; 2-fin foot under the O1 pull-down, opened by RST (NN6 now 2 fins); 1-fin keepers on O1, Y1, X2, O2 and A1, so RST holds O1, O2 and CK2 high |
| `design/terlok_divider.spice` | `.option rshunt` removed; RST goes to the prescaler too |
| `bench/divider.tcl`, `bench/divider.sp` | new divider bench |
| `bench/lib/recovery.tcl`, `tests/unit/recovery.test.tcl` | ratio-settling and rail checks, with known-answer tests |
| `tests/unit/counter_states.test.tcl` | enumerates the 32 counter states, plain and self-correcting feedback |
| `bench/vco.sp`, `bench/vco_supply.sp`, `bench/clkbuf.sp`, `bench/startup.sp` | `xpre` gets the new RST port tied to 0, so the prescaler runs as before. Their shunts stay, for the clock buffer as their comments say. These benches were not rerun. |
| `bench/swctl.sp` | shunt kept; its comment now gives the reason found (without it the swctl bench fails its operating point at tt with a singular matrix at `xpd.ndum`). The swctl bench was rerun at tt with the new divider: gap_min_ps 17.4, sr_width_min_ps 587.2, both rows met. |
| `bench/behav/terlok_prescaler.spice` | the stand-in takes RST and holds CK2 high while RST is set |
| `signoff/terlok.toml` (this worktree only) | `[[bench]] divider`, to be merged as below |

## Notes for the other blocks

* `bench/loop.sp` took its shunt from `design/terlok_divider.spice`, which no longer sets one. The divider needs
  none while RST is high at the operating point, as it is in the loop bench, but the detector still has a node
  with no DC path (`xpd.ndum`, seen in the swctl bench). Until terlok_pd is fixed, `bench/loop.sp` needs
  `.options rshunt=1e10` with that reason. It is the loop bench's file and was not edited here. The Newton
  limit `itl1=1000` may also help there (see the divider bench).
* While RST is high the prescaler stops with CK2 high, the counter sits in state 5 and DIV is low, so the
  monitor counts no DIV edge. RST acts without any CK2 cycle, so the old rule of at least five CK2 cycles of
  reset is gone. RST must be high for at least 0.3 ns: a 0.1 ns pulse at ss_hot left the counter in another
  state of the count (scratch deck, see below). The comment at the top of `bench/swctl.tcl` (RST held 16 VCO
  cycles so that the counter passes five CK2 cycles) is now out of date, although the bench still works.
* The first DIV edge comes 7 or 8 VCO cycles after RST falls, set by the CK phase at the release. It used to be
  6, 7 or 8 cycles. The fit's `div_latency` should be measured again on this netlist.

## Figures

Bench `divider`, schematic, one run per corner and one per crossing (`--corner ss_hot --at temp=-40` and
`--corner ff_cold --at temp=125 --at vdd=0.665`). N is the divide ratio, "fast" means 7.5 GHz, and every other
run is at 6 GHz.

| figure | tt | ss_hot | ff_cold | ss, −40 C | ff, 125 C, 0.665 V |
|---|---|---|---|---|---|
| recover_cycles from 0 V, N = 20, 24, 26 (CK2 cycles) | 4, 4, 4 | 4, 4, 4 | 4, 4, 4 | 4, 4, 4 | 4, 4, 4 |
| recover_cycles from 0 V at 7.5 GHz, N = 20, 26 | 4, 4 | 4, 4 | 4, 4 | 4, 4 | 4, 4 |
| recover_cycles from the worst state, N = 24 | 11 | 11 | 11 | 11 | 11 |
| recover_ref from 0 V, N = 24 (reference periods) | 0.35 | 0.36 | 0.27 | 0.36 | 0.31 |
| recover_ref from the worst state, N = 24 | 0.94 | 0.94 | 0.93 | 0.94 | 0.94 |
| ratio of every run, mean of the settled intervals | N | N | N | N (25.999 fast at 26) | N |
| ratio_ok | 1 | 1 | 1 | 1 | 1 |
| first DIV after RST falls, CK high / low at release (VCO cycles) | 7.18 / 7.68 | 8.36 / 7.86 | 7.06 / 7.56 | 8.28 / 7.78 | 7.15 / 7.65 |
| op_ok (reset_off_rail, reset_wrong_state) | 1 (0, 0) | 1 (0, 0) | 1 (0, 0) | 1 (0, 0) | 1 (0, 0) |
| supply current in reset, CK high / low (nA) | 11.6 / 11.3 | 318 / 306 | 0.72 / 0.75 | 0.28 / 0.30 | 598 / 577 |
| power from VDD at 6 GHz, N = 20, 24, 26 (µW) | 21.6, 20.5, 19.7 | 20.1, 19.1, 18.4 | 24.2, 22.9, 22.0 | 18.4, 17.5, 16.9 | 21.3, 20.2, 19.5 |
| power from VDD at 7.5 GHz, N = 20, 26 (µW) | 26.9, 24.6 | 24.8, 22.8 | 30.1, 27.4 | 22.9, 21.0 | 26.3, 24.1 |
| cpu_s | 692 | 642 | 749 | 653 | 659 |

The reset current is leakage: the keepers never fight a driven node at DC.

Scratch decks (copies of the bench's reset and cold-start decks, not part of the bench):

* Release phase sweep, N = 24, 6 GHz, RST released at eight phases of CK: first DIV 7.18 to 8.05 VCO cycles
  after the release at tt and 7.48 to 8.36 at ss_hot, every following interval exactly 24 cycles.
* RST pulses during a running count at ss_hot: 0.1 ns gave the first DIV 13.6 cycles after the release (a state
  of the count other than state 5), 0.3 ns and 1 ns gave 7.43 and 8.23. At tt 0.1 ns gave 7.45.
* Operating point alone with RST high, CK at VDD and at 0 V, at the three corners and both crossings: converges
  at all ten with `itl1=1000`. Without it, ss with −40 C and CK low ends in NaN, and the other nine converge.
* The counter as first drawn, from 0 V at N = 24 and tt: DIV every 4.00 VCO cycles (every second CK2 cycle) for
  the whole 39 ns run.

## Entries for signoff/terlok.toml

The bench entry goes with the block benches, the three rows with the project rows:

```toml
[[bench]]
name    = "divider"
command = "tclsh bench/divider.tcl"
cell    = ["terlok_prescaler", "terlok_counter"]
minutes = 20

[[spec]]
name   = "divider_recovery"
figure = "divider.recover_cycles"
max    = 12
unit   = "cycles"
about  = "CK2 cycles until DIV holds N VCO cycles, from 0 V with RST low and from the counter state farthest from the count, N = 20, 24, 26 at 6 GHz and N = 20, 26 at 7.5 GHz; the state map gives 11"

[[spec]]
name   = "divider_ratio"
figure = "divider.ratio_ok"
min    = 1
unit   = "flags"
about  = "every divider run, from 0 V, from a wrong counter state and after a reset release, ends in at least four DIV intervals of exactly N VCO cycles"

[[spec]]
name   = "divider_reset_state"
figure = "divider.op_ok"
min    = 1
unit   = "flags"
about  = "operating point of the divider with RST high and CK held at VDD and at 0 V, without a shunt: every storage node within 10 % of a rail and the counter in state 5"
```

No pending row is needed: the three rows are met at tt, ss_hot and ff_cold and at both crossings.

## Divider bench

`tclsh bench/divider.tcl` runs the divider alone, with CK from a bench source through 200 Ω with 20 ps edges and
2 fF and 1 fF on DIV and TCE. No shunt is set. `.option itl1=1000` is set because the operating point with RST
high needs more than 100 Newton iterations at ss with −40 C and CK low (it ends in NaN without it).

| run | start | figures |
|---|---|---|
| cold, N = 20, 24, 26 at 6 GHz and N = 20, 26 at 7.5 GHz | VDD and NSEL ramp from 0 V in 200 ps with RST low, `uic`, no `.ic`, CK from 0.3 ns | `recover_cycles_T`, `recover_ref_T`, `ratio_T`, `power_uw_T` |
| wrong state, N = 24 at 6 GHz | operating point holding the counter at J = 10011 (O = 11001) and CK2 low | same, tag `wrong_n24` |
| reset, N = 24 at 6 GHz | operating point with RST high and CK at VDD (`ck_high`) or 0 V (`ck_low`), RST released a quarter period into that level | `reset_current_na_ck_L`, `latency_cycles_ck_L` (VCO cycles from the RST edge to the first DIV edge) |
| summary | | `reset_off_rail`, `reset_wrong_state`, `op_ok`, `ratio_ok`, `recover_cycles` (worst of the cold and wrong-state runs), `cpu_s` |

`recover_cycles` counts the CK2 rising edges from the start of CK to the first DIV edge after which every interval
is N VCO cycles within 0.25 cycle, with at least four such intervals before the run ends.

## Review-table rows (doc/design_review.rst, section 3)

```rst
   * - L4
     - The divider's five-stage Johnson counter had 22 states outside its count, including all outputs low and
       all high, which follow each other and which a start from 0 V enters (DIV every second CK2 cycle). Only
       RST left them.
     - B
     - Stage 0 takes not O4 and not (I0 and I3), so every state enters the count within ten CK2 cycles. The
       count, MC, DIV and TCE are unchanged. RST now forces state 5 directly.
     - divider bench at tt, ss_hot and ff_cold from 0 V with RST low (N = 20, 24, 26 at 6 GHz, N = 20 and 26 at
       7.5 GHz) and from the worst state (N = 24): rows divider_recovery and divider_ratio. The unit test
       counter_states enumerates the 32 states.
   * - L8
     - ``.option rshunt`` was set inside terlok_divider.spice and reached every deck that included it.
     - C
     - The option is gone from the netlist. RST gives every storage node of the divider a DC state, so the
       divider needs no shunt. Decks that keep one say why (clock buffer, detector).
     - divider bench operating point with RST high and CK at VDD and at 0 V, no shunt, at tt, ss_hot and
       ff_cold: row divider_reset_state. Reading of the decks.
```

For L1, the divider's part of the fix reads: "RST holds the prescaler (O1, O2 and CK2 high) and the counter
(state 5) with keepers on every node that would float; divider bench operating point without a shunt at tt,
ss_hot and ff_cold and at both crossings, CK at VDD and at 0 V (with itl1=1000, no shunt)."

## Design-note text (doc/design_notes.rst)

In 1.2 Divider and switch timing, replace the paragraph that begins "RST must be held for at least five CK2
cycles" with:

```rst
The counter corrects itself. Stage 0 takes not O4 and not (I0 and I3) instead of not O4, that is
J0 = not J4 and (J0 or not J3). The ten states of the count and the decodes of MC, DIV and TCE are unchanged,
and each of the other 22 states enters the count within ten CK2 cycles (three from all outputs low), so a
start from 0 V or an upset in lock needs no reset.

RST holds O1 and O2 of the prescaler high, so CK2 stays high, and keepers force the counter into state 5.
Every storage node of the divider then has a DC state, and RST acts without CK2 cycles. It must be high for
at least 0.3 ns (0.1 ns was too short at ss_hot). The first DIV edge comes 7 or 8 VCO cycles after RST
falls, set by the CK phase at the release.
```

In 1.6 Convergence aids, replace the first paragraph with:

```rst
The TSPC stages of the divider have a DC state while RST is high, so a deck that holds RST high through its
operating point needs no shunt for the divider, and terlok_divider.spice sets no option. The divider bench
sets none and raises the Newton limit to 1000 iterations, which the operating point at ss with −40 C and CK
low needs. The clock buffer's stages still leave nodes with no DC path, so the vco, vco_supply and clkbuf
benches set a shunt of 10 GΩ on every node (at most 70 pA) and hold the clock buffer's output at VDD during
the operating point. They hold the prescaler with RST low, under the same shunt. The swctl bench keeps a
shunt of 1 GΩ because the detector leaves a node with no DC path. No shunt acts in the transient beyond that
leakage.
```

In 2.3 terlok_prescaler and terlok_counter, replace the bullet "The operating point failed on nodes with no DC
path while CK2 sat high..." with the bullets below, and add "and the divider bench" to the list of runs.

```rst
* The operating point failed on nodes with no DC path while CK2 sat high. The divider's netlist first set a
  10 GΩ shunt on every node, which reached every deck that included it. RST now holds the prescaler with
  O1 and O2 high and forces the counter's floating nodes, and the netlist sets no option.
* With those keepers the divider bench's operating point at ff_cold with CK high still failed, since A1 of
  the prescaler sat between three PMOS that were all off. A 1-fin NMOS that RST turns on now holds A1 low, and
  A0, A1 and A3 of the counter, which lie between two PMOS that are off, have the same keeper.
* A cold start of the first counter from 0 V with RST low (a scratch copy of the divider bench's deck at
  N = 24 and tt) gave DIV every fourth VCO cycle, every second CK2 cycle, for the whole 39 ns run, since all
  five outputs low and all five high follow each other outside the count. With the self-correcting stage 0
  the same run holds N = 24 from the fourth CK2 cycle.
* A start from the counter state farthest from the count, set with uic, lost that state in the first step,
  because the device charges start at zero. The divider bench holds the state through an operating point
  instead.
* A 0.1 ns reset pulse at ss_hot left the counter in a state of the count other than state 5, so the first
  DIV came 13.6 VCO cycles after the release instead of 7 or 8. Pulses of 0.3 and 1 ns gave 7.4 and 8.2.
```

## README rows (block-bench table)

```
| divider recovery from 0 V or the worst state (CK2 cycles), project row ≤ 12 | 11 | 11 | 11 | divider |
| first DIV after RST falls (VCO cycles) | 7.18 to 7.68 | 7.86 to 8.36 | 7.06 to 7.56 | divider |
| divider power at 6 GHz, N = 24 (µW) | 20.5 | 19.1 | 22.9 | divider |
```

## Design failures met here

Each is also in the design-note bullets above.

* Run: scratch copy of the cold-start deck with the first counter, N = 24, tt. Cause: the plain Johnson ring
  swaps all outputs low and all high outside its count. Fix: self-correcting stage 0.
* Run: divider bench at ff_cold, first version of the reset. Cause: A1 of the prescaler between three PMOS
  that are off with CK high. Fix: 1-fin NMOS keeper on A1 (and on A0, A1, A3 of the counter).
* Run: divider bench wrong-state start with `uic` at ff_cold. Cause: the device charges start at zero, so the
  set levels did not hold and a CK2 glitch clocked the counter at once. Fix: operating point with `.ic`.
* Run: op-only scratch deck at ss with −40 C, CK low. Cause: more than 100 Newton iterations needed. Fix:
  `itl1=1000` in the divider bench.
