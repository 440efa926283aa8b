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
 terlok_ctrl (REF domain): start-up wait, band search, lock and loss of lock, monitor, registers ─► BAND, NSEL, HOLD, LOOP_EN, EN, RST
```

The ten leaf cells are xschem schematics in `design/`. The levels above them (`terlok_vco.spice`,
`terlok_divider.spice`, `terlok_core.spice`) are hand-written SPICE and are included by the benches. The
controller `rtl/terlok_ctrl.sv` is synthesisable SystemVerilog. The behavioural loop model in `model/` holds a
Verilog-A oscillator and detector compiled by OpenVAF, and runs the same controller through d_cosim with
Verilator.

## 2 Controller

After reset the controller raises bias_en and holds the divider reset for 32 REF cycles (128 ns). It then
searches the sixteen bands by a binary search that counts DIV cycles over 128 REF cycles for each bit, and ends on
the slowest band that counts at least 128. The loop closes with the divider released on the falling REF edge, and
lock is declared after 48 consecutive REF edges inside LKW. In lock the monitor counts DIV cycles over
back-to-back windows of 1,024 REF cycles and raises lol when a reading is more than 2 from 1,024 or when four
consecutive REF edges fall outside LKW. Its ports are listed below.

| port | dir | function |
|---|---|---|
| clk_ref, rst_n | in | REF at 250 MHz; asynchronous reset, released synchronously |
| div_clk, lock_window | in | DIV, counted by the monitor; LKW from terlok_swctl, sampled on REF |
| reg_addr[3:0], reg_wdata[15:0], reg_we, reg_rdata[15:0] | in, out | register port, REF domain, combinational read |
| band[3:0], nsel[2:0], hold, loop_en, bias_en, div_rst | out | analog controls (band 0 slowest, nsel = N − 20) |
| lock, lol, cal_done, cal_fail | out | status, lol sticky until cleared |

The registers are listed below.

| address | name | reset | bits |
|---|---|---|---|
| 0x0 | CONTROL | 0x0003 | [0] enable, [1] relock, [15] restart |
| 0x1 | DIVIDE | 24 | [4:0] N, 20 to 26 |
| 0x2 | BAND | 0x0000 | [3:0] band, [4] override |
| 0x3, 0x4 | COUNT_LOW, COUNT_HIGH | 117, 140 | [11:0] accepted range of the final search count |
| 0x5 | WAIT | 32 | [7:0] start-up wait in REF cycles |
| 0x6 | LOCK_COUNT | 48 | [7:0] consecutive REF edges inside LKW for lock |
| 0x7 | TIMEOUT | 256 | [9:0] REF cycles from closure to a lock timeout |
| 0x8 | STATUS | 0x0100 | [0] lock, [1] lol (write 1 to clear), [2] cal_done, [3] cal_fail, [7:4] band, [11:8] state, [12] restart used |
| 0x9, 0xA | LAST_COUNT, SEARCH_COUNT | 0 | [11:0] last window reading, count of the searched band |

## 3 Results

The figures below are simulations of the ten cells on transistors (schematic netlists with wire loads) and of the
behavioural loop model, at the three corners of the locked limits: tt (0.70 V, 25 C), ss_hot (0.665 V, 125 C,
passives +15 %) and ff_cold (0.735 V, −40 C, passives −15 %). Unless a figure is marked, it comes from the
sign-off run of `.ci/run` on a clean clone of commit be136df (run B, 16:47 to 17:29, 42 minutes on eight
cores). At ss_hot the model and loop benches of run B stopped in their oscillator fit (an operating point that
failed with a time step too small), so their ss_hot figures, marked A, come from the sign-off run of commit
a938ac7 (run A, 44 minutes), whose fits differed only in how two fit decks converge. The fit was then made to
repeat a stopped sweep with a second shunt, and that change was checked with the fits alone at the three
corners, not with a whole sign-off run. Runs A and B both ended SIGNOFF FAIL on those fit stops, and every
other item in them passed or is on the pending list. A figure in parentheses is printed but not judged at that
corner.

The loop bench uses the two-run form of the specification, because one run of forty reference cycles with every
cell on transistors takes about 40 minutes of CPU a corner. The settling run covers forty cycles with the
oscillator and dividers behavioural, fitted at the corner, and the detector, filter, switch timing and bias on
transistors. The transistor run covers twelve cycles with all ten cells on transistors, started at the settled
preset with a phase error of 39 ps. The model is started from the same point. The locked rows are listed below.

| row | limit | tt | ss_hot | ff_cold | run and source |
|---|---|---|---|---|---|
| lowest frequency of any band (GHz) | ≤ 5.0 | 3.82 | 3.06 | 4.64 | vco, schematic |
| highest frequency of any band (GHz) | ≥ 6.5 | 9.16 | 7.28 | 11.40 | vco, schematic |
| least overlap of adjacent bands (%) | ≥ 2 | 10.83 | 10.18 | 10.70 | vco, schematic |
| phase error at the first comparison (ps) | ≥ 30 | 49.21 | 56.51 (A) | 48.30 | loop, settling run |
| spread of the REF-to-DIV offset, last 8 cycles (ps) | ≤ 1 | 0.374 | 0.208 (A) | 0.481 | loop, settling run |
| power in lock (mW) | ≤ 20 at tt | 1.002 | (0.949, A) | (1.113) | loop, transistor run, last 4 cycles |
| reference spur (dBc) | ≤ −35 at ss_hot | (−43.4) | −50.2 (A) | (−36.8) | loop, transistor run, last 4 cycles |
| model against transistors, phase step (%) | ≤ 20 | 15.97 | **25.55 (A), missed** | 13.39 | loop, model and transistor run |
| loop bandwidth, largest of N = 20, 24, 26 (MHz) | ≤ 25 | 15.43 | 16.73 (A) | 15.21 | model |
| cold start to lock flag (µs) | ≤ 3 | 2.515 | 2.507 (A) | 2.519 | model, controller co-simulated |
| monitor reading in lock, distance from 1,024 | ≤ 1 | 0 | 0 (A) | 0 | model, controller co-simulated |
| monitor flags in lock | 0 | 0 | 0 (A) | 0 | model, controller co-simulated |
| windows from a 1 % offset to the flag | ≤ 2 | 1 | 1 (A) | 1 | model, controller co-simulated |
| failed checks of the logic bench, cases run | 0, ≥ 10 | 0, 20 | | | logic, Verilator |
| outputs unknown after reset | 0 | 0 | | | reset, Icarus |
| jitter, mismatch, supply, controller flow | | | | | not built, listed |

The spur is taken from the time error of the CLK_OUT edges over the last four cycles of the transistor run, fitted
by a quadratic edge grid together with the tones at one to three times f_REF, so that the slow settling of the
loop is not read as a spur. The forty-cycle transistor run at tt (`make lock-full`, by hand) gave −53.5 dBc. The
model misses the transistors at ss_hot because the transistor loop undershoots to −15.5 ps after the step while
the model reaches −8.8 ps, and it stays on the pending list.

The project's own rows, from the same runs, are listed below.

| row | limit | tt | ss_hot | ff_cold | run and source |
|---|---|---|---|---|---|
| core operating point with LOOP_EN low, no preset on S_R, S_P, S_I or VP | 1 | 1 | 1 | 1 | coreop, schematic |
| detector sign errors, REF 0.6 to 2.0 ns ahead of DIV | 0 | 0 | 0 | 0 | pd, schematic |
| least gap between S_P, S_I and S_R (ps) | ≥ 5 | 18.0 | 24.7 | 13.2 | swctl, schematic |
| shortest precharge (ps) | ≥ 500 | 578.6 | 566.3 | 586.2 | swctl, schematic |
| shortest LKW over N = 20, 24, 26 (ps) | ≥ 650 | 722.5 | 704.8 | 734.7 | swctl, schematic |
| divider recovery from 0 V or the worst state (CK2 cycles) | ≤ 12 | 11 | 11 | 11 | divider, schematic |
| divider ratio and reset state | 1, 1 | 1, 1 | 1, 1 | 1, 1 | divider, schematic |
| EN to VRING within 1 % (ns) | ≤ 64 | 20.3 | 26.7 | 19.8 | startup, schematic |
| VRING excursion when HOLD closes (mV) | ≤ 1 | 0.022 | 0.008 | 0.037 | vmid, schematic |
| V_MID settling after HOLD (ns) | ≤ 16 | 1.39 | 7.41 | 2.76 | vmid, schematic |
| first two corrections toward lock | 1 | 1 | 1 (A) | 1 | loop, transistor run |
| 24 CK cycles in every DIV cycle | 1 | 1 | 1 (A) | 1 | loop, transistor run |
| cold start to phase settled within 1 ps over 8 cycles (µs) | ≤ 3 | 2.514 | 2.506 (A) | 2.594 | model |

The loop bench took 2248, 2254 (A) and 2229 s of CPU at tt, ss_hot and ff_cold, and the model bench 1184, 1165 (A)
and 1106 s. The two-run loop bench is therefore about as long as the single forty-cycle run (2176 s at tt with its
fits), because its fits take about 750 s and its settling run still holds the detector, filter, switch timing and
bias on transistors. It saves no time yet, and it stands on the pending list. The sign-off runs took 42 and 44
minutes of wall time on eight cores.

The runs outside CI are recorded as follows. `make lock-full` has run at tt only: forty cycles with every cell on
transistors gave an initial error of 44.4 ps, a lock error of 0.562 ps, 0.99 mW, −53.5 dBc and 2176 s of CPU; the
other corners and the crossings are listed. `make crossings` (`doc/crossings.rst`) has run the startup, vco,
clkbuf and vmid benches at ss with −40 C, ff with 125 C and 0.665 V, and the passives against the process. Every
range, overlap and start-up row holds there, and the clkbuf bench fails its operating point at ff_cold with the
passives at +15 % (listed). The coreop bench converged at N = 20, 24 and 26 at both temperature crossings in a
hand run of `signoff sim`.

No figure comes from an extracted layout, and no jitter figure is given. The plots in `doc/plots/` are the band
tuning curves of run A (`tuning.png`, drawn by `doc/plots/tuning.tcl` from the vco bench logs) and the lock
transients of the forty-cycle run at tt and of the ss_hot runs of the loop bench during design (`lock_*.png`,
drawn by `doc/plots/lock.tcl`).

## 4 Setting up

The machine needs ngspice 45 with the OSDI BSIM-CMG model, xschem, OpenVAF, Verilator, Icarus Verilog, a C++
compiler, Tcl 8.6, GNU make, the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which the project
needs and does not ship. `.ci/run` installs the Debian packages among them when they are missing. The main job
builds the netlists, the Verilog-A models and the co-simulated controller and runs the sign-off:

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

Two longer runs are make targets outside CI, and their results are recorded in `doc/`. `make lock-full` runs forty
reference cycles with every cell on transistors at the three corners and both crossings (about 40 minutes of CPU
a case) and writes `doc/lock_full.rst`. `make crossings` runs each block's shortest bench at the corner crossings
and writes `doc/crossings.rst`. `make logic`, `make reset` and `make logic-lint` run the controller's benches,
its lint and a latch check by hand.

## 5 Layout of the repository

| folder | contents |
|---|---|
| `design/` | leaf schematics, device symbols, SPICE levels above the cells |
| `rtl/` | the controller |
| `model/` | Verilog-A oscillator and detector, behavioural loop deck, controller wrapper for d_cosim, model runs |
| `bench/` | Tcl bench drivers, ngspice deck templates, measurement and fit code in `bench/lib/`, logic testbenches in `bench/logic/` |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design notes, design-review table, generated run records, plots and the scripts that draw them |
