# HANDOFF from h-divider

Branch `h-divider`. Findings L4 and L8 are fixed, and the divider part of L1: the divider needs no shunt while
RST is high. The figures below come from `signoff sim signoff/terlok.toml divider --corner C` on the schematic
netlists of this branch (no model, no extraction), unless a line says it comes from a scratch deck.

## What changed

| file | change |
|---|---|
| `design/terlok_counter.sch` | stage 0 takes not O4 and not (I0 and I3) (self-correcting); NP03 holds X0 itself; four 1-fin keepers (Y1, X2, Y3, X4) force state 5 while RST is high; RSTB inverter 2 fins |
| `design/terlok_prescaler.sch` | new port RST (ports now `VDD VSS CK MC RST CK2`); RSTB inverter; 2-fin foot on the O1 pull-down opened by RST; 1-fin keepers on O1, Y1, X2, O2, so RST holds O1 and O2 high and CK2 high |
| `design/terlok_divider.spice` | `.option rshunt` removed; RST passed to the prescaler |
| `bench/divider.tcl`, `bench/divider.sp` | new divider bench |
| `bench/lib/recovery.tcl`, `tests/unit/recovery.test.tcl` | ratio-settling and rail checks with known-answer tests |
| `tests/unit/counter_states.test.tcl` | enumerates the 32 counter states |
| `bench/vco.sp`, `bench/vco_supply.sp`, `bench/clkbuf.sp`, `bench/startup.sp` | `xpre` gets the RST port tied to 0 (prescaler runs as before); their shunts stay, for the clock buffer as their comments say |
| `bench/swctl.sp` | shunt kept; its comment now names the reason found (singular matrix at `xpd.ndum` without it) |
| `bench/behav/terlok_prescaler.spice` | stand-in takes RST and holds CK2 high while it is set |
| `signoff/terlok.toml` (this worktree only) | `[[bench]] divider`, to merge as below |

## Notes for the other blocks

* `bench/loop.sp` took its shunt from `design/terlok_divider.spice`, which no longer sets one. The divider needs
  none while RST is high at the operating point, as in the loop bench, but the swctl bench without a shunt fails
  its operating point at the detector (singular matrix at `xpd.ndum`, tt). Until terlok_pd has a DC path there,
  `bench/loop.sp` needs `.options rshunt=1e10` with that reason (the loop helper's file; not edited here).
* The prescaler stops while RST is high, with CK2 held high, and the counter sits in state 5. RST acts without
  any CK2 cycle, so the old rule of at least five CK2 cycles of reset is gone. The comment at the top of
  `bench/swctl.tcl` (RST held 16 VCO cycles so the counter passes five CK2 cycles) is now stale but harmless.
* The first DIV edge now comes 7 or 8 VCO cycles after RST falls, set by the CK phase at the release, and no
  longer 6, 7 or 8. See the figures below (div_latency of the fit dictionary).
* DIV stays low while RST is high, so the monitor counts no DIV edge during a reset.
