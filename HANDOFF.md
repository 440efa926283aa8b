# HANDOFF: controller, logic bench and reset test (branch h-logic)

This file is for the merge. The blocks of text below are written to be pasted into the shared files as they stand.

## What the branch adds

| file | what |
|---|---|
| `rtl/terlok_ctrl.sv` | the controller: start-up sequencer, band search, lock and loss of lock, monitor, registers |
| `bench/logic/terlok_loop_model.sv` | behavioural SV loop (bands, fine tuning, divider with wrong-cycle mode, LKW, detector and filter) |
| `bench/logic/terlok_tb.sv` | self-checking Verilator testbench, 20 cases |
| `bench/logic/terlok_reset_tb.sv` | Icarus testbench that reports every output in reset and after the release |
| `bench/logic.tcl`, `bench/reset.tcl` | bench drivers (build, run, summary, `cpu_s`) |
| `bench/lib/logic.tcl` | their library: run folder, tool runs, CPU time, summary and reset-log parsers |
| `tests/unit/logic.test.tcl`, `tests/cases/logic_summary_*.txt` | unit tests: parsers on good, truncated, garbled and inconsistent logs; the reset test on two broken copies made in a temp folder |
| `tests/faults/logic_lock_count.patch` | deliberate test bug for the `fault_logic` item (lock count back at 16) |

My worktree's `signoff/terlok.toml` was edited only to try the two benches and is restored before the last commit.

## What was run, and the figures

All on this machine, on the last commit of the branch.

| run | result |
|---|---|
| `signoff sim signoff/terlok.toml logic --corner tt` | failures = 0, cases = 20, cpu_s = 28.9 (almost all of it the C++ build, the simulation takes 0.2 s) |
| `signoff sim signoff/terlok.toml reset --corner tt` | unknown_outputs = 0, cpu_s = 0.02 |
| `tclsh tests/run.tcl` | 3 files, 129 passed, 0 failed (logic.test.tcl adds 23 checks) |
| `verilator --lint-only -Wall rtl/terlok_ctrl.sv` | clean, no waiver |
| `yosys -p 'read_slang rtl/terlok_ctrl.sv; synth -top terlok_ctrl'` | succeeds, no latch (`select -assert-none` on every latch type passes), 1,184 cells, 218 flip-flops |
| `tests/faults/logic_lock_count.patch` applied to a copy, `tclsh bench/logic.tcl` | failures = 7 (the 1 % slip is declared locked in all three runs of its case, and the register default check fails) |
| hand mutations of the controller, not committed | search ending on the slow side: 27 failed checks; monitor tolerance 8: 1; RST not held while the loop closes: 3; no restart after the first timeout: 4; RST released during the start-up wait: 5 |

Lock time in the logic bench is 2.54 to 2.55 µs from the release of rst_n at N = 20, 24 and 26, sampled at the REF
edge after lock rises. That figure comes from the bench's behavioural loop, not from the project's model (which owns
`lock_time_us`).

The machine has two Verilator releases: 5.046 in /usr/local/bin, first on the PATH, and Debian's 5.032 in /usr/bin.
The logic bench gives the same passing cases with both.

## toml entries (signoff/terlok.toml)

`signoff validate signoff/terlok.toml` accepted these with no `cell` key.

```toml
# ----------------------------------------------------------------------------
# Controller benches
# ----------------------------------------------------------------------------

[[bench]]
name       = "logic"
command    = "tclsh bench/logic.tcl"
no_corners = "a logic simulation has no process corner; the loop model sets its own frequencies"
minutes    = 5

[[bench]]
name       = "reset"
command    = "tclsh bench/reset.tcl"
no_corners = "a logic simulation has no process corner"
minutes    = 2

[[fault]]
patch = "tests/faults/logic_lock_count.patch"
fails = "spec:logic_bench"
```

The `[[fault]]` entry was not run through signoff (only by hand, as above).

## signoff/pending

Rows that can leave the pending list once the entries above are merged: `terlok:spec:logic_bench`,
`terlok:spec:logic_cases`, `terlok:spec:logic_reset`, the item `terlok_ctrl`, and `fault_logic` with the
`[[fault]]` entry. The flow rows (`logic_setup`, `logic_hold`, `logic_route`) stay, since no flow script was
written here. `lock_time`, `monitor_count`, `monitor_quiet` and `loss_of_lock` stay for the model. A reworded
`lock_time` reason could be:

```
terlok:spec:lock_time              the controller is built (2.55 us to lock in the logic bench's own loop); the model's co-simulated cold start is not built yet
```

## Makefile targets

```make
.PHONY: logic reset logic-lint

# Controller benches, by hand (the run folder is a temporary one)
logic:
	tclsh bench/logic.tcl

reset:
	tclsh bench/reset.tcl

# Controller lint and a synthesis that must hold no latch
logic-lint:
	verilator --lint-only -Wall rtl/terlok_ctrl.sv
	yosys -q -p 'read_slang rtl/terlok_ctrl.sv; synth -top terlok_ctrl; select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_*'
```

`logic-lint` was run from a scratch Makefile and passed.

## Datasheet or README: controller section

### Controller

The controller `rtl/terlok_ctrl.sv` runs on REF (clk_ref). Only a 12-bit DIV counter runs on div_clk, and it
crosses into the REF domain in Gray code through two flip-flops. LKW is sampled on the REF rising edge and passed
through a second flip-flop. rst_n clears every flip-flop at once and is released through a two-stage synchronizer
in each domain, so register writes count from the third REF edge after rst_n rises. Its ports are listed below.

| port | dir | function |
|---|---|---|
| clk_ref | in | REF, 250 MHz |
| rst_n | in | asynchronous reset, released synchronously |
| div_clk | in | DIV, counted during the band search and in lock |
| lock_window | in | LKW from terlok_swctl, high from the DIV rising edge to S_P |
| reg_addr[3:0], reg_wdata[15:0], reg_we | in | register write port, clk_ref domain |
| reg_rdata[15:0] | out | read data of the register at reg_addr, combinational |
| band[3:0] | out | oscillator band, 0 slowest |
| nsel[2:0] | out | N − 20 |
| hold | out | VC and VI held at V_MID |
| loop_en | out | loop closed |
| bias_en | out | bias and regulator on |
| div_rst | out | RST of terlok_counter, high while the divider is held |
| lock, lol, cal_done, cal_fail | out | status, lol sticky until cleared |

After reset the controller raises bias_en and keeps div_rst and hold asserted and loop_en low for the start-up
wait (32 REF cycles, 128 ns, twice the 64 ns V_RST settling that the startup bench measured at ss_hot). The band search then runs
with the divider released. Each of four steps sets one bit of the band, lets it settle for four REF cycles before
the first counted DIV edge, and counts DIV cycles over 128 REF cycles. A step keeps its bit when the count is
below 128. The search ends on the slowest band that counts at least 128, whose count the last step that cleared
a bit has already taken. When all four steps read fast, a fifth window counts band 0. The final count must lie
within COUNT_LOW to COUNT_HIGH (117 to 140), or cal_fail is raised and the loop stays open. cal_done rises when
the loop closes on a band inside the thresholds and falls when a new search starts. cal_fail stays high until a
restart, a new N or a reset.

The loop closes after four REF cycles with the divider held on the final band. hold and div_rst fall and loop_en
rises at the same REF edge, so the counter restarts from REF. Lock is declared after LOCK_COUNT (48) consecutive
REF edges inside LKW. A loop slipping by s per cycle stays inside an LKW of width W for at most W/(s·T_REF) + 1
edges, so 48 edges reject a 1 % slip for any LKW up to 1.88 ns. The swctl bench measured 1.36 to 1.39 ns at
N = 24, and eight VCO cycles at 5 GHz give an estimated 1.63 ns at N = 20. Lock not reached within TIMEOUT (256) REF cycles of the closure restarts the search once, and a second
timeout raises cal_fail.

In lock the monitor counts DIV cycles over back-to-back windows of 1,024 REF cycles. A reading more than 2 from
1,024, or four consecutive REF edges outside LKW, raises lol and drops lock. The controller then searches again
(CONTROL.relock = 1, the default) with the divider reset, which also clears a divider in a wrong cycle, or keeps
the loop closed and waits for lock (relock = 0). lol stays high until a write of 1 to STATUS bit 1.

The start-up timing at N = 24 is listed below in REF cycles of 4 ns.

| step | REF cycles |
|---|---|
| reset synchronizer | 2 |
| start-up wait (WAIT) | 32 |
| search set-up, divider in reset | 2 |
| four search steps, 6 + 128 each | 536 |
| fifth window, only when every step reads fast | 134 |
| closure, divider in reset | 4 |
| pull-in, then LOCK_COUNT edges inside LKW and 2 of synchronizer | 48 + 2 + pull-in |

Without the fifth window, the fixed part is 626 cycles (2.50 µs), leaving 0.5 µs for pull-in within the 3 µs of the
specification. The fifth window adds 0.54 µs, so at N = 24 the search must never end at band 0 or 1. Band 1
therefore must stay below 6 GHz at every corner, which the vco bench's lowest band (3.05 to 4.56 GHz) meets with
a wide margin.

### Register map

The registers are 16 bits wide, written on the REF rising edge with reg_we high and read combinationally. The
map is listed below.

| address | name | access | reset | bits |
|---|---|---|---|---|
| 0x0 | CONTROL | read, write | 0x0003 | [0] enable, [1] relock, [15] restart (write 1, reads 0) |
| 0x1 | DIVIDE | read, write | 24 | [4:0] N, 20 to 26 |
| 0x2 | BAND | read, write | 0x0000 | [3:0] band, [4] override |
| 0x3 | COUNT_LOW | read, write | 117 | [11:0] lowest final search count |
| 0x4 | COUNT_HIGH | read, write | 140 | [11:0] highest final search count |
| 0x5 | WAIT | read, write | 32 | [7:0] start-up wait in REF cycles |
| 0x6 | LOCK_COUNT | read, write | 48 | [7:0] consecutive REF edges inside LKW for lock |
| 0x7 | TIMEOUT | read, write | 256 | [9:0] REF cycles from closure to a lock timeout |
| 0x8 | STATUS | read, bit 1 write 1 to clear | 0x0100 | [0] lock, [1] lol, [2] cal_done, [3] cal_fail, [7:4] band, [11:8] state, [12] restart used |
| 0x9 | LAST_COUNT | read | 0 | [11:0] reading of the last count window, search or monitor |
| 0xA | SEARCH_COUNT | read | 0 | [11:0] count of the band the search ended on |
| 0xB to 0xF | | read | 0 | |

A write of 0 to CONTROL.enable turns bias_en off, holds the divider and opens the loop. A write of 1 to enable
from 0, a write of CONTROL with restart set, or a write of a valid N starts again from the start-up wait. A value of
N outside 20 to 26 is ignored. With BAND.override set, the search is replaced by one count window on the given
band, and the thresholds still apply. The state field reads 0 off, 1 wait, 2 search set-up, 3 settle, 4 count,
5 closure, 6 acquire, 7 locked and 8 failed.

### Logic bench results

The `logic` bench closes the controller's loops around a behavioural SV loop (Verilator). The loop has sixteen
bands 6.7 % apart from 4.2 GHz, G_c = 0.8 /V over V_C = 0.25 to 0.47 V, K_PD = 0.575 mV/ps, a detector with the
REF-first latch and a memory of the last saturated direction, LKW of 1.36 ns and a first DIV edge seven VCO cycles
after RST falls. Its cases are listed below, from the run named above.

| case | checks | result |
|---|---|---|
| lock_n24, lock_n20, lock_n26 | lock, band, no restart, RST released at the closing edge, two quiet monitor windows reading 1,024; lock within 3 µs at N = 24 | pass, 2.54 to 2.55 µs |
| cold_start_n24_eight_phases | cold start with the search, first DIV after the closure delayed by 0 to 7/8 of T_REF: lock within 3 µs | pass, the slowest 2.55 µs |
| search_every_band | target placed in each of the 16 bands, search ends there with a count of 130 to 132 | pass, 16 of 16 |
| one_band_slow_eight_phases | band forced one step slow, first DIV delayed by 0 to 7/8 of T_REF | pass, 8 of 8 locked without a restart, the slowest 0.96 µs after reset |
| target_above_fastest_band | cal_fail, band 15, loop open | pass, count 107 |
| target_below_slowest_band | cal_fail, band 0 after the fifth window | pass, count 144 |
| top_band_end_of_fine_range | band 15 at count 118 locks | pass, V_C 0.466 V |
| bottom_band_end_of_fine_range | band 0 at count 140 locks | pass, V_C 0.257 V |
| lock_timeout_restart | first closure stalled 3 % off: one restart, then lock | pass, 5.74 µs |
| second_timeout_fails | two stalled closures: cal_fail, loop open | pass |
| forced_offset_1pct | output 1 % off with V_C held: lol within two windows, relock, lol cleared only by a write | pass, lol after 29 cycles |
| loss_of_lock_relock_off | relock off: loop stays closed and locks again unsearched | pass |
| monitor_count_and_tolerance | LKW held high: +0.15 % reads 1,025 or 1,026 without a flag, −0.5 % raises lol | pass, 1,019 |
| reset_during_search | reset in the third search step: outputs at their reset values, then lock | pass |
| divider_wrong_cycle | divider starting in a wrong cycle locks; a wrong cycle in lock raises lol and is cleared by the new search | pass |
| register_map | defaults, read-back, masks, invalid N, enable, restart, status and lol clear | pass |
| lkw_1360ps_slip_1pct_not_locked | loop held 1 % off through LKW (+1 % and −1 % at 1.36 ns, +1 % at N = 20 with the estimated 1.63 ns): never locked, cal_fail | pass |
| lkw_slip_1pct_sixteen_hits_false_lock | the same slip with LOCK_COUNT = 16 is declared locked, which shows that the slip reaches the lock detector | pass |

## Design notes (doc/design_notes.rst)

Proposed as 1.7 in "Changes to the plan" and 2.9 in "Design failures".

```rst
1.7 Controller
--------------

The controller follows the plan with these changes. The start-up wait is 32 REF cycles (128 ns) rather than 16,
because V_RST settles in 64 ns at ss_hot. Each search step holds its band for six REF cycles before its window,
since the Gray-code synchronizer delays the counter by two cycles and the band must settle for four cycles before
the first counted DIV edge. Lock needs 48 consecutive REF edges inside LKW rather than 16, so a loop slipping by
1 % is never declared locked while LKW stays under 1.88 ns. The divider is held in reset for two REF cycles before every search and for
four while the loop closes, which also clears a divider in a wrong cycle. After a loss of lock the controller
searches again unless CONTROL.relock is cleared.

The logic bench closes the loop around a behavioural SV model of its own. Its detector follows the plan, with the
REF-first latch for a REF edge in the six VCO cycles before DIV, the window closing at S_P and a memory of the last
saturated direction elsewhere. A first model that took a DIV edge just after REF as a lead of almost a whole cycle
lost the band that reaches its target only at the end of its fine range (see 2.9), so the controller relies on
the detector's defined sign over the whole cycle.
```

```rst
2.9 terlok_ctrl and its benches
-------------------------------

The runs are the logic and reset benches by hand and through ``signoff sim``, and the unit tests.

* In the first logic run the cases at N = 20 and 26 and with a forced band kept N = 24 and the searched band.
  Their register writes came in the first two REF cycles after rst_n rose, while the synchronized reset still
  held the registers. The testbench now writes from the third REF edge, and the register map says so.
* The band that reaches the target only at the end of its fine range never locked, and cal_fail rose after two
  timeouts. The first loop model took a DIV edge just after REF as a lead of almost a whole cycle, which slowed a
  slow ring. The model now marks such an edge late, as the REF-first latch does.
* The register case read 124 from LAST_COUNT, a search count, because it read right after a lock before any
  monitor window had ended. The case now reads after a full window.
* Icarus refused an enum state assigned from a conditional expression, and Verilator's -Wall reported the Gray
  decoding loop as a variable read before it was written. The state is now assigned in an if statement, and each
  binary bit is the XOR reduction of the shifted Gray code.
* Verilator 5.046 stopped with an internal error on a cast of nsel to int inside a real expression of the model.
  The model widens nsel by concatenation instead.
* Built with Verilator 5.032 (the release in /usr/bin), the testbench reported every lock time as negative. A
  real written in an ``always @(posedge lock)`` process stayed unseen by the main process. The lock time is now
  taken in the task that waits for lock, and both releases give the same results.
* A comment line in the testbench that began with the simulator's name was read as a Verilator directive and
  stopped the build. It was reworded.
* The reset unit test first expected one unknown output from a copy without the reset value of lol and counted
  two, because reg_rdata carries lol in STATUS. That test now expects two, and a copy without the reset value of
  hold gives one.
```

## Design review rows (doc/design_review.rst)

Replacement rows for R6, R7 and R11 in section 1 and S3 in section 2, and rows for L4 and L5 for the section on
the first loop, in the table's column order.

```rst
   * - R6
     - A late first DIV edge gave V_P = 0 and drove V_I to the floor. A ring 7 % slow failed from 63 of 80
       first-edge phases.
     - A
     - A REF-first latch leaves VP at V_RST, and the window closes at S_P. The search ends on the fast side, the
       counter restarts from REF when the loop closes, and a lock timeout of 256 REF cycles restarts the search
       once.
     - pd bench over lead and lag: VP stays within 1 mV of V_RST when REF comes first, at every corner. Logic
       case one_band_slow_eight_phases: 8 of 8 first-edge phases lock one band slow without a restart. The
       model cold start is not built yet (listed).
   * - R7
     - DIV had fallen at every REF edge, so lock never rose and the monitor never started.
     - A
     - terlok_swctl gives LKW, high from the DIV rising edge to S_P. The controller samples it on REF.
     - swctl bench: LKW is 1.36 to 1.39 ns wide at N = 24. Logic bench with an LKW of 1.36 ns: lock at N = 20,
       24 and 26, 2.54 to 2.55 µs after reset in the bench's own loop, and within 3 µs from eight first-edge
       phases (cold_start_n24_eight_phases). The lock_time row waits for the model (listed).
   * - R11
     - cal_fail rose for reachable targets, and a search ending at band 0 judged an unmeasured band.
     - B
     - The search ends on the slowest band counting at least 128, whose count the last step that cleared a bit
       took. A fifth window counts band 0 when every step reads fast. The thresholds are registers (117 to 140).
     - Logic cases search_every_band (16 of 16 bands), top_band_end_of_fine_range and
       bottom_band_end_of_fine_range (both lock), target_above_fastest_band and target_below_slowest_band (both
       raise cal_fail).
   * - S3
     - No bench started the bias from EN, and a slowly settling V_REG during the first count window would make
       the band search end about 20 % fast.
     - B
     - The startup bench starts bias, LDO, ring, clock buffer and prescaler from EN with every node at 0 V.
       VRING settles within 1 % in 20 to 27 ns and V_RST in 64 ns at ss_hot. The controller waits 32 REF
       cycles (128 ns) with the divider held before the search.
     - startup bench at every corner and the row startup_settle. The logic bench checks that the divider is
       released at least 96 ns after bias_en.
   * - L4
     - The divider's five-stage Johnson counter has 22 states outside its count, including the loop 00000, 11111
       that a start from 0 V enters, and only RST leaves them.
     - B
     - RST is held through the start-up wait, for two REF cycles before every search and while the loop
       closes. A monitor reading more than 2 from 1,024 raises lol and starts a new search.
     - Logic case divider_wrong_cycle: a divider starting in a wrong cycle locks, and a wrong cycle entered in
       lock raises lol and is cleared. The divider bench from all nodes at 0 V belongs to the divider.
   * - L5
     - LKW is 34 % of T_REF, so a loop slipping by up to 2.1 % was declared locked after 16 edges.
     - C
     - Lock needs 48 consecutive REF edges inside LKW (register LOCK_COUNT), which rejects a 1 % slip for any
       LKW up to 1.88 ns. In lock the monitor flags a reading more than 2 from 1,024.
     - Logic cases lkw_1360ps_slip_1pct_not_locked (never locked at ±1 % with 1.36 ns, nor at N = 20 with an
       estimated 1.63 ns) and lkw_slip_1pct_sixteen_hits_false_lock (16 edges do lock falsely). The settled-time row waits
       for the model (listed).
```

## Notes for the other blocks

- Flow script (logic_setup, logic_hold, logic_route): clk_ref is 4 ns. div_clk reaches 561 MHz (1.78 ns) during
  the search at N = 20 on the fastest band at ff_cold (11.2 GHz / 20). The crossings div_gray → gray_meta
  (Gray code, two flip-flops), lock_window → lkw_meta and rst_n → both reset pipes are asynchronous by design and
  want a false path or a max delay between the clocks.
- Model co-simulation: in the forced 1 % offset run, lol rises and the controller then searches again, raising
  hold. To keep the loop closed after the flag, write CONTROL = 0x0001 (relock off) first.
- LKW's width grows at low N (about 1.63 ns at N = 20 and 5 GHz, estimated). LOCK_COUNT = 48 covers up to
  1.88 ns; the swctl figures at N = 20 would confirm it.
- Closure: with div_rst released at the REF rising edge, the first DIV edge comes 6 to 8 VCO cycles later, about
  1.2 ns after REF, so it leads the next REF by about 2.8 ns rather than θ_SO (0.42 ns at V_MID). The detector
  then sees its full window and slows the ring at first. In the logic bench's loop the pull-in to the first LKW
  hit takes about ten REF cycles; the model with the fitted detector should confirm it.
