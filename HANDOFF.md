# HANDOFF: controller flow bench `flow`

Branch `flow`. New files: `bench/flow.tcl` (driver), `bench/lib/flow.tcl` (report parsers),
`flow/config.mk`, `flow/terlok_ctrl.sdc`, `flow/sta.tcl` (timing at one corner), `tests/unit/flow.test.tcl`
with `tests/cases/flow_*`, `tests/faults/flow_div_period.patch`, `doc/plots/routed_ctrl.tcl` and the picture
it drew, `doc/plots/routed_ctrl.png` (185 kB).

## What was run

| run | where | result |
|---|---|---|
| `signoff sim signoff/terlok.toml flow` (the bench entry below added to the worktree's toml, not committed) | worktree at d22e026, DIV at 1.75 ns | rows logic_setup, logic_hold, logic_route met; 8 min 26 s wall at a load of 8 to 9, cpu_s = 702.5 |
| the same with `tests/faults/flow_div_period.patch` applied | scratch copy `/tmp/flowfault2` of d22e026 | logic_setup missed: −0.6027 ns (slow), −0.2250 ns (fast); hold 0.0193 ns and 0 violations still met; exit 1; 7 min 28 s wall |
| `signoff sim signoff/terlok.toml flow` | worktree at e431604, DIV at 1.78 ns | rows met: setup 0.4468 ns, hold 0.0201 ns, 0 violations, 2004 cells; 6 min 55 s wall, cpu_s = 630.6 |
| the same with the fault patch of that commit (178 ps) | scratch copy `/tmp/flowfault` | logic_setup missed (−0.5832 ns slow, −0.2172 ns fast), exit 1; 10 min 50 s wall |
| `FLOW_RUN=$PWD/build/flow tclsh bench/flow.tcl` (what `make flow` runs) | worktree at e431604 content | the same figures as that signoff sim run to the last digit, and a bit-identical 6_final.def; 8 min 28 s wall, cpu_s = 733.4 |
| `openroad ... doc/plots/routed_ctrl.tcl` (what `make flow-plot` runs) | worktree | the same PNG from both e431604 runs; the committed one is drawn from the d22e026 run (184,952 bytes) |
| `FLOW_HOME=/nonexistent`, and FLOW_HOME unset | worktree | "flow: no ORFS Makefile under FLOW_HOME", exit 1 |
| the slow corner's timing of the same layout with the two `set_timing_derate` lines taken out | /tmp | setup 461.3 ps and hold 59.1 ps against 446.8 and 54.4 with them, so the derate is applied |
| `tclsh tests/run.tcl` | worktree | 511 passed, 0 failed (25 checks in flow.test.tcl) |

Figures of the d22e026 signoff sim run (ORFS asap7, routed layout, parasitics extracted by OpenRCX, OpenSTA with
one corner loaded a session, 5 % derate):

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack (ns) | 0.4479 | 0.6043 | 0.4479 |
| hold slack (ns) | 0.0546 | 0.0197 | 0.0197 |
| route violations | | | 0 |
| standard cells, fill excluded (tap and tie included) | | | 1998 |
| core area (µm²) | | | 472.4 |

The flow's own final report on the same layout (both corners in one session) gives 447.865 ps setup and
18.4 ps hold, so the setup figure agrees and the flow's hold is 1.3 ps more pessimistic, as expected where a
propagated clock mixes the corners.

## signoff/terlok.toml

Under "Controller benches":

```toml
[[bench]]
name       = "flow"
command    = "tclsh bench/flow.tcl"
no_corners = "the flow script times its own slow and fast corners in one run"
minutes    = 20
```

Under "Faults":

```toml
[[fault]]
name  = "flow_div_period"
patch = "tests/faults/flow_div_period.patch"
fails = "spec:logic_setup"
```

The clean run took 7 to 8.5 minutes on two cores and the faulted ones 7.5 and 11 (repair_timing works longer
on the impossible DIV paths), so 20 minutes leaves room on a loaded machine.

## signoff/pending

Remove the three rows, since the rows are met:

```
terlok:spec:logic_setup            the controller's flow script is not built yet
terlok:spec:logic_hold             the controller's flow script is not built yet
terlok:spec:logic_route            the controller's flow script is not built yet
```

## Makefile

Add `flow flow-plot` to `.PHONY`, and this section after "Tests" (or before "Long runs"):

```make
# ----------------------------------------------------------------------------
# Controller layout
# ----------------------------------------------------------------------------

# Stock ORFS flow on ASAP7 in build/flow, about 8 minutes on two cores
flow:
	FLOW_RUN=$(CURDIR)/build/flow tclsh bench/flow.tcl

# Routed controller of the last make flow, into doc/plots/routed_ctrl.png
flow-plot:
	FLOW_RUN=$(CURDIR)/build/flow QT_QPA_PLATFORM=offscreen openroad -no_splash -exit doc/plots/routed_ctrl.tcl
```

## .ci/run

Add `yosys openroad` to the loop over "Tools of the machine image", and after the `PDK_ROOT` check:

```bash
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "CI: no ORFS Makefile under FLOW_HOME" >&2; exit 1; }
echo 'package require json' | tclsh >/dev/null 2>&1 || { echo "CI: Tcl has no json package (tcllib)" >&2; exit 1; }
```

(The parser reads the flow's metrics with tcllib's `json`, which is installed here.)

## README

In "3 Results", replace the row `| controller flow | | | | | not built, listed |` with:

```
| worst setup slack, slow and fast corners, 5 % derate (ns) | ≥ 0 | 0.448 | | | flow, ORFS asap7 routed, extracted (signoff sim at d22e026) |
| worst hold slack, slow and fast corners, 5 % derate (ns) | ≥ 0 | 0.020 | | | flow, ORFS asap7 routed, extracted (signoff sim at d22e026) |
| violations left by the detailed router | 0 | 0 | | | flow, ORFS asap7 routed (signoff sim at d22e026) |
```

(Replace the run by the sign-off run once one has been made.) In section 4, after the sentence on
`make logic`, add: "`make flow` runs the controller through the stock flow in `build/flow` (about 8 minutes),
and `make flow-plot` draws the routed controller into `doc/plots/routed_ctrl.png`." In section 5, the `flow/`
folder: `| `flow/` | ORFS settings, constraints and the timing script of the controller's layout |`.

## doc/design_notes.rst

A new section after 1.9 (or wherever the lead keeps the controller):

```rst
1.10 Controller layout
----------------------

The controller is placed and routed by the stock ORFS flow for ASAP7 (``tclsh bench/flow.tcl``, settings in
``flow/config.mk``, constraints in ``flow/terlok_ctrl.sdc``). The flow runs in a folder of its own, reads the
SystemVerilog through the slang frontend built into Yosys, and maps at the slow corner (CORNER = WC), because
the stock default is the fast one. It repairs at the slow and fast corners together (CORNERS = slow fast, the
kit's SS and FF libraries) with 20 ps of setup and hold margin. The core is 40 % utilized with a 2 µm margin,
and the seed is fixed. ``make lvs`` fails as installed and is not run.

The constraints are in ps and fF, the units of the kit's Liberty. REF runs at 250 MHz. DIV is constrained at
1.75 ns, the period of 11.40 GHz divided by 20 rounded down. That is the highest frequency of any band at
ff_cold (vco bench, sign-off run D), so it bounds DIV whatever band and V_C the loop holds. The two clocks are
asynchronous. The Gray-coded DIV count is the only path from DIV to REF, and it keeps a data-path bound of one
DIV period (``set_max_delay -ignore_clock_latency``, no hold check) rather than a false path, so that its bits
arrive within one DIV edge of each other. The reset and LKW enter two-flop synchronizers and keep a bound of
1 ns on their wire in the same way. The register port and every output are given 30 % of the REF period
outside the block on each side, measured from the REF edge at the port, which leaves 40 % for the read
multiplexer from reg_addr to reg_rdata. Inputs are driven by a BUFx2 and outputs load 4 fF. A derate of 5 %,
early and late, is part of the constraints, so the flow repairs with it.

After the flow, the routed design is timed with the extracted parasitics by OpenROAD, with one corner loaded a
session, so that a propagated clock never mixes the latencies of two corners. A session whose report lacks a
section, names an unconstrained endpoint or prints no number fails the bench. The route violations come from
the detailed router's metrics. The results are listed below (signoff sim at commit d22e026, routed layout with
extracted parasitics).

=========================================  =========  =========
figure                                     slow       fast
=========================================  =========  =========
worst setup slack (ns)                     0.448      0.604
worst hold slack (ns)                      0.055      0.020
route violations                           0
standard cells (fill excluded)             1998
core area (µm²)                            472.4
run time, two cores (min)                  8.4
=========================================  =========  =========

The critical setup path at both corners is the div_rst output, launched on the falling REF edge against the
30 % output budget. The longest register path, the 12-bit DIV counter's ripple carry, takes 0.8 ns of the
1.75 ns period at the slow corner.
The first run left rst_n and lock_window without an input delay, so check_setup reported two unclocked inputs
and an unconstrained endpoint. They now start at a REF edge with a zero input delay, and the bound above
replaces their setup check.
```

## Failures met on the way

- First flow run (by hand, /tmp): check_setup found 2 input ports without an input delay and 1 unconstrained
  endpoint. Cause: rst_n and lock_window had only a `set_max_delay -from` the port and no input delay, so
  check_setup listed them as unclocked inputs. Fix: a zero input delay against REF for both, with the
  max-delay bound and a hold false path on top. The bench now fails on any check_setup finding.
- First picture drawn at 700 px: 428 kB; at 540 px still 305 kB, since detailed routing compresses badly.
  Fix: cell outlines, power, ground and fill hidden, 520 px wide: 185 kB.
- `signoff sim` first stopped with "there is no file build/osdi/terlok_osc.osdi": the worktree had not been
  built. Fix: `make osdi` first (CI builds it before sign-off).

## Choices the lead may want to revisit

- DIV is constrained at 1.75 ns, not 1.78 ns. The README's row "highest frequency of any band" gives 11.40 GHz
  at ff_cold (run D), above the 11.2 GHz that gives 1.78 ns, so 11.40 GHz / 20 = 570 MHz (1754 ps) was
  rounded down. It bounds DIV whatever band and V_C the loop holds. The first two runs in this handoff's
  history (e431604) used 1.78 ns, with figures within 2 ps of these; the figures above are from 1.75 ns.
- Port budgets count from the REF edge at the port, not from the mean clock arrival of the tree
  (`/opt/signoff/sdc.tcl`, `at_mean_arrival`), so SKIP_CTS_REPAIR_TIMING and POST_CTS_TCL are not used. A
  configuration of kind `models` does not time the layout itself, and the bench's own figures come from the
  committed SDC.
- The timing is taken from OpenSTA sessions on 6_final.odb and 6_final.spef (one corner each), not from the
  flow's final report, which loads both corners in one session. On the d22e026 layout the flow's own worst
  setup slack (447.865 ps) matches the bench's slow-corner figure (447.9 ps), and its hold slack (18.4 ps) is
  1.3 ps below the bench's fast-corner figure.
