# HANDOFF: model bench runs side by side (branch `modelpar`)

The model bench (`tclsh bench/pll.tcl model`) now runs up to four ngspice at once, a fixed count, and
prints the same figures, line for line, as the serial bench. The loop bench and `make lock-full` are
unchanged except that their fits now run the VCO table first (see 5).

## 1 What changed

| file | change |
|---|---|
| `bench/lib/jobs.tcl` | general queue: `jobs::slots COUNT`, `jobs::submit COMMAND CALLBACK ?STARTED? ?RANK?` (a free slot goes to the lowest rank, then first queued); `jobs::run` is built on it and behaves as before (same `.out` files, same `started`/`finished` lines) |
| `bench/lib/run.tcl` | `run::together COUNT {name script ...}` runs each script in its own coroutine; `run::ngspice` inside such a task queues its run and yields until it ends; `run::take` prints a task's held output and returns its result |
| `bench/lib/fit.tcl` | `fit::all ?COUNT?` (default 1, serial) runs the five fits through `run::together` |
| `model/bench.tcl` | `model::bench FITS COUNT`; `model::noise_budget` split into `model::noise_sources` (a task) and `model::noise_budget FOLDER RESPONSE` |
| `bench/pll.tcl` | `slots` is 4 for `model`, 1 for `loop` and `fits` |
| `tests/unit/together.test.tcl` | new: 27 checks of `run::together` with a stand-in ngspice (slot limit, CPU sum, held output, order, ranks, every failure kind) |
| `tests/unit/jobs.test.tcl` | 7 new checks of the queue (one slot in turn, rank order, a command that cannot start, bad counts and ranks) |

`tclsh tests/run.tcl`: 17 files, 520 passed, 0 failed.

## 2 What runs together, and why the runs are independent

| stage | tasks (in rank order) | inputs | why independent |
|---|---|---|---|
| fits | `vco` (fit_vco_probe then fit_vco), `startup` (fit_startup, 45/90/180 ns in turn), `bias`, `pd`, `swctl` | corner files only | no fit reads another fit's result; each writes its own deck, log and waveform file (`fit_*.sp/.log/.txt`) |
| model | `cold_start`, `noise` (noise_reference, noise_kicked, noise_ring, noise_ring_sense, noise_gain, noise_bias, noise_kpd in turn), `bandwidth_n20`, `bandwidth_n24`, `bandwidth_n26` (quiet then step) | the whole fit dictionary | each reads only the fits; files are `cold_start.*`, `bw_n*_{quiet,step}.*`, `noise/*` |
| serial after | `slow_start` | band that the cold start's search chose | needs the cold start |
| serial after | `noise_budget.py` | noise folder and step response at N = 24 | needs the noise task and bandwidth_n24 |

Dependencies kept: fit_vco_probe sets the windows of fit_vco (same task); the fit_startup reruns follow
their predecessor (same task); every model run needs all fits (stage order); the noise runs after
noise_reference need its period, bias points and ring current (same task, in turn); slow_start needs the
cold start's band; the budget needs the step response. The noise runs stay serial inside their task because
the noise chain ends before the cold start does (3.9 against 5.6 min at tt, 4.4 against 6.0 min at ss_hot,
final runs).

File names: every run has its own deck name, so its `.sp`, `.log`, `.txt`, `.traces.txt` and `.div.txt`
differ. No deck of the model bench uses `wrnodev` (only `loop_settle.sp` of the loop bench does). The only
`.spiceinit` is the one that signoff writes into `OUT/spice/` (OSDI loads, `num_threads=1`, `numdgt`); every
ngspice reads it at start and none writes to it, and no bench script sets `SPICE_USERINIT_DIR` itself.
Every path handed to ngspice is absolute, and every deck keeps its `set num_threads=1`.

## 3 Measurements

All runs through `signoff sim signoff/terlok.toml model --corner C --out DIR` under `/usr/bin/time -v`.
The machine carried other helpers' runs throughout (load average about 5 to 7 during the serial run, 8 to
10 during the first tt and the ss_hot side-by-side runs and 4 to 6 during the last tt run), so wall times
are comparable only roughly. The ss_hot serial time is run D's, from a whole sign-off on a loaded machine;
ss_hot was not rerun serially here. At tt the final bench takes 48 % of the serial wall time (684 s against
1437 s) for 6 % more CPU.

| run | commit | corner | wall | CPU (user+sys, all processes) | bench `cpu_s` | `fit cpu_s` |
|---|---|---|---|---|---|---|
| serial, main figures | 6d77917 (run D) | tt | 32 min | not measured | 1897.9 | 1020.8 |
| serial, before | 1ae64f5 | tt | 23:57 (1437 s) | 1419.3 s | 1399.6 | 726.6 |
| side by side, first cut | c9c1e5f | tt | 15:58 (958 s) | 1624.9 s | 2294.0 | 1540.6 |
| side by side | e66e295 | tt | 11:24 (684 s) | 1506.5 s | 1474.0 | 874.0 |
| serial, main figures | 6d77917 (run D) | ss_hot | 41:08 | not measured | 2436.2 | 1674.4 |
| side by side | e66e295 | ss_hot | 18:19 (1099 s) | 1971.9 s | 2702.9 | 2014.5 |

The first cut queued runs first come, first served, so the second VCO run waited a minute behind the
switch-timing fit; ranks fixed that (section 7, item 1).

Stage times of the side-by-side runs (from the deck and log times):

| corner | fits | longest fit chain | model stage | longest model task |
|---|---|---|---|---|
| tt (c9c1e5f) | 8.8 min | fit_vco_probe + fit_vco, 7.7 min (1 min of it queued) | 7.2 min | cold start 6.8 min |
| tt (e66e295) | 5.4 min | fit_vco_probe + fit_vco, 5.4 min | 6.0 min | cold start 5.6 min, then slow start 0.3 min |
| ss_hot (e66e295) | 11.9 min | fit_startup 45 ns then 90 ns, 11.9 min | 6.4 min | cold start 6.0 min, then slow start 0.3 min |

**cpu_s.** It still sums ngspice's `Total analysis time` over every run, as before. In ngspice-45 that time
follows each run's elapsed time, not its CPU time: in the first side-by-side tt run, fit_bias reported
353.7 s over 354 s of wall time while `ps` showed it at 53 % CPU, and the bench's sum (2294 s) exceeded the
CPU of every process of the run (1625 s). With runs side by side on a loaded machine, `cpu_s` therefore
also counts the time a run waits for a core: it read 5 % (last tt run) to 64 % (first tt run) above the
serial 1399.6 s, while the CPU actually used rose by 6 % and 15 % (1419 s to 1507 s and 1625 s), from
contention for the cores. The README's remark that load inflates the CPU time applies even more to the
side-by-side bench.

## 4 Figures

The command logs of every side-by-side run equal the serial ones line for line except the two `cpu_s`
lines and the folder named in "noise budget written to": tt against the serial run at 1ae64f5 and against
run D's log, ss_hot against run D's log. The figures are therefore identical, to the printed digit.

| figure | tt serial (1ae64f5) | tt side by side | ss_hot run D | ss_hot side by side |
|---|---|---|---|---|
| bandwidth_mhz (n20 / n24 / n26) | 15.966 (15.531 / 15.966 / 15.917) | same | 17.021 (16.138 / 17.021 / 16.344) | same |
| lock_time_us | 2.5145 | same | 2.5065 | same |
| settle_time_us | 2.4860 | same | 2.5060 | same |
| cold_start_band | 9 | same | 13 | same |
| monitor_error / monitor_flags | 0 / 0 | same | 0 / 0 | same |
| lol_windows | 1 | same | 1 | same |
| slow_start_ok | 1 | same | 1 | same |
| jitter_rms_ps (model estimate) | 3.0701 | same | 3.2399 | same |

## 5 Loop bench (read only, not changed)

Run D's loop bench at tt (63 min) spent 17 min in the fits, 1 min in the two settled runs, 28 min in the
settling run, 1 min in check_start, 14 min in the transistor check run and seconds in the model runs. After
the fits the runs form one chain: the second settled run starts from the first one's `settle.ic` and at
the VC that it refits, the settling run needs the settled start, the check run needs the settling run's
lock offset and loaded V_RST, and the model runs need the check run's initial error. Only the fits can run
side by side, which would save about 10 min (some 15 %) per corner. That is `slots 4` for `loop` in
`bench/pll.tcl`, a one-word change, which was not made because a loop run takes about an hour and could
not be tested here. Note that `core::settle` changes the process's working folder around its run for
`wrnodev`, so a settled run must never run as a side-by-side task.

With one slot (`loop`, `fits`, `lock_full.tcl`) `fit::all` runs its fits one after another in the order of
the task list, which now starts with the VCO table. The fits share no input, so their results do not
change, but the log line of a `fit_vco` shunt repeat would now come before the `fit_startup` lines. This
path was run by hand at tt (`tclsh bench/pll.tcl fits` at e66e295, with the corner files and the
`.spiceinit` folder of the last tt model run in the environment that signoff would set): exit 0, one
ngspice at a time, 10:56 wall, and its 37 fit lines equal those of the side-by-side model bench; `cpu_s`
650.0 against 653.6 s of user time, so on a free core the analysis time is the CPU time. A first attempt
without `SPICE_USERINIT_DIR` failed on fit_vco_probe, as it must, because no BSIM-CMG model was loaded.

At ss_hot the fits' longest chain is fit_startup, whose 45 ns run is repeated at 90 ns there (11.9 min
under load, against 9.1 min for the VCO table). Starting the longer run alongside would shorten it but
would run decks that the serial bench never runs, so it was left as it is.

## 6 Text for doc/design_notes.rst

Paragraph for section 1.8, after the paragraph that begins "The model bench runs the loop at N = 20, 24
and 26":

```rst
The model bench runs up to four ngspice at once, a fixed count. The five block fits share no input, so they
run side by side, and so do the bandwidth runs, the cold start and the noise sources, which need nothing but
the fits. The slow start follows, because it needs the band that the search chose, and so does the noise
budget, which needs the step response at N = 24. Each group of runs is a set of tasks (``run::together`` in
``bench/lib/run.tcl``), each task a coroutine that waits for a free slot of the job queue in
``bench/lib/jobs.tcl`` at every ngspice run and otherwise runs the serial code unchanged. A free slot goes to
the task listed first, so the longest chain (the VCO probe and table, the cold start) is listed first. What a
task prints is held back and printed in the serial order, so the log reads as the serial one. A failed task
fails the bench once every other task has ended. The figures equal those of the serial bench to the printed
digit at tt and ss_hot. On a machine shared with other runs the wall time fell from 24 to 11 minutes at
tt, and ss_hot took 18 minutes against 41 in the serial sign-off run. The bench's cpu_s is the sum of
ngspice's analysis times, which follow each run's elapsed time, so with runs side by side it also counts
the time a run waits for a core.
```

Items for section 2.7 (Measurement code):

```rst
* The first side-by-side model bench queued its runs first come, first served, so the VCO table's second
  run waited a minute for a slot behind the switch-timing fit (tt, commit c9c1e5f). A free slot now goes to
  the task listed first.
* A side-by-side run first had its shell hand over to ngspice with its output sent to the log, which closed
  the pipe that the job queue watches as soon as the run began. The queue then waited inside one job's
  close and saw the others end late, which a unit test with a stand-in ngspice showed as runs starting out
  of rank order. The shell now stays the parent of ngspice.
```

## 7 Failures met

1. First side-by-side tt run (c9c1e5f): the queue served runs first come, first served. All five fits
   queued their first run at once, so when fit_vco_probe ended, fit_vco waited behind fit_swctl for about a
   minute on the critical path. Fix: ranks, a free slot goes to the earliest task of the list (e66e295).
2. Writing the log while the run goes: `sh -c 'exec ngspice ... > log 2>&1'` let ngspice's redirection
   replace the shell's only hold on the job pipe, so the queue saw end of file at once and then blocked in
   `close` until that run ended, holding up the others. The new rank test failed about one time in two.
   Fix: the shell runs ngspice without `exec` and stays the pipe's writer until ngspice exits.
3. Unit test only: several tasks ran one test deck at once and wrote one log, so one run read another's
   half-written log. Each run in the test now runs its own copy of the deck, which is the rule the benches
   already follow (one deck name a run).

No figure changed and no bench failed in any run.
