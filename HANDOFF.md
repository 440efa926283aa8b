# Handoff: noise sources of the jitter budget (branch noisesrc)

## What works

`bench/lib/noise.tcl` provides `noise::sources band vc`. It runs at the corner of the environment, writes
`isf.csv`, `ring_noise.csv`, `supply_noise.csv`, `detector_noise.csv` and `oscillator.csv` into
`[run::folder]/noise/` in the format of the interface between the noise sources and the noise budget, and
returns that folder. The five files of the tt run below were read without error by `read_csv` of
`model/noise_budget.py` on branch budget, with the keys and columns that it asks for (free comments hold no
`=`; the only extra metadata is `linearity` in `isf.csv`). The whole budget was not run on them, since
`loop_step.csv` comes from the model bench.

| step | deck | what it does |
|---|---|---|
| reference | `bench/noise_isf.sp` | bias, regulator, ring, clock buffer and prescaler load at the band and VC, 2 ns settling then about 16 ns at 0.8 ps steps, no kick |
| kicks | `bench/noise_isf.sp` | the same run with 24 triangular kicks (4 ps wide) into `xring.N1` every third cycle, stepping through the phase, then 4 kicks of twice the charge at phases 0.125, 0.375, 0.625, 0.875 |
| ring noise | `bench/noise_ring.sp` | ring alone, OSC, N1 and N2 held at 12 bias points of the unkicked cycle through 1 ohm `noisy=0` resistors, `.noise` 1 kHz to 10 GHz; a second deck repeats one point with 4 ohm |
| supply gain | `bench/noise_isf.sp` with a 300 kohm feedback-tap current | G_s = d ln f / d VRING against the reference run |
| detector gain | `bench/fit_pd.sp` through `fit::pd {300 250 450} noise/noise_kpd` | K_PD from two REF delays after a settling cycle |
| bias noise | `bench/noise_bias.sp` | bias, regulator with the ring as a noiseless resistor at its mean current, detector idling in precharge with the sink output held at VDD through 1 ohm; `.noise` of VRING, V_RST and the sink current |

The kick charge is 1 % of the ring's charge per node and cycle, taken as the regulator current times the
period over three. The ISF of each kick is the mean shift of all crossings of OSC, N1 and N2 (both edges,
through VRING/2) from one period after the kick to the next kick, less the same before it, over the charge.
The procedure fails when the double-charge kicks differ by more than 10 % of the ISF peak, or when the 4 ohm
sense resistor moves the ring noise by more than 5 %.

`fit::pd` gained two optional arguments (the delay list and the deck name), with the old defaults, so that
these decks do not overwrite the model bench's `fit_pd` files.

Unit tests: `tests/unit/noise.test.tcl` (edge delay per kick with the sign and a swapped pair of runs,
kick phases, ISF mean, rms and signed peak, spectra, flicker corner, detector parts against closed forms,
CSV reading with missing metadata, short and garbled rows and a missing file). `tclsh tests/run.tcl`:
356 passed, 0 failed.

## Figures at tt

Run: `signoff sim signoff/terlok.toml noisesrc --corner tt --out /tmp/ns_run4`, schematic, commit
f8739b4, 21 December 2026 (the same figures as the run at e67b392, but for the double-charge check, 4.53 against
4.54 %). The bench's probe picked band 9 at VC = 0.3610 V. Every jitter-related
figure is an estimate from a noiseless transient and `.noise`.

| figure | value |
|---|---|
| f0 at the point | 5.9908 GHz |
| ring and regulator power from VDD | 0.229 mW |
| kick charge | 0.182 fC |
| ISF peak, mean (DC coefficient), rms | −2.449, −0.195, 1.700 ps/fC |
| ISF change with twice the charge | 4.5 % of the peak |
| white noise current into N1, 100 MHz to 1 GHz, over the 12 bias points | 2.3e-23 to 5.8e-23 A²/Hz |
| flicker corner of that current, over the 12 bias points | 16 kHz to 6.0 MHz (0.31 MHz at the noisiest point) |
| ring noise change with a 4 ohm sense resistor | 0.5 % |
| VRING noise at 1 MHz and 10 MHz | 142 and 136 nV/√Hz |
| G_s at the point | 2.36 /V |
| K_PD (two delays) | 0.563 mV/ps (0.5634 from the five-delay `fit::pd`, same corner) |
| detector σ_t per reference cycle | 11.3 ps |
| its parts: kT/C of C_P, proportional share, integral share, sink current, V_RST | 0.11, 0.81, 0.83, 11.07, 2.03 ps |
| CPU of `noise::sources` | 185 s in this run, 207 s at e67b392 (reference 81 s, kicks 81 s, G_s 19 s, K_PD 25 s, .noise 2 s) |

The ISF crosses zero near phases 0.20 and 0.67, is most negative (edges earlier) while N1 rises and most
positive near phase 0.4, when N1 is high and about to fall. Two runs under signoff repeat exactly. A run of the
same point outside signoff, from another folder with its own ngspice start-up file, gave ISF samples within 4 %
of the peak (and 1.7 % for the double-charge check), which shows the numerical floor of the edge-shift method
at 0.8 ps steps.

A check at ss_hot (`--corner ss_hot --out /tmp/ns_ss`, commit e67b392, the probe picked band 13 at
VC = 0.3624 V) ran through as well: f0 5.9951 GHz, 0.180 mW, ISF peak −3.416, mean −0.244, rms 2.319 ps/fC
(double charge 5.2 %), white noise current 2.2e-23 to 5.4e-23 A²/Hz with flicker corners of 38 kHz to 4.0 MHz,
VRING 168 and 151 nV/√Hz at 1 and 10 MHz, G_s 2.24 /V, K_PD 0.569 mV/ps, detector σ_t 8.9 ps (sink 8.78, V_RST
0.83, kT/C 0.12, 0.87 and 0.89 ps), 199 s of CPU in the procedure.

A check at ff_cold (`--corner ff_cold --out /tmp/ns_ff`, commit 56f8d47, band 5 at VC = 0.3426 V) ran through:
f0 5.9727 GHz, 0.309 mW, ISF peak +1.847, mean −0.169, rms 1.297 ps/fC (double charge 2.8 %; the most negative
sample is a little smaller than the positive peak there), white noise current 2.3e-23 to 6.2e-23 A²/Hz with
flicker corners of 8 kHz to 7.8 MHz, VRING 115 and 112 nV/√Hz at 1 and 10 MHz, G_s 2.37 /V, K_PD 0.591 mV/ps,
detector σ_t 13.0 ps (sink 12.68, V_RST 2.57, kT/C 0.10, 0.74 and 0.76 ps), 228 s of CPU in the procedure.

## For the lead: design findings

* The detector's σ_t of 11.3 ps per reference cycle is almost all the sink's current noise (3.7e-10 A/√Hz, white
  to 1 GHz at the sink output), integrated over the 431 ps ramp. The `.noise` contributions at 1 GHz are led by
  the bias block's core devices (NM1B, NP4A, NP3A, NOM2, NM1A), whose noise reaches IB_PD and is multiplied by
  the sink's 33 : 1 mirror. A gate filter on the sink mirror (or on IB_PD) with its pole well below 1/(2 × ramp)
  would remove most of it. This is the schematic's own noise, not a measurement artefact (the sense resistor
  is noiseless and a 4 ohm one moves the ring's result by 0.5 %).
* VRING carries 142 nV/√Hz at 1 MHz and 136 nV/√Hz at 10 MHz, against the plan's 2 nV/√Hz from 1 to 30 MHz.
  The largest contributors at 10 MHz are the same bias-core devices (through V_REG) and the V_REG amplifier's
  input pair. An RC filter on V_REG ahead of the regulator would address it. V_RST shows the same level
  (156 nV/√Hz at 1 MHz), which is the 2.0 ps V_RST part.
* The detector's parts are one independent sample a reference cycle, as the interface asks. The V_RST part is
  mostly flicker integrated from 1 kHz and the sink part has some flicker too; as a white sequence their
  low-frequency power is spread over the whole Nyquist band, so a budget that filters them with the loop's
  transfer can underestimate their share. The comment lines of `detector_noise.csv` say so.

## Toml entry

The bench is already in this branch's `signoff/terlok.toml` (for `signoff sim`); keep it or drop it at merge:

```toml
[[bench]]
name    = "noisesrc"
command = "tclsh bench/noise_sources.tcl"
cell    = ["terlok_bias", "terlok_pd", "terlok_slf", "terlok_ldo", "terlok_ring", "terlok_clkbuf", "terlok_prescaler"]
minutes = 20
```

`noise::sources` reads `SIGNOFF_NETLIST` for `terlok_slf` (C_P, C_C, C_I), so any bench that calls it must list
`terlok_slf` among its cells (the model bench does).

## Pending rows to add

```
noise_sources_crossings  the noise sources ran at tt, ss_hot and ff_cold (signoff sim, noisesrc bench); the crossings are not run
detector_noise         the detector's sink noise from the bias core gives 11.3 ps per reference cycle at tt (noise sources, schematic estimate), and VRING carries 142 nV/rtHz at 1 MHz against the plan's 2 nV/rtHz; neither block is filtered yet
```

## Design-note paragraph (section 1, after 1.8 Loop model)

```rst
1.9 Noise sources
-----------------

The ring's impulse sensitivity comes from one transient of the oscillator bench's circuit at the locked band and
VC, in which 24 charge kicks of 1 % of a node's swing charge are placed on N1 every third cycle, stepping through
the phase. A second run without kicks is the reference, and a kick's ISF is the shift of the crossings of all
three ring nodes after it, less the shift before it, over its charge. Four kicks of twice the charge check the
linearity. The device noise comes from ``.noise`` of the ring alone at 12 bias points of the unkicked cycle,
with its nodes held through noiseless 1 ohm resistors, so that the noise current into N1 flows in the resistor.
VRING's noise is taken with the ring replaced by a noiseless resistor at its mean current, and the detector's
from the sink current's noise over the ramp, V_RST's noise and the kT/C of C_P, C_C and C_I, referred to time
through K_PD. At tt (schematic) the ISF peaks at −2.45 ps/fC with an rms of 1.70 ps/fC and a DC coefficient of
−0.20 ps/fC, and the detector gives 11.3 ps per reference cycle, almost all from the bias core's noise on
IB_PD. These are estimates, since ngspice has no periodic noise analysis and its devices are silent in a
transient.
```

## Design failures met

* First reference deck, tt: the operating point failed (transient op, time step too small) with the regulator's
  0 V ammeter written `vldo VDD VDD_LDO 0`; the same deck converged with the source reversed and with a 1 mohm
  resistor. The deck keeps the reversed source and runs through `run::shunted`, which repeats a deck stopped on
  a time step with the 1 Gohm shunt.
* First `.noise` deck: "Too many iterations without convergence" and then "ac input not found". The input
  source of a `.noise` needs an `ac 1` value; with it, the ring and bias decks converge with no shunt.
* First full run: `measure::average` refused the window up to the planned stop time, which the written data ends
  a rounding error before. The procedure now takes the last written time.
* Second full run: the detector's delay list was shadowed by the list of kick delays in the same procedure, and
  the K_PD run ran 28 cycles without REF edges until the line fit failed. The list has its own name now.
