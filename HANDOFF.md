# HANDOFF: noise budget (branch budget)

This branch adds the Python noise budget, runs it at the end of the `model` bench, and adds the phase-noise
plot generator. The noise sources themselves (`bench/lib/noise.tcl`, `noise::sources band vc`) come from
branch noisesrc and are not edited here.

## 1 What is in the branch

| file | content |
|---|---|
| `model/noise_budget.py` | the budget: reads the noise folder, prints the jitter estimate, shares, L(1 MHz), FOM; writes `budget.csv` |
| `model/bench.tcl` | `model::bandwidth_at` returns its step response too; `model::noise_budget` writes `loop_step.csv`, calls `noise::sources` at the N = 24 lock point and runs the budget |
| `bench/pll.tcl` | model mode sources `bench/lib/noise.tcl` |
| `tests/unit/noise_budget.test.tcl` | known answers, shares in both orders, inputs that must fail (22 checks) |
| `doc/plots/noise.tcl` | phase noise by source from `budget.csv`, as PNG |

STATUS: draft, figures below are filled in once a tt run with the real noise sources exists.
