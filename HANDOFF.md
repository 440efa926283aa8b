# HANDOFF from h-bias (bias and regulators, findings L6 and L7)

Everything below was run on the schematic netlists of this branch with `signoff sim`, unless it says
"scratch deck" (a DC operating-point sweep of terlok_bias and terlok_ldo with a 1.8 kΩ ring load and
100 µA on V_RST, run outside the project and not committed).

## 1 What changed

- `design/terlok_bias.sch`
  - V_X is no longer V_GS + I·R. It is the sum of two threshold differences of NMOS flavours, each taken
    by a diode and a source follower at the same current density: sram against slvt (b1, 0.21 V), then lvt
    against slvt on top of it (V_X, 0.26 V). The follower of the second stage runs at twice its diode's
    current, which trims the drift to near zero. These differences move by about 1 mV over ss/tt/ff and
    −40 to 125 C, and not with rscale, where the old V_GS term moved 18 mV with process and 14 mV with
    rscale (scratch deck).
  - The feedback divider is retuned to V_REG = V_X·(1 + 10.68k/9.32k). Its tap (now the internal node
    `mr`, 0.36 V) feeds a new V_MID follower (5-transistor amplifier, 32-fin PMOS from VDD, 40 µA sink,
    10 pF). The hold charge therefore comes from VDD and never reaches V_REG's divider.
  - The V_REG amplifier's PMOS loads, and the V_RST amplifier's loads and input pair, are stacked (two
    devices in series, twice the fins) for output resistance: V_RST's load regulation at ss_hot fell from
    21 mV to 14 mV over 0 to 200 µA (scratch deck), and V_REG's DC supply rejection at ss_hot is −29.7 dB
    (−28.2 dB before).
- `design/terlok_ldo.sch`: loads and input pair stacked in the same way. The LDO's own rejection at ss_hot
  (ideal reference) rose from −29.4 dB to −32.8 dB (scratch deck).
- `bench/vco.tcl`: the window floor no longer comes from a table keyed on the corner's name. A first run
  measures bands 0 and 15 at VC = 0.25 V over a fixed 2.5 ns window, and the floor of each band is
  interpolated between them, less 12 %.
- `bench/vco_supply.sp`: V_MID no longer taps the divider, so the supply-gain run moves V_REG through
  300 kΩ from VDD into the feedback tap inside the bias (`xbias.fb`), which lowers V_REG by 15 to 21 mV.
  Raising V_REG (200 kΩ to ground) put the pass devices into dropout at 0.665 V and the operating point
  failed at ss with −40 C and at ff with 125 C. A wrong node name leaves VRING unmoved, which the bench
  already reports as an error.
- New: `bench/vmid.tcl`, `bench/vmid.sp`, `bench/lib/settle.tcl` (mean, moving mean, excursion, settling
  time) with `tests/unit/settle.test.tcl` (22 checks), `bench/crossings.tcl` and the generated
  `doc/crossings.rst`.

V_RST stays at 0.60 V with its 128-fin SLVT pass device. With V_REG held, V_RST measured 0.598 to 0.615 V
in the startup bench over the corners and crossings (no detector load, so the amplifier's light-load offset
of up to +10 mV at 125 C shows), and 0.589 to 0.607 V over 200 to 0 µA of load at ss_hot (scratch deck).
The pass device keeps 50 to 65 mV at 0.665 V, enough in this range, so neither the level nor the device
was changed, and the detector's K_PD and lock offset, which depend on V_RST − VC, keep their design values.
The old failure at ss with −40 C (0.635 V, 30 mV under VDD) came from V_REG at 0.586 V, not from V_RST's
own headroom.

Margin lost: VRING settles in 50.0 ns from EN at ss with −40 C (row startup_settle ≤ 64 ns, was 38.1 ns).
V_REG rises as before, but the core starts about 16 ns later, because the new current sinks of the
reference and of the V_MID follower roughly double the gate load on nb, which the 1-fin start device
NS1 charges. A 2-fin NS1, or V_MID's 32-fin sink taken from its own mirror, should recover it. Neither was
tried, for lack of time to rerun the crossings.

Other benches keyed on the corner's name: `grep -n 'SIGNOFF_CORNER\|run::corner' bench/*.tcl` finds only
`run::corner` itself in `bench/lib/run.tcl`, which no bench calls any more, and no .sp or other bench
file in this branch reads SIGNOFF_CORNER or SIGNOFF_PROCESS. Benches added on other branches since
(the divider bench, the model's fits) were not checked. `run::corner` can be removed from
`bench/lib/run.tcl`.

Note for the crossing commands: `--at temp=125,vdd=0.665` is read by signoff as a sweep of temp over
"125" and "vdd=0.665" and fails ("at.temp takes numbers"). Two flags are needed:
`--at temp=125 --at vdd=0.665`. The crossings script uses that form.

## 2 Configuration entries

Add to `signoff/terlok.toml`, after the startup bench:

```toml
[[bench]]
name    = "vmid"
command = "tclsh bench/vmid.tcl"
cell    = ["terlok_bias", "terlok_ldo", "terlok_ring", "terlok_clkbuf", "terlok_prescaler", "terlok_slf"]
minutes = 25
```

Project rows (after `startup_settle`):

```toml
[[spec]]
name   = "hold_ring_quiet"
figure = "vmid.vring_dev_mv"
max    = 1.0
unit   = "mV"
about  = "largest VRING excursion (1 ns mean) while HOLD puts C_I and C_C at 50 mV onto V_MID, against the band search's 0.8 % count resolution (1 mV is 0.23 % at G_s = 2.3 /V)"

[[spec]]
name   = "hold_mid_settle"
figure = "vmid.t_mid_ns"
max    = 16
unit   = "ns"
about  = "HOLD rising to V_MID within 1 mV of its final value, against the four reference cycles between a band change and its count window"
```

## 3 Makefile target

Add `crossings` to `.PHONY` and this target. The divider bench joins the list once it exists.

```make
# Shortest block benches at the corner crossings, recorded in doc/crossings.rst
crossings: netlists
	tclsh bench/crossings.tcl -jobs 2 startup vco clkbuf vmid pd pdbias swctl
```

## 4 Pending list

- Replace the `crossings` row: `crossings   make crossings is built (bench/crossings.tcl); its table in
  doc/crossings.rst holds the startup, vco, clkbuf and vmid benches only, and the pd, pdbias, swctl and
  divider benches have not been run at the crossings yet`. Drop it once the whole table is run and any
  failing case is kept as a row or listed.
- In the `terlok_ctrl` row, V_RST now settles in 58 ns at ss_hot (was 64 ns).
- Add `clkbuf_crossing` as worded in section 7 (clkbuf at ff_cold with rscale = cscale = 1.15).
- `supply_sensitivity` stays: the supply bench is not built, and a DC sweep gives −25.3 dB for VRING at
  ss_hot, short of the −30 dB aim though inside the row's 0.2 % per 1 %.

## 5 Design notes

Replace the second and third paragraphs of 1.1 Bias and references with the following.

```rst
The beta multiplier and the reference run from V_REG, which has its own regulator (a five-transistor amplifier
and a PMOS pass device). The reference V_X is the sum of two threshold differences of NMOS flavours. An sram
diode and an slvt follower at the same current give 0.21 V, and an lvt diode stacked on that node with a second
slvt follower adds 45 mV, so V_X is 0.26 V. These differences hold within about 1 mV over the ss, tt and ff
cards and from −40 to 125 C, and they do not follow the current, so rscale drops out. The second follower runs
at twice its diode's current, which adds −n·V_T·ln 2 and cancels the residual drift. V_REG is
V_X·(1 + 10.68k/9.32k) = 0.55 V. A DC sweep of bias and LDO over ss, tt and ff, −40 to 125 C, 0.665 to 0.735 V
and rscale 0.85 to 1.15 (a scratch deck) kept V_REG between 0.539 and 0.562 V and V_RST between 0.588 and
0.615 V.

V_MID comes from its own follower, whose input is the tap of V_REG's feedback divider. The follower's pass
device runs from VDD with 10 pF at its output, so the charge of the hold capacitors never reaches the divider.

V_RST is a second small regulator of the same form with 100 pF at its output, since an NMOS follower cannot pass
0.60 V from a 0.665 V gate. The loads of all three amplifiers (V_REG, V_RST and terlok_ldo) are two devices in
series, and so are the input pairs of V_RST and terlok_ldo, for output resistance and supply rejection. The
V_REG amplifier keeps single input devices, because its tail has less than 0.1 V at an input of 0.26 V.
```

Add to 2.1 terlok_bias and terlok_ldo (the runs are named in each item):

```rst
* At ss with −40 C and at ff with 125 C and 0.665 V, V_REG was 0.586 V and 0.507 V and V_RST 0.639 V and
  0.567 V (startup bench). V_X = V_GS + I·R moved about 18 mV with the process card, 14 mV with rscale and
  −0.14 mV/K with temperature, and its centre had been set at ss_hot and ff_cold, where process and
  temperature cancel. V_X is now the sum of two threshold differences.
* A first version of that reference with 16-fin devices and stacked current sources fell 15 mV at ss with
  rscale = 0.85 (scratch deck), because the source of the second diode ran out of headroom under V_REG and a
  lower V_REG cut it further. The diodes and followers are now 64 and 96 fins, deeper in weak inversion, and
  the second source is a single device with 0.17 V to spare.
* C_I and C_C switched onto V_MID at 50 mV by HOLD raised V_REG by 57 mV and VRING by 50 mV at ss_hot, and
  V_REG had not recovered 150 ns later (vmid bench), because V_MID was a tap of V_REG's feedback divider. V_MID
  now has its own follower.
* That follower, first biased at 4.8 µA, still let V_MID dip 5.6 mV and took 41 ns to settle within 1 mV at
  ss_hot (vmid bench), because the hold switch charges C_I for about 60 ns through its own resistance. It now
  runs at 40 µA with stacked amplifier devices.
* The vco bench's supply-gain run raised V_REG through a load on V_MID, which no longer reaches V_REG. It now
  loads the feedback tap inside terlok_bias.
* The DC supply rejection of VRING at ss_hot was −23.0 dB (scratch deck, 1 % step), against the −30 dB aim.
  Stacked amplifier devices bring it to −25.3 dB. The pass devices work with 0.12 V across them at 0.665 V,
  so at 125 C they sit near the edge of saturation and the loop gain is low. With G_s of at most 2.3 /V this
  is 0.09 % of frequency per 1 % of supply, inside the specification's 0.2 %, but the −30 dB aim is not met.
```

## 6 Review table (section 3 of doc/design_review.rst)

```rst
   * - L6
     - At ss with −40 C and 0.665 V, V_REG was 0.586 V and V_RST 0.635 V, 30 mV under VDD. At ff with 125 C
       and 0.665 V, V_REG was 0.507 V and VRING 0.503 V. The reference had been centred where process and
       temperature cancel. The vco bench also chose its windows by the corner's name.
     - B
     - V_X is the sum of two threshold differences of NMOS flavours, flat within about 1 mV over process,
       temperature and rscale. V_RST stays at 0.60 V with its 128-fin pass device. The vco bench takes its
       window floor from a first run of bands 0 and 15.
     - make crossings (doc/crossings.rst). The startup bench at the four crossings gives V_REG 0.539 to
       0.556 V and V_RST 0.598 to 0.615 V, with startup_settle met (t_ring at most 50 ns), and the vco bench
       meets its range and overlap rows there. A DC sweep over ss/tt/ff, −40 to 125 C, 0.665 to 0.735 V and
       rscale 0.85 to 1.15 kept V_REG within 0.539 to 0.562 V. The −30 dB supply-rejection aim for VRING at
       ss_hot is not met (−25.3 dB in a DC sweep); the supply bench is not built, so supply_sensitivity
       stays pending.
   * - L7
     - V_MID was a tap of V_REG's feedback divider. C_I and C_C switched onto it at 50 mV raised V_REG by
       57 mV and VRING by 50 mV at ss_hot, and V_REG took over 150 ns to recover.
     - C
     - V_MID has its own follower from VDD (40 µA, 10 pF) on the divider tap.
     - vmid bench at every corner: V_REG and VRING move at most 0.04 mV and V_MID settles within 1 mV in 1.5
       to 7.4 ns at the three corners and the four crossings, against 57 mV and over 120 ns before. Rows hold_ring_quiet and
       hold_mid_settle.
```

## 7 Figures

All from the schematic. "Before" is this branch's starting commit (c1889d0); "intermediate" marks runs
made before the last changes (V_RST amplifier stacking, the 40 µA V_MID follower), which were not repeated.

Startup bench (levels after 140 ns; settling from EN to within 1 %):

| run | V_REG (V) | V_RST (V) | V_MID (V) | VRING (V) | t_ring (ns) | t_rst (ns) | t_mid (ns) |
|---|---|---|---|---|---|---|---|
| ss_hot | 0.5489 | 0.6069 | 0.3595 | 0.5461 | 26.2 | 58.3 | 37.5 (intermediate) |
| ff_cold (intermediate) | 0.5529 | 0.6048 | 0.3622 | 0.5515 | 16.6 | 20.2 | 16.5 |
| tt | 0.5516 | 0.6037 | 0.3613 | 0.5501 | 20.3 | 31.3 | 17.9 |
| ss, −40 C (ss_cold) | 0.5508 | 0.6017 | 0.3608 | 0.5496 | 50.0 | 66.6 | 44.8 |
| ff, 125 C, 0.665 V (ff_hot_low) | 0.5563 | 0.6149 | 0.3645 | 0.5522 | 13.2 | 29.7 | 9.7 |
| ss_hot, rscale = cscale = 0.85 | 0.5394 | 0.5979 | 0.3532 | 0.5377 | 19.4 | 41.6 | 14.8 |
| ff_cold, rscale = cscale = 1.15 | 0.5539 | 0.6051 | 0.3629 | 0.5523 | 22.6 | 27.5 | 23.6 |
| before, ss_cold | 0.5856 | 0.6392 | 0.3835 | 0.5821 | 38.1 | 65.7 | 27.3 |
| before, ff_hot_low | 0.5066 | 0.5673 | 0.3318 | 0.5030 | 10.9 | 25.8 | 10.2 |

The row startup_settle (t_ring ≤ 64 ns) is met in every run above.

vco bench (ranges at VC = 0.25 and 0.47 V; G_s from the supply run):

| run | f_low (GHz) | f_high (GHz) | overlap min (%) | step max (%) | G_c (/V) | G_s (/V) |
|---|---|---|---|---|---|---|
| tt | 3.823 | 9.159 | 10.83 | 6.65 | 0.715 to 0.774 | 1.97 to 2.25 (V_REG raised) |
| ss_hot | 3.063 | 7.277 | 10.18 | 6.56 | 0.651 to 0.814 | 1.76 to 2.09 (V_REG raised) |
| ff_cold | 4.644 | 11.402 | 10.70 | 6.99 | 0.655 to 0.805 | 2.27 to 2.69 |
| ss_cold | 3.571 | 8.170 | 12.72 | 6.07 | 0.657 to 0.928 | 2.74 to 3.06 |
| ff_hot_low | 4.026 | 10.249 | 7.96 | 7.47 | 0.559 to 0.787 | 1.82 to 2.05 |
| ss_hot, RC 0.85 | 3.015 | 7.228 | 10.30 | 6.56 | 0.649 to 0.838 | 2.14 to 2.40 |
| ff_cold, RC 1.15 | 4.648 | 11.314 | 10.73 | 6.94 | 0.662 to 0.812 | 2.28 to 2.68 |

range_low, range_high and band_overlap are met in every run above. G_c falls to 0.56 /V at ff with 125 C
and 0.665 V, under the plan's 0.6 /V (the ring's own figure), and G_s reaches 3.1 /V at ss with −40 C. The
tt and ss_hot G_s figures come from the first form of the supply run, which raised V_REG by 17 mV.

clkbuf bench (crossings only; worst duty from 50 %):

| run | CK duty (%) | CLK_OUT duty (%) | CK/CK2 |
|---|---|---|---|
| ss_cold | 51.59 | 51.74 | 1.9996 |
| ff_hot_low | 51.00 | 51.57 | 2.0000 |
| ss_hot, RC 0.85 | 51.10 | 51.85 | 2.0000 |
| ff_cold, RC 1.15 | fails: the operating point of the band-8 case does not converge (timestep too small); band 0 ran (50.48 %, 50.49 %) |

The clkbuf failure at ff_cold with rscale = cscale = 1.15 is a listed miss of the bench, not of the buffer:
holding OSC at 0.2 V instead of 0 V for the operating point (as the vco bench does) made that case run
(CK 51.03 %, CLK_OUT 51.08 %, CK/CK2 2.0002), but then the same band-8 case failed its operating point at tt,
so the change was taken back. The clkbuf bench needs an operating point that does not hang on the ring's
start node, for example a start from EN as in the startup bench. Pending row:
`clkbuf_crossing   the clkbuf bench's band-8 case fails its operating point at ff_cold with rscale =
cscale = 1.15 (timestep too small); OSC held at 0.2 V cures it there but fails tt, so the bench's start needs
rework`.

vmid bench (HOLD puts C_I and C_C at 50 mV onto V_MID for 150 ns; V_REG, VRING and V_RST as 1 ns means):

| run | V_REG (mV) | VRING (mV) | V_RST (mV) | V_MID dip (mV) | V_MID within 1 mV (ns) |
|---|---|---|---|---|---|
| before, ss_hot | +56.8 | +50.1 | +34.9 | −12.3 | 128.6, still moving at the end |
| intermediate (4.8 µA follower), ss_hot | 0.011 | 0.010 | 0.004 | −5.6 | 40.7 |
| ss_hot | 0.013 | 0.008 | 0.003 | −2.0 | 7.4 |
| ss_cold | 0.021 | 0.020 | 0.009 | −1.9 | 1.5 |
| ff_hot_low | 0.019 | 0.014 | 0.004 | −2.4 | 4.5 |
| ss_hot, RC 0.85 | 0.013 | 0.008 | 0.002 | −1.9 | 3.8 |
| ff_cold, RC 1.15 | 0.035 | 0.039 | 0.015 | −2.7 | 3.9 |
| ff_cold | 0.034 | 0.037 | 0.017 | −2.6 | 2.8 |
| tt | 0.024 | 0.022 | 0.008 | −2.2 | 1.4 |

DC supply rejection, 1 % step of VDD (scratch deck; resistive ring load, 100 µA on V_RST):

| point | V_REG before | V_REG now | VRING before | VRING now |
|---|---|---|---|---|
| tt, 27 C, 0.70 V | −44.2 dB | −44.3 dB | −36.4 dB | −38.8 dB |
| ss_hot | −28.2 dB | −29.7 dB | −23.0 dB | −25.3 dB |
| ff_cold | −47.6 dB | −48.9 dB | −40.8 dB | −44.1 dB |
| ss, −40 C, 0.665 V | −39.9 dB | −46.1 dB | −27.0 dB | −37.6 dB |
| ff, 125 C, 0.665 V | −32.5 dB | −28.6 dB | −28.4 dB | −24.9 dB |

The ff point at 125 C and 0.665 V is worse than before only because V_REG there was 49 mV low before, which
gave the pass devices more room. The −30 dB aim for VRING at ss_hot is not met (−25.3 dB, 0.09 % of
frequency per 1 % of supply at G_s = 2.3 /V, against the specification's 0.2 %). The supply bench itself is
not built.

DC sweep of V_REG, V_RST and V_MID (scratch deck, ss/tt/ff × −40, 15, 70, 125 C × 0.665, 0.735 V × rscale
0.85, 1.0, 1.15, 72 points): V_REG 0.539 to 0.562 V, V_RST 0.588 to 0.615 V, V_MID 0.353 to 0.369 V,
VRING 0.536 to 0.560 V. Before: V_REG 0.474 to 0.613 V, V_RST 0.519 to 0.667 V.

doc/crossings.rst was generated by `tclsh bench/crossings.tcl -config build/dev.toml -jobs 2 startup vco
clkbuf vmid`, where build/dev.toml is signoff/terlok.toml with the vmid entry of section 2 added (the shared
configuration cannot be edited here). The pd, pdbias and swctl benches were not run at the crossings.

