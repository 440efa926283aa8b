==============================
TERLOK design notes
==============================

These notes record where the design departs from its plan and each design failure met on the way, with its cause
and its fix. Figures name the run that made them and say whether they come from a schematic simulation, the model
or an estimate.

1 Changes to the plan
=====================

The plan is followed except where a measurement showed it wrong or a first cut was simpler. Each change is
listed below with its reason.

1.1 Bias and references
-----------------------

The switched-capacitor reference for I_PD is not built in this first cut. terlok_bias takes its currents from a
beta multiplier whose current is set by a resistor, so I_PD follows rscale and K_PD follows rscale and cscale
together. The bias therefore has no REF port. The β spread that the switched-capacitor reference was meant to
cancel (finding R2 of the design review) is open until the model measures the bandwidth at every corner.

The beta multiplier and its reference run from V_REG rather than from VDD. Fed from VDD, the V_REG path had
115 mV of headroom at ss_hot and the supply rejection was about −8 dB. V_REG now comes from its own regulator
(a five-transistor OTA and a PMOS pass device), and the V_MID tap sits on the same divider.

V_RST is a second small regulator of the same form with 100 pF at its output, since an NMOS follower cannot pass
0.60 V from a 0.665 V gate.

1.2 Divider and switch timing
-----------------------------

The pulse-swallow counter is a ten-state Johnson counter (P = 10). Its swallow count is decoded from the Johnson
states by one gate that NSEL programs, so no second counter is needed. MC is never high in the reset state or the
two states after it, so the last three CK2 cycles before DIV are always divide-by-2 and TCE, decoded from those
three states, leads DIV by exactly six VCO cycles at every N.

S_R is defined from the end of S_P to the rising edge of TCE, so the precharge can never overlap the proportional
window. At N = 20 and 5 GHz this leaves a precharge of about 0.57 ns, and the precharge switch is sized for
0.5 ns. The S_R lead on DIV is six VCO cycles, 0.89 to 0.90 ns at 6.5 GHz, a little short of the 1 ns of the plan.

RST must be held for at least five CK2 cycles, because a ring of five inverting stages can also run in cycles
other than the ten-state count, and only RST clears them. The first DIV edge after RST falls comes 6, 7 or 8 VCO
cycles later, since the prescaler has no reset and its phase during RST is not known.

The switch timing is a six-stage Johnson counter clocked by CK and started by DIV. S_P and S_I come from two NOR
gates that each hold off the other's output, so both gaps are positive by construction (12.5 ps at ff_cold, one
gate delay, rather than the 20 ps of the plan).

1.3 Detector
------------

The I_PD sink runs all the time and is steered either into VP or into VDD, so its bias node is never kicked. The
detector therefore draws about 0.67 mA, 0.48 mW, against the 0.1 mW of the power plan. A 160-fin dummy on VP,
driven one gate after the precharge switch, takes back the switch's release charge.

1.4 Oscillator
--------------

Each ring stage has a fixed pull-down in parallel with a starving branch whose VC device is two gates in series,
so G_c stays between 0.65 and 0.82 /V over the control range at every corner (vco bench, schematic). The band
bank is a set of floating-plate PMOS capacitors, each switched to VRING by a PMOS gated by its BAND bit. A set bit
removes capacitance, so band 0 is the slowest with no code inversion. Each plate has 100 kΩ to VRING for a DC
path.

The spread of the ring is set by the process cards, not by temperature. At a fixed band and VC on an ideal
supply the ss card alone slowed the ring by 19 % and the ff card alone sped it up by 22 %, while 125 C and −40 C
moved it by −2 % and +4 %. ss_hot is the slowest corner. Covering this spread of 1.62 with sixteen binary bands
needs a bank span of about 2, and the step at the fast end is then at least (span − 1)/15. The measured step is
6.6 to 6.9 % at bands 13 to 15, against the 4.5 % of the plan, with an overlap of at least 10.2 % between
adjacent bands. The band search works, since the fine range is about ±8 %.

The supply gain G_s measured with the LDO in place is 1.8 to 2.3 /V, well below the 6.6 to 12.2 /V of the
plan's probe, since most of each stage's current flows through devices whose gates do not follow VRING.

1.5 Loop bench
--------------

The loop bench finds its own start at each corner. It first runs bias, LDO and ring alone to settle VRING, then
searches the band and the VC that give 6 GHz at N = 24, settles bias, regulator, ring and clock buffer at that
preset and starts every later core run from those node voltages. A short run places the first DIV edge, and the
main run moves REF so that the first comparison is about 50 ps off the predicted lock offset. The main run covers
40 reference cycles (160 ns) with all ten cells on transistors. The same driver closes the loop on behavioural
stand-ins of any subset of the cells (``tclsh bench/loop.tcl -behav all``), which is how the loop was first
closed. The stand-ins in ``bench/behav`` are bench parts and never part of the IP.

The loop needed no change of β. With the measured K_PD of 0.578 mV/ps and G_c of about 0.9 to 1.0 /V at the
preset, G_c·K_PD·T_PROP is 0.26 to 0.29, and a per-cycle map with these values settles a 50 ps step to a spread
of 0.2 to 0.5 ps within 40 cycles, as the transistor run does.

1.6 Convergence aids
--------------------

The TSPC stages leave nodes with no DC path, so decks that hold the divider or the clock buffer fail their
operating point. terlok_divider.spice sets a shunt of 10 GΩ on every node (at most 70 pA), and the benches hold
the clock buffer's output at VDD during the operating point. Neither element acts in the transient beyond that
leakage.

The loop bench also presets CK to VDD, S_R to VDD and S_P and S_I to 0 V for the operating point. The switch
timing's clocked stages hold no defined state at DC, and with S_R part way on the 320-fin precharge switch leaves
the detector without an operating point. Holding S_R high statically while LOOP_EN is low would remove that
preset, and is left for the next revision of terlok_swctl.

2 Design failures
=================

Each failure below was met in a simulation of this project. It is listed with the run that showed it, its cause
and its fix.

2.1 terlok_bias and terlok_ldo
------------------------------

The runs are the startup bench and scratch decks of the bias and regulator at tt, ss_hot and ff_cold.

* A beta multiplier from VDD with V_REG taken from a mirror gave about −8 dB of supply rejection, because the
  mirror was in triode at ss_hot. The core now runs from V_REG, which has its own regulator.
* The reference drifted from 0.353 to 0.418 V over the corners, because its diode sat near its zero-drift point.
  A 16-fin diode in weak inversion with a 14 kΩ resistor holds it within ±1 mV.
* The V_REG regulator's tail was in triode at ss_hot (58 mV) with an LVT input pair at 0.29 V. The input pair is
  now SLVT.
* Whenever V_REG sat above 0.55 V at ss_hot the pass device went into dropout and the rejection fell to −4 to
  −17 dB. The pass device was enlarged and V_REG centred so that it stays at or below 0.549 V there.
* OTA offsets of 4 to 14 mV came from unequal drain voltages. The load devices are sized to the pass device's
  source-gate voltage, and V_RST's least load was raised to 50 µA.
* V_REG overshot to 0.69 V at ff_cold when the start-up pulled the pass gate to 0 V. The start-up now ties the
  pass gate to V_REG, so the pass device acts as a diode until the OTA takes over.
* A start-up that charged a diode could not hold V_REG against the 20 kΩ divider and never started. It was
  dropped.
* The LDO had 28 mV of offset at light load at ss_hot with a 128-fin SLVT pass device, and an LVT pass device
  gave −15 dB of rejection. The pass device is now 256 fins of SLVT with 32-fin loads.

2.2 terlok_pd and terlok_slf
----------------------------

The runs are the pd and pdbias benches and scratch decks of the detector.

* Keepers on the REF latch fought the short REF pulse, NR stuck at 0.34 V, both steering switches turned off and
  the sink node collapsed. The latch nodes are now dynamic, held for at most 4 ns.
* A two-inverter REF buffer delayed the stop edge, so a zero window needed DIV 35 ps after REF. REF now drives the
  pulse stack directly, and the offset is −3 to −17 ps.
* A 128-fin precharge switch had a time constant of 98 ps at ss_hot and left several mV after 0.5 ns. It is now
  320 fins (about 34 Ω).
* The precharge switch's release charge stepped VP by +1.9 mV. A half-size dummy driven one gate later leaves
  −0.5 to −1.0 mV.
* A DIV edge during the precharge (the band search) could open the window against the switch. DIV now acts only
  through a device in series that S_R turns off.
* The static offset was 5.6 % from the expected value at ff_cold, since the mean window current was below
  32·IB_PD. The sink ratio is now 33.3 : 1 and the error −3.0 %.

2.3 terlok_prescaler and terlok_counter
---------------------------------------

The runs are scratch decks of the divider at N = 20 to 26 and 5.0 to 7.5 GHz at tt, ss_hot and ff_cold.

* The first prescaler divided by one at 7.5 GHz and ss_hot. With the clocked PMOS at the VDD end of the first
  stage, its internal node shared charge onto the output and discharged the next stage at 125 C. The clocked
  PMOS now sits next to the output in both flip-flops.
* In divide-by-3 the flip-flop output that feeds CK2 dipped to 0.37 V at ss_hot, because the third stage's
  pull-down conducted while the second stage was still discharging. A 4-fin second stage and a 1-fin third-stage
  pull-down hold the dip at 0.52 V.
* A 1 ns reset left the Johnson ring in a wrong cycle (DIV intervals of 4, 9 and 9 at N = 24). RST is now held
  for at least five CK2 cycles.
* The operating point failed on nodes with no DC path while CK2 sat high. The divider's netlist sets a 10 GΩ
  shunt on every node.

2.4 terlok_swctl
----------------

The runs are the swctl bench and its scratch decks.

* The operating point failed with every node at NaN, for the same reason as in the divider. The bench sets
  the same shunt.
* S_P came out 13 to 30 ps short of three cycles, since its rising path had one more slow stage than its
  falling path. The request pull-ups are now 3 fins, and S_P is within 2 ps of three cycles at every corner.
* S_R fell on TCE even with LOOP_EN low, after TCE was fed straight into the S_R gate. The gate now takes
  TCE·LOOP_EN.
* The first bench runs saw a wrong DIV, because RST was shorter than five CK2 cycles. The bench holds RST for 16
  VCO cycles.
* The swctl bench holds terlok_pd and terlok_slf only as the load of the switch controls, and feeds the
  detector's IB_PD and V_RST from bench sources, since terlok_bias is not among its cells. Those sources set only
  the load conditions, not the timing that the bench measures.

2.5 terlok_clkbuf and terlok_outbuf
-----------------------------------

The runs are the clkbuf bench and scratch decks of the buffers.

* Eight high-gain stages resting at their trip point gave no operating point, even at tt. The second stage's
  trip point was skewed by 7 mV so that the chain rests at the rails, and the third stage's skew restores the
  duty cycle (50.3 %).
* A plain three-inverter chain failed its operating point at −40 C. The bench holds OSC at 0 V and CK and
  CLK_OUT at VDD during the operating point.

2.6 terlok_ring and the vco bench
---------------------------------

The runs are the vco bench and scratch decks of the ring.

* An NMOS varactor with BAND on its source and drain kept half its capacitance when off, through the gate
  fringe, so no usable binary bank fitted. The bank now uses floating-plate PMOS capacitors switched to VRING.
* With the capacitor's body on VRING its junctions loaded the floating plate, and the off capacitance stayed at
  84 % of the on value. The body is now tied to the plate (3.9 : 1).
* The floating plates had no DC path and the operating point failed. A resistor from each plate to VRING gives
  one and settles the plate within about 1 ns of a band change.
* A starving device below the inverter's NMOS gave G_c falling from 0.9 to 0.35 /V across VC, because the device
  entered triode. The VC device is now a branch in parallel with a fixed pull-down.
* The bit weights drifted with the plate's fixed capacitance (1 : 1.64 : 3.06 : 5.85). The fin counts were
  trimmed to 41, 84, 162 and 320.
* The first sizing drew 21 µW, and its thermal jitter was estimated at about 1.8 ps. Every device was scaled by
  ten.
* With 0.3 mA drawn, VRING fell by 21 mV at ss_hot and band 15 dropped to 6.89 GHz. The fixed load was cut from
  200 to 176 fins.
* The bench's operating point failed at ff_cold with OSC held at 0 V. It now holds OSC at 0.2 V.
* Ten periods at each of 48 settings took 443 s of CPU. One transient with four-period windows, an even number
  because the prescaler makes alternate periods differ by 0.02 %, now takes 220 to 270 s.

2.7 Measurement code
--------------------

* The ngspice error pattern in bench/lib/run.tcl used ``\b``, which is a backspace in a Tcl regular expression,
  so no error line was ever caught. A unit test on a deck with an error showed it, and the pattern now uses
  ``\y``.
* A deck that printed no analysis time gave a CPU time of zero. The run now fails instead.

2.8 The closed loop
-------------------

The runs are the loop bench at tt, ss_hot and ff_cold through ``signoff sim``, and hand runs of the same driver
with behavioural stand-ins for some or all cells (the stand-ins live in ``bench/behav`` and are never part of the
IP).

* The first behavioural loop failed its operating point, because the stand-in drivers had no conductance at
  equilibrium. Each driver is now one linear current source.
* Every edge of the behavioural loop fell on the 1 ps time grid, because the stand-in thresholds were so narrow
  that a driver switched inside one time step. The thresholds are now 60 mV wide and the stand-in flip-flops have
  a 5 ps time constant, so each crossing is interpolated.
* In a behavioural run the first DIV edge came 0.26 ns late, because the prescaler stand-ins rested at mid level
  with CK at the self-biased buffer's trip point. The stand-in latches regenerate, and CK is preset high.
* With all ten cells on transistors the operating point failed with a singular matrix at the detector's precharge
  switch. The clock buffer's self-biased input sits at its trip point at DC, and so does every TSPC node behind
  it. CK is now preset to VDD (a number, since ngspice 45 does not evaluate an expression in ``.ic``).
* The first all-transistor run converged to a spread of 1.61 ps over its last eight cycles, over the 1 ps of the
  specification. VRING rose from its preset of 0.5506 V to 0.5520 V over 40 ns and sped the ring up by about
  0.8 %, so VI had to follow and the offset first moved away from lock. The bench now runs bias, LDO and ring
  alone first and presets VRING from the settled value.
* The preset VC was still about 5 mV high, because the preset runs read the ring in its first 3 ns while it
  still ran slow, and the first correction went the wrong way by about 1 ps. The driver now settles bias, LDO,
  ring and clock buffer at the preset band and VC and starts every core run from those node voltages.
* With the switch timing's clocked stages undefined at the operating point, S_R sat part way and the 320-fin
  precharge switch was half on, so the operating point of a band-search run failed. S_R, S_P and S_I are now
  preset.
* At ss_hot the operating point of the whole core still fails, with singular-matrix warnings on the internal
  nodes of devices in the switch timing's S_P and S_I gates and in the detector. A 10 GΩ or 1 GΩ shunt, a larger
  gmin, and leaving S_P or S_I free did not help. A 100 MΩ shunt with a larger gmin converged, but leaks 6 nA
  from every node, which would move the 1 pF filter nodes by about 1 mV over a run, and skipping the operating
  point leaves the bias without a start. This is open, and the ss_hot rows of the loop stand in the pending list.
* At ff_cold the loop locks (0.527 ps over the last eight cycles) but the offset first moves 24 ps further from
  lock over four cycles (512.9 to 537.3 ps), so the preset control voltage is off at that corner, as it was at tt
  before the settled start. This is open.
