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

RESULTS_TABLE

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
