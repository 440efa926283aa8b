# HANDOFF: noise budget (branch budget)

This branch adds the Python noise budget, runs it at the end of the `model` bench at every corner, and adds
the phase-noise plot generator. The noise sources (`bench/lib/noise.tcl`, `noise::sources band vc`) come from
branch noisesrc, merged here at 08721ee and not edited. Its own HANDOFF.md stays on that branch (the merge kept
this one).

## 1 What is in the branch

| file | content |
|---|---|
| `model/noise_budget.py` | the budget (standard library only): reads the noise folder, prints the jitter estimate, each source's jitter and share, L(1 MHz) and the FOM, writes `budget.csv` |
| `model/bench.tcl` | `model::bandwidth_at` also returns its step response; `model::noise_budget` calls `noise::sources` at the N = 24 lock point, writes `loop_step.csv` there and runs the budget; a failed Python run fails the bench |
| `bench/pll.tcl` | loads `bench/lib/noise.tcl` with the other libraries, before any run |
| `tests/unit/noise_budget.test.tcl` | 22 checks: known answers, shares in both orders, inputs that must fail |
| `doc/plots/noise.tcl` | phase noise by source from `budget.csv`, as PNG |
| `doc/plots/phase_noise.png` | its output for the tt run below |

`tclsh tests/run.tcl`: 378 passed, 0 failed (the merged noise-source tests included).

## 2 signoff/terlok.toml

No new row or bench. The `jitter` and `jitter_stretch` rows read `model.jitter_rms_ps`, which the model bench
now prints. The model bench's ngspice CPU at tt went from 1116 s to 1335 s (the noise sources add 219 s, the
Python budget under 1 s). The run took about 24 min of wall time on a loaded machine, so its `minutes = 30`
leaves little margin; 40 is suggested:

```toml
[[bench]]
name    = "model"
command = "tclsh bench/pll.tcl model"
cell    = ["terlok_bias", "terlok_pd", "terlok_slf", "terlok_swctl", "terlok_ldo",
           "terlok_ring", "terlok_clkbuf", "terlok_prescaler", "terlok_counter", "terlok_outbuf"]
minutes = 40
```

Branch noisesrc edits `signoff/terlok.toml` itself (a `noisesrc` bench); that change arrives with this merge.

## 3 signoff/pending

Remove the row `noise_budget` (the budget is built and runs in the model bench). The jitter row stays, with
this reason:

```
terlok:spec:jitter                 the estimate is 25.1 ps at tt against 4 ps: VRING noise (24.3 ps) and the detector sink's current noise (6.0 ps) dominate
```

## 4 Figures

Run: `signoff sim signoff/terlok.toml model --corner tt --out /tmp/bud_run2`, commit 38aeeaa, 21 December 2026,
schematic blocks with the behavioural loop. Every figure below is a model estimate from a noiseless transient
(charge kicks) and `.noise`. The lock point is band 10 at VC = 0.2907 V, where the transistor ring runs at
5.944 GHz. A repeat at commit ac88e2d (`/tmp/bud_run3`), after the library load order was fixed, is in
section 8.

| figure | value |
|---|---|
| jitter_rms_ps, 10 kHz to 125 MHz | 25.07 ps (limit 4, stretch 3: both missed) |
| VRING noise through G_s (2.61 /V) | 24.28 ps, 93.8 % |
| detector, input-referred, through \|H\|² | 6.12 ps, 6.0 % |
| of which the I_PD sink's current noise | 6.03 ps |
| of which V_RST, kT/C at S_I, kT/C at S_P, kT/C of C_P | 0.91, 0.37, 0.37, 0.05 ps |
| ring, white device noise | 1.20 ps, 0.23 % |
| ring, flicker | 0.37 ps, 0.02 % |
| L(1 MHz), free-running ring with VRING noise | −56.1 dBc/Hz |
| FOM at 1 MHz, same, at 0.215 mW | −138.3 dBc/Hz |
| L(1 MHz) and FOM of the ring's own devices (VRING noise set to zero) | −79.8 dBc/Hz, −162.0 dBc/Hz |
| model bench ngspice CPU at tt | 1335 s, of which `noise::sources` 219 s |

The last two lines but one come from the same files with `supply_noise.csv` scaled, outside the bench.

## 5 Where the estimate misses and what would change in the design

VRING noise sets the figure. `.noise` gives 136 nV/√Hz on VRING from 1 to 100 MHz (143 at 1 MHz), against the
2 nV/√Hz of the plan, and G_s is 2.61 /V, so the ring's frequency carries 3.5e-7 /√Hz. Above the loop's
15.6 MHz bandwidth nothing suppresses it. With the budget's files scaled, VRING noise of 12 nV/√Hz (PSD × 0.0077)
gives 2.1 ps and 10 nV/√Hz gives 1.8 ps. The noise sources' own notes trace it to the bias core's devices
through V_REG and to the V_REG amplifier's input pair, so an RC filter on V_REG ahead of terlok_ldo (pole well
below 1 MHz), and a larger input pair in that amplifier, are the changes to make. The regulator's own noise
must then be checked with the same `.noise` deck.

The detector is next. Its σ_t of 13.6 ps per reference cycle is almost all the I_PD sink's current noise over
the ramp, multiplied by the sink mirror's 33 : 1 ratio from the bias core. After the loop's \|H\|² it gives
6.0 ps, so on its own it misses 4 ps. A gate filter on the sink mirror would remove the bias core's share; the
sink's σ_t must fall to about 6 ps (PSD ÷ 5) for the 4 ps row and to about 4 ps for the 3 ps stretch row.

With the same files scaled, VRING at 10 nV/√Hz and the sink's noise cut by 5 in PSD give 3.62 ps (VRING 1.79,
detector 2.89, ring 1.26 ps). The stretch row needs the sink cut by 12 in PSD (2.98 ps), or VRING at 7 nV/√Hz
with that cut (2.70 ps). The ring's own
noise (1.26 ps, FOM −162 dBc/Hz) fits the plan's 1.0 to 1.4 ps share and needs no change.

The loop's measured transfer behaves as type 1 below about 1 MHz. The step response's error sums to 0.58
reference cycles (a pure type-2 loop gives 0), because the lock offset (V_RST − VC)/K_PD moves with VC. The
oscillator's noise is therefore suppressed only as f, not f², below the bandwidth. VRING's flicker reaches
−83 dBc/Hz at 10 kHz through it. The offsets from 10 kHz to 1 MHz hold 1.7 ps of the total, small beside the
in-band term but not negligible once VRING is filtered.

## 6 Design notes (doc/design_notes.rst)

New subsection after 1.8:

```rst
1.9 Noise budget
----------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so random jitter is
estimated. ``model/noise_budget.py`` works in excess time x(t) of the output edges. The ring's impulse
sensitivity function (ISF) comes from 24 charge kicks into one ring node in one transient, each of 1 % of the
node's charge per cycle, and the device noise current into that node from ``.noise`` at 12 bias points of the
unkicked cycle. The white noise of the three nodes drives dx/dt with a PSD of 3·mean(ISF²·S_i) over the cycle,
so the noise is weighted at its own bias point. Flicker is the part of S_i above its floor, and only the mean of
ISF·√S_i reaches dx/dt. That mean is taken apart over the phases of positive and of negative ISF, which are the
falling and rising transitions, driven by devices whose flicker is not correlated. VRING noise enters as
G_s²·S_v. Each of these gives S_x = S_(dx/dt)/(2πf)² and reaches the output through |1 − H|², where H is the
discrete transfer of the model's step response at N = 24. The detector's input-referred σ_t, one independent
sample a reference cycle, is white with 2σ_t²/f_REF and reaches the output through |H|². The sum is integrated
from 10 kHz to 125 MHz. The step response is taken to reach 1 right after its last sample, because a loop
with no static phase error does, and a residue of a few parts in a thousand would otherwise leave the
oscillator's low-frequency noise unsuppressed.

The model bench at tt (commit 38aeeaa) estimates 25.1 ps of random jitter, against 4 ps. VRING noise of
136 nV/√Hz through G_s = 2.61 /V gives 24.3 ps and the detector 6.1 ps, almost all of it the I_PD sink's
current noise. The ring's own devices give 1.3 ps, with a free-running L(1 MHz) of −79.8 dBc/Hz and a FOM of
−162 dBc/Hz at 0.215 mW. ``doc/plots/phase_noise.png`` shows the phase noise by source from that run.
```

New design-failure subsection after 2.11:

```rst
2.12 Noise budget
-----------------

* The first model bench with the noise sources (commit 7b80902) stopped in ``noise::sources``: the reference
  run's window ended at the requested stop time, a rounding past the last written point. The sources now end
  the window at the last point of the data.
* The noise library sources ``bench/lib/run.tcl`` again, which cleared the CPU count, so the model bench
  printed 591 s and left out the fits. The entry script now loads every library before the first run.
* The estimate misses the jitter row by a factor of six (25.1 ps at tt). VRING noise and the detector sink's
  current noise from the bias core set it. This is open; section 1.9 gives the targets.
```

## 7 README and design review

README results table, in place of the jitter part of the row "jitter, mismatch, supply, controller flow":

```
| random jitter, 10 kHz to 125 MHz (ps) | ≤ 4 at tt (3, stretch) | 25.07 | | | model estimate from the ISF and .noise, commit 38aeeaa; missed |
```

and the sentence "No figure comes from an extracted layout, and no jitter figure is given." becomes "No figure
comes from an extracted layout. The jitter figure is an estimate from charge kicks and `.noise`, not a
simulation of noise." The plots paragraph gains "`phase_noise.png` shows the model bench's phase noise by source
at tt, commit 38aeeaa, drawn by `doc/plots/noise.tcl` from the budget's table."

doc/design_review.rst, row R3, last two cells:

```rst
     - Low G_c and a fixed VRING remove the filter and detector terms from the budget. The budget is built;
       VRING noise of 136 nV/√Hz (plan 2 nV/√Hz) and the I_PD sink's current noise undo that on the schematic.
     - model bench at tt, commit 38aeeaa: 25.1 ps estimated against 4 ps (VRING 24.3, detector 6.1, ring
       1.3 ps). Open.
```

## 8 Runs and failures met

| run | commit | result |
|---|---|---|
| `/tmp/bud_run0` | 90a80ad with a synthetic `noise.tcl` (never committed) | stopped by hand once the real sources landed |
| `/tmp/bud_run1` | 7b80902 (noisesrc at 1cfae7e) | failed in `noise::sources`: window past the data; fixed on noisesrc at 4d87a4e and later |
| `/tmp/bud_run2` | 38aeeaa | figures of section 4; `cpu_s = 590.9` was wrong (library reload), fixed at ac88e2d |
| `/tmp/bud_run3` | ac88e2d | RUN3_RESULT |
