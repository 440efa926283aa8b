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

## 2 Blocks, schematics and benches

Each block below is listed with its schematics, the folder of its benches and the rows that those benches judge.
The fits, the decks they run and the code that several benches share are in `bench/lib/`, with the design facts
that the benches use in `bench/lib/design.tcl`.

| block | schematics and netlists | benches | rows |
|---|---|---|---|
| oscillator: regulator, ring, clock buffer | `terlok_ldo.sch`, `terlok_ring.sch`, `terlok_clkbuf.sch`, `terlok_vco.spice` | `bench/vco/` (vco, mismatch, supply), `bench/clkbuf/` (clkbuf) | range_low, range_high, band_overlap, band_overlap_mismatch, range_low_mismatch, range_high_mismatch, supply_sensitivity |
| bias and references | `terlok_bias.sch` | `bench/bias/` (startup, vmid) | startup_settle, hold_ring_quiet, hold_mid_settle |
| detector and switched-loop filter | `terlok_pd.sch`, `terlok_slf.sch` | `bench/pd/` (pd, pdbias) | detector_sign |
| switch timing | `terlok_swctl.sch` | `bench/swctl/` (swctl) | precharge_clear_of_window, precharge_width, lock_window_covers_offset |
| divider | `terlok_prescaler.sch`, `terlok_counter.sch`, `terlok_divider.spice` | `bench/divider/` (divider) | divider_recovery, divider_ratio, divider_reset_state |
| output buffer | `terlok_outbuf.sch` | `bench/clkbuf/` (clkbuf) | none of its own; the loop bench loads CLK_OUT through it |
| core, all ten cells | `terlok_core.spice` | `bench/loop/` (loop, coreop, lock_full) | lock_start, lock_tt, lock, power, reference_spur, model_agreement, first_correction, divider_count, core_operating_point |
| loop model | `model/` | `bench/model/` (model), `bench/noise/` (noisesrc) | loop_bandwidth, lock_time, settle_time, monitor_count, monitor_quiet, loss_of_lock, jitter, jitter_stretch |
| controller | `rtl/terlok_ctrl.sv`, `flow/` | `bench/logic/` (logic, reset), `bench/flow/` (flow) | logic_bench, logic_cases, logic_reset, logic_setup, logic_hold, logic_route |

The ten leaf cells are xschem schematics in `design/`. The levels above them (`terlok_vco.spice`,
`terlok_divider.spice`, `terlok_core.spice`) are hand-written SPICE and are included by the benches. The
controller `rtl/terlok_ctrl.sv` is synthesisable SystemVerilog. The behavioural loop model in `model/` holds a
Verilog-A oscillator and detector compiled by OpenVAF and a loop deck, and runs the same controller through
d_cosim with Verilator.

## 3 Controller

After reset the controller raises bias_en and holds the divider reset for 32 REF cycles (128 ns). It then
searches the sixteen bands by a binary search that counts DIV cycles over 128 REF cycles for each bit, and ends on
the slowest band that counts at least 128. The loop closes with the divider released on the falling REF edge, and
lock is declared after 48 consecutive REF edges inside LKW. In lock the monitor counts DIV cycles over
back-to-back windows of 1,024 REF cycles and raises lol when a reading is more than 2 from 1,024 or when four
consecutive REF edges fall outside LKW. The band is not followed after the search, so a later change of
temperature can end in a loss of lock and a new search. Its ports are listed below.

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

## 4 Results

The figures below are simulations of the ten cells on transistors (schematic netlists with wire loads) and of the
behavioural loop model, at the three corners of the locked limits: tt (0.70 V, 25 C), ss_hot (0.665 V, 125 C,
passives +15 %) and ff_cold (0.735 V, −40 C, passives −15 %). They come from sign-off run K, the whole `.ci/run`
of commit cdfffb3 on a clean clone with an empty HOME, pinned to two cores with `taskset -c 0,1` while `make
mismatch-draws` used six other cores. A figure in parentheses is printed but not judged at that corner. No figure
of an analog cell comes from an extracted layout, and the controller's slacks are timed on parasitics that
OpenRCX extracts from its routed layout.

The loop bench uses the two-run form of the specification. The settling run covers forty reference cycles with
the detector, filter and bias on transistors. The oscillator, the dividers and the switch timing, which counts
VCO cycles from DIV as the dividers do, are the model's phase-domain oscillator with the counts of the
divider and switch-timing fits at the corner. The transistor run holds all ten cells on transistors. It starts
in lock from the settled preset, placed at the offset that a short first run measures, gives power and spur over
its first four cycles, and then REF takes a 40 ps step, on which the count, the first two corrections and the
model's agreement are judged. The model is started from the same point. The locked rows are listed below.

| row | limit | tt | ss_hot | ff_cold | run and source |
|---|---|---|---|---|---|
| lowest frequency of any band (GHz) | ≤ 5.0 | 3.83 | 3.08 | 4.66 | run K, vco bench, schematic |
| highest frequency of any band (GHz) | ≥ 6.5 | 9.15 | 7.30 | 11.41 | run K, vco bench, schematic |
| least overlap of adjacent bands (%) | ≥ 2 | 10.81 | 10.05 | 10.61 | run K, vco bench, schematic |
| the same three, worst of eight mismatch draws (GHz, GHz, %) | ≤ 5.0, ≥ 6.5, ≥ 2 at tt | 4.17, 8.24, 8.54 | | | run K, mismatch bench, schematic |
| ring frequency per 1 % of DC supply, largest of bands 0, 8, 15 (%/%) | ≤ 0.2 at ss_hot | | 0.026 | | run K, supply bench, schematic |
| phase error at the first comparison (ps) | ≥ 30 | 42.41 | 50.56 | 42.77 | run K, loop bench's settling run: schematic detector, filter and bias with the model's phase-domain oscillator |
| spread of the REF-to-DIV offset, last 8 cycles (ps) | ≤ 1 | 0.179 | 0.172 | 0.245 | run K, loop bench's settling run, as above |
| power in lock (mW) | ≤ 20 at tt | 1.013 | (0.963) | (1.139) | run K, loop bench's transistor run, schematic, 4 cycles |
| reference spur in lock (dBc) | ≤ −35 at ss_hot | (−53.8) | −51.2 | (−56.0) | run K, loop bench's transistor run, schematic, 4 cycles |
| model against transistors, 40 ps phase step (%) | ≤ 20 | 1.95 | 1.65 | 3.49 | run K, loop bench, model against the schematic transistor run |
| loop bandwidth, largest of N = 20, 24, 26 (MHz) | ≤ 25 | 20.78 | 19.08 | 22.33 | run K, model bench, model |
| cold start to lock flag, largest of N = 20, 24, 26 (µs) | ≤ 3 | 2.5185 | 2.5305 | 2.5265 | run K, model bench, model with the controller co-simulated |
| monitor reading in lock, distance from 1,024 | ≤ 1 | 0 | 0 | 0 | run K, model bench, model with the controller co-simulated |
| monitor flags in lock | 0 | 0 | 0 | 0 | run K, model bench, model with the controller co-simulated |
| windows from a 1 % offset to the flag | ≤ 2 | 1 | 1 | 1 | run K, model bench, model with the controller co-simulated |
| random jitter, 10 kHz to 125 MHz (ps) | ≤ 4 at tt (3, stretch) | 2.16 | (2.58) | (1.78) | run K, model bench, estimate from the ISF and .noise |
| failed checks of the logic bench, cases run | 0, ≥ 10 | 0, 23 | | | run K, logic bench, RTL in Verilator |
| outputs unknown after reset | 0 | 0 | | | run K, reset bench, RTL in Icarus |
| worst setup slack, slow and fast corners, 5 % derate (ns) | ≥ 0 | 0.430 | | | run K, flow bench, routed controller with OpenRCX parasitics extracted from its layout, one corner a timing session |
| worst hold slack, slow and fast corners, 5 % derate (ns) | ≥ 0 | 0.023 | | | run K, flow bench, as above |
| violations left by the detailed router | 0 | 0 | | | run K, flow bench, detailed router's metrics |

The spur is taken from the time error of the CLK_OUT edges over the four cycles, fitted by a quadratic edge grid
together with the tones at one to three times f_REF, and a Fourier integral of CLK_OUT over the same cycles stands
beside it (−53.4 / −50.3 / −50.5 dBc, 0.36 and 0.91 dB from the edges at tt and ss_hot and 5.56 dB at ff_cold). A
breakdown of the ripple on VC in lock (design notes, section 1.5) showed the charge of the S_P and S_I switches on
C_C far too small to set the spur, so the filter is unchanged. At ss_hot and ff_cold the offset spreads 1.859 and
0.974 ps over the four cycles, against the 0.5 ps of the project's row, because the transistor run starts off its
lock point, and at ff_cold the Fourier integral reads that drift as sidebands (pending list).

The jitter is an estimate, since ngspice's devices are silent in a transient. At tt it splits into VRING noise
through the ring's supply gain (1.76 ps), the ring's own white noise (1.04 ps) and flicker (0.28 ps), and the
detector (0.63 ps), added as root-sum-square.

The model's tuning curve is the cubic through four fitted points a band, because the ring's gain G_c is
bell-shaped. The model's C_C is the 20 fF capacitor plus the ring's load on VC, which the oscillator fit measures
from the charge of its VC source (6.22 / 5.48 / 7.31 fF at tt / ss_hot / ff_cold). Without that load the model's
error on the phase step was 9.44 / 10.99 / 14.52 % (run G).

The mismatch bench draws a 20 mV threshold offset on every device of the bias, the regulator and the ring (and of
the clock buffer and prescaler) for eight fixed seeds. The bias core's unit arrays add 36 devices to terlok_bias,
so every later device takes a different draw of the same seeds than in earlier runs.

The project's own rows, from the same run, are listed below.

| row | limit | tt | ss_hot | ff_cold | run and source |
|---|---|---|---|---|---|
| core operating point with LOOP_EN low, no preset on S_R, S_P, S_I or VP | 1 | 1 | 1 | 1 | run K, coreop bench, schematic |
| detector sign errors, REF 0.6 to 2.0 ns ahead of DIV | 0 | 0 | 0 | 0 | run K, pd bench, schematic |
| least gap between S_P, S_I and S_R (ps) | ≥ 5 | 14.0 | 19.0 | 10.6 | run K, swctl bench, schematic |
| shortest precharge (ps) | ≥ 500 | 603.2 | 603.2 | 602.3 | run K, swctl bench, schematic |
| shortest LKW over N = 20, 24, 26 (ps) | ≥ 650 | 1033.8 | 1017.1 | 1044.4 | run K, swctl bench, schematic |
| divider recovery from 0 V or the worst state (CK2 cycles) | ≤ 12 | 11 | 11 | 11 | run K, divider bench, schematic |
| divider ratio and reset state | 1, 1 | 1, 1 | 1, 1 | 1, 1 | run K, divider bench, schematic |
| EN to VRING within 1 % (ns) | ≤ 64 | 14.46 | 30.90 | 9.50 | run K, startup bench, schematic |
| VRING error 50 ns after EN rises again from a 50 ns low (mV) | ≤ 1 | 0.033 | 0.335 | 0.017 | run K, startup bench, schematic |
| pass device's least headroom, VDD 0.665 V, passives at 0.85 (mV) | ≥ 100 at ss_hot | | **59.36, missed** | | run K, supply bench, schematic (pending list) |
| ring frequency per 1 % of DC supply, passives at 0.85 (%/%) | ≤ 0.2 at ss_hot | | **no figure, missed** | | run K, supply bench, schematic (pending list) |
| VRING excursion when HOLD closes (mV) | ≤ 1 | 0.000 | 0.000 | 0.000 | run K, vmid bench, schematic |
| V_MID settling after HOLD (ns) | ≤ 16 | 1.38 | 7.51 | 2.61 | run K, vmid bench, schematic |
| first two corrections toward lock | 1 | 1 | 1 | 1 | run K, loop bench's transistor run, schematic |
| 24 CK cycles in every DIV cycle | 1 | 1 | 1 | 1 | run K, loop bench's transistor run, schematic |
| reference spur in lock (dBc) | ≤ −50 | −53.8 | −51.2 | −56.0 | run K, loop bench's transistor run, schematic |
| spur from the edges against the spectrum (dB) | ≤ 2 | 0.36 | 0.91 | **5.56, missed** | run K, loop bench's transistor run, schematic (pending list) |
| spread of the offset over the four cycles of power and spur (ps) | ≤ 0.5 | 0.357 | **1.859, missed** | **0.974, missed** | run K, loop bench's transistor run, schematic (pending list) |
| model against transistors, 40 ps phase step (%) | ≤ 15 | 1.95 | 1.65 | 3.49 | run K, loop bench, model against the schematic transistor run |
| cold start to lock flag, largest of N = 20, 24, 26 (µs) | ≤ 2.7 | 2.5185 | 2.5305 | 2.5265 | run K, model bench, model with the controller co-simulated |
| cold start to phase settled within 1 ps over 8 cycles, largest of N (µs) | ≤ 3 | 2.474 | 2.498 | 2.506 | run K, model bench, model |
| least margin of LKW's end over the lock offset, N = 20, 24, 26, band one step fast (ps) | ≥ 100 | 498.6 | 568.6 | 560.6 | run K, model bench, block fits |
| the same at N = 26 and VC 0.25 V, worst of eight draws of the detector (ps) | ≥ 100 at tt | 453.2 | | | run K, pdmismatch bench, schematic detector |
| the same, worst of eight draws of bias, detector and filter together (ps) | ≥ 100 at tt | 342.5 | | | run K, pdmismatch bench, schematic bias, detector and filter |
| spread of the offset over the last 8 of 40 cycles, worst of those draws (seed 1) (ps) | ≤ 1 at tt | 0.289 | | | run K, pdmismatch bench, settling run with that draw |

Four planted faults, each a patch that the sign-off applies to a copy, were caught by their rows in run K: the
lock count at 16 (logic_bench), DIV's period typed a decade short in the controller's constraints (logic_setup),
the regulator's filter capacitor at 2 fF (jitter) and the detector's precharge source on VDD
(core_operating_point). The datasheet (`doc/datasheet.rst`) gives the pins and registers, the operating
conditions, every row with its run and source, the margins at doubled wire loads, the crossings and mismatch, a
capacitor total and area estimate (`make area`, `doc/area.rst`) and a comparison with the SLF PLL of the thesis.

The run ends SIGNOFF OPEN, not SIGNOFF PASS: every row of the specification passes, and the four project rows
marked missed above stand on the pending list `signoff/pending` with their figures. Only SIGNOFF PASS is signed
off. The pending list also holds the cases off the corner grid that are not yet mended: the lock at ss with −40 C
and the bandwidth at ff with 125 C and 0.665 V, both set by a detector gain that follows temperature, and the
regulator's dropout with the passives at −15 %.

Threshold mismatch reaches the lock through IB_PD, V_RST and V_MID. The beta multiplier of terlok_bias runs on a
PMOS mirror degenerated by resistors, with unit arrays sized for the stated 20 mV per device, and IB_PD and
IB_OTA are copies of that mirror's diode. `make mismatch-draws` (`doc/mismatch_draws.rst`, commit cdfffb3) takes a
hundred draws of the bias, detector and filter together through their block fits. At tt all 100 lock, with at
least 487.8 ps to the end of LKW. At ss with −40 C, where the detector gain is lowest, 97 of the 99 measured draws
lock, and the two that do not stand on the pending list.

The runs outside CI are recorded with their commits. `make crossings`, `make wire-report` and `make lock-full` were
run on the bias before its present core and have not been rerun (pending list). `make crossings`
(`doc/crossings.rst`, commit 002f3ac) ran every block bench, the supply bench and the model at the four crossings,
and 36 of its 44 runs exit 0. The model misses its rows at ss with −40 C (no lock at N = 26) and its bandwidth at ff with
125 C and 0.665 V (27.5 MHz) and at ss_hot with the passives at 0.85 (27.5 MHz), because K_PD follows
temperature and the resistor spread there (0.35 to 0.92 mV/ps against 0.58 to 0.63 at the corners). The supply,
startup and vmid benches stop on their own settling checks in five runs, three of them in the regulator's dropout.
`make wire-report` (`doc/wire_report.rst`) was rerun at twice the wire loads for the vco bench and for the loop
bench at tt and ss_hot only, and `make lock-full` (`doc/lock_full.rst`) ran at commit 32e3d0c, where all five
cases lock with lock errors of 0.186 to 0.367 ps (schematic). Every such miss stands on the pending list with its
figure.

The plots in `doc/plots/` are the band tuning curves of the vco bench (`tuning.png`, drawn by
`doc/plots/tuning.tcl` from the bench logs), the settling and transistor runs of the loop bench at ss_hot
(`lock_ss_hot_settling.png` and `lock_ss_hot_check.png`, drawn by `doc/plots/lock.tcl` from run I's folder, on the
bias before its present core), the phase noise by source of the model bench at tt (`phase_noise.png`, a model estimate, drawn
by `doc/plots/noise.tcl` from the budget's table of run G on earlier circuits), the forty-cycle run at tt of `make lock-full`
(`lock_tt_full.png`, commit 894e043) and the routed controller of the flow bench at commit d22e026
(`routed_ctrl.png`, drawn by `doc/plots/routed_ctrl.tcl`).

## 5 Run time

A CI machine may have two cores. Sign-off run K, the whole `.ci/run` of commit cdfffb3 on a clean clone with an
empty HOME, pinned to two cores with `taskset -c 0,1`, took 3248 s (54.1 minutes) of wall time and 5890 s
(98.2 minutes: 5773 s user and 116 s system) of CPU, of which the rows took 2838 s of wall time. `make
mismatch-draws` used six other cores of the machine through the whole run. The same `.ci/run` of commit aa5af64,
which adds only records and a refactor of the draw files to cdfffb3, gave every figure of run K again, and took
3586 s (59.8 minutes) of wall time and 105.7 minutes of CPU with nothing else running on the machine. `signoff` runs as many benches at once
as its CPU affinity allows, and each bench runs one ngspice at a time, so two cores never carry more than two
simulations. The CPU time of each bench in run K is listed below, in seconds.

| bench | tt | ss_hot | ff_cold | total |
|---|---|---|---|---|
| loop | 467.4 | 429.3 | 465.4 | 1362.1 |
| model | 315.6 | 314.7 | 338.6 | 968.9 |
| vco | 79.6 | 74.6 | 89.8 | 244.0 |
| mismatch | 451.4 | | | 451.4 |
| supply | | 91.0 | | 91.0 |
| startup | 176.8 | 160.1 | 194.2 | 531.1 |
| vmid | 54.9 | 46.9 | 59.5 | 161.3 |
| pd | 47.3 | 42.9 | 50.1 | 140.3 |
| pdmismatch | 502.8 | | | 502.8 |
| swctl | 36.8 | 37.9 | 40.9 | 115.6 |
| divider | 65.4 | 61.2 | 62.7 | 189.3 |
| coreop | 8.6 | 5.0 | 17.8 | 31.4 |
| logic | 22.44 | | | 22.44 |
| reset | 0.03 | | | 0.03 |
| flow | 353.8 | | | 353.8 |
| fault logic_lock_count (logic) | 20.3 | | | 20.3 |
| fault flow_div_period (flow) | 337.8 | | | 337.8 |
| fault circuit_filter_unit (model) | 296.9 | | | 296.9 |
| fault circuit_precharge_source (coreop) | 10.6 | 4.6 | 7.0 | 22.2 |

pdmismatch draws the bias, detector and filter together over eight seeds and closes the loop on the worst of
them, which added about 280 s at tt. Each fault reruns the bench of its row at that row's corners: the logic
bench, the flow, the model bench at tt and the coreop bench at the three corners. CI's aim of 30 minutes is not
met on two cores and stands on the pending list. The design notes (section 3) give the step and window of every
bench.

## 6 Setting up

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

Four longer runs are make targets outside CI, and their results are recorded in `doc/`. `make lock-full` runs
forty reference cycles with every cell on transistors at the three corners and both crossings (about 40 minutes
of CPU a case) and writes `doc/lock_full.rst`. One case of it with bias, detector and filter drawn runs by hand,
for example `TERLOK_DRAW_SEED=80 signoff sim signoff/terlok.toml lock_full --corner tt`. `make mismatch-draws`
takes a hundred draws of bias, detector and filter at tt and at ss with −40 C through their block fits (about two
minutes of CPU a draw, split over `JOBS` cores) and writes `doc/mismatch_draws.rst`. `make crossings` runs each block's shortest bench at the corner
crossings and writes `doc/crossings.rst`. `make wire-report` runs the vco, loop and supply benches at the three
corners with every wire load doubled and writes `doc/wire_report.rst`, with the runs at one times the loads taken
from its own runs or, with `-baseline`, from the bench logs of a whole sign-off run.

`make logic`, `make reset` and `make logic-lint` run the controller's benches, its lint and a latch check by
hand. `make flow` runs the controller through the stock flow in `build/flow` (about 6 minutes on two cores), and `make
flow-plot` draws the routed controller into `doc/plots/routed_ctrl.png`. `make area` writes the capacitor total
and area estimate into `doc/area.rst`. The flow's `make lvs` fails as installed and is not used.

## 7 Layout of the repository

| folder | contents |
|---|---|
| `design/` | leaf schematics, device symbols, SPICE levels above the cells |
| `rtl/` | the controller |
| `flow/` | ORFS settings, constraints and the timing script of the controller's layout |
| `model/` | Verilog-A oscillator and detector, behavioural loop deck, controller wrapper for d_cosim, noise budget |
| `bench/` | one folder a block with its drivers, decks and measures (section 2); fits, shared decks, design facts and the measurement, run and noise libraries in `bench/lib/`; the crossings, wire-load and area reports |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design notes, design-review table, generated run records and area estimate, plots and the scripts that draw them |
