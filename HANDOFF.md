# HANDOFF: datasheet branch

Branch `datasheet`. New files: `doc/datasheet.rst`, `doc/area.rst` (generated), `bench/area.tcl`,
`bench/lib/area.tcl`, `tests/unit/area.test.tcl`, `tests/cases/area_block.spice`,
`tests/cases/area_garbled.spice`. No shared file was edited. `tclsh tests/run.tcl` gives 524 passed, 0 failed.

## Makefile target (add `area` to .PHONY)

```
# Capacitor total and area estimate from the cell netlists, into doc/area.rst
area: netlists
	tclsh bench/area.tcl
```

`doc/area.rst` names the commit that it was generated at. Rerun `make area` after the merge so that it names
the merged commit (the figures do not change while design/ is unchanged).

## README

At the end of section 3 (Results), before the paragraph that begins "No figure comes from an extracted layout":

```
The datasheet (`doc/datasheet.rst`) gives the pins and registers, the operating conditions, every row with its
run and source, the margins at doubled wire loads, the crossings and mismatch, a capacitor total and area
estimate (`make area`, `doc/area.rst`) and a comparison with the SLF PLL of the thesis.
```

In the layout table of section 5, the `doc/` row can read:

```
| `doc/` | datasheet, design notes, design-review table, generated run records and area estimate, plots and the scripts that draw them |
```

## Placeholders the lead must fill in doc/datasheet.rst

Search for `FLOW-FIGURES` and `FAULTS`. No figure was invented for them.

- `FLOW-FIGURES`, section 6.2: the tt cells of logic_setup, logic_hold and logic_route (figure, and change the
  source "flow" to name the run).
- `FLOW-FIGURES`, section 8: the controller's core area from the flow, in the totals table.
- `FLOW-FIGURES`, section 9: the figure line for `plots/routed_ctrl.png` with a caption naming its run and commit
  (use a `.. figure::` directive like the other three).
- `FAULTS`, section 6.4: a table of the four faults (fault, patch, row that must fail, result).
- `FLOW-FIGURES and FAULTS` bullet, section 6.5: the state of those rows after their runs (or delete the bullet
  when they are met).

Once those are filled, the `datasheet` row of `signoff/pending` can go.

## Figures that are not printed as such by a bench

- L(1 MHz) in lock, −95.3 dBc/Hz at tt, is read at 1 MHz from `l_total_dbc_hz` of the budget table that run D's
  model bench wrote (`build/signoff/terlok/spec/model/tt/noise/budget.csv`, rows at 0.9965 and 1.0555 MHz:
  −95.275 and −95.353). The model bench prints only the free-running figure (`l_1mhz_dbc_hz = -62.46`). If the
  budget should print the locked figure too, `model/noise_budget.py` can print `l_1mhz_locked_dbc_hz` from the
  same total.
- FOM_JIT = 10 log10((3.07e−12)² × 0.994) = −230.3 dB, computed in the datasheet. The published −242.3 dB was
  checked with the same formula (357 fs, 4.6 mW).
- The supply figures at tt and ff_cold (0.0155, 0.0101) come from commit 774ba63, as in README. `git diff`
  shows that design/ differs from 6d77917 only in terlok_bias, terlok_ldo and terlok_pd (the noise filters) at
  774ba63, a938ac7 (tuning plot), 894e043, 3c7de3d (lock-full) and 5ee6063 (crossings), and not at all at
  a3b59c9, 4761b02 and d572310 (runs at twice the wire loads). The datasheet says so.

## Area estimate assumptions (stated in doc/area.rst)

- Capacitors 2 fF/µm²: a finger capacitor over M2 to M5 at the kit's minimum pitches (36 and 48 nm, from
  the flow's ASAP7 tech LEF) gives about 5 fF/µm² of lateral field (2·ε0·εr/pitch per layer, εr = 3 and aspect
  ratio 2 assumed), derated for vias, ends and spacing.
- Devices 0.015 µm² per fin: twice the kit's INVx1 (0.162 × 0.27 µm², six fins in the kit's netlist).
- Result: 248.4 pF, 6,446 fins, 0.124 mm² for the analog cells, of which the four capacitors of 10 pF or more
  (V_RST 100 pF, VRING 100 pF, V_REG 20 pF, V_MID 10 pF) are 92.6 % of the capacitance. This is larger than
  the thesis's 0.047 mm², and the datasheet says so.

## Failures met (short notes)

- `bench/lib/area.tcl`, first source: "missing close-brace". A `{` inside a regex bracket expression
  (`[^\s'{]`) counts as a brace in a Tcl body. Fixed by escaping it (`[^\s'\{]`).
- `doc/area.rst`, first render: docutils ended the simple table at the rule placed above the total row, and
  warned "Blank line required after table". The rule above the total was dropped.

A design-note paragraph for section 2.7 (Measurement code), if wanted:

```
* The area generator's first draft failed to load, because a brace inside a regular expression's bracket
  expression counts as a brace in a Tcl body. It is escaped now. Its unit tests hold a netlist with a known
  capacitor and fin total, a capital F read as femto, a garbled value and a missing file.
```
