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
sign-off run of `.ci/run` on a clean clone of commit d9164f4 (run E, 08:04 to 09:18 UTC, 74 minutes on eight
cores). The sign-off ended SIGNOFF PASS, with every row of the specification (39 of 39) and every fault (4 of 4)
passed. The unit tests that follow it then had one failure, a race in a test of the job queue, so that run of
`.ci/run` exited 1. The test was fixed at commit 29723d8, which changes no bench or circuit, and the whole
`.ci/run` was repeated on a clean clone of it (run F, 09:20 to 10:49 UTC). Run F ended
SIGNOFF PASS (spec 39 of 39, faults 4 of 4) and its unit tests passed (589 passed, 0 failed). A figure in parentheses is
printed but not judged at that corner.

The loop bench uses the two-run form of the specification, because one run of forty reference cycles with every
cell on transistors takes about 40 minutes of CPU a corner. The settling run covers forty cycles with the
oscillator and dividers behavioural, fitted at the corner, and the detector, filter, switch timing and bias on
transistors. The transistor run covers twelve cycles with all ten cells on transistors, started in lock (the
settled preset, with V_RST at its level under the precharge load in the settling run) with a phase error of
about 40 ps. The model is started from the same point. The locked rows are listed below.

| row | limit | tt | ss_hot | ff_cold | run and source |
|---|---|---|---|---|---|
| lowest frequency of any band (GHz) | ≤ 5.0 | 3.82 | 3.06 | 4.65 | vco, schematic |
| highest frequency of any band (GHz) | ≥ 6.5 | 9.16 | 7.28 | 11.41 | vco, schematic |
| least overlap of adjacent bands (%) | ≥ 2 | 10.83 | 10.18 | 10.72 | vco, schematic |
| the same three, worst of eight mismatch draws (GHz, GHz, %) | ≤ 5.0, ≥ 6.5, ≥ 2 at tt | 4.27, 8.59, 7.79 | | | mismatch, schematic |
| ring frequency per 1 % of DC supply, largest of bands 0, 8, 15 (%/%) | ≤ 0.2 at ss_hot | | 0.039 | | supply, schematic |
| phase error at the first comparison (ps) | ≥ 30 | 50.77 | 67.22 | 49.63 | loop, settling run |
| spread of the REF-to-DIV offset, last 8 cycles (ps) | ≤ 1 | 0.149 | 0.650 | 0.303 | loop, settling run |
| power in lock (mW) | ≤ 20 at tt | 1.017 | (0.968) | (1.134) | loop, transistor run, last 4 cycles |
| reference spur (dBc) | ≤ −35 at ss_hot | (−40.7) | −39.2 | (−36.1) | loop, transistor run, last 4 cycles |
| model against transistors, phase step (%) | ≤ 20 | 10.94 | 13.68 | 17.86 | loop, model and transistor run |
| loop bandwidth, largest of N = 20, 24, 26 (MHz) | ≤ 25 | 15.97 | 16.97 | 15.92 | model |
| cold start to lock flag (µs) | ≤ 3 | 2.514 | 2.554 | 2.518 | model, controller co-simulated |
| monitor reading in lock, distance from 1,024 | ≤ 1 | 0 | 0 | 0 | model, controller co-simulated |
| monitor flags in lock | 0 | 0 | 0 | 0 | model, controller co-simulated |
| windows from a 1 % offset to the flag | ≤ 2 | 1 | 1 | 1 | model, controller co-simulated |
| random jitter, 10 kHz to 125 MHz (ps) | ≤ 4 at tt (3, stretch) | 2.38 | (2.91) | (2.05) | model estimate from the ISF and .noise |
| failed checks of the logic bench, cases run | 0, ≥ 10 | 0, 20 | | | logic, Verilator |
| outputs unknown after reset | 0 | 0 | | | reset, Icarus |
| worst setup slack, slow and fast corners, 5 % derate (ns) | ≥ 0 | 0.448 | | | flow, ORFS asap7 routed, OpenRCX parasitics, one corner a timing session |
| worst hold slack, slow and fast corners, 5 % derate (ns) | ≥ 0 | 0.020 | | | flow, as above |
| violations left by the detailed router | 0 | 0 | | | flow, detailed router's metrics |

The spur is taken from the time error of the CLK_OUT edges over the last four cycles of the transistor run, fitted
by a quadratic edge grid together with the tones at one to three times f_REF, so that the slow settling of the
loop is not read as a spur.

The jitter is an estimate, since ngspice's devices are silent in a transient. At tt it splits into VRING noise
through G_s 1.97 ps, the ring's own white noise 1.14 ps and flicker
0.34 ps, and the detector 0.59 ps (root-sum-square). The free-running ring with
its supply noise gives L(1 MHz) = −69.9 dBc/Hz and a figure of merit of −151.9 dBc/Hz. Before the
regulator's reference and the detector sink's gate were filtered, the same estimate was 25.1 ps (commit
38aeeaa).

The mismatch bench draws a 20 mV threshold offset on every device of the bias, the regulator and the ring (and of
the clock buffer and prescaler) for eight fixed seeds. V_REG is the gate-source voltage of six unit devices, and
the devices that set V_REG and VRING are drawn as unit arrays, so the draws average. The first reference, built
from threshold differences, spread V_REG from about 0.25 to 0.69 V under the same draws (design notes, section
2.12).

Four planted faults, each a patch that the sign-off applies to a copy, were caught by their rows in run E: the
lock count at 16 (logic_bench), DIV's period typed a decade short in the controller's constraints (logic_setup),
the regulator's filter capacitor at 2 fF (jitter) and the detector's precharge source on VDD
(core_operating_point). The datasheet (`doc/datasheet.rst`) gives the pins and registers, the operating
conditions, every row with its run and source, the margins at doubled wire loads, the crossings and mismatch, a
capacitor total and area estimate (`make area`, `doc/area.rst`) and a comparison with the SLF PLL of the thesis.

The project's own rows, from the same run, are listed below.

| row | limit | tt | ss_hot | ff_cold | run and source |
|---|---|---|---|---|---|
| core operating point with LOOP_EN low, no preset on S_R, S_P, S_I or VP | 1 | 1 | 1 | 1 | coreop, schematic |
| detector sign errors, REF 0.6 to 2.0 ns ahead of DIV | 0 | 0 | 0 | 0 | pd, schematic |
| least gap between S_P, S_I and S_R (ps) | ≥ 5 | 18.0 | 24.7 | 13.2 | swctl, schematic |
| shortest precharge (ps) | ≥ 500 | 578.6 | 566.3 | 586.2 | swctl, schematic |
| shortest LKW over N = 20, 24, 26 (ps) | ≥ 650 | 722.5 | 704.8 | 734.7 | swctl, schematic |
| divider recovery from 0 V or the worst state (CK2 cycles) | ≤ 12 | 11 | 11 | 11 | divider, schematic |
| divider ratio and reset state | 1, 1 | 1, 1 | 1, 1 | 1, 1 | divider, schematic |
| EN to VRING within 1 % (ns) | ≤ 64 | 19.18 | 30.74 | 16.20 | startup, schematic |
| VRING excursion when HOLD closes (mV) | ≤ 1 | 0.001 | 0.001 | 0.002 | vmid, schematic |
| V_MID settling after HOLD (ns) | ≤ 16 | 1.40 | 7.45 | 2.72 | vmid, schematic |
| first two corrections toward lock | 1 | 1 | 1 | 1 | loop, transistor run |
| 24 CK cycles in every DIV cycle | 1 | 1 | 1 | 1 | loop, transistor run |
| cold start to phase settled within 1 ps over 8 cycles (µs) | ≤ 3 | 2.538 | 2.562 | 2.502 | model |

In run E the loop bench took 3660, 4155 and 3680 s at tt, ss_hot and ff_cold and the
model bench 2549, 3043 and 2573 s, as summed analysis times. Both now run their
independent ngspice runs four at a time, so these sums also count the time a run waits for a core. After its fits
the loop bench is one chain of runs, and it keeps CI above its 30-minute aim, which stands on the pending list.

The wire-load report (`make wire-report`, `doc/wire_report.rst`) gives every margin at one and two times the
wire loads, with the loop at twice the loads from commit 1ae64f5. Doubling them lowers the top band by 2.6 % at tt
and 3.0 % at ss_hot, leaving 7.06 GHz there against 6.5 GHz. The loop keeps its lock error, spur and power at
every corner (spur −39.0, −39.5 and −35.8 dBc), but the model's agreement with the transistor run moves from
13.3 to 21.6 % at ss_hot and from 18.2 to 20.4 % at ff_cold, past its 20 % limit, and the supply bench at
ff_cold with doubled loads gave no figure. At ss_hot with doubled loads the switch timing's counter starts two
VCO cycles late at 6 and 6.5 GHz (swctl bench), which lengthens LKW but meets its rows. These stand on the
pending list.

The runs outside CI below were made before the noise filters of terlok_ldo, terlok_bias and terlok_pd and before
the present V_REG reference, on the circuits of sign-off run C (commit 5ee6063), and were not repeated.
`make lock-full` (`doc/lock_full.rst`) ran forty reference cycles with every cell on transistors at the three corners and both crossings, at commits 894e043 and 3c7de3d. The loop
settles in every case, and the table below gives the main figures (schematic).

| case | initial error (ps) | lock error (ps) | power (mW) | spur (dBc) | lock offset (ps) |
|---|---|---|---|---|---|
| tt | 44.06 | 0.531 | 0.990 | −54.1 | 515.0 |
| ss_hot | 52.16 | 0.500 | 0.949 | −43.9 | 540.5 |
| ff_cold | 47.45 | 0.147 | 1.113 | −58.3 | 408.1 |
| ss at −40 C | 33.85 | 1.090 | 0.697 | −54.0 | 849.1 |
| ff at 125 C and 0.665 V | 53.23 | 0.005 | 1.346 | −38.8 | 269.6 |

At ss with −40 C the detector gain falls to 0.33 mV/ps (0.56 to 0.59 mV/ps at the corners), because the
detector current comes from the bias block's beta-multiplier core, which rises with temperature and falls with
the resistors. The loop then locks with REF 849 ps after DIV, 5 ps past the end of LKW at that crossing, its
forty-cycle lock error is 1.09 ps, and in the model bench there (commit 7728f38) the lock flag never rose and
the controller ended in CAL_FAIL. With the present V_REG reference the model bench at ss with −40 C locks, with
the lock flag at 2.595 µs and every model row met, although K_PD is still 0.349 mV/ps (`signoff sim`, circuits
of commit d9164f4). The forty-cycle run there was not repeated, and the item stays on the pending list. At ff with 125 C and 0.665 V the model's
bandwidth is 23.2 MHz and the cold start locks in 2.51 µs.

`make crossings` (`doc/crossings.rst`) ran all nine block benches at ss with −40 C, at ff with 125 C and 0.665 V,
and with the passives at −15 % at ss_hot and +15 % at ff_cold, at commit 5ee6063. Of the 36 runs, 33 met every
row. The band range and overlap hold at every crossing (least overlap 7.96 % at ff with 125 C), and the clkbuf
bench now converges with the passives at +15 %. The coreop bench then failed its operating point at N = 24 at
ss with −40 C and at both passive crossings. With the present V_REG reference it converges at N = 20, 24 and 26 at all
four crossings (`signoff sim`, circuits of commit d9164f4).

No figure comes from an extracted layout. The jitter figures are estimates from charge kicks and `.noise`, not a
simulation of noise. The plots in `doc/plots/` are the band tuning curves of sign-off run A of commit a938ac7
(`tuning.png`, drawn by `doc/plots/tuning.tcl` from the vco bench logs), the lock transient of the forty-cycle
run at tt (`lock_tt_full.png`) and the settling and transistor runs of the loop bench at ss_hot, commit 06af616
(`lock_ss_hot_*.png`), drawn by `doc/plots/lock.tcl`, and the phase noise by source of run E's model bench at tt
(`phase_noise.png`, a model estimate, drawn by `doc/plots/noise.tcl` from the budget's table), and the routed
controller of the flow bench at commit d22e026 (`routed_ctrl.png`, drawn by `doc/plots/routed_ctrl.tcl`).

## 4 Setting up

The machine needs ngspice 45 with the OSDI BSIM-CMG model, xschem, OpenVAF, Verilator, Icarus Verilog, a C++
compiler, Tcl 8.6 with tcllib, GNU make, Python 3 (standard library only, for the noise budget), the ASAP7 kit
under `$PDK_ROOT`, Yosys and OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME` (by default
`/opt/orfs/flow`, for the controller's flow bench), and the sign-off command `signoff`, which the project needs and does not ship. `.ci/run` installs
the Debian packages among them when they are missing. The main job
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

Three longer runs are make targets outside CI, and their results are recorded in `doc/`. `make lock-full` runs
forty reference cycles with every cell on transistors at the three corners and both crossings (about 40 minutes
of CPU a case) and writes `doc/lock_full.rst`. `make crossings` runs each block's shortest bench at the corner
crossings and writes `doc/crossings.rst`. `make wire-report` runs the vco, loop and supply benches at the three
corners with every wire load doubled and writes `doc/wire_report.rst`, with the runs at one times the loads taken
from its own runs or, with `-baseline`, from the bench logs of a whole sign-off run.

`make logic`, `make reset` and `make logic-lint` run the controller's benches, its lint and a latch check by
hand. `make flow` runs the controller through the stock flow in `build/flow` (about 8 minutes), and `make
flow-plot` draws the routed controller into `doc/plots/routed_ctrl.png`. `make area` writes the capacitor total
and area estimate into `doc/area.rst`. The flow's `make lvs` fails as installed and is not used.

## 5 Layout of the repository

| folder | contents |
|---|---|
| `design/` | leaf schematics, device symbols, SPICE levels above the cells |
| `rtl/` | the controller |
| `flow/` | ORFS settings, constraints and the timing script of the controller's layout |
| `model/` | Verilog-A oscillator and detector, behavioural loop deck, controller wrapper for d_cosim, model runs |
| `bench/` | Tcl bench drivers, ngspice deck templates, measurement and fit code in `bench/lib/`, logic testbenches in `bench/logic/` |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design notes, design-review table, generated run records and area estimate, plots and the scripts that draw them |
