# HANDOFF: supply bench (branch `supply`)

The `supply` bench for the locked row `supply_sensitivity` is built and meets the row at ss_hot with
0.0639 %/% against the 0.2 %/% limit. No block was changed.

Files on the branch:

- `bench/supply.tcl`, `bench/supply.sp`: the bench and its deck (bias, LDO, ring with its bank, clock buffer
  and prescaler load as in the vco bench, with EN and the set BAND bits at the run's supply and VC held at
  0.36 V from ground, each through 200 ohm).
- `bench/lib/supply.tcl`: frequency over an even number of periods, the signed shift per percent of supply,
  the worst-band selection and the settling check between two windows.
- `tests/unit/supply.test.tcl`: 34 checks (`tclsh tests/run.tcl`: 11 files, 350 passed, 0 failed).

## Method

Each of bands 0, 8 and 15 is run twice from its own operating point, at VDD and at 1.01 VDD, so 6 runs a
corner. After 7 ns of settling, two 2 ns windows are measured. The shift comes from the second window, and the
shift from the first must agree with it within 0.002 %/%, otherwise the bench fails. The largest drift seen was
0.0012 %/% (tt, band 0). The frequency is averaged over an even number of periods (6 periods at band 0 at ss_hot, 20 at band 15 at ff_cold),
and 2 ns windows of the settled ring agree within 2e-6 of frequency. The printed figure is the largest magnitude
over the bands, because the row is a lone max and a negative shift must not meet it.

Two other forms were tried and dropped, because they do not settle in a few minutes of CPU:

- One transient with a 0.5 ns supply step at ss_hot, band 8: V_REG settles after the step with a time
  constant of about 5 ns, and the frequency was still creeping by 3e-6 per 2 ns 27 ns after the step
  (scratch deck). Its end value agreed with the two-run result (0.0499 against 0.0497 %/%).
- Both supplies as two runs that step through bands 0, 5, 8, 10 and 15 with 3 ns after each band change:
  at ff_cold the ring was still moving by 1e-4 per ns 3 to 6 ns after the change from band 5 to band 8
  (floating plates), and the two windows of band 8 disagreed by 0.005 %/%, so the settling check failed.

A pair whose run stops on a time step too small with the 10 GOhm shunt is repeated with 1 GOhm at both
supplies. This happens at ss_hot for band 15. Repeating only the stopped run is wrong: the 1 GOhm shunt alone
raised V_REG by 0.11 mV, and the first version of the bench read 0.0072 %/% for band 15 instead of 0.0328.

## Entry for signoff/terlok.toml

Add after the `vco` bench, in the section "Benches with locked rows":

```toml
[[bench]]
name    = "supply"
command = "tclsh bench/supply.tcl"
cell    = ["terlok_bias", "terlok_ldo", "terlok_ring", "terlok_clkbuf", "terlok_prescaler"]
minutes = 30
```

## signoff/pending

Remove the line `terlok:spec:supply_sensitivity     the supply bench is not built yet`.

## Runs

All runs used `signoff sim signoff/terlok.toml supply --corner CORNER` on commit de9c3b1, 21 Dec 2026, schematic
netlists with wire loads, on a machine shared with other runs (load about 8).

| corner | started (UTC) | shift_pct_per_pct | worst band | VRING moved (mV) | V_REG moved (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 00:52 | 0.0155 | 0 | 0.076 | 0.042 | 250.7 |
| ss_hot | 00:59 | 0.0639 | 0 | 0.330 | 0.220 | 244.9 |
| ff_cold | 00:54 | 0.0101 | 15 | 0.048 | 0.027 | 235.4 |

Per band (signed shift in %/%):

| corner | band 0 | band 8 | band 15 |
|---|---|---|---|
| tt | +0.0155 | +0.0141 | +0.0138 |
| ss_hot | +0.0639 | +0.0497 | +0.0328 (1 GOhm pair) |
| ff_cold | +0.0089 | +0.0099 | +0.0101 |

The vco bench was not rerun, since no block changed. The bench was not run with `--at wire_scale=2` or at the
crossings.

## README results row

In the table of locked rows, add (after "least overlap of adjacent bands"):

```
| ring frequency per 1 % of DC supply, largest of bands 0, 8, 15 (%/%) | ≤ 0.2 at ss_hot | (0.0155) | 0.0639 | (0.0101) | supply, schematic |
```

and change the row "jitter, mismatch, supply, controller flow" to "jitter, mismatch, controller flow". These
figures come from the `signoff sim` runs of commit de9c3b1 above, not from a sign-off run. A CPU sentence for
the paragraph on run times: "The supply bench took 251, 245 and 235 s of CPU at tt, ss_hot and ff_cold."

## Design notes

For section 1.4 (Oscillator), after the paragraph on G_s:

```rst
A 1 % rise of the DC supply moves the ring by at most 0.064 % at ss_hot, 0.016 % at tt and 0.010 % at ff_cold
(supply bench, schematic, bands 0, 8 and 15 at V_C = 0.36 V, with EN and the bank drivers on VDD). At ss_hot
VRING rises by 0.33 mV for 6.65 mV of VDD (−26.1 dB), of which V_REG accounts for 0.22 mV (−29.6 dB), so the
reference sets two thirds of it. At tt and ff_cold the chain is at −39 and −44 dB. The bank drivers act against
the regulator. With the BAND bits held at the nominal supply while VDD rose (scratch deck at ss_hot), bands 8 and
15 moved by 0.068 and 0.073 %/%, against 0.050 and 0.033 %/% with the bits following VDD. Band 0, which has no
bit set, is therefore the worst band at ss_hot.
```

For section 2.6 (terlok_ring and the vco bench), new bullet:

```rst
* At ff_cold the ring read 0.23 % above its settled frequency over the first ns after a change from band 5 to
  band 8, and still moved by 1e-4 per ns 3 to 6 ns after it, while VRING stayed within 10 µV (supply bench,
  first form). The floating plates therefore take several ns to settle there, not the 1 ns given beside their
  100 kΩ resistors. The vco bench measures from 0.5 ns after a band change, so its band frequencies at ff_cold
  may carry up to about 0.2 % of this, small against the 10 % overlap. The vco bench was not rerun to show it.
```

For section 2.7 (Measurement code), new bullets:

```rst
* Tcl's ``string is double`` accepts ``NaN``, and a NaN passes every comparison unseen, so a settling check
  built on it would pass a NaN drift. The supply measurements reject NaN by name, and unit tests hold a NaN
  frequency, shift and window.
* The supply bench first repeated only the run that stopped on a time step too small with the 1 GΩ shunt. The
  shunt alone raised V_REG by 0.11 mV at ss_hot, as much as the 1 % supply step, and band 15 read 0.0072 %/%
  instead of 0.0328 %/%. Both runs of a band now share one shunt.
```

## Design failures met

None of the circuit: the row holds at all three corners with no change. The measurement failures above (band
settling inside one run, the lone-repeat shunt) are recorded in the design-note bullets.
