# TERLOK

TERLOK is a 6 GHz ring-oscillator PLL that clocks the transmit serializer of a serial-link PHY. It multiplies a
250 MHz reference by N = 20 to 26 (5.0 to 6.5 GHz) and drives a 20 fF serializer clock load. The design is
pre-layout on the ASAP7 predictive FinFET models at 0.70 V (0.665 to 0.735 V) from -40 to 125 C.

The loop uses a switched-loop filter with fast phase-error correction, after Y. Lee, "Low-Jitter and Low-Spur
Ring-Oscillator-Based Phase-Locked Loops", doctoral thesis, UNIST, 2020, Chapter 3. A charge-sampling detector
discharges C_P from the divider edge to the reference edge. A short proportional window then shares C_P onto the
small C_C at the oscillator control, and a long integral window shares C_C into C_I, which equals C_P.

## 1 Block diagram

```
 REF ─► terlok_pd ─VP─► terlok_slf (C_P, SW_P, C_C, SW_I, C_I) ─VC─► terlok_ring (3 stages, 16 bands) ─OSC─► terlok_clkbuf ─CK─┬─► terlok_outbuf ─► CLK_OUT (20 fF)
            ▲                      ▲ S_P S_I                              ▲ VRING                                               │
            │ S_R                  │                   terlok_bias ─V_REG─► terlok_ldo                                          │
            │                terlok_swctl ◄──────────────────────────────────── CK ◄─────────────────────────────────────────────────┤
            └──── DIV ◄── terlok_counter (P = 10, S = N - 20) ◄── CK2 ◄── terlok_prescaler (÷2/3) ◄──────────────────────────────┘
```

The ten leaf cells are xschem schematics in `design/`. The levels above them (`terlok_vco.spice`,
`terlok_divider.spice`, `terlok_core.spice`) are hand-written SPICE and are included by the benches.

## 2 Results

The figures below are schematic simulations of the ten transistor cells in ngspice, with wire loads, at the
three corners of the locked limits: tt (0.70 V, 25 C), ss_hot (0.665 V, 125 C, passives +15 %) and ff_cold
(0.735 V, −40 C, passives −15 %). Each names the bench that made it, in a run of `signoff run
signoff/terlok.toml` on a clean clone. A figure in parentheses is printed but not judged at that corner. Every
row not yet met stands in `signoff/pending` with its reason.

The loop bench runs the whole transistor core at N = 24 from the band and control voltage that it finds itself,
with the first DIV edge placed about 50 ps off its lock position, for 40 reference cycles. At tt the offset moves
toward lock from the first comparison (537 ps, then 528, 519 and so on to 486.8 ps). At ss_hot the operating
point of the whole core fails, so the loop bench cannot start there (see `doc/design_notes.rst`). The sign-off
run takes about 43 minutes of wall time on eight cores, set by the loop bench.

| row | limit | tt | ss_hot | ff_cold | bench | status |
|---|---|---|---|---|---|---|
| lowest frequency of any band | ≤ 5.0 GHz | 3.78 | 3.05 | 4.56 | vco | met |
| highest frequency of any band | ≥ 6.5 GHz | 9.07 | 7.26 | 11.22 | vco | met |
| least overlap of adjacent bands | ≥ 2 % | 11.1 | 10.2 | 11.1 | vco | met |
| phase error at the first comparison | ≥ 30 ps | 50.4 | no run | 53.5 | loop | met at tt and ff_cold, pending at ss_hot |
| lock, spread of the REF-to-DIV offset, last 8 cycles | ≤ 1 ps | 0.439 | no run | 0.527 | loop | lock_tt met; lock pending at ss_hot |
| power in lock | ≤ 20 mW | 0.941 | | (1.046) | loop | met |
| reference spur in lock | ≤ −35 dBc | (−53.4) | no run | (−56.3) | loop | pending, judged at ss_hot |
| CPU time of the loop bench (s) | | 2390 | fails at its operating point | 2502 | loop | over 30 min a corner |
| supply sensitivity, mismatch and model agreement rows | | | | | | not built, pending |
| model, logic, jitter rows | | | | | | not built, pending |

The block benches below have no locked row. Their figures feed the design review table in `doc/design_review.rst`,
and three of them hold rows of the project's own. The vco, startup and swctl figures come from the same sign-off
run. The pd, pdbias and clkbuf benches have no row, so `signoff run` does not run them. Their tt figures come from
`signoff sim signoff/terlok.toml BENCH --corner tt` on the final netlists, and their ss_hot and ff_cold figures from
runs of the same benches made while the cells were designed, which were not repeated.

| figure | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| G_c of the ring (/V) | 0.72 to 0.79 | 0.65 to 0.82 | 0.69 to 0.81 | vco |
| G_s of the ring with its LDO (/V) | 2.02 to 2.32 | 1.78 to 2.10 | 2.10 to 2.31 | vco |
| largest band step (%) | 6.69 | 6.58 | 6.93 | vco |
| VRING settling from EN (ns), project row ≤ 64 | 23.8 | 27.1 | 20.4 | startup |
| V_RST settling from EN (ns) | 28.0 | 63.7 | 24.7 | startup |
| V_REG (V) | 0.5485 | 0.5494 | 0.5475 | startup |
| K_PD (mV/ps) | 0.575 | 0.577 | 0.592 | pd |
| precharge residue after 0.5 ns (mV) | −0.018 | −0.029 | −0.017 | pdbias |
| static offset against (V_RST − V_C)/K_PD (%) | +2.1 | +2.3 | −3.0 | pdbias |
| T_PROP at N = 24 (ps) | 499.2 | 498.5 | 499.9 | swctl |
| least switch gap (ps), project row ≥ 5 | 17.4 | 24.1 | 12.5 | swctl |
| shortest precharge at N = 20 (ps), project row ≥ 500 | 582.5 | 571.8 | 589.2 | swctl |
| CK duty, worst (%) | 51.06 | 51.28 | 50.91 | clkbuf |
| CLK_OUT duty, worst (%) | 51.38 | 51.90 | 51.01 | clkbuf |

No figure here comes from the model or from an extracted layout, since neither exists yet, and no jitter figure is
given.

## 3 Setting up

The machine needs ngspice 45 with the OSDI BSIM-CMG model, xschem, Tcl 8.6, GNU make, the ASAP7 kit under
`$PDK_ROOT`, and the sign-off command `signoff`, which the project needs and does not ship. The main job builds the
netlists and runs the sign-off:

```
make
```

The test command, which CI runs through `.ci/run`, prints the pending list, runs the sign-off whole and then the
unit tests of the measurement code:

```
make test
```

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failed item is on the pending list `signoff/pending`, which CI prints; it passes CI but is not a sign-off.

## 4 Layout of the repository

| folder | contents |
|---|---|
| `design/` | leaf schematics, device symbols, SPICE levels above the cells |
| `bench/` | Tcl bench drivers, ngspice deck templates, measurement code in `bench/lib/` |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | design notes and the design-review table |
