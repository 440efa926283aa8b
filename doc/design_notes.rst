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
cancel (finding R2 of the design review) stays small enough without it: the model bench measures a bandwidth of
15.1 to 16.6 MHz over N = 20, 24 and 26 at the three corners, against the 25 MHz limit.

The beta multiplier runs from V_REG. V_REG has its own regulator, whose reference is the gate-source voltage
of NQ, six 1-fin lvt units at 32 µA in all. The regulator holds NQ's gate at the tap fb of a 20 kΩ divider,
so V_REG = V_GS·20k/12.32k = 0.55 V. NQ's current comes from VDD through 10 kΩ, whose drop is the source-gate
voltage of the second stage (NQP, four 1-fin lvt units), and NQP drives the gate of the pass device. NQP is
loaded by four core units (9.6 µA), so neither current follows VDD or V_REG. At 5.3 µA/fin V_GS drifts by
−0.31 mV/K, and this drift cancels the shift of the ss and ff cards and of rscale at the ss_hot and ff_cold
corners: V_REG is 0.5517, 0.5493 and 0.5534 V at tt, ss_hot and ff_cold (scratch deck) and 0.594 and 0.501 V
at the crossings of ss with −40 C and ff with 125 C, both at 0.665 V. A DC sweep of bias and LDO over ss, tt
and ff, −40 to 125 C, 0.665 to 0.735 V and rscale 0.85 to 1.15 (a scratch deck) gives V_REG between 0.450 and
0.640 V, against 0.540 to 0.562 V for the earlier reference of threshold differences, because NQ's current
follows rscale and its V_GS follows the card. NQ, NQP, its load, the beta multiplier and terlok_ldo's amplifier
are drawn as unit arrays, so that the 20 mV draws per instance average.

V_MID comes from its own follower, whose input is the tap of V_REG's feedback divider. The follower's pass
device runs from VDD with 10 pF at its output, so the charge of the hold capacitors never reaches the divider.

V_RST is a second small regulator of the same form with 100 pF at its output, since an NMOS follower cannot pass
0.60 V from a 0.665 V gate. Its amplifier sees V_REG through 200 kΩ and 1 pF (a pole at 0.8 MHz), because V_REG
carries the bias core's noise at about 150 nV/√Hz and V_RST's noise reaches the detector's sample unfiltered.
A transmission gate shorts the resistor for about 70 ns after EN rises, timed by its own 200 kΩ and 0.5 pF and
two inverters, so V_RST still starts within 60 ns (startup bench). The loads and the input pairs of the V_RST and terlok_ldo amplifiers are two devices in series, for output
resistance and supply rejection.

Both start-up timers (RT and CT in terlok_ldo, RRT and CRT in terlok_bias) are emptied while EN is low, so each
bypass opens for its whole 70 ns after a short EN low as after a cold start. The devices added are listed below.
While EN is high the discharge device is off, and its leakage does not reach the timer's trip point.

===========  ============  ==============  =======================================
cell         devices       size            function
===========  ============  ==============  =======================================
terlok_ldo   NTDP, NTDN    1 fin rvt each  EN inverter, output enb
terlok_ldo   NTD           2 fins rvt      holds the timer node et at VSS
terlok_bias  NRDP, NRDN    1 fin rvt each  EN inverter, output renb
terlok_bias  NRD           2 fins rvt      holds the timer node ret at VSS
===========  ============  ==============  =======================================

The startup bench restarts the circuit from an operating point with EN high, where both timers are charged, holds
EN low for 50 ns and prints VRING's 1 ns mean 50 ns after EN rises again against its level after the cold start
(``startup.vring_restart_mv``, row restart_ring_settle, at most 1 mV). It reads 0.044, 0.147 and 0.009 mV at tt,
ss_hot and ff_cold (startup bench, commit 79ddd12, and b59bc2b at ff_cold), against 4.650 mV at tt before the
change (scratch run of the restart deck on the previous netlists). The cold-start figures are those of run G,
since the added devices are off while EN is high.

V_REG's reference does not leave the pass device of terlok_ldo 100 mV of headroom at ss_hot with every resistor and
capacitor at 0.85. V_REG is 0.6158 V there (scratch deck) and VRING 0.6069 V at VDD = 0.665 V, so the headroom is
58.1 mV (supply bench, commit 0202e9a). The reference's sensitivities cannot be traded against one another. At 25 C
the ss card raises V_REG by 49 mV and the ff card lowers it by 39 mV, temperature moves it by −0.31 mV/K at tt, and
rscale from 1.15 to 0.85 raises it by 67 mV at ss_hot (scratch deck of bias and regulator). V_REG stays within a
few millivolts at the three corners only because these effects cancel there. A reference of threshold differences
between nmos_sram and nmos_slvt units, fed from VDD through a mirror of the core, held V_REG within 3 mV over the
passive spread and 9 mV over the corners and crossings (scratch copy of terlok_bias). Its unit arrays need 166 more
instances, which would add about half again to the CPU of the vco, supply, startup and vmid benches (an estimate),
and over the eight seeds VRING spread from 0.486 to 0.602 V against 0.519 to 0.586 V for the present reference. It
was not taken into the design, and the headroom stays open (section 2.1).

1.2 Divider and switch timing
-----------------------------

The pulse-swallow counter is a ten-state Johnson counter (P = 10). Its swallow count is decoded from the Johnson
states by one gate that NSEL programs, so no second counter is needed. MC is never high in the reset state or the
two states after it, so the last three CK2 cycles before DIV are always divide-by-2 and TCE, decoded from those
three states, leads DIV by exactly six VCO cycles at every N.

S_R is defined from the end of S_P to the rising edge of TCE, so the precharge can never overlap the proportional
window. At N = 20 and 5 GHz this leaves a precharge of about 0.57 ns, and the precharge switch is sized for
0.5 ns. The S_R lead on DIV is six VCO cycles, 0.89 to 0.90 ns at 6.5 GHz, a little short of the 1 ns of the plan.

The counter corrects itself. Stage 0 takes not O4 and not (I0 and I3) instead of not O4, that is
J0 = not J4 and (J0 or not J3). The ten states of the count and the decodes of MC, DIV and TCE are unchanged,
and each of the other 22 states enters the count within ten CK2 cycles (three from all outputs low), so a
start from 0 V or an upset in lock needs no reset.

RST holds O1 and O2 of the prescaler high, so CK2 stays high, and keepers force the counter into state 5.
Every storage node of the divider then has a DC state, and RST acts without CK2 cycles. It must be high for
at least 0.3 ns (0.1 ns was too short at ss_hot). The first DIV edge comes 7 or 8 VCO cycles after RST
falls, set by the CK phase at the release.

The switch timing is a six-stage Johnson counter clocked by CK and started by DIV. S_P and S_I come from two NOR
gates that each hold off the other's output, so both gaps are positive by construction (10.6 ps at ff_cold, one
gate delay, rather than the 20 ps of the plan). Its devices are lvt, and the DIV path of the first master (NN2,
NN3, NN5 and NN50) has 3 fins a device. The rvt counter took DIV one cycle late and its twist a second cycle late
at ss_hot with the wire loads doubled (section 2.4). With the change S_P starts 8.05 to 8.07 cycles after DIV
there and lasts 3.03 cycles at N = 26 (swctl bench with ``--at wire_scale=2``, commit 79d3b6a).

While LOOP_EN is low every master and slave of the switch timing's counter is forced to its idle level by
one small device, and DIV reaches the first stage only through a device that LOOP_EN turns on.

LKW runs from the end of TCE to the seventh VCO cycle of the count. Its pull-up holds while Q6 is low or Q1 is
high, and its pull-down needs Q6 high and Q1 low, so LKW falls when Q1 falls, one cycle after Q6 rises. Q6 and
Q1B come from two 1-fin inverters on Q6B and Q1. LKW lasts 1.02 to 1.37 ns, below the 1.88 ns that 48 hits allow
against a 1 % slip, and S_P starts one VCO cycle after its end, so a REF edge near the end of LKW closes the
detector's window before S_P. The end of LKW after DIV is listed below (swctl bench, commit 79d3b6a, lkw_start
plus lkw, schematic).

=====  =======  ===================================  ====================
N      f (GHz)  end of LKW (ps), tt / ss_hot /       VCO cycles
                ff_cold
=====  =======  ===================================  ====================
20     5.0      1401.3 / 1407.0 / 1398.9             6.99 to 7.04
24     6.0      1167.9 / 1174.4 / 1165.4             6.99 to 7.05
26     6.5      1078.3 / 1085.2 / 1075.0             6.99 to 7.05
=====  =======  ===================================  ====================

The fifth-cycle end lay near 780 ps at 6.5 GHz, and the lock offset θ_SO = θ_0 + (V_RST − V_C)/K_PD reaches
890 ps at ss with −40 C (model cold start at N = 26), so the end was moved. A sixth-cycle end gave 921.6 ps at
that crossing (commit 8541763), only 32 ps past that offset, and the seventh gives 1083.9 ps. The model bench
prints the margin of the end of LKW over the lock offset at N = 20, 24 and 26 with the band one step fast (row
lkw_margin, section 1.8), and the pdmismatch bench prints it over the detector's mismatch draws (section 1.3).

The swctl figures before (commit 5683369) and after (commit 79d3b6a) the two changes are listed below (tt /
ss_hot / ff_cold, schematic). The gaps fall by one faster gate delay, and the precharge is about 20 ps longer
because S_P ends earlier.

=====================  =========================  =========================  ==============================
figure                 before                     after                      tolerance
=====================  =========================  =========================  ==============================
lkw_min_ps             721.2 / 703.9 / 732.2      1033.8 / 1017.1 / 1044.4   moves by design, at least 650
lkw_max_ps             950.8 / 933.8 / 962.9      1355.8 / 1338.1 / 1367.6   moves by design, under 1880
lkw_start_ps_n24       51.3 / 79.1 / 34.5         45.4 / 68.9 / 31.3         ahead of the least lock offset
sp_delay_cycles_n24    8.134 / 8.218 / 8.087      8.023 / 8.042 / 8.016      8 plus gate delays
tprop_ps_n24           503.2 / 504.1 / 503.1      500.8 / 500.5 / 501.5      within 4 ps of three cycles
gap_min_ps             18.2 / 24.9 / 13.2         14.0 / 19.0 / 10.6         at least 5
sr_width_min_ps        579.2 / 566.6 / 586.4      603.2 / 603.2 / 602.3      at least 500
sr_lead_min_ps         890.8 / 879.3 / 898.9      893.8 / 884.3 / 900.8      within 10 ps
=====================  =========================  =========================  ==============================

1.3 Detector
------------

The I_PD sink runs all the time and is steered either into VP or into VDD, so its bias node is never kicked. The
detector therefore draws about 0.67 mA, 0.48 mW, against the 0.1 mW of the power plan. A 160-fin dummy on VP,
driven one gate after the precharge switch, takes back the switch's release charge.

The REF-first latch is armed during S_P, once the window is shut, and not by the precharge. A REF edge at
any time between S_P and the next DIV edge therefore counts as REF first, and VP stays at V_RST. Only a REF
edge during S_P itself (three VCO cycles, 1.33 to 1.83 ns after DIV) is not kept, and that cycle's window
has already run to S_P. While the loop is open a timer arms the latch, so REF edges before the loop closes
never count. The timer is a 40 fF capacitor discharged by IB_PD/6 while S_R is high. It runs out 2.5 to
7.8 ns after S_R rises, against the 1.36 ns of the longest precharge in lock.

The sink's gate is fed from the IB_PD diode through 100 kΩ with 2 pF to ground, a pole at 0.8 MHz. Without it
the bias core's noise, multiplied by the sink mirror's 33 : 1, gave a timing error of 11.3 ps rms per reference
cycle at tt, which alone would have used most of the jitter limit (noise sources, schematic estimate). With it
the detector gives 1.35 ps per cycle, and its gain rose from 0.563 to 0.584 mV/ps, because the sink's gate no
longer follows the steering edges.

The sink's current follows its gate exponentially, so the filter settles slowly. The pdbias bench starts bias,
detector and filter from 0 V with EN rising, the loop open and the detector on its own supply, so that the dump
switch carries the whole sink current, and prints the time from EN after which the current stays within 1 % of the
mean of the last 0.3 µs of a 3 µs run (``pdbias.sink_settle_ns``). The loop closes no earlier than 2272 ns after
EN, after the start-up wait and four search steps of 6 and 128 REF cycles, and ``pdbias.sink_settle_spare_ns`` is
the difference. The figures are listed below (pdbias bench, commit befe0c1, schematic).

======================  ========  ========  ========
figure                  tt        ss_hot    ff_cold
======================  ========  ========  ========
sink_ua                 624.77    706.88    586.79
sink_settle_ns          1293.4    1625.4    972.5
sink_settle_spare_ns    978.6     646.6     1299.5
======================  ========  ========  ========

The detector's gain is far from its final value during the start-up wait and the first search steps (at tt the
sink carries 0.7 µA 100 ns after EN and 369 µA at 500 ns), but the loop is open then and the detector unused.

The mirror's diode (NBA, NBB) is six 1-fin units a level and its sink (NSA, NSB) eight 25-fin units a level,
sharing the middle nodes MREP and MSINK, in place of single 6-fin and 200-fin devices. The ratio stays 33.3 : 1
and the nominal gain moved by 0.03 % or less (pd bench, commit 8541763). Each unit takes its own threshold draw,
so the draws average. One 20 mV draw on the single devices had moved I_PD by 12 to 22 %.

The pdmismatch bench draws the detector alone over the eight seeds of the mismatch bench at tt. In a copy of the
netlist it removes the mismatch factor from terlok_pd's devices, so that the deck's ``mismatch = 0`` holds every
other cell while the detector is drawn, and it puts the seed ahead of the header's own. K_PD and θ_0 of each draw
come from the detector fit of the loop and model benches, and V_RST and the end of LKW at N = 26 from undrawn fits.
The margin is the end of LKW less θ_SO at the lowest fitted V_C (0.25 V), which bounds every band one step fast at
tt, and row lock_window_margin_mismatch holds it at 100 ps or more. Over the draws K_PD spread from −6.3 to +9.0 %
of its undrawn 0.5825 mV/ps and θ_0 by −5.0 to +2.6 ps, and the least margin was 436.8 ps (seed 1, pdmismatch bench
at commit 491b31d, schematic). The same script on the single-device detector gave K_PD from −13 to +43 % and a
least margin of 385.4 ps on the seventh-cycle LKW (scratch folder, netlist of commit 5683369). On the sixth-cycle
LKW the arrays gave 275.0 ps (commit 8b068a5).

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

A 1 % rise of the DC supply moves the ring by at most 0.064 % at ss_hot, 0.016 % at tt and 0.010 % at ff_cold
(supply bench, schematic, bands 0, 8 and 15 at V_C = 0.36 V, with EN and the bank drivers on VDD, commit
774ba63). At ss_hot VRING rises by 0.33 mV for 6.65 mV of VDD (−26.1 dB), of which V_REG accounts for 0.22 mV
(−29.6 dB), so the reference sets two thirds of it. At tt and ff_cold the chain is at −39 and −44 dB. The bank
drivers act against the regulator. With the BAND bits held at the nominal supply while VDD rose (scratch deck at
ss_hot), bands 8 and 15 moved by 0.068 and 0.073 %/%, against 0.050 and 0.033 %/% with the bits following VDD.
Band 0, which has no bit set, is therefore the worst band at ss_hot.

The supply bench repeats the band of the largest shift with every resistor and capacitor at 0.85, where V_REG is
highest, and prints that shift as ``supply.low_rc_shift_pct_per_pct`` and the least VDD − VRING over all its runs
as ``supply.headroom_mv``. Where the corner's passives are already at 0.85 (ff_cold) the first case stands for
the second. A second case that fails its settling check prints no shift, so its row fails unmeasured while the
first case's figures stand. The frequency windows are 3 ns long and the runs end at 12 ns, because VRING rings
at about 250 MHz after the ring starts (section 2.1). The figures are listed below (supply bench, commit
0202e9a, schematic). Run G ran the bench at ss_hot only.

==================================  =======  ===========  ==========  ===========  ==========
figure                              limit    run G        tt          ss_hot       ff_cold
==================================  =======  ===========  ==========  ===========  ==========
shift_pct_per_pct (%/%)             0.2      0.039        0.051346    0.03913      0.053755
vring_shift_mv                               0.0005       0.198       0.0012       0.216
vreg_shift_mv                                0.119        0.236       0.119        0.241
low_rc_shift_pct_per_pct (%/%)      0.2                   0.050852    none         0.053755
headroom_mv                         100                   124.02      58.09        183.06
==================================  =======  ===========  ==========  ===========  ==========

At ss_hot with the passives at 0.85 the pass device is in dropout, the second case fails its settling check and
the headroom misses its 100 mV (section 2.1). At ff_cold with the wire loads doubled the bench gives 0.05363 %/%
for both shifts and 183.06 mV of headroom, where it gave no figure before.

terlok_ldo takes V_REG through 160 kΩ with 2 pF at its input pair, a pole at 0.5 MHz. Unfiltered, VRING carried
the bias core's noise at 142 nV/√Hz at 1 MHz and 136 nV/√Hz at 10 MHz, 70 times the plan's 2 nV/√Hz, and
through G_s it made up 24 of the 25 ps of the first jitter estimate. With the filter VRING carries 68 nV/√Hz at
1 MHz, mostly the resistor's own noise below the pole, and 13.6 nV/√Hz at 10 MHz (noise sources, tt). A
transmission gate shorts the resistor for about 70 ns after EN, timed by 200 kΩ, 0.5 pF and two inverters
inside the LDO, so VRING still settles within 1 % in 21.6, 32.1 and 20.1 ns at tt, ss_hot and ff_cold (startup
bench, commit 82eebb8, against 20.3, 26.7 and 19.8 ns before).

1.5 Loop bench
--------------

The loop bench (``tclsh bench/loop/loop.tcl``) measures the block fits of its own corner first (section 1.8). After
the fits its runs form one chain, each starting from the last. The preset band is the one that the controller's
binary search leaves when it is replayed on the fitted frequency at V_MID, and VC comes from the fitted curve of
that band. Bias, regulator, ring and buffers are then settled alone at that preset at a 3 ps step, with VC held
through terlok_slf with S_I on and S_P off, as in lock. A stiff source on VC had left out the ring's own coupling
to VC through that switch, which runs the ring 0.015 % faster at tt. The first settled run lasts 12 ns from the
fitted presets. Three fitted points can leave ln f about 1 % off between them (0.95 % at tt), so the settled point
takes the place of the farthest fitted one, and VC is solved once more. A second run of 6 ns continues from the end
of the first at that VC. The fitted and the settled points come from runs at different steps, and the slope of the
refitted curve at the preset can lie a quarter below the ring's (0.75 against 0.96 /V at tt), so a third run of 6
ns is placed on the line through the two settled points. It gives the preset figures and the node voltages that
start the transistor run. The second and third runs continue from the end of the one before, ring included, because
the floating plates of the band bank still move the ring by about 0.005 % every 2 ns after 10 ns.

A single run from preset to lock with every cell on transistors would take about 40 minutes of CPU a corner at
a 1 ps step, over the 30 minutes of the specification, so two runs stand in for it, as the specification
allows:

* The settling run covers 40 reference cycles with the detector, filter and bias on transistors. The
  oscillator, the dividers and the switch timing are the model's phase-domain oscillator (terlok_osc, section
  1.8), which integrates the fitted curve of the preset band and makes DIV, S_P, S_I and S_R from the phase
  with the counts of the divider and switch-timing fits. The switch timing goes into the phase domain with the
  dividers because it counts VCO cycles from DIV as they do, and its counter on the 6 GHz CK would set the
  step. The earlier settling run kept it on transistors. The transistor run holds it on transistors, so the
  count and the corrections there test it in the loop. Its outputs reach the cells through 2 kΩ. No 6 GHz
  edge is simulated, so the run steps at 5 ps. It starts at the fitted VC with REF 40 ps later than the fitted
  lock offset and gives the initial error, the lock error (spread over the last eight cycles), the lock offset
  with the switches' charge and V_RST under the precharge load.
* The transistor run covers 12 reference cycles with all ten cells on transistors at N = 24, at a 3 ps step. It
  starts at the settled preset and the loaded V_RST. A short run first finds the first DIV edge, and a second of
  4.3 ns places one REF edge at the settling run's lock offset from that edge and ends just after the first S_P
  rises. The lock offset is moved by (VP − VI)/K_PD from that share, and the transistor run is placed there
  (``check_lock_offset_ps``), so that its first four cycles are in lock. Those four cycles give the power and the
  spur. From the fifth REF edge on, REF comes 40 ps later. The CK count per DIV is taken over the whole run, and
  each of the first two corrections after the step must bring the offset closer to its last value before the step.

The model is started in lock at its own fitted VC and lock offset, with REF edges that follow those of the
transistor run from its first DIV edge, step included. Each trajectory after the step is taken from its own
last offset before the step, so the two lock points need not agree. The model error is the largest difference
of the two trajectories over the eight cycles after the step, as a share of the 40 ps step. The bench log names
the run behind each figure. The long form, 40 cycles with every cell on transistors from the same preset, is
``make lock-full`` (``bench/loop/lock_full.tcl``), whose results are kept in ``doc/lock_full.rst``. It now steps at
3 ps as the transistor run does and has not been rerun at that step.

The spur is taken twice over the four cycles in lock. The edge method fits the CLK_OUT rising edges with a
quadratic grid and tones at one to three times f_REF (``spur_dbc``). The spectrum method takes the Fourier
integral of the CLK_OUT waveform at the carrier and at the carrier ± h·f_REF for h = 1 to 3, exactly over each
piecewise-linear sample interval, so the solver's uneven steps need no resampling. The window holds a whole
number of reference periods, so the bins are orthogonal to each other and to the carrier's harmonics, and each
tone is the mean power of its two sidebands (``spur_fft_dbc``). The quadratic grid takes a slow drift out of the
edge method but not out of the spectrum, so the two agree only on cycles in lock. Row spur_methods_agree holds
their difference (``spur_method_gap_db``) within 2 dB, and row spur_run_in_lock holds the spread of the offset
over the four cycles (``check_lock_spread_ps``) within 0.5 ps, since a drift of 0.5 ps over that window leaks
about −60 dBc into the spectrum at f_REF.

The ripple on VC in lock was taken apart source by source (scratch decks of the transistor run at tt, three
cycles from the release, with VP held at VI's preset so that VC shows only the switches and the ring). The
results are listed below. The edge spur of these decks stays at −56.3 to −57.4 dBc whatever the switches do,
and 5.9 µV at f_REF is a sideband of −85 dBc at G_c = 0.81 /V, so the switch charge on C_C does not set the spur
in lock. terlok_slf therefore keeps its switches and its 20 fF. The divider's load pattern on CK is the likely
source of that floor and was not separated.

=====================================  ===========  ============  ========  ===========  ==========
deck (tt)                              VC at f_REF  VC at 2f_REF  VC p-p    VI a cycle   edge spur
=====================================  ===========  ============  ========  ===========  ==========
every source                           5.9 µV       6.2 µV        191 µV    −1.0 µV      −56.7 dBc
S_P as a resistor without charge       2.0 µV       3.8 µV        137 µV    −3.7 µV      −56.7 dBc
S_I as a resistor without charge       21.0 µV      18.5 µV       253 µV    −6.1 µV      −57.4 dBc
ring's coupling to VC removed          2.5 µV       4.0 µV        163 µV    −1.3 µV      −56.3 dBc
closed loop in lock (commit 7c6caec)   77.9 µV      73.5 µV       390 µV                 −53.6 dBc
=====================================  ===========  ============  ========  ===========  ==========

The spur figures are listed below, run G (commit ad5cbcf, spectrum figures computed afterwards from its stored
waveforms) before and the loop bench at commit 7c6caec after (58e7eb6 at ff_cold, the same bench code), both
schematic except the model error.

==================================  ======  ===============  ===============  ===============
figure, before / after              limit   tt               ss_hot           ff_cold
==================================  ======  ===============  ===============  ===============
spur_dbc                            −50     −44.9 / −53.6    −39.9 / −53.5    −42.5 / −53.0
spur_fft_dbc                                −42.4 / −53.1    −36.3 / −51.8    −41.8 / −53.4
spur_method_gap_db                  2       2.46 / 0.45      3.66 / 1.63      0.67 / 0.46
check_lock_spread_ps                0.5     1.437 / 0.428    4.009 / 1.521    0.603 / 0.702
model_error_pct                     15      9.44 / 1.14      10.99 / 6.37     14.52 / 3.67
power_mw                            20 tt   1.003 / 1.003    0.962 / 0.962    1.135 / 1.135
check_initial_error_ps                      39.35 / 39.87    38.89 / 40.24    39.49 / 39.89
check_lock_offset_ps                        499.83 / 496.58  524.36 / 515.50  395.27 / 392.62
==================================  ======  ===============  ===============  ===============

The spur meets −50 dBc at every corner with at least 3.0 dB to spare, but the offset still spreads over the four
cycles at ss_hot and ff_cold (section 2.8), so row spur_run_in_lock is missed there on these runs. The figures of
the settling run do not change, since that run is untouched.

1.6 Convergence aids
--------------------

The TSPC stages of the divider have a DC state while RST is high, so a deck that holds RST high through its
operating point needs no shunt for the divider, and terlok_divider.spice sets no option. The divider bench
sets none and raises the Newton limit to 1000 iterations, which the operating point at ss with −40 C and CK
low needs. The clock buffer's stages still leave nodes with no DC path, so the vco, vco_supply and clkbuf
benches set a shunt of 10 GΩ on every node (at most 70 pA) and hold the clock buffer's output at VDD during
the operating point. They hold the prescaler with RST low, under the same shunt. The swctl bench keeps a
shunt of 1 GΩ because the detector leaves a node with no DC path. No shunt acts in the transient beyond that
leakage.

The oscillator fit, the clkbuf bench and the loop decks repeat a run once with 1 GΩ when it stops on a time
step too small with 10 GΩ. Each shunt fails one case that the other passes: the fit's band sweep at ff_cold stops at a band
change with 10 GΩ, its operating point at ss_hot fails with 1 GΩ, and the clkbuf bench's operating point at
ff_cold with the passives at +15 % fails with 10 GΩ and converges with 1 GΩ. Any other failure stands, and
the log names the repeat.

While LOOP_EN is low the switch timing holds its counter in the idle state, S_R high and S_P and S_I low, and
the detector keeps both latches armed, so neither cell needs a preset at the operating point. The core
operating-point bench (coreop) runs the whole core with LOOP_EN low and RST held at N = 20, 24 and 26 with
only V_RST, VC, VI and the oscillator preset. C_C and C_I float while S_P, S_I and HOLD are off, so the deck
sets a shunt of 10 GΩ on every node, as the loop bench does. With the divider held by RST it converges at N = 20,
24 and 26 at tt, ss_hot and ff_cold and at ff with 125 C and 0.665 V. At N = 24 it fails at ss with −40 C and at
both crossings of the passives against the process in ``make crossings`` at commit 5ee6063 (singular matrix at
the detector's dummy device and at a switch of the filter, then a time step too small), although a hand run at
ss with −40 C had converged during design. This is open.

The loop bench presets V_RST, VC and VI, and starts the bias and oscillator from their settled node voltages,
CK among them, because the ring has no DC state of its own and needs that kick to start. The switch timing
holds S_R on while LOOP_EN is low, so S_R, S_P, S_I and VP get no preset. The deck sets the 10 GΩ shunt itself
now that the divider's own file no longer does.

1.7 Controller
--------------

The controller follows the plan with these changes. The start-up wait is 32 REF cycles (128 ns) rather than 16,
because V_RST settles in 64 ns at ss_hot. Each search step holds its band for six REF cycles before its window,
since the Gray-code synchronizer delays the counter by two cycles and the band must settle for four cycles before
the first counted DIV edge. Lock needs 48 consecutive REF edges inside LKW rather than 16, so a loop slipping by
1 % is never declared locked while LKW stays under 1.88 ns (it is 1.02 to 1.37 ns). The divider is held in reset for
two REF cycles before every search and for four while the loop closes, which also clears a divider in a wrong
cycle. After a loss of lock the controller searches again unless CONTROL.relock is cleared.

The divider is released on the falling REF edge after the loop closes, half a reference cycle after hold falls.
Its first DIV edge comes 7 or 8 VCO cycles later, so it leads the next rising REF edge by about 0.7 ns, close to
the lock offset of 0.13 to 0.6 ns. Released on the rising edge, as first built, the first DIV led REF by about
2.8 ns and the loop spent its first cycles pulling in from a full-window slow-down.

The band search counts DIV over a 128-cycle REF window at four trial bands and keeps the answer between two
bounds, low and high, where high = 16 stands for no band fast enough. A band that counts 128 or more reads fast
and sets high to that band, and a slow band sets low one above it. The first trial is band 8 and every later
one is low + (high − low − 1)/2, rounded down, so the search ends after four windows at every outcome. The trials
are listed below.

=====  ================================  ==============================================
step   trial bands                       note
=====  ================================  ==============================================
1      8                                 splits the 17 outcomes 9 : 8
2      3 or 12
3      1, 5, 10 or 14
4      0, 2, 4, 6, 9, 11, 13 or 15       band 0 and band 15 counted whenever they can be
                                         the answer
=====  ================================  ==============================================

The answer is the slowest band that reads fast, band 15 when none does, and band 7 when the search leaves it
between a slow band 6 and a fast band 8. Band 7 is then taken without its own window, so the loop starts at most
one band slow of the slowest fast band, which the slow-start run and the logic bench's slow-band case cover. The
bands step by at most 6.9 %, under the 9 % that count_high (140) leaves above 128, so such a band counts inside
117 to 140, and its threshold check takes the mean of the two neighbours' counts, which SEARCH_COUNT reads.
Band 15 is the last trial of every all-slow search and band 0 of every all-fast one, so a target outside the
bank still raises CAL_FAIL. The loop closes 578 REF cycles after the reset is released (2 of synchronizer, the
32-cycle wait, 2 of divider reset, four windows of 6 + 128, 4 closing cycles and 2 to register and sample
loop_en). ``design::searched_band`` replays the same search on the fitted table at V_MID and
``design::search_steps`` returns its trials, so the loop bench's preset and the model bench's table check follow
the RTL. A corner whose slowest fast band is 8 is preset on band 7.

The logic bench closes the loop around a behavioural SV model of its own, whose LKW is 1.12 ns wide at N = 24 as
the swctl bench measures it (commit 79d3b6a) and scales as 24/N at every DIV edge, since LKW ends a fixed number of
VCO cycles after DIV. The logic figures below come from a run with the fifth-cycle width of 0.79 ns (commit
ae70980). On the present width the bench ran 23 cases with no failed check (sign-off runs I and J). Its detector follows the plan, with the
REF-first latch for a REF edge in the six VCO cycles before DIV, the window closing at S_P and a memory of the last
saturated direction elsewhere. A first model that took a DIV edge just after REF as a lead of almost a whole cycle
lost the band that reaches its target only at the end of its fine range (see 2.9), so the controller relies on the
detector's defined sign over the whole cycle.

The logic bench checks lock within 2.7 µs at N = 20, 24 and 26 and from eight start phases, the loop closing
within 578 REF cycles for every target, and band 0 just slow (count 127.87, 4.995 GHz at N = 20), just fast
(129) and slow (126) at N = 20. It ran 23 cases with no failed check (``signoff sim signoff/terlok.toml logic
reset`` at commit ae70980, RTL in Verilator), against 20 before. The flow routed the new controller with no
violation and worst slacks of 0.430 ns (setup) and 0.023 ns (hold) over both corners, with 2,294 cells, against
0.450 and 0.021 ns and 2,002 cells in run G (flow bench, commit d657ba2).

1.8 Loop model
--------------

The behavioural loop (``model/``) keeps the transistor loop's structure and takes every number from block
simulations that the same script runs at the same corner (``bench/lib/fit.tcl``). The oscillator is a
Verilog-A module compiled by OpenVAF. It integrates f/N onto an internal node, so the node holds the phase in
divider cycles, and it derives DIV, TCE, LKW, S_P, S_I, S_R and CK as tanh steps of the position inside the
divider cycle. The position is taken with floor() at a point 12.5 VCO cycles after DIV, where every output is
flat, so no event function is needed (OpenVAF's cross, timer, transition, idtmod and absdelay compile but give
wrong results). The frequency is interpolated per band as ln f, the cubic through the four fitted points from
VC = 0.25 to 0.47 V and straight beyond them along the end tangents (section 3.1). RST pulls the phase to the point from which the first DIV edge
comes the fitted latency after the release, and EN scales the frequency by a first-order supply with the fitted
time constant. A free-running oscillator at 6 GHz kept its DIV edges within 0.6 fs of an ideal 4 ns grid over
900 divider cycles (3.6 µs), so the integrated phase loses no precision over a cold start.

The detector is a second Verilog-A module. Three memory nodes, each driven to 0 or 1 in about a picosecond,
hold whether DIV, REF and S_P have been seen in the cycle. I_PD = K_PD·C_P discharges C_P while DIV has been
seen and neither REF nor S_P has. S_P clears the REF memory and S_R the other two, so a REF edge that comes
after S_P and before the next DIV keeps the next window shut and leaves VP at V_RST. This is the defined sign
over the whole cycle that finding L3 asks for, and the transistor detector must show the same on its own bench.
The detector sees REF moved by the fitted zero offset θ0. C_P and C_I are the values of terlok_slf at the
corner. C_C is the netlist's C_C plus the ring's gate load on VC, which the oscillator fit measures
(``fit_c_vc_ff``). For every step in VC within a band the fit takes the charge that the VC source gives between
the last CK rising edges of two windows, both at the same phase of the ring, so the ring's ripple current
cancels. It uses the step between the two inner control voltages (0.323 to 0.397 V), averages the sixteen bands,
which agree within 0.26 fF, and subtracts the deck's own 20 fF·cscale. The load is 6.22, 5.48 and 7.31 fF at tt,
ss_hot and ff_cold (loop bench, commit 7c6caec), so the model's C_C is 26.22, 28.48 and 24.31 fF. The switches
are smooth conductances of 1.5 kΩ (S_P), 2 kΩ (S_I) and 5 kΩ (HOLD).

The controller ``rtl/terlok_ctrl.sv`` runs inside the model through d_cosim, compiled by Verilator with
ngspice's ``vlnggen`` script. Its ports are packed into one input and one output vector
(``model/terlok_ctrl_cosim.sv``), since the shim lists ports in its own order, and the shim takes each vector
most significant bit first. The bridges act in 0.1 ps and the shim's outputs after 1 ps, against the 1 ns
default. The DAC bridges start UNKNOWN, and a two-state output that never changes would stay so, so they read
UNKNOWN as 0. The 21 constant inputs of the controller come from digital pull-downs and pull-ups rather than
ADC bridges, and with fixed controls REF, which drives only the controller, is held at 0 V.

The outputs of terlok_osc are algebraic in the phase, so the simulator's error control does not see their
edges. The module therefore bounds the next step itself near the edges that set the loop, through
``$bound_step``, which OpenVAF compiles and ngspice's OSDI interface applies as a ceiling on the next step.
Elsewhere the loop deck runs at a maximum step of 100 ps. The bounds are listed below, each zone in units of
the tanh width w = 0.055 VCO cycles around its edge.

=========================================  ==========  ========  ======================================
edge                                       zone        step      reason
=========================================  ==========  ========  ======================================
DIV rise, LOOP_EN high                     ±2 w        1 ps      opens the detector window
S_P rise and fall, S_I fall and rise       ±3 w        3 ps      filter switches share their charge
DIV rise with LOOP_EN low, DIV fall, LKW   ±2 w        5 ps      sampled by the controller only
RST between 2 % and 98 % of VDD                        0.5 ps    release of the phase
=========================================  ==========  ========  ======================================

Ahead of a zone the step is at most half the time left to it, so it shrinks by halves and never jumps an edge.
The bounds act only near edges, because a bound on every step keeps ngspice on backward Euler after each
breakpoint (section 2.10). CK and TCE are not bounded, since they drive nothing in the loop deck, so a deck that
loads them must set its own maximum step. The three step values are parameters of terlok_osc with these
defaults.

The loop deck's charge tolerance is 1e-15, which ends the error control on the detector's memories once they lie
within 1 mV of their end value. ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices, so the deck
sets ``xtrtol`` back to 7. The phase node starts on the hold point rather than at 0 V, where the outputs sit at
a DIV edge and RST would pull the phase through S_P in the first picoseconds.

The quiet run of the phase-step pair at N = 24 and tt was repeated at a 0.5 ps maximum step as a reference
(scratch decks of the model bench with the bounds of commit 8e51aeb, model). The bounded deck kept every
REF-to-DIV offset of the 120 cycles within 0.002 ps of the reference and the bandwidth within 0.1 %, with
51,000 time points against 126,000 at the earlier fixed 5 ps and 994,000 at 0.5 ps. The earlier deck differed
from its own 0.5 ps reference by 0.85 ps at the first DIV edge and gave a bandwidth 0.4 % low.

The model bench runs the loop at N = 20, 24 and 26 from its locked point twice, once with a 5 ps reference phase
step and once without. The difference of the DIV edges is the step response, and its discrete Fourier transform
gives the −3 dB frequency of the reference-to-output transfer. Cold starts at N = 20, 24 and 26 then run the
controller from reset through the band search to lock. The run at N = 24 goes on through two monitor windows of
1,024 reference cycles (the reading is taken from the LAST_COUNT register on reg_rdata) and a forced 1 % offset,
for which VC is sampled and held and a step of ln(1.01)/G_c is added at the oscillator input, and ends 0.25 µs
after the force, since a 1 % slip leaves LKW within about 20 reference cycles. The runs at N = 20 and 26 end 3.4 µs
after the reset. The divide ratio is the oscillator model's own, and NSEL stays at its reset value, since it acts
only on the divider. A lock timeout that reopens the loop ends the run's offset list and band reading where LOOP_EN
falls, so a run that never locks still gives its figures. Last, a run with fixed controls starts one band below the
band that the search chose, with VC and VI at V_MID and the first DIV edge 0.3 ns after REF. The noise sources and
the phase-step runs at N = 24 are taken at the band that the co-simulated search chose, because a band within 0.1 %
of the target at V_MID is told apart by the 128-cycle count and not by the fitted table. The noise sources use the
detector gain of the block fits.

The cold-start figures are printed per N and listed below. lock_time_us and settle_time_us keep their names and
take the largest over N (rows lock_time_margin, at most 2.7 µs, and settle_time).

========================  ==================================================================================
figure                    meaning
========================  ==================================================================================
lock_time_us_nN           reset to the LOCK rise at N
settle_time_us_nN         reset to the offset staying within 1 ps of its final value
lock_error_ps_nN          spread of the offset over the eight REF cycles before 3.38 µs, the same instant at
                          every N
cold_start_band_nN        band that the co-simulated search chose
lkw_margin_ps_nN          end of LKW less θ_0 + (V_RST − V_C)/K_PD, band one step fast of the table's search,
                          V_C from that band's curve
lkw_margin_min_ps         least of lkw_margin_ps_nN (row lkw_margin, at least 100 ps)
========================  ==================================================================================

ngspice's meas keeps seven significant digits, so the DIV edges listed between 2 and 4.5 µs are whole
picoseconds, and the lock error and the 1 ps settling tolerance are judged at that resolution. A lock error of 0
means that all eight offsets fall in one picosecond step. The margin is taken one band above the table's choice,
which covers the faster of the two where the co-simulated search ends one band below it. Where the band one step
fast cannot reach the target within the control range widened by 0.2 V, the margin is left unmeasured with its
reason, so its row fails while every other figure is printed. Where the search ends on band 15 the margin is
taken at band 15.

The figures per N are listed below (``signoff sim signoff/terlok.toml model --corner tt,ss_hot,ff_cold -j 2`` at
commit ae70980, model with the controller co-simulated, tt / ss_hot / ff_cold). Every figure at N = 24 equals
that of run G to the printed digit.

==================  ==========================  ==========================  ==========================
figure              N = 20                      N = 24                      N = 26
==================  ==========================  ==========================  ==========================
lock_time_us_nN     2.5065 / 2.5065 / 2.5065    2.5065 / 2.5545 / 2.5265    2.5345 / 2.5465 / 2.5385
settle_time_us_nN   2.430 / 2.462 / 2.474       2.546 / 2.634 / 2.486       2.554 / 2.514 / 2.506
lock_error_ps_nN    0 / 0 / 0                   0 / 0 / 0                   0 / 0 / 0
cold_start_band_nN  5 / 10 / 0                  9 / 14 / 5                  11 / 15 / 7
lkw_margin_ps_nN    503.1 / 448.7 / 553.4       149.1 / 129.9 / 336.5       202.4 / 278.7 / 254.0
==================  ==========================  ==========================  ==========================

At N = 20 and ff_cold the search ends on band 0 after four windows and LOCK rises 2.5065 µs after the reset,
against 3.04 µs with the fifth window of the first search. Every lock comes within 2.56 µs, 15 % inside the
specification's 3 µs. The least LKW margin lies at N = 24 at tt and ss_hot, where the band one step fast locks
lowest on its curve. These margins were taken on the fifth-cycle LKW, since commit ae70980 precedes the later
end. The seventh-cycle end adds two VCO cycles (about 330 ps at N = 24, as the loop bench's lkw_margin_ps at tt
rose from 337 to 668.86 ps at commit f53faee). On it the least margins are 481.0 / 458.1 / 562.4 ps at tt /
ss_hot / ff_cold (sign-off run J, model bench, block fits), at N = 24 at tt and ss_hot and at N = 26 at ff_cold.

The model bench's runs are grouped so that they can run side by side. The five block fits share no input,
and neither do the bandwidth runs, the cold start and the noise sources, which need nothing but the fits. The
slow start follows, because it needs the band that the search chose, and so does the noise budget, which needs
the step response at N = 24. Each group of runs is a set of tasks (``run::together`` in
``bench/lib/run.tcl``), each task a coroutine that waits for a free slot of the job queue in
``bench/lib/jobs.tcl`` at every ngspice run and otherwise runs the serial code unchanged. A free slot goes to
the task listed first, so the longest chain (the VCO probe and table, the cold start) is listed first. What a
task prints is held back and printed in the serial order, so the log reads as the serial one. A failed task
fails the bench once every other task has ended. There is one slot unless TERLOK_SLOTS sets more, and never
more than the cores of the bench's CPU affinity, because ``signoff`` already runs as many benches at once as it
has cores. With four slots, before the steps of section 3, the figures equalled those of the serial bench to
the printed digit at tt and ss_hot, and the wall time at tt fell from 24 to 11 minutes on a shared machine. The
bench prints cpu_s, the kernel's CPU time of the bench and its children, and analysis_s, the sum of ngspice's
analysis times, which follow each run's elapsed time and so, with runs side by side, also count the time a
run waits for a core.

1.9 Noise budget
----------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so random jitter is an
estimate. The model bench calls ``noise::sources`` (``bench/lib/noise.tcl``) at the band and VC of its locked
point at N = 24 and then ``model/noise_budget.py``, which works in the excess time x(t) of the output edges.

The ring's impulse sensitivity function (ISF) comes from one transient of the oscillator bench's circuit at a
3 ps step, in which 24 charge kicks of 1 % of a node's charge per cycle are placed on N1 every third cycle from
1 ns after the operating point, stepping through the phase. A second run without kicks is the reference, and a
kick's ISF is the shift of the crossings of all three ring nodes after it, less the shift before it, over its
charge. Four kicks of twice the charge check the linearity. The device noise current into N1 comes from
``.noise`` of the ring alone at 12 bias points of the unkicked cycle, with the nodes held through noiseless
1 Ω resistors (4 Ω moves it by 0.5 %). VRING's noise is
taken with the ring replaced by a noiseless resistor at its mean current, and the detector's from the sink
current's noise over the ramp, V_RST's noise and the kT/C of C_P and of the two filter switches, referred to
time through K_PD.

The white noise of the three nodes drives dx/dt with a PSD of 3·mean(ISF²·S_i) over the cycle, so the noise is
weighted at its own bias point. Flicker is the part of S_i above its floor, and only the mean of ISF·√S_i reaches
dx/dt. That mean is taken apart over the phases of positive and of negative ISF, which are the falling and rising
transitions, driven by devices whose flicker is not correlated. VRING noise enters as G_s²·S_v. Each of these
gives S_x = S_(dx/dt)/(2πf)² and reaches the output through ``|1 − H|²``, where H is the discrete transfer of the
model's step response at N = 24. The detector's σ_t, one independent sample a reference cycle, is white with
2σ_t²/f_REF and reaches the output through ``|H|²``. The sum is integrated from 10 kHz to 125 MHz. The step
response is taken to reach 1 right after its last sample, because a loop with no static phase error does.

At tt the estimate is 2.38 ps from 10 kHz to 125 MHz (model bench of sign-off run E, commit d9164f4), of which
VRING noise through G_s gives 1.97 ps, the ring's own white noise 1.14 ps and its flicker 0.34 ps, and the
detector 0.59 ps, root-sum-square. It is 2.91 ps at ss_hot and 2.05 ps at ff_cold. The free-running ring with its
supply noise has L(1 MHz) = −69.9 dBc/Hz and a figure of merit of −151.9 dBc/Hz at 0.23 mW. Before the filters
of sections 1.1, 1.3 and 1.4 the same estimate was 25.1 ps, and with the filters and the first V_REG reference
3.07 ps (run D, commit 6d77917). The third reference lowered VRING's share from 2.73 to 1.97 ps, so the stretch
row's 3 ps is met. VRING's noise, mostly the regulator's own devices and its filter resistor above the loop
bandwidth, is still the largest part. Section 3.5 gives the estimate after the block fits and the noise sources
moved to coarser steps.

The reference clock's own noise is not part of the IP and is left out. The detector's V_RST part is mostly
flicker integrated from 1 kHz, and treating it as white spreads its low-frequency power over the whole Nyquist
band, so the budget may understate that share.

1.10 Controller layout
----------------------

The controller is placed and routed by the stock ORFS flow for ASAP7 (``tclsh bench/flow/flow.tcl``, settings in
``flow/config.mk``, constraints in ``flow/terlok_ctrl.sdc``). The flow runs in a folder of its own, reads the
SystemVerilog through the slang frontend built into Yosys, and maps at the slow corner (CORNER = WC), because
the stock default is the fast one. It repairs at the slow and fast corners together (CORNERS = slow fast, the
kit's SS and FF libraries) with 20 ps of setup and hold margin. The core is 40 % utilized with a 2 µm margin,
and the seed is fixed.

Global placement runs at a density of 0.48 rather than the platform's 0.60. It finds 47 % of the core taken by
cells and raises any lower setting to 0.48, and the spread placement leaves the detailed router fewer violations
to clear. The detailed router reuses the pin access points that global routing computed and kept up to date
through its repairs (``-no_pin_access``). ``DETAILED_ROUTE_ARGS`` replaces the stock arguments, so the seed and
the end iteration (64) are repeated in it. The timing reports after each step and the IR-drop analysis feed no
row and are left out (``SKIP_REPORT_METRICS``, empty ``PWR_NETS_VOLTAGES`` and ``GND_NETS_VOLTAGES``). The
final report turns its metrics back on through the stock hook (``flow/final_metrics.tcl``), because they hold
the cell count and the core area. No filler cells are placed. make stops at the final report, which writes the
routed database and its parasitics, so the GDS merge and ``make lvs``, which fails as installed, are not run,
and KLayout is kept out of the flow's sub-makes. The flow runs two threads (``NUM_CORES = 2``), because its CPU
time does not depend on the thread count (section 3.6).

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
the detailed router's metrics. The results are listed below (flow bench at commit f38735f, run three times with
identical routed DEF and SPEF, routed layout with extracted parasitics).

=========================================  =========  =========
figure                                     slow       fast
=========================================  =========  =========
worst setup slack (ns)                     0.4495     0.6045
worst hold slack (ns)                      0.0588     0.0207
route violations                           0
standard cells (fill excluded)             2002
core area (µm²)                            472.4
=========================================  =========  =========

The detailed router clears its violations in four iterations (256, 43, 11 and 0). The critical setup path at
both corners is the div_rst output, launched on the falling REF edge against the
30 % output budget. The longest register path, the 12-bit DIV counter's ripple carry, takes 0.8 ns of the
1.75 ns period at the slow corner.
The first run left rst_n and lock_window without an input delay, so check_setup reported two unclocked inputs
and an unconstrained endpoint. They now start at a REF edge with a zero input delay, and the bound above
replaces their setup check.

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
* At ss with −40 C and at ff with 125 C and 0.665 V, V_REG was 0.586 V and 0.507 V and V_RST 0.639 V and
  0.567 V (startup bench). V_X = V_GS + I·R moved about 18 mV with the process card, 14 mV with rscale and
  −0.14 mV/K with temperature, and its centre had been set at ss_hot and ff_cold, where process and
  temperature cancel. V_X is now the sum of two threshold differences.
* A first version of that reference with 16-fin devices and stacked current sources fell 15 mV at ss with
  rscale = 0.85 (scratch deck), because the source of the second diode ran out of headroom under V_REG and a
  lower V_REG cut it further. The diodes and followers are now 64 and 96 fins, deeper in weak inversion, and
  the second source is a single device with 0.17 V to spare.
* C_I and C_C switched onto V_MID at 50 mV by HOLD raised V_REG by 57 mV and VRING by 50 mV at ss_hot, and
  V_REG had not recovered 150 ns later (vmid bench), because V_MID was a tap of V_REG's feedback divider. V_MID
  now has its own follower.
* That follower, first biased at 4.8 µA, still let V_MID dip 5.6 mV and took 41 ns to settle within 1 mV at
  ss_hot (vmid bench), because the hold switch charges C_I for about 60 ns through its own resistance. It now
  runs at 40 µA with stacked amplifier devices.
* The vco bench's supply-gain run raised V_REG through a load on V_MID, which no longer reaches V_REG. It now
  loads the feedback tap inside terlok_bias.
* The DC supply rejection of VRING at ss_hot was −23.0 dB (scratch deck, 1 % step), against the −30 dB aim.
  Stacked amplifier devices bring it to −25.3 dB. The pass devices work with 0.12 V across them at 0.665 V,
  so at 125 C they sit near the edge of saturation and the loop gain is low. With G_s of at most 2.3 /V this
  is 0.09 % of frequency per 1 % of supply, inside the specification's 0.2 %, but the −30 dB aim is not met.
* The first RC filter on V_RST's reference had no bypass, and V_RST stood at 0.30 V of its 0.61 V 150 ns after
  EN (startup bench at tt, commit 37a7fd8), because the amplifier's input had to follow a 200 ns pole from 0 V.
  The filter now has a start-up bypass, as the regulator's has.
* The first drawing of that bypass put its devices on pins of existing nets, and the netlist tied the
  transmission gate to VDD and nbl1s. A diff of the netlist against the previous one showed it before any run,
  and the devices were moved clear.
* After a 50 ns EN low from a settled start, VRING was 4.65 mV low 50 ns after EN rose again (scratch run of the
  restart deck at tt on the netlists of commit 5683369). Neither start-up timer was discharged when EN fell, so
  each capacitor (0.5 pF behind 200 kΩ) kept about 0.42 V of its 0.7 V, above its inverter's trip point, and
  both bypasses stayed off while the reference filters recovered at their own rate. Each timer now has an NMOS
  that holds it at 0 V while EN is low.
* A restart placed at the end of the startup bench's cold start passed on those netlists (0.009 mV at tt),
  because 105 ns after EN the timers were only about two thirds charged and the 50 ns low emptied them through
  their own resistors. The restart now runs from an operating point with EN high.
* At ss_hot with every passive at 0.85 the pass device is in dropout (VRING 0.6069 V at VDD = 0.665 V, 58.09 mV
  of headroom against 100 mV). VRING rises 2.3 mV for the 6.65 mV supply step, the ring's shift reads
  +0.348 %/% over the second window and the two windows disagree by 0.040 %/%, so the supply bench prints no
  shift for that case (commit 0202e9a). The cause is V_REG's reference (section 1.1). This is open.
* The supply bench at ff_cold with the wire loads doubled failed its settling check at band 15 (10.1 GHz). Its two
  2 ns windows read −0.05461 and −0.05187 %/%, 0.0027 %/% apart against 0.002 (commit 5683369). VRING rings at
  about 250 MHz when the ring starts from its operating point, decaying by about 2.5 times a cycle, and the two
  windows fell on opposite half cycles. Two 3 ns windows in a run to 12 ns differ by 0.0004 %/%, and the bench
  now uses them.
* The scratch reference of threshold differences, fed from V_REG, held a second operating point at −40 C with
  V_REG at 0.277 V, because a low V_REG starves the chain and a low V_X holds V_REG low. Fed from VDD through a
  PMOS mirror it started at every −40 C case.

* A second reference of threshold differences (an nmos_sram diode less an nmos_slvt follower, with a common-gate
  loop device) was drawn in terlok_bias on a branch (commit f4eb918). The supply bench gave 112.41 mV of headroom
  at ss_hot and 114.70 mV with every passive at 0.85, where the present reference gives 58.09 mV, but the supply
  sensitivity rose to 0.123 %/% at ss_hot and 0.148 %/% with the passives at 0.85, against 0.039 %/% today and
  the 0.2 %/% limit. The startup, vmid, vco, mismatch and closed-loop benches were not run on it, so it was not
  taken into the design, and regulator_headroom stays open.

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
* The loop bench's operating point failed with a singular matrix at the precharge switch and VP. The loop
  deck preset VP and V_RST with S_R on, which fixes both ends of the 320-fin switch, and most of the
  singular-matrix warnings then named the internal nodes of the switch and of its dummy. With S_R held on
  while LOOP_EN is low, VP needs no preset. At ss, −40 C, N = 26, with the divider's stand-ins, the core
  failed with VP preset and passed without it, and the coreop bench leaves VP free.
* A REF edge in the precharge was lost, because S_R held NR armed for the whole precharge. A DIV more than
  six VCO cycles late then opened a window that only S_P closed, and a slow ring was slowed further. NR is
  now armed by S_P and by an idle timer, and the window is shut through ND. In the pd bench REF 0.6 to
  2.0 ns ahead of DIV now gives VP within 3.6 mV of V_RST and a speed-up at tt, ss_hot and ff_cold.
* Arming NR at S_P while the window was still open could reopen it for the gate delay of ND. The arming
  pair conducts only once DIVSEEN is low.
* With C_TM of 25 fF the idle timer ran out 1.58 ns after S_R rose at ff, 125 C, 0.665 V, where IB_PD is
  about 1.7 times its tt value, only 0.22 ns after the longest precharge. At ss, −40 C it took 5.0 ns and
  outran the bench's 4 ns window, so the bench failed there. C_TM is now 40 fF with a 2-fin recharge device
  (2.48 and 7.84 ns at those crossings), and the bench waits 12 ns.
* The sink's current noise gave 11.3 ps rms of timing error per reference cycle at tt (noise sources, commit
  f8739b4), nearly all of it the bias core's noise on IB_PD times the sink mirror's 33 : 1. The sink's gate now
  has a 0.8 MHz RC filter, and the figure is 1.35 ps.
* With the detector bench's step left to the error control, ``reltol=1e-5`` under a 50 ps ceiling held VP within
  0.1 mV at the three corners, but the operating point then failed at ss with −40 C through gmin stepping,
  true gmin stepping, source stepping and the transient operating point, where the default tolerance and 1e-4
  converge. The bench uses ``reltol=1e-4`` with ``trtol=1``.
* At that setting and a 50 ps ceiling the idle timer's run at ff_cold stopped on a time step too small at
  13.29 ns, where the timer's inverters switch (trouble at node EN). The same deck passed at 20 and 30 ps, and at
  50 ps with ``trtol=0.5``. The bench runs at a 30 ps ceiling and repeats a stopped run at 10 ps.
* One 20 mV draw on the single 6-fin diode or 200-fin sink of the detector's mirror moved I_PD by 12 to 22 %,
  and at ss_hot, N = 26, with the band one step fast, a −1σ draw put θ_SO at or past the end of LKW. The diode
  and sink are now unit arrays (section 1.3), and over eight seeds the gain spreads by −6.3 to +9.0 % at tt.
* The first settling deck of the sink stopped on a time step too small at node EN 19 ns into the run at tt, as
  the bias started, at a 1 ns ceiling, and with the fits' 1 GΩ shunt it stopped at the same place. The deck runs
  at a 0.2 ns ceiling and repeats a stopped run at 0.1 ns.

2.3 terlok_prescaler and terlok_counter
---------------------------------------

The runs are the divider bench and scratch decks of the divider at N = 20 to 26 and 5.0 to 7.5 GHz at tt, ss_hot and ff_cold.

* The first prescaler divided by one at 7.5 GHz and ss_hot. With the clocked PMOS at the VDD end of the first
  stage, its internal node shared charge onto the output and discharged the next stage at 125 C. The clocked
  PMOS now sits next to the output in both flip-flops.
* In divide-by-3 the flip-flop output that feeds CK2 dipped to 0.37 V at ss_hot, because the third stage's
  pull-down conducted while the second stage was still discharging. A 4-fin second stage and a 1-fin third-stage
  pull-down hold the dip at 0.52 V.
* A 1 ns reset left the Johnson ring in a wrong cycle (DIV intervals of 4, 9 and 9 at N = 24). RST is now held
  for at least five CK2 cycles.
* The operating point failed on nodes with no DC path while CK2 sat high. The divider's netlist first set a
  10 GΩ shunt on every node, which reached every deck that included it. RST now holds the prescaler with
  O1 and O2 high and forces the counter's floating nodes, and the netlist sets no option.
* With those keepers the divider bench's operating point at ff_cold with CK high still failed, since A1 of
  the prescaler sat between three PMOS that were all off. A 1-fin NMOS that RST turns on now holds A1 low, and
  A0, A1 and A3 of the counter, which lie between two PMOS that are off, have the same keeper.
* A cold start of the first counter from 0 V with RST low (a scratch copy of the divider bench's deck at
  N = 24 and tt) gave DIV every fourth VCO cycle, every second CK2 cycle, for the whole 39 ns run, since all
  five outputs low and all five high follow each other outside the count. With the self-correcting stage 0
  the same run holds N = 24 from the fourth CK2 cycle.
* A start from the counter state farthest from the count, set with uic, lost that state in the first step,
  because the device charges start at zero. The divider bench holds the state through an operating point
  instead.
* A 0.1 ns reset pulse at ss_hot left the counter in a state of the count other than state 5, so the first
  DIV came 13.6 VCO cycles after the release instead of 7 or 8. Pulses of 0.3 and 1 ns gave 7.4 and 8.2.
* The error control does not hold for a bench clocked at the VCO rate. The divider bench with ``reltol=1e-4``
  or ``trtol=1`` under a 20 ps ceiling stopped on a time step too small within 1.4 ns at tt, so the divider and
  switch-timing benches keep a fixed step.
* The first divider deck with the corner-free clock as a single B source failed its operating point with RST
  high and CK held at VDD, where the pulse had converged by gmin stepping. Gmin stepping, true gmin stepping,
  source stepping and the transient operating point all failed after 44,000 iterations. The clock's first level
  is now a DC source in series, with the B source at 0 V until the first edge, and gmin stepping converges as it
  did with the pulse.
* At a 20th of the VCO period (8.3 ps) the divider bench stopped on a time step too small at ff_cold in the cold
  start at N = 24, 3.9 ns into the run (trouble at node CK), and a pulse clock at 10 ps stopped the same way at
  N = 20. At a 25th it stopped at the first CK edge of the wrong-state run (310 ps). A 30th passes every run at
  the three corners and the four crossings, and a run that stops is repeated once at a 60th. In a scratch copy at
  a 25th the wrong-state run at ff_cold stopped, was repeated at a 50th and gave recover_cycles 11, recover_ref
  0.93 and ratio 24.000, as the 1 ps run did.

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
* The core's operating point failed at ss_hot and at ff with 125 C even with the detector's switch controls
  preset, while the same deck with the switch timing's outputs as sources converged. The counter's master
  latches float while CK is high at the operating point and settle between the rails through leakage at
  125 C. Every master and slave is now forced to its idle level while LOOP_EN is low, and DIV is gated by
  LOOP_EN at the first stage.
* With the lock window ended by Q5, TCE at the supply end of the three-input NOR made LKW rise 99 ps after
  DIV at ss_hot, 31 ps ahead of the smallest lock offset. TCE now drives the device next to the output, and
  LKW rises 75 ps after DIV.
* The two extra gate loads on Q5 lengthen S_P by up to 4 ps (503.9 ps at N = 24, ss_hot); T_PROP is within
  4 ps of three cycles at every corner.
* The switch-timing fit of the loop and model benches stopped with no S_I fall before the next S_P at ss_hot
  with the wire loads doubled (``make wire-report``, commit b2e9e0a), because its run ended eight VCO cycles
  after the third DIV edge and S_P came 10.3 cycles after DIV. At one times the wire loads it had ended 30 ps
  after that S_I fall. The fit now runs 16 cycles past the third DIV edge. That run then wrote one breakpoint
  twice, and the edge search refused the repeated time, so the fit drops repeated samples as the oscillator fit
  already did.
* At ss_hot with the wire loads doubled the counter took DIV one VCO cycle late and its twist another, at 6 and
  6.5 GHz (swctl bench, commit 6127aed), so S_P started 10.3 cycles after DIV instead of 8.2. DIV rose 24 ps
  after CK fell (6 ps at one times the loads), in the half cycle in which the first master takes it. The
  master's pull-down through four 1-fin rvt devices in series (CKB, Q6B, DIV, LOOP_EN) also discharges M1_p
  through the clocked PMOS, and took 57 ps at one times the loads and more than the 70 ps left at twice them
  (scratch decks at N = 24). Three fins in the DIV path alone caught DIV at N = 24, but at N = 26 stage 2 then
  missed its cycle. Two fins in the rest of stage 1 caught stage 2, but the heavier Q6B made the twist miss its
  cycle. lvt devices alone left the first master a cycle late. lvt devices with the 3-fin DIV path put S_P 8.05
  to 8.07 cycles after DIV with twice the loads (commit 79d3b6a), and this is the design (section 1.2).
* With LKW ended by Q6 on the sixth cycle, its end lay 921.6 ps after DIV at ss with −40 C and N = 26 (swctl
  bench at that crossing, commit 8541763), only 32 ps beyond the 890 ps lock offset of the model's cold start
  there. LKW now ends on the seventh cycle, 1083.9 ps after DIV at that crossing (commit 79d3b6a).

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
* At ff_cold the ring read 0.23 % above its settled frequency over the first ns after a change from band 5 to
  band 8, and still moved by 1e-4 per ns 3 to 6 ns after it, while VRING stayed within 10 µV (supply bench,
  first form). The floating plates therefore take several ns to settle there, not the 1 ns given beside their
  100 kΩ resistors. The vco bench measures from 0.5 ns after a band change, so its band frequencies at ff_cold
  may carry up to about 0.2 % of this, small against the 10 % overlap. The vco bench was not rerun to show it.

2.7 Measurement code
--------------------

* The ngspice error pattern in bench/lib/run.tcl used ``\b``, which is a backspace in a Tcl regular expression,
  so no error line was ever caught. A unit test on a deck with an error showed it, and the pattern now uses
  ``\y``.
* A deck that printed no analysis time gave a CPU time of zero. The run now fails instead.
* The spur of the loop bench's twelve-cycle transistor run read −34.9 dBc at ss_hot and −44 dBc at tt, against
  −53.5 dBc over the last cycles of the forty-cycle run at tt, because the offset still moved by 1 to 2 ps a
  cycle and the linear edge grid left that drift in the tones. The edge times are now fitted by a quadratic grid
  together with the tones in one least-squares solve, and the unit tests hold a 1 ps tone under a 20 ps drift
  to 0.2 dB. The same run then reads −50.2 dBc at ss_hot.
* Tcl's ``string is double`` accepts ``NaN``, and a NaN passes every comparison unseen, so a settling check
  built on it would pass a NaN drift. The supply measurements reject NaN by name, and unit tests hold a NaN
  frequency, shift and window.
* The supply bench first repeated only the run that stopped on a time step too small with the 1 GΩ shunt. The
  shunt alone raised V_REG by 0.11 mV at ss_hot, as much as the 1 % supply step, and band 15 read 0.0072 %/%
  instead of 0.0328 %/%. Both runs of a band now share one shunt.
* The supply bench first stepped through the bands in one run with 3 ns after each change, and at ff_cold its
  two windows of band 8 disagreed by 0.005 %/%, so its settling check failed. Each band now runs from its own
  operating point. A single run with a 0.5 ns supply step was dropped as well, because V_REG settles with a
  time constant of about 5 ns.
* The loop bench failed at every corner in a whole sign-off run made in a folder whose name held capitals
  (commit 22f361c), because ngspice writes the file of ``wrnodev`` under its path in lower case and the settled
  run's node file was never found. The settling run now starts ngspice in its run folder and names the file
  there.
* Once the regulator's reference was filtered, the vco bench's supply-gain run stopped its operating point on a
  time step too small at ss_hot and ff_cold (commit a3b59c9), and at ff_cold it stopped with 1 GΩ as well
  (commit 0e0024f). The vco runs now use the shunt repeat, and ``run::shunted`` and the supply bench step from
  10 GΩ to 1 GΩ and then 100 MΩ (7 nA at most from any node), which converged in a hand run of that deck.
* With sign-off runs and wire-load runs sharing the eight cores, the loop bench ran past its 75 minutes and the
  model bench past 40, so both time-outs were raised to 120 and 60 minutes at the time. These are wall-clock
  limits of the runs, not limits of the specification.
* The wire-load report first read its figures from the summary line that ``signoff sim`` prints, which the tool
  shortens (``and 5 more``), and its table reused the name of the array that held the runs' output. It now
  reads each run's own bench log, under another name.
* The loop runs at twice the wire loads at ss_hot and ff_cold completed but showed as failed in the report,
  because ``signoff sim`` exits 1 when a row is missed (the model agreement there) as well as when the bench
  fails. A run whose output says that the command exited is still voided, and one that only missed a row keeps
  its figures, with a negative margin.
* The first side-by-side model bench queued its runs first come, first served, so the VCO table's second
  run waited a minute for a slot behind the switch-timing fit (tt, commit c9c1e5f). A free slot now goes to
  the task listed first.
* A side-by-side run first had its shell hand over to ngspice with its output sent to the log, which closed
  the pipe that the job queue watches as soon as the run began. The queue then waited inside one job's
  close and saw the others end late, which a unit test with a stand-in ngspice showed as runs starting out
  of rank order. The shell now stays the parent of ngspice.
* The unit test of the job queue's slot order failed once in a whole CI run on a loaded machine (run E), with the
  first two runs of the case in the other order. Those two start together, so their order in the trace is a
  race. The test now takes them as a set and checks the order only from the third run on, which is the slot
  that the rule decides.
* The supply bench at ff_cold with the wire loads doubled stopped on a time step too small even with the
  100 MΩ shunt (commit 1ae64f5), and the loop at doubled loads missed the model agreement at ss_hot (21.6 %) and
  ff_cold (20.4 %). Neither is fixed or analysed yet, and both stand on the pending list.
* The area generator's first draft failed to load, because a brace inside a regular expression's bracket
  expression counts as a brace in a Tcl body. It is escaped now. Its unit tests hold a netlist with a known
  capacitor and fin total, a capital F read as femto, a garbled value and a missing file.
* The divider bench took 17 of its 20 minutes in a whole sign-off run on the loaded machine, so the divider,
  startup, vmid and pd benches were given 30 to 40 minutes at the time. The band sweep drops repeated breakpoint
  samples through ``fit::distinct`` and no longer keeps its own copy of that loop (vco bench at tt unchanged:
  3.823, 9.158 GHz and 10.834 %).
* At a 5 ps step the straight line between samples, on CK or on OSC, placed the supply bench's crossings with an
  error that repeats every few periods as the edges slide along the step grid (±0.02 ps on OSC at band 15,
  ss_hot). Two 2 ns windows then read shifts up to 0.0016 %/% apart against the bench's 0.002 %/% limit, and
  3 ns windows up to 0.0007 %/%. Each crossing is now placed on the cubic through two samples on either side,
  which places OSC's crossings within 0.002 ps, and the windows agree within 0.0002 %/% at every band.
* The first repeat at a finer step in the startup and vmid benches never ran, because the bench looked for the
  stop in ngspice's error message, which names the "incomplete or empty netlist" line instead. Both benches now
  read the stop from the log.
* The unit test of the step repeat first failed as a whole file, because ``run::ngspice`` refuses a log without
  an analysis time and the test deck had no ``rusage``.

2.8 The closed loop
-------------------

The runs are the loop bench at tt, ss_hot and ff_cold through ``signoff sim``, and hand runs of the first driver
with behavioural stand-ins for some or all cells. The stand-ins lived in ``bench/behav``, were never part of the
IP and were removed when the settling run moved to the model's phase-domain oscillator.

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
  point leaves the bias without a start. The idle state of the switch timing and the reset state of the divider
  (sections 1.2 and 1.6) closed it at the three corners. The coreop bench still failed at N = 24 at three of
  the four crossings (section 1.6) until the third V_REG reference. With it the bench converges at N = 20, 24
  and 26 at all four crossings (``signoff sim``, circuits of commit d9164f4).
* At ff_cold the loop locks (0.527 ps over the last eight cycles) but the offset first moves 24 ps further from
  lock over four cycles (512.9 to 537.3 ps), so the preset control voltage is off at that corner, as it was at tt
  before the settled start. The cause was the early S_P of the next item.
* In the first two-run transistor runs at tt (before the switch timing had an idle state) the offset moved
  99 to 131 ps away from lock in the first cycle, and at ff_cold it first moved 2.9 ps away and then fell 185 ps
  over ten cycles, far past lock. The switch timing fired an S_P 0.1 ns after LOOP_EN rose, before any DIV
  edge, and shared the precharged V_RST on C_P onto C_C. VC rose toward V_RST (0.46 to 0.60 V) and VI by 8 to 15 mV,
  so the ring ran 0.7 to 1.4 % fast until the integral path pulled it back. The first DIV edge after the release
  then also met C_P still at V_RST and gave a second such share. This first charge sharing is the cause of the
  24 ps excursion at ff_cold (review finding L2). With the switch timing held idle while LOOP_EN is low, the
  transistor run at tt and ss_hot moves toward lock from its first cycle (by 6.2 and 18.4 ps).
* The VC preset from the three fitted points ran the ring 0.95 % slow at tt, because G_c changes from 0.6 to
  0.9 /V between the fitted control voltages. The settled point now replaces one fitted point, which leaves
  0.03 % at tt.
* The settling run's first DIV edge was not found within the fitted divider latency of 6.4 cycles, because the
  divider stand-in restarts from its own reset state. Its first DIV edge now comes from a run of the stand-ins
  alone over a whole divider cycle.
* The transistor loop settled 21 ps below the lock offset from the detector fit at tt, where C_P was held 7 mV
  above VC at each S_P in lock, so the S_P and S_I switches inject charge that the detector bench does not see.
  At ss_hot the settling run locked 72 ps above the fitted offset. The transistor run is now placed and judged
  by the settling run's final offset, which holds the same detector and switches.
* At ff_cold the operating point of the second settled run (bias, LDO and ring alone at the corrected VC of
  0.3473 V) failed with a time step too small at the bias node NB, after the first at 0.3416 V had converged.
  The second settled run now starts the bias from the node voltages of the first.
* The model in its fixed-control mode holds LOOP_EN high from the start, so its switch timing fired an S_P
  before the first DIV edge and raised VC by 5.7 mV. The comparison starts the model's C_P at VC, which makes
  that share a no-op.

The items below come from the loop bench with one transistor run from lock, through ``signoff sim`` at tt and a
scratch driver of ``bench/lib/core.tcl`` on the fits of ``signoff sim`` runs at the three corners (commits
8f66c35 to c9e3dc4).

* The first transistor run that started in lock drifted by 5.6 ps over its four lock cycles at tt, and the model
  error read 24.7 %. Two settled runs had left the ring 0.054 % fast, because the refitted curve mixes the fitted
  points of a 1 ps sweep with a settled point at 3 ps, and its slope there (0.75 /V) lies well below the ring's
  (0.96 /V). A Newton step on that slope left −0.014 %. The third settled run is now placed on the line through
  the two settled points and leaves 0.001 %, and the lock cycles stay within 0.85 ps.
* The ring's frequency still rose by about 0.005 % every 2 ns 10 ns after a settled run had started, which is the
  floating plates of the band bank. The second and third settled runs now continue from the end of the one
  before, ring included, rather than from the bias alone.
* With the step taken from lock, the model error is 21.72 % at tt and 26.47 % at ff_cold, over the 20 % limit,
  and 8.14 % at ss_hot. The transistor loop corrects faster than the model. Its first correction after the 40 ps
  step is 13.7 ps at tt and 14.3 ps at ff_cold where the model's is 10.0 ps at both, and it undershoots to
  −10.5 and −12.0 ps by the eighth cycle where the model reaches −4.1 and −4.3 ps. The fitted curve of the preset
  band gives G_c = 0.753, 0.813 and 0.722 /V at the preset VC at tt, ss_hot and ff_cold, while the first two
  settled runs give a local slope of 0.96, 0.71 and 0.95 /V. With the model's curve of that band scaled about the
  fitted VC to the settled slope (scratch runs of the model alone, twelve cycles after the step), the model
  error is 11.4, 12.7 and 14.7 %. The cause is therefore the model's G_c at the preset, which comes from the
  oscillator fit's three points 0.11 V apart, and not the transistor run. The same transistor start with the old
  definition (40 ps error at the first comparison, trajectories taken from the settling run's lock offset and
  the model's fitted one) gives 18.56 % at tt. The fit now measures four points a band and the curve is their
  cubic (section 3.1), and the model error is 9.44, 10.99 and 14.52 % at tt, ss_hot and ff_cold.
* At ss_hot the transistor run's offset fell by 1.4 ps a cycle over its four lock cycles (4.1 ps in all), and
  after the step it settles near 510 ps, about 10 ps below the 524.3 ps at which it was placed. The settling
  run's lock offset is moved by 15.8 ps to the transistor run's VC there, 9.2 mV above the fitted VC, because the
  fitted curve runs 0.65 % fast of the settled ring at ss_hot (0.20 % at tt and 0.66 % at ff_cold, where the lock
  cycles stay within 0.81 ps). The spur over those cycles agrees with the Hann-windowed transform within 0.5 dB.
  The items below follow it up.

The items below come from the loop bench with the spur in lock, through ``signoff sim`` at the three corners
(commits b675365 to 58e7eb6), and scratch decks of its transistor run.

* In run G the four lock cycles were not in lock. Their offsets moved by 1.4 ps at tt and 4.0 ps at ss_hot, VI
  fell by 0.04 to 0.05 mV a cycle, and VC sat 1.5 to 4.7 mV under VI through each S_P window. That correction
  of a misplaced start set the spur (−44.9 dBc at tt, VC at f_REF 456 µV), and the spectrum read 2.46 and
  3.66 dB below the edges at tt and ss_hot. The settled runs had driven VC from a stiff source, which leaves out
  the ring's coupling to VC through S_I (0.015 % at tt), and they now hold VC through terlok_slf. That alone left
  the drift (2.5 ps at tt and 4.6 ps at ss_hot, commit b675365). The settling run's switch timing and VC come
  from the phase-domain oscillator, so its lock offset missed the transistors' by 2.6 ps at tt and 8 ps at
  ss_hot. An offset probe now measures VP − VI at the first share (section 1.5), which held tt within 0.43 ps.
* The first offset probe placed its REF edge from the first DIV edge predicted by the fitted latency. The
  transistors' first DIV comes 72 ps later at tt, because the CK phase at the release adds part of a cycle, so
  the probe measured VP 72 ps from lock. The probe now follows the run that finds the first DIV edge.
* The probe first took its offset with the library's offset measure, which needs two REF edges, and the bench
  stopped at every corner. The offset of its single REF edge is now taken directly and checked to lie within
  half a period.
* At ss_hot the offset still rises by 0.65, 0.54 and 0.33 ps a cycle towards about 517 ps (1.521 ps over the
  four cycles, commit 7c6caec), while V_RST at the end of each precharge falls from 0.59917 to 0.59758 V. V_RST
  is preset to the settling run's loaded mean, recovers by 1.0 mV while S_R is held on before the release and
  falls back on its 100 pF once the precharges resume, and each millivolt moves the lock offset by about 1.8 ps.
  Moving the preset so that V_RST at the first DIV edge matched the settling run's level at its last DIV edge
  (0.59659 V in place of 0.59817 V) made it worse, with a drift of 2.1 ps, a spectrum spur of −47.5 dBc against
  −56.1 dBc from the edges and a model error of 11.28 % (commit 6ab1ba4), because the two levels are read at
  different points of V_RST's recovery. It was reverted. At ff_cold the spread is 0.702 ps, all of it in the
  first cycle (391.68 ps, then 392.39, 392.27 and 392.17 ps, commit 58e7eb6). The spread is a project row
  (spur_run_in_lock, 0.5 ps) rather than a stop of the bench, so the power, spur and model figures still print.
  This is open.
* The first scratch deck that fed the ring's VC from a buffered copy of C_C's node started that node at 0 V,
  which pulled VI 4.7 mV low and left the ring 0.29 % slow. The node is now started at VI's preset.

* A second start of the transistor run (branch commit e7d7087, not taken) released it inside a precharge, with
  the V_RST regulator, the detector's nodes and VP started from the settling run's node voltages at the same time
  before S_R falls. V_RST then held within 0.009 mV at tt and 0.04 mV at ss_hot over the four lock cycles, against
  1.5 mV before, but the offset still rose through them (497.54 to 498.19 ps at tt, 519.89 to 521.10 ps at
  ss_hot), so the spread was 0.647 ps at tt and 1.202 ps at ss_hot, and the method gap at tt rose to 1.94 dB. The
  probe places lock where VP equals VI before the share, while VC lies about 0.44 mV under VI there because of the
  ring's coupling, so the transistor run's lock lies about 2.1 ps later than the probe gives at ss_hot (a scratch
  run with every REF edge 2.5 ps later settled to a spread of 0.45 ps near 521.9 ps). A probe that finds the
  offset where VI stops changing over a cycle is the next step. It is not built, and spur_run_in_lock stays open.

2.9 terlok_ctrl and its benches
-------------------------------

The runs are the logic and reset benches by hand and through ``signoff sim``, the unit tests and scratch runs of
the flow bench.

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
* A global routing layer adjustment given on the flow's make command line changed nothing, because the flow
  sets the adjustment in the floorplan step and the database carries it. Such a setting has to go in from the
  floorplan on.
* The first flow run with ``-no_pin_access`` gave a database with another hash than the stock arguments. The
  DEF, SPEF and netlist written from it were identical, and the hash differs only in the stored access points.
* At N = 20 and ff_cold band 0 runs 4.995 GHz at V_MID, 0.1 % under the target, so every step of the first
  search read fast and a fifth window measured band 0. LOCK rose 3.04 µs after the reset against 3 µs. The
  logic bench run on the first search (its new testbench around the RTL of commit 5683369) failed 8 checks in
  four cases: every all-fast search closed the loop after 712 cycles, and the three cases of band 0 at N = 20
  locked 3.05 µs after the reset, over 2.7 µs. The search now ends after four windows at every outcome
  (section 1.7).
* The first bound on the loop closing in the search sweep (575 REF cycles) left out the two cycles of the reset
  synchronizer and the two edges that register and sample loop_en, and every target read 578. The bound is now
  578 cycles.
* Two unit tests of ``design::searched_band`` expected band 8 for a target just under band 8 and for one just
  over band 7. The search now takes band 7 there by design, so the tests expect band 7, with two more that name
  the case, and a sweep over all 17 outcomes checks four windows each.

2.10 Loop model and block fits
------------------------------

The first co-simulation of the controller left every output at its reset value or unknown, because the d_cosim
shim takes the bits of a vector most significant first and they had been listed least significant first. The
vectors are now listed from the top bit down.

The detector fit deck failed its operating point at tt (singular matrix at the detector's dummy gates and the
filter's switch complements), although the detector bench with pulse sources converges. The fit deck carries a
shunt of 1 Gohm on every node (``rshunt=1e9``), as the switch timing bench does.

The startup fit first ran the bias, regulator and ring for 90 ns and took 196 s of CPU at tt, half of the fit
budget. It was cut to 44 ns after EN, which is long enough for VRING (at most 27 ns) but not for V_RST: at ss_hot
it read 0.560 V against 0.610 V settled, which would have moved the model's lock offset by about 90 ps. V_RST and
V_MID now come from a run of the bias block alone for 160 ns, which fails unless both have moved by less than
1 mV over its last 30 ns (120 s of CPU at ss_hot).

The first cold start with two monitor windows wrote every DIV sample (6.4 million points over 12.9 µs), and
``wrdata`` of an edge vector collected by ``meas`` crashed ngspice. The edges between 2 and 4.5 µs are now
printed one by one by ``meas`` into a file, and the step limit went from 2 ps to 5 ps, which cut the run from
about 12 to 5 minutes of CPU.

The wrapper's first comment began with the word Verilator, which Verilator reads as a directive
(BADVLTPRAGMA), and ``vlnggen`` names its library after the first ``.v`` file, so a call with only ``.sv``
files wrote a hidden ``.so``. The comment was reworded, and the build copies the wrapper under a ``.v`` name.

At ss_hot and ff_cold the band search ended one band below the table's choice, on band 13 (5.976 GHz at V_MID,
0.4 % under the target) and band 5 (5.988 GHz, 0.2 % under). Both lie inside the 0.8 % resolution of the
128-cycle count, so the search can end on a band slightly slow at V_MID rather than on the fast side. The loop
locked from both, and the slow-start run starts one band below the band that the search chose, not the table's.

* In the first sign-off run with the new bias reference the bias fit, which started with EN low, failed its
  operating point at ff_cold, and the model and loop benches stopped there. The bias fit now starts from 0 V
  with EN rising, as the startup bench does.
* The oscillator fit's band sweep then stopped at ff_cold on a time step too small at one band change with the
  10 GΩ shunt, and went through with 1 GΩ. With 1 GΩ the sweep's operating point failed at ss_hot in the next
  sign-off run. The fit now runs the sweep with 10 GΩ and repeats a stopped sweep once with 1 GΩ, and the log
  says so.
* At ss_hot the model's response to the 39 ps phase step of the transistor run differed from the
  transistors' by 25.6 % of the step (sign-off run A), against 16.0 % at tt and 13.4 % at ff_cold. The
  transistor loop took about 5 ps a cycle in its first cycles where the model took 10.8 ps. Its traces showed
  the cause: the transistor run started V_RST at its unloaded fit (0.607 V), and the precharge of C_P, about
  80 µA, pulled it down by 10 mV onto its 100 pF over the first five cycles. Each millivolt lost from V_RST
  moves the lock point by 1.8 ps, so the first corrections answered an error some 15 ps smaller than the one
  placed. The settling run holds the same detector and bias, so the transistor run now starts from the V_RST
  of its last cycle (0.597 V at ss_hot). The first ss_hot correction is then 8.4 ps, and the model error is
  9.5 % at ss_hot and 12.6 % at tt (loop bench by ``signoff sim`` at commit 06af616).
* With that start the loop bench first failed at every corner, because the loaded V_RST was averaged over a
  window that ended at the requested stop time, a little past the last written point. The window now ends at
  the last point of the data.
* At ff_cold the first settled run of the bias, regulator and ring then failed its operating point with the
  10 GΩ shunt (time step too small at the bias's start-up node), once the fitted preset moved to band 5. The
  loop decks now repeat a run stopped on a time step with 1 GΩ, as the oscillator fit and the clkbuf bench do.
* The startup fit took VRING as the mean of the last 8 ns of a 45 ns run. At ss with −40 C, where VRING takes
  about 50 ns, it read 0.19 V, and the settled run of the long lock case at that crossing, preset from it,
  found the ring 3.6 % slow and no VC that reached the target. The fit now runs twice as long, up to 180 ns,
  while VRING still moves by more than 2 mV over its last 8 ns.

The items below come from the model bench and scratch decks of it at tt, ss_hot and ff_cold while the fits and
the loop model moved to coarser steps (commits c88d0f7 to 725e86e).

* Before the step bounds the phase node of terlok_osc started at 0 V, where the outputs sit at the DIV edge, and
  RST pulled it through S_P to the hold point in the first picoseconds. That shared C_P onto C_C by an amount
  that depended on the first time steps (0.15 mV to 11 mV on VC). The node now starts on the hold point.
* A bound on every step (0.5 ps with a 20 ps maximum) first gave trajectories 1 ps off a 0.5 ps run. When the
  bound equals the step, ngspice never raises the integration order back to 2 after a breakpoint, so the run
  stayed on backward Euler. The bounds now hold only near edges, and the order recovers between them.
* With only the DIV rise bounded, the bandwidth came out 5 % low at a 100 ps maximum step, because the filter
  switches turn on within a picosecond and a long step across their edges shares the wrong charge. Their edges
  are bounded at 3 ps.
* The co-simulated cold start took 316 s of analysis time with the step bound, little less than before, because
  ngspice sets trtol to 1 in a deck with XSPICE devices and overrides ``.option trtol``. ``set xtrtol=7`` in the
  control block keeps the default.
* The ring supply's run at 20 ps and 50 ps stopped on a time step too small once the ring started. At ff_cold the
  10 ps run also stopped, before EN rose, and went through at 5 ps, so the fit repeats such a run at half the
  step.
* The ring supply's run first stopped itself with ``stop when`` once VRING crossed its level, but ngspice then
  prints "doAnalyses: pause requested", which the run library treats as a failed simulation. The run's length
  comes from the bias run instead.
* With the noise sources' kicks every second cycle the edge-delay measurement failed, because the last kick of
  the sweep and the first of the linearity check then lie 0.15 of a period apart, with one edge between two
  kicks. The spacing stays at three cycles.

The items below come from the model bench with cold starts at N = 20, 24 and 26 (commits 7841e04 to 177d15f).

* The first run with the new cold starts stopped at N = 20 at every corner. The DIV edge list of a run that ends
  3.42 µs after the reset also ended there, and the last search of the list for a later DIV rise found none. The
  list now ends 20 ns before the run.
* The first run at ss with −40 C stopped at N = 26. The lock timeout reopened the loop and held the divider for
  a new search, and the offset list then met a REF edge with no DIV edge within half a period. The offsets and
  the band reading now end where LOOP_EN first falls after it rose, and the missing lock reads as a lock time at
  the end of the run.
* The second run there stopped on the LKW margin at N = 26, because band 12, one step fast, runs 6.52 GHz at
  V_C = 0.25 V and its curve does not come down to 6.5 GHz within the control range widened by 0.2 V. The margin
  is now left unmeasured with its reason.
* With the model's C_C at the netlist's 20 fF, the model error was 9.44, 10.99 and 14.52 % at tt, ss_hot and
  ff_cold (run G), with 0.5 % to spare at ff_cold, because the ring's gate load on VC (5.5 to 7.3 fF) gave the
  transistors' integral share more capacitance than the model's. With that load in C_C (section 1.8) and the
  settled preset of section 1.5 but no offset probe it was 3.74 % at tt and 7.05 % at ss_hot (commit b675365),
  and with the probe 1.14, 6.37 and 3.67 % (commit 7c6caec, 58e7eb6 at ff_cold).

* The cold starts' DIV edges came from meas, which keeps seven digits, so at 2 to 4.5 µs every edge was rounded
  to a whole picosecond and the lock error read 0 ps at every N and corner. Each edge is now measured as its delay
  from the search start and added to it (section 1.8). The first version of that change took the start from the
  vector, which ngspice expands to six digits, and at tt the lock error read 9.705 ps and the settling time
  3.38 µs at N = 20 from the rounding alone. The start now goes through one string for both the meas and the
  sum, and a unit test finds the edges of a pulse to within 2 fs. With the finer edges the settling times at tt
  moved from 2.538, 2.474 and 2.546 µs to 2.454, 2.446 and 2.474 µs at N = 24, 20 and 26 (model bench at commit
  8e21569), and the lock error reads 0.000 ps, the model's own settled value.

2.11 Corner crossings and the detector gain
-------------------------------------------

The forty-cycle lock on transistors (``make lock-full``, ``doc/lock_full.rst``) and the model bench were run at
the two crossings besides the three corners. The loop settles at all five, but the detector gain follows IB_PD, which
the bias block mirrors from its beta-multiplier core. That current rises with temperature and falls with the
resistors, and C_P follows the capacitors, so K_PD = IB_PD / C_P holds within 5 % at the three corners, where
temperature and the passives cancel, and not at the crossings. The fitted gain is 0.33 mV/ps at ss with −40 C,
0.56 to 0.59 mV/ps at the corners and about 1.0 mV/ps at ff with 125 C and 0.665 V.

The figures that follow are schematic runs by ``signoff sim``: the forty-cycle runs at commit 3c7de3d (894e043
for ff with 125 C), the model bench at 7728f38 and the swctl bench of ``make crossings`` at 5ee6063. The circuits
are the same in all of them.

* At ss with −40 C the loop locks with REF 849 ps after DIV, because the precharged C_P must droop by
  V_RST − VC at the lower gain. LKW ends 844 ps after DIV there (swctl bench at that crossing), so the model
  bench's cold start never raises LOCK, and CAL_FAIL rises at 6.54 µs. The loop is
  also 40 % slower (model bandwidth 9.7 to 10.3 MHz), and the forty-cycle run ends with a lock error of 1.09 ps
  where the corners give 0.15 to 0.53 ps. This is open. The cause is the detector current's temperature
  coefficient, so the fix belongs there (a current that holds over temperature, or one set against REF by a
  switched capacitor) rather than in a wider LKW, which would let a larger slip pass as lock.
* At ff with 125 C and 0.665 V the loop locks with REF 270 ps after DIV, the model bandwidth is 23.2 MHz against
  the limit of 25 MHz, and the cold start locks in 2.51 µs.
* The clkbuf bench's operating point at ff_cold with the passives at +15 % converged once the bench repeated a
  time-step stop with the 1 GΩ shunt.
* The vmid bench met both its rows at the crossings, but signoff did not judge the VRING excursion of 0.02 mV
  against its 1 mV limit, reading so small a figure as a unit slip. The bench now declares that figure as
  printed in mV.
* The first partial rerun of ``make lock-full`` wrote each case's commit record into the case's output folder
  before starting ``signoff sim``, which refused a folder holding files it had not written, so both cases
  ended at once with no figures. The record now sits beside the folder.

The crossings were run again on the detector's unit arrays and the seventh-cycle LKW (pd bench at commit 8541763,
swctl bench at 79d3b6a and f53faee, model bench at ae70980 and 177d15f, schematic except the model). The figures
are listed below, with θ_SO at V_C = 0.25 V from the pd bench's gain, zero offset and V_RST.

=================================  ============  ===========  =========  ==============  ===============
case                               K_PD (mV/ps)  θ_0 (ps)     V_RST (V)  θ_SO at 0.25 V  end of LKW at
                                                                         (ps)            N = 26 (ps)
=================================  ============  ===========  =========  ==============  ===============
ss, −40 C, 0.665 V (rscale 1.15)   0.3488        −5.1         0.6479     1135.7          1083.9
ss_hot                             0.5789        −4.5                                    1085.2
ff_cold                            0.6303        −7.3                                    1075.0
ff, 125 C, 0.665 V (rscale 0.85)   1.0336        −6.1         0.5584     292.3           1074.5
=================================  ============  ===========  =========  ==============  ===============

* At ss with −40 C LOCK rose 2.5065 µs after the reset at N = 20 (band 4) and 2.5865 µs at N = 24 (band 9, DIV
  leading by 814 ps), but never at N = 26 (model bench, commit 177d15f). There the search chose band 11, the loop
  slipped (3,372 ps of spread over eight cycles), the lock timeout opened the loop at 3.35 µs and lock_time_us
  read 3.4 µs, the end of the run. The bandwidth was 12.49, 12.47 and 11.84 MHz at N = 20, 24 and 26. With the
  passives held, K_PD rises by a factor of 1.66 from −40 to 125 C at ss and 1.64 at ff, about +0.31 %/K. The
  lock offset at the fitted floor of V_C lies 52 ps past the end of LKW, and at V_C = 0.30 V (992 ps) the margin
  is 92 ps, so a later LKW cannot by itself give 100 ps wherever a band one step fast may put V_C. This is open.
* At ff with 125 C and 0.665 V the bandwidth was 25.518, 25.742 and 25.198 MHz at N = 20, 24 and 26 against
  25 MHz (model bench, commit ae70980). Lock came within 2.5225 µs and the least LKW margin was 399.4 ps. G_c at
  the lock point is 0.904 to 0.917 /V there against 0.916 to 0.948 /V at ff_cold with the same passives, but
  K_PD is 0.802 mV/ps against 0.625 mV/ps, 28 % higher, and the bandwidth is 27 % higher. LKW starts 39.8 ps
  after DIV at N = 26 there, ahead of the smallest lock offset of 79 ps. This is open.
* Both cases come from the detector current's temperature coefficient. K_PD = 32·I_B/C_P holds at the three
  corners only because the rise of the beta multiplier's current with temperature cancels its fall with rscale,
  while C_P follows cscale. A share of a current that falls with temperature would cancel the +0.31 %/K but
  leave K_PD following 1/(rscale·cscale), about −24 % at ss_hot and +38 % at ff_cold, so the corner rows would
  fail instead (an estimate). A switched-capacitor reference, I_B = C_B·V_REF·f_REF, gives
  K_PD = 32·C_B·V_REF·f_REF/C_P, independent of temperature, rscale and cscale. It needs a DC state, since REF
  stands still at an operating point, so its code would be fixed by a switched-capacitor comparison during the
  128 ns start-up wait and then held, and benches would preset it as they preset BAND. A six-bit code in equal
  ratios from ×0.5 to ×2 steps by 2.2 %. It is not built.

2.12 Threshold mismatch and the mismatch bench
----------------------------------------------

The runs are the mismatch bench at tt (commit d28df3c) and scratch decks of its first draws.

* A seed option placed after the corner header was ignored. ngspice takes the first ``seed`` option of a deck and
  only warns about later ones, so every draw would have used the header's seed 1. The bench now places its seed
  option ahead of the header, and two runs give identical figures for the same seed.
* The operating points of several draws stop on a time step too small with the 10 GΩ shunt (seeds 1, 4, 6 and
  8) and converge with 1 GΩ. The bench repeats such a run with 1 GΩ, as the oscillator fit does.
* Over eight draws of 20 mV per device, V_REG ranged from 0.25 to 0.69 V against 0.55 V without mismatch, and
  VRING followed it from 0.29 to 0.64 V. The band range moved from 3.85 to 9.22 GHz (seed 1) down to 0.99 to
  2.42 GHz (seed 4), so the highest band reached 6.5 GHz in only three draws, and two draws (seeds 5 and 7) ran
  near 1 GHz and could not be measured in the bench's windows. Drawn one group at a time (scratch decks at seeds
  2, 4 and 5), the bias block alone reproduces the shift, while the regulator's draw moves VRING by 3 to 13 mV
  and the ring's by less than 1 mV. Inside the bias block, the reference chain of V_X alone moved V_REG by −268,
  −159 and −53 mV, the V_REG amplifier alone by +77, −69 and −272 mV and the beta multiplier alone by −19, −30
  and −69 mV. V_X is a sum of threshold differences, so its own spread is at least 40 mV, and the divider
  multiplies it and the amplifier's offset by 2.15. The chain also runs from V_REG, so a low V_REG starves it
  further. This is open.
* A second reference was tried in a scratch copy of the bias block: V_REG as the gate-source voltage of one
  2-fin lvt device near its zero-drift current, fed from VDD through 10 kΩ, divided up by 1.2, with a PMOS
  second stage driving the pass gate, and the threshold-difference chain and its amplifier removed. Over the
  same eight seeds V_REG held within −36 and +30 mV of 0.550 V, and the mismatch bench met its three rows
  (f_low 4.49 GHz, f_high 8.25 GHz, least overlap 8.70 %). It was not taken into the design, because the supply
  bench gave 0.180 %/% at ss_hot against 0.064 before (the second stage's current follows VDD), V_REG spread to
  0.51 to 0.58 V over the corners and crossings against 0.539 to 0.562 V, and terlok_ldo's own offset still
  moved VRING by −71 to +95 mV from V_REG. The loop, model and vmid benches were not run on it. A load of the
  second stage that does not follow VDD and a lower-offset amplifier in terlok_ldo are the next steps.
* A third reference (mismatch bench at tt, commit a64f90b) met the three rows: f_low 4.27 GHz, f_high
  8.59 GHz and least overlap 7.79 % over the eight draws, with VRING between 0.526 and 0.613 V. V_REG is
  V_GS of six 1-fin lvt units (NQ) at 5.3 µA/fin times 20k/12.32k. NQ's current is NQP's V_SG across 10 kΩ,
  and NQP is loaded by a mirror of the core (9.6 µA) instead of a resistor, so its current no longer follows
  VDD. The supply bench gave 0.039 %/% at ss_hot (commit 699f668), against 0.180 %/% for the second attempt
  and 0.064 %/% for the reference of threshold differences. At 5.3 µA/fin V_GS drifts by −0.31 mV/K, which
  cancels the shift of the ss and ff cards and of rscale at ss_hot and ff_cold, so V_REG stays within 0.5 mV
  of the earlier reference at the three corners (startup bench) and the vco bench's band-8 frequency within
  0.14 %. At the crossings it does not cancel: V_REG is 0.594 V at ss with −40 C and 0.665 V and 0.501 V at
  ff with 125 C and 0.665 V (scratch deck), against 0.551 and 0.556 V before.
* Mismatch is drawn per instance, so the devices that set V_REG and VRING are drawn as unit arrays with
  their fins unchanged: NQ, NQP and its load, the beta multiplier and terlok_ldo's input pair and loads.
  Linearised over 20 mV steps of single devices (scratch deck), σ(V_REG) was 196 mV for the reference of
  threshold differences and 29.6 mV for the new reference before the arrays, of which the beta multiplier
  gave 22 mV through NQP's load. Sixteen seeded draws of bias and LDO gave σ(V_REG) = 27.5 mV and
  σ(VRING) = 31.5 mV, against 180 mV for V_REG before.
* The second reference's divider had its feedback tap above V_MID's tap. At 5.3 µA/fin NQ's V_GS is 0.34 V,
  below that tap (0.36 V), so the order of the taps was swapped, and the capacitor across the middle resistor
  (0.78 kΩ, which would have needed 26 pF for an equal time constant) became one from V_MID's tap to VSS.
* The first vco runs on the third reference kept the 300 kΩ tap current of the supply-gain run, scaled to
  180 kΩ, which stepped VRING by 15.8 mV instead of about 20 mV and read G_s 3.8 % low at tt. With 140 kΩ
  the step is 20.2 mV, and G_s agrees with the earlier reference within 0.1 %.
* ``signoff sim --at temp=125,vdd=0.665`` is read as a sweep of temp and stops at once. Each setting needs its
  own ``--at``, as in ``make crossings``.

2.13 Noise sources and budget
-----------------------------

The runs are the noise sources through a bench of their own (``noisesrc``) and the model bench at tt.

* The first estimate was 25.1 ps at tt against the 4 ps limit (model bench, commit 38aeeaa). VRING noise of
  136 nV/√Hz through G_s = 2.61 /V gave 24.3 ps and the detector 6.1 ps, almost all of it the I_PD sink's current
  noise. Both came from the bias core. The regulator's reference and V_RST's reference are now filtered, and so
  is the sink's gate (sections 1.1, 1.3 and 1.4).
* The first reference deck's operating point failed with the regulator's 0 V ammeter written one way round, and
  converged with it reversed. That deck now runs through ``run::shunted`` as well.
* The first ``.noise`` deck stopped on "ac input not found". The input source of a ``.noise`` needs an ``ac 1``
  value.
* The window of the reference run ended at the requested stop time, a rounding past the last written point,
  and the average refused it. The window now ends at the last point of the data.
* The detector's delay list was shadowed by the list of kick delays in the same procedure, and the K_PD run ran
  28 cycles without REF edges until the line fit failed. The list has its own name now.
* The noise library sourced ``bench/lib/run.tcl`` again, which cleared the CPU count, so the model bench printed
  591 s and left out the fits. The entry script now loads every library before the first run.
* With the cubic ring curve the model bench at ff_cold stopped in the noise deck of the bias, regulator and
  detector sink, whose operating point failed at the bias node NR (gmin and source stepping failed) for a ring
  load of 1325.73 Ω, while 1300 and 1350 Ω converged. The deck now takes the shared shunt through
  ``run::shunted`` (10 GΩ first), and its three spectra moved by less than 0.01 % at 1300 Ω (scratch runs of
  the filled deck, commit 72c28af).

2.14 Bench run time
-------------------

The runs are the detector, switch-timing, divider, startup and vmid benches and scratch decks of them at tt,
ss_hot and ff_cold while their steps were made coarser (section 3).

* At steps a little coarser than those chosen, single runs stopped on a time step too small, with Newton failing
  down to a step of 1e-23 s. Each stop came at one point of one run and moved with the step, so every bench
  whose step was made coarser repeats a run that stops so once at a finer step and says so in its log
  (sections 3.2 and 3.3).
* The startup run stopped on a time step too small at 10 ps at tt (at 29 ns), at 8 ps at ff_cold as the ring
  started (12.7 ns) and at 6 ps at ff_cold 64 ns into the run. The vmid run at 6 ps stopped at ff_cold at 22 ns.
  After such a stop every node voltage reads NaN, as a node file written at the stop of the vmid deck shows, so a
  smaller step from the last point cannot recover. The trouble node named is one of those driven through 200 Ω
  (EN, BAND0, MC). Other values of trtol, reltol, gmin or itl4, a shunt on every node and Gear integration did
  not carry a 10 ps run, and a damped trapezoidal rule did not carry 8 ps. Both benches step at 5 ps and repeat
  a stopped run at 2.5 ps.

3 Sign-off run time
===================

The whole sign-off must finish within 80 minutes of wall time on a CI machine with two cores, and a whole run of
the design before this work used 12.8 CPU-hours (TERLOK architecture, section 8.1). Every bench keeps its rows and its corners, and no limit or gate
changed. The maximum time step is matched to each block. Where 6 GHz edges are simulated it is about 30 points a
period of the fastest edge, and where none is (bias, references, the regulator alone) it is tens of picoseconds.
Windows are measured from settled states rather than after long waits, and runs end once the last figure has
been read. A bench runs one ngspice at a time unless TERLOK_SLOTS sets more, capped at the cores of its CPU
affinity (``bench/lib/cpu.tcl``), and every bench prints cpu_s, the kernel's CPU time of the bench and its
children, and analysis_s, the sum of ngspice's analysis times.

Every figure that moved is held to a tolerance against the bench before the change, stated with its reason in
the subsection of its bench. The runs before the change are at commit 1ab3f44 unless named otherwise. All CPU
times were measured on a machine of eight cores shared with other simulations, which stretches CPU time by 1.3
to 2.6 times, so each subsection gives the load and, where it was measured, a factor against an unloaded
core. All figures of this section come from schematic simulations, except those of the loop model and the jitter
estimates.

3.1 Design facts and bench folders
----------------------------------

The design facts that several benches use are kept once, in ``bench/lib/design.tcl``: the reference frequency,
the divide ratios and their select code, the band code and its four bits, the control range that the fits span,
the switch timing in VCO cycles, the shunt values that decks without a DC path try in turn, the band that the
controller's binary search leaves and the lock offset from the detector's fit. The Verilog-A oscillator of the
model carries the same tuning curve, and a unit test (``tests/unit/osc_curve.test.tcl``) runs the compiled
module with VC frozen at nine settings of three bands, from 0.20 to 0.55 V so that both sides of the fitted span
are included, against the Tcl curve within 0.01 %. ``model/``
holds only models (the Verilog-A oscillator and detector, the loop deck, the co-simulation wrapper and the noise
budget's equations), and the scripts that run them are benches. The logistic bench clock of the switch-timing and divider decks is one include,
``bench/lib/clock.spice``, and every bench that repeats a run stopped on a time step too small at a finer step
does it through one helper (``op::stepped``), which repeats only a transient that stopped after its operating
point.

Each block's benches have a folder under ``bench/`` with their driver, decks and the measures that only they use:
``vco/`` (vco, mismatch and supply, which share the ring deck family), ``bias/`` (startup and vmid), ``pd/``
(pd and pdbias), ``swctl/``, ``divider/``, ``clkbuf/``, ``loop/`` (loop, coreop and lock_full, which share the
core's presets), ``model/``, ``noise/``, ``logic/`` (logic and reset) and ``flow/``. The fits, the decks they
run and the measurement, run and noise libraries that several benches use are in ``bench/lib/``.

The oscillator fit used to measure every band at VC = 0.25, 0.36 and 0.47 V and took ln f as the quadratic
through those points. The ring's tuning gain G_c = d ln f/dVC is bell-shaped. Band 9 at tt, measured at 2 ps
with VC held 1.5 ns a point, gave G_c = 0.37, 0.52, 0.68, 0.83, 0.92, 0.95, 0.94, 0.88, 0.79, 0.67, 0.56 and
0.47 /V at VC = 0.25 to 0.47 V in steps of 20 mV. The quadratic gives about 0.75 /V at 0.36 V, 27 % low where
the loop locks, and about 0.76 /V at the ends, up to twice too high. The model's loop gain was therefore too low
at the lock point, and the loop bench's comparison of the model with the transistor run missed its 20 % at tt
and ff_cold. The fit now measures four evenly spaced points a band (0.25, 0.3233, 0.3967 and 0.47 V), and every
user takes ln f as the cubic through them, continued beyond the end points along the end tangents so that value
and slope are continuous. On band 9 at tt the cubic is within 5.3 % of the measured G_c from 0.27 to 0.45 V and
within 0.15 % in ln f. Five points gave 4.6 % and seven 1.2 %, which is more than the model's agreement needs
for the cost of the band sweep. The loop bench prints the fitted G_c at its preset beside the G_c between its two
settled runs (0.812 and 0.841 /V at tt), and the model bench prints G_c at the lock point of each N.

The cubic corrects the model's loop gain, so the model bench's bandwidth rises by 16 to 27 %. The figures
before and after are listed below (``signoff sim`` of the loop and model benches, before at commit 3df5ea9 and
after at commit 99014bd, with the model bench at ff_cold at commit 72c28af, whose noise deck takes the shared
shunt). The bandwidth and jitter come from the model, the jitter is an estimate, and the loop figures come from
the schematic with the model's comparison.

==================================  ========================  ========================
figure                              before                    after
==================================  ========================  ========================
model against transistors (%)       21.72 / 8.14 / 26.47      9.44 / 10.99 / 14.52
loop bandwidth, largest of N (MHz)  15.93 / 16.47 / 16.03     19.47 / 18.44 / 20.44
cold start to lock flag (µs)        2.5145 / 2.5065 / 2.5185  2.5065 / 2.5545 / 2.5265
cold start to settled (µs)          2.542 / 2.490 / 2.518     2.546 / 2.634 / 2.486
searched band at N = 24             9 / 13 / 5                9 / 14 / 5
jitter estimate (ps)                2.406 / 2.855 / 2.035     2.192 / 2.985 / 1.829
first phase error (ps)              46.05 / 60.85 / 45.67     46.14 / 60.67 / 45.51
lock error (ps)                     0.120 / 0.654 / 0.236     0.047 / 0.651 / 0.087
power in lock (mW)                  1.016 / 0.963 / 1.135     1.003 / 0.962 / 1.135
reference spur in lock (dBc)        −42.2 / −39.9 / −41.9     −44.9 / −39.9 / −42.5
==================================  ========================  ========================

Each cell gives tt / ss_hot / ff_cold. The figures of the transistor run move because the preset that the fit
computes changes with the curve, and those of the model because its loop gain does. The model's G_c at the lock
point is 0.94 to 0.96 /V at tt (N = 20, 24 and 26), near the peak of the measured curve, against about 0.75 /V
before. At ss_hot the searched band at N = 24 is 14 again. The search's decision at band 13 there lies within a
fraction of a percent of the target, so the band flips with any change of the fitted curve. The loop bench's
model error is now within 15 % at every corner, with 0.5 % to spare at ff_cold.

3.2 Detector, switch-timing and divider benches
-----------------------------------------------

The detector (pd), switch-timing (swctl) and divider benches ran every transient at a fixed 1 ps step. Each now
takes its step from what it measures and no longer simulates stretches that no figure reads. Every case that a
row names is kept. The core operating-point bench (coreop) has no transient and is unchanged.

Every fast edge of the detector bench follows a source edge, and no clock at the VCO rate runs in it, so its
step is left to the error control with ``reltol=1e-4`` and ``trtol=1`` (ten and seven times tighter than the
defaults) under a ceiling of 30 ps. VP at the end of each window lands within 0.15 mV of the 1 ps run with about
a tenth of the Newton iterations. REF never reaches the idle timer, and the five lead runs gave the same timer
within 0.06 ps at tt, so only the run at the first lead (600 ps) keeps its last precharge for 12 ns to time it.
The other four end 0.2 ns after the second share. All five leads and all twenty offsets of the transfer are kept.

The switch-timing and divider benches are clocked at 5 to 7.5 GHz, where the error control does not hold
(section 2.3), so they keep a fixed step. Their clock is a B source that crosses half the supply where the pulse
did, with a logistic edge of the same 10 to 90 % time (13.6 ps for the 17 ps edge) and no corners, written as
three ``.func`` lines in each deck. A pulse has four breakpoints a cycle, and after each one the step restarts at
a tenth of its size, which added a third to the time points of a divider run at 5 ps. The clock starts one
period late, so CK is exactly 0 V at the operating point. In the divider deck its first level is a DC source in
series, so the operating point sees CK as it saw the pulse.

The switch-timing bench steps at 5 ps, 31 to 40 points a VCO cycle. Its operating point holds RST high, which
leaves the counter in state 5, so RST is released at the third CK edge instead of the sixteenth. The first DIV
edge still comes 7.37, 7.44 and 7.48 VCO cycles after the release at N = 20, 24 and 26 at tt (7.36, 7.44 and
7.47 before). The run ends 2N + 12 VCO cycles after the release instead of 2N + 16, about five cycles after the
third DIV edge.

The divider bench steps at a 30th of the VCO period (5.6 ps at 6 GHz, 4.4 ps at 7.5 GHz). A cold run lasts for
its recovery window, counted in CK2 cycles of three VCO cycles, then four DIV intervals of N cycles and two
cycles of margin, where it took 20 CK2 cycles and six intervals before. A start from 0 V first gets six CK2
cycles and is repeated with the twelve that the row allows only when it has not settled within six. In a scratch
copy with a first window of one cycle at N = 24 and ff_cold the repeat ran and gave recover_cycles 4 and
recover_ref 0.27, as the 1 ps run did. The wrong-state run starts eleven CK2 cycles from the count and gets
twelve at once. The reset runs end 12 + 4N VCO cycles after the release instead of 12 + 5N. The cases are
unchanged: N = 20, 24 and 26 at 6 GHz and N = 20 and 26 at 7.5 GHz from 0 V, the wrong state at N = 24, and the
reset with CK held high and low.

A run of these benches that stops on a time step too small is repeated once at a finer step (10 ps for the
detector, 2.5 ps for the switch timing, a 60th of the period for the divider), under its name with ``_fine``
added and with a line in the log. A failed operating point, any other error and a stop at the finer step still
fail the bench. The verdict and the repeat are ``op::step_stopped`` and ``op::stepped`` in
``bench/lib/op.tcl``. The decks end with ``rusage all``, so every log carries its Newton iteration count, which
does not depend on the load of the machine. The time-outs are 10 minutes for pd and swctl and 15 for the
divider, about four times the longest wall time seen on the loaded machine.

The settings that were tried and rejected for their figures or their cost are listed below (scratch decks of
the three benches at tt, ss_hot and ff_cold). The settings that stopped a run are in sections 2.2 and 2.3.

=====================================  ======================================================================
setting                                result
=====================================  ======================================================================
pd, fixed 10 ps                        VP up to 1 mV off, and the linear range lost the pair at 550 and
                                       600 ps at tt (320.3 to 292.9 mV)
pd, fixed 20 ps, reltol 1e-4           linear range moved by 27 mV at ss_hot and by 91 mV (three offsets)
                                       at ff_cold, VP up to 0.9 mV off
pd, fixed 5 ps, default tolerances     VP 0.5 mV off at ff_cold
swctl, 8 ps                            gaps moved by up to 0.6 ps, precharge width by 2.8 ps and LKW by
                                       5.3 ps against the 1 ps run at tt
divider, a 20th of the period          recover_ref_n20 at ff_cold moved from 0.32 to 0.42
divider, a 25th of the period          power_uw_n26 moved by 2.7 %
divider, twelve CK2 cycles of          121,000 iterations at tt (about 97 s unloaded) against 111,000
recovery for every cold run
=====================================  ======================================================================

All runs below are ``signoff sim signoff/terlok.toml BENCH --corner CORNER``, before on a copy of commit 1ab3f44
and after at commit 195d3e0 (pd, swctl and divider) and d31263c (coreop, which the later commits do not touch).
The load average was 5 to 14 on the eight cores during every run after the change, and a 1 ps detector deck that
took 12.7 s of analysis time on the quiet machine took 16.5 to 33 s then, so the CPU times after the change are
1.3 to 2.6 times their unloaded values. The runs before the change at tt and the pd run at ss_hot were made on
the quiet machine, the others at a load of 8 to 10. The unloaded estimate is the iteration count times the time
per iteration of each deck: 0.89 ms for the detector, measured on the quiet machine, and 0.80 ms for the divider
and 2.14 ms for the switch timing, from their ratio to the detector deck in runs taken in turn. The CPU times
(cpu_s) of the last runs after the change are listed below, none of them with a run repeated at a finer step.

=========  ========  ==============  ==============  ===========  =========================
bench      corner    before, cpu_s   after, cpu_s    iterations   after, unloaded estimate
=========  ========  ==============  ==============  ===========  =========================
pd         tt        463.1           84.4            52,001       46
pd         ss_hot    471.0           61.2            44,950       40
pd         ff_cold   602.5           83.0            58,913       53
swctl      tt        258.0           86.7            25,592       55
swctl      ss_hot    484.9           75.4            25,049       54
swctl      ff_cold   482.6           84.9            25,946       56
divider    tt        619.4           147.2           111,044      89
divider    ss_hot    945.9           137.0           108,309      87
divider    ff_cold   911.9           135.3           113,807      91
coreop     tt        18.1            18.1            not read     18, as measured
coreop     ss_hot    12.3            10.5            not read     11, as measured
coreop     ff_cold   20.0            19.4            not read     19, as measured
=========  ========  ==============  ==============  ===========  =========================

On the quiet machine the four benches took about 1,360 s at tt before the change, and the estimate after it is
about 208 s a corner. The detector and the switch timing are inside their shares of the plan's budget (90 and
60 s a corner), and the divider is at its 90 s within the accuracy of the estimate (87 to 91 s). Of the
detector's iterations, 16 to 24 % are its 25 operating points, each found again by gmin stepping.

Every figure keeps its name and meaning. The tolerances are listed below, and every figure stays within its
tolerance at all three corners.

====================================  ==========================  ================================================
figures                               tolerance                   reason
====================================  ==========================  ================================================
pd: kpd_mv_per_ps                     0.5 %                       a tenth of the 5 % spread of K_PD over corners
pd: linear_high, low, range (mV)      2 mV                        the range is taken at offsets 29 to 32 mV
                                                                  apart, so a larger move is another offset pair
pd: zero_window_ps                    1 ps                        far under the 100 ps held between the lock
                                                                  offset and the end of LKW
pd: vp_late, release_step (mV)        0.05 mV                     sub-millivolt kicks, read to 0.001 mV
pd: residue_mv                        0.005 mV                    read to 0.0001 mV
pd: vp_closed, slip_vp, slip_drop     0.1 mV
pd: idle_timer_ns                     0.02 ns                     the timer must outlast a 1.36 ns precharge
pd: precharge_tmd_min_mv              1 mV
pd: counts and signs                  exact
swctl: gap_* (ps)                     1 ps                        a fifth of the 5 ps step, 8 ps of margin to the
                                                                  row at ff_cold
swctl: tprop, sr_*, lkw* (ps)         3 ps                        under 0.5 % of each, and under a tenth of the
                                                                  least row margins (66 ps on the precharge
                                                                  width, 55 ps on LKW)
swctl: sp_delay_cycles                0.02 cycles
swctl: hold_sp_max, hold_si_max       0.5 mV                      peaks of coupling glitches, sampled at the step
swctl: hold_sr_min_mv                 10 mV                       the same, on S_R, which stays within 60 mV of
                                                                  VDD either way
swctl: ratio_n*                       exact to the printed digit
divider: counts, ratio_ok, op_ok      exact
divider: ratio_*                      0.005                       the settling check allows 0.25
divider: recover_ref_*                0.02 REF cycles             twice the printed resolution
divider: power_uw_*                   2 %
divider: latency_cycles_*             0.05 cycles
divider: reset_current_na_*           exact to the printed digit  operating point, not changed
====================================  ==========================  ================================================

The largest moves are these:

* pd: K_PD from 0.5790 to 0.5788 mV/ps at ss_hot, linear_high_mv by 0.3 mV and the linear range by 0.1 mV at
  tt, zero_window_ps by 0.3 ps at tt and ss_hot, the idle timer by 2 ps at ss_hot and ff_cold, and the release
  step by 0.004 mV at tt and ff_cold.
* swctl: gap_ip_ps_n24 from 13.2 to 13.7 ps at ff_cold (gap_min_ps stays 13.2), lkw_ps_n26 from 734.7 to
  732.2 ps at ff_cold, hold_sr_min_mv_n24 from 690.1 to 682.4 mV at ff_cold, and hold_sp_max_mv from 1.0 to
  1.3 mV at ff_cold.
* divider: power_uw_fast_n20 from 30.1 to 30.4 µW at ff_cold (1.0 %), the latency by 0.02 cycles at ff_cold,
  the ratio to 25.999 at ff_cold, and recover_ref_n20 from 0.42 to 0.43 at tt.

The row figures are listed below, after the change with the figure before in parentheses where it differs. The
figures of run E in the README for the three swctl rows move by up to 2.5 ps.

=============================  ===============  ===============  ===============
row figure                     tt               ss_hot           ff_cold
=============================  ===============  ===============  ===============
pd.slip_sign_errors            0                0                0
swctl.gap_min_ps               18.2 (18.0)      24.9 (24.7)      13.2
swctl.sr_width_min_ps          579.2 (578.6)    566.6 (566.3)    586.4 (586.2)
swctl.lkw_min_ps               721.2 (722.5)    703.9 (704.8)    732.2 (734.7)
divider.recover_cycles         11               11               11
divider.ratio_ok, op_ok        1, 1             1, 1             1, 1
coreop.op_ok                   1                1                1
=============================  ===============  ===============  ===============

With the planted fault ``circuit_precharge_source`` applied to a scratch copy and the netlists rebuilt, op_ok of
the coreop bench is 0 at tt, ss_hot and ff_cold, with VP at the supply at N = 20, 24 and 26, as before.

The divider and swctl benches were run once at the four crossings of ``make crossings`` through ``signoff sim``
with ``--at`` and met every row there with no repeated run (divider at commit 9dcefc9 and, with the passives at
+15 %, at the code of commit 195d3e0, swctl at commit 8b4dd5d). The final detector bench met its row at ss with
−40 C and at ff with 125 C and 0.665 V (K_PD 0.3488 and 1.0336 mV/ps, idle timer 7.782 and 2.497 ns) and was not
run at the passive crossings. coreop met its row at ss with −40 C and was not run at the other crossings. The
pdbias and clkbuf benches use decks of their own, which were not changed, and were not run.

3.3 Oscillator benches
----------------------

The vco, mismatch, supply, startup and vmid benches ran every transient at a fixed 1 ps step. Each now takes a
step matched to what it measures, and settling times and windows longer than their figures need were cut.
Nearly all of their CPU time is the evaluation of the BSIM-CMG devices, about 1.4 ms for one Newton iteration of
the 217 devices of bias, regulator, ring, clock buffer and prescaler, with 3 to 4 iterations a step. The
iterations per step grow with the step, so above about 5 ps the CPU per simulated nanosecond hardly falls (about
670, 580 and 530 iterations a nanosecond at 5, 6 and 8 ps in the startup deck at tt). Runs of these blocks at 6
to 10 ps also stopped on a time step too small (section 2.14), so no run takes more than 5 ps.

The CPU times are listed below, one bench at a time by ``signoff sim signoff/terlok.toml BENCH --corner CORNER
-j 1``, before at commit 1ab3f44 and after at the commits named in each subsection. A fixed reference deck (the
vco bench's probe at tt at a 3 ps step) took 11.4 s of CPU on the nearly idle machine and 15 to 25 s during these
runs, so each run after the change is also given divided by the reference deck's factor, measured just before
and after it (only after it for the mismatch bench). The runs before the change were not bracketed in this way.
The vco run at tt was made on a lightly loaded machine and the others at a load average of 8 to 12, so they read
up to about 1.7 times their CPU on an idle core. The aim is each bench's share of the plan's budget (TERLOK
architecture, section 8.1).

=========  =======  ==========  =========  ======  ====================  ========
bench      corner   before (s)  after (s)  factor  after, idle core (s)  aim (s)
=========  =======  ==========  =========  ======  ====================  ========
vco        tt       299         179        1.70    105                   120
vco        ss_hot   511         134        1.35    99                    120
vco        ff_cold  454         179        1.62    110                   120
mismatch   tt       2694        877        1.79    489                   540
supply     ss_hot   509         106        1.57    67                    90
startup    tt       594         157        1.56    101                   60
startup    ss_hot   954         141        1.43    99                    60
startup    ff_cold  863         179        1.66    108                   60
vmid       tt       1066        107        1.67    64                    60
vmid       ss_hot   1229        102        1.78    57                    60
vmid       ff_cold  1587        124        1.78    70                    60
=========  =======  ==========  =========  ======  ====================  ========

The five benches took 10,760 s of CPU before, as measured here, and 2,290 s after, about 1,370 s on an idle core
against the 1,350 s of their aims. The vco, mismatch and supply benches meet their aims. The startup bench takes
about 100 s a corner against 60 s and the vmid bench 57 to 70 s against 60 s, which is open (section 3.3.5). The
time-outs follow the new run times, about four times each bench's wall time on the loaded machine: vco 12,
mismatch 40, supply 8, startup 15 and vmid 12 minutes.

3.3.1 vco and mismatch benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trapezoidal rule reads a ring slow by about 2.4/N² at N steps a period. Each band sweep now steps at 30
points a period of an upper bound of its fastest setting, which reads the fastest band 0.27 % slow and band 0 at
the bottom of the range 0.05 % slow. The bound is the probe's band 15 raised with VC at 1 /V, above the highest
G_c (0.82 /V). The step is 3.46 ps at tt, 4.30 ps at ss_hot and 2.79 ps at ff_cold, and 3.0 to 3.8 ps over the
eight mismatch draws. The probe runs at 5 ps, which reads a ring at 8 GHz 0.4 % slow and is enough to set the
windows. The supply-gain run takes the step of the main sweep, so that the step's error cancels in G_s. Windows,
settling times and settings are unchanged.

The figures are listed below (vco bench at commit 00918c4, mismatch bench at commit 6293723, whose band sweeps are
those of commit c79b6a5).

====================  =======================  =======================  =======================  ===========
figure                tt before / after        ss_hot before / after    ff_cold before / after   tolerance
====================  =======================  =======================  =======================  ===========
f_low_ghz             3.8242 / 3.8230          3.0649 / 3.0637          4.6490 / 4.6474          0.5 %
f_high_ghz            9.1611 / 9.1358          7.2808 / 7.2597          11.4147 / 11.3914        0.5 %
overlap_min_pct       10.828 / 10.709          10.177 / 10.159          10.721 / 10.643          0.2 points
step_max_pct          6.655 / 6.656            6.557 / 6.529            6.980 / 6.977            0.2 points
gc_min (/V)           0.7146 / 0.7144          0.6515 / 0.6488          0.6540 / 0.6512          0.01 /V
gc_max (/V)           0.7739 / 0.7745          0.8136 / 0.8131          0.8050 / 0.8020          0.01 /V
gs_min (/V)           2.268 / 2.257            2.120 / 2.120            2.272 / 2.261            2 %
gs_mid (/V)           2.390 / 2.403            2.172 / 2.165            2.450 / 2.461            2 %
gs_max (/V)           2.576 / 2.556            2.323 / 2.304            2.722 / 2.719            2 %
====================  =======================  =======================  =======================  ===========

The frequencies are held within 0.5 %, against the 0.8 % that the band search resolves. Every band of the three
tables moved by −0.01 to −0.29 %, growing with the square of the frequency as the step's error does, and VRING
did not move to the printed 0.1 mV. The overlap and the step are differences of frequencies within 10 % of each
other, so the step's error nearly cancels in them. G_c and G_s are ratios at one band and one step.

The mismatch bench's worst draws are listed below. Every draw's figures stay within the same tolerances (f_low
−0.04 to −0.06 %, f_high −0.25 to −0.30 %, least overlap 0 to −0.08 points).

=================  ============================  ============================  ===========
figure             before                        after                         tolerance
=================  ============================  ============================  ===========
f_low_ghz          4.2746 (seed 5)               4.2728 (seed 5)               0.5 %
f_high_ghz         8.5909 (seed 2)               8.5681 (seed 2)               0.5 %
overlap_min_pct    7.788 (seed 5, bands 13/14)   7.747 (seed 5, bands 13/14)   0.2 points
=================  ============================  ============================  ===========

3.3.2 supply bench
~~~~~~~~~~~~~~~~~~

Each band still runs from its own operating point at each supply, now at a 5 ps step, and the shift is measured
over two 2 ns windows after 6 ns of settling (7 ns before). The ring is now timed where OSC crosses half of VRING,
each crossing placed on the cubic through the two samples on either side of it (``supply::rises``), because the
straight line between samples left an error that beat with the step grid (section 2.7). The step's error, 0.27 %
of the frequency at band 15, is the same at both supplies and cancels in the shift. The figures are listed below
(supply bench at ss_hot, commit 00918c4).

=======================  =========  =========  ===============
figure                   before     after      tolerance
=======================  =========  =========  ===============
shift_pct_per_pct        0.03947    0.03912    0.002 %/%
vring_shift_mv           0.00105    0.00055    0.005 mV
vreg_shift_mv            0.11891    0.11890    0.005 mV
=======================  =========  =========  ===============

The shift is held within 0.002 %/%, the bench's own limit on the drift between its windows. Bands 0 and 8 read
−0.00021 and −0.01788 %/% against −0.00016 and −0.01765 %/% before, and every drift is within 0.0002 %/%. The
VRING shift is a few microvolts, near the resolution of a mean over a 2 ns window with the ring's ripple on it,
so it is held to 0.005 mV. The bench was run at ss_hot only.

3.3.3 startup bench
~~~~~~~~~~~~~~~~~~~

The cold start runs to 105 ns after EN at a 5 ps step, in place of 150 ns at 1 ps. A node settles at its last
sample outside 1 % of its mean over the last 10 ns, and it must then stay inside for 40 ns, so 105 ns leaves
those 40 ns behind any VRING settling time that meets its 64 ns limit. At ss_hot V_RST settles at 58 ns. A run
that stops on a time step too small is repeated at 2.5 ps. The figures are listed below (startup bench at
commit c28837c).

============  ======================  ======================  ======================  ==========
figure        tt before / after       ss_hot before / after   ff_cold before / after  tolerance
============  ======================  ======================  ======================  ==========
v_reg_v       0.55173 / 0.55173       0.54924 / 0.54926       0.55336 / 0.55336       1 mV
v_rst_v       0.60389 / 0.60391       0.60721 / 0.60637       0.60471 / 0.60474       1 mV
v_mid_v       0.36142 / 0.36142       0.35976 / 0.35977       0.36252 / 0.36252       1 mV
vring_v       0.55026 / 0.55027       0.54640 / 0.54640       0.55199 / 0.55200       1 mV
t_reg_ns      13.38 / 13.38           23.02 / 23.04           10.72 / 10.72           2 ns
t_ring_ns     19.18 / 19.18           30.74 / 30.74           16.20 / 16.20           2 ns
t_rst_ns      30.20 / 30.20           59.92 / 58.14           19.32 / 19.32           2 ns
t_mid_ns      16.38 / 16.38           24.26 / 24.26           15.56 / 15.56           2 ns
ib_ota_ua     9.336 / 9.336           10.798 / 10.798         8.659 / 8.659           1 %
ib_pd_ua      18.096 / 18.096         20.336 / 20.337         16.767 / 16.767         1 %
p_bias_uw     157.14 / 157.31         153.08 / 156.73         173.21 / 173.21         3 %
p_ldo_uw      232.15 / 232.26         179.52 / 180.76         315.71 / 315.49         2 %
p_clk_uw      47.67 / 47.98           34.95 / 35.13           66.14 / 66.79           2 %
============  ======================  ======================  ======================  ==========

The levels and settling times at tt and ff_cold are unchanged to the printed digit or within 0.03 mV. At ss_hot
V_RST still rises after 105 ns (0.6065 V at 100 ns, 0.6072 V at 150 ns), so its final level reads 0.84 mV lower,
its settling time 1.8 ns earlier and the bias power 2.4 % higher. The tolerances of 1 mV and 2 ns are a sixth of
the 1 % band and about a thirtieth of the 64 ns limit, and the 3 % on the bias power is set by this change. The
clock power rose by 0.5 to 1.0 %. The ring runs about 0.2 % slower at band 8 at this step, so the change comes
from the clock path's edges at the coarser step rather than from the frequency.

3.3.4 vmid bench
~~~~~~~~~~~~~~~~

The blocks start from their operating point with the ring running, and HOLD rises 25 ns later (30 ns before) and
is followed for 30 ns (150 ns before), at a 5 ps step. Before HOLD every level must hold within 0.01 mV over the
10 ns of its base, 1 % of the VRING limit, or the bench fails. The final V_MID and VI are taken from a second
run's operating point with HOLD high from the start, where C_I has long charged, in place of the mean of the last
10 ns of 150 ns of HOLD. V_MID settles when it stays within 1 mV of that level to the end of the 30 ns, 14 ns past
the 16 ns that t_mid is held to. A run that stops on a time step too small is repeated at 2.5 ps. The figures are
listed below (vmid bench at commit c28837c).

==============  ======================  ======================  ======================  ==========
figure          tt before / after       ss_hot before / after   ff_cold before / after  tolerance
==============  ======================  ======================  ======================  ==========
v_mid_v         0.3614 / 0.3614         0.3598 / 0.3598         0.3625 / 0.3625         0.5 mV
vi_v            0.3614 / 0.3614         0.3597 / 0.3598         0.3625 / 0.3625         0.5 mV
v_mid_dev_mv    2.17 / 2.17             2.00 / 2.00             2.55 / 2.55             0.1 mV
t_mid_ns        1.40 / 1.40             7.45 / 7.45             2.72 / 2.72             0.5 ns
v_reg_dev_mv    0.010 / 0.010           0.003 / 0.003           0.018 / 0.018           0.01 mV
vring_dev_mv    0.001 / 0.001           0.001 / 0.001           0.002 / 0.001           0.01 mV
v_rst_dev_mv    0.000 / 0.000           0.004 / 0.003           0.000 / 0.000           0.01 mV
==============  ======================  ======================  ======================  ==========

Note that VI at the end of 150 ns of HOLD had reached V_MID within 0.1 mV at every corner, while 30 ns after HOLD
it is still 10 to 40 mV below, so vi_v now says where C_I settles rather than how far it got in a fixed time. The
excursion of V_REG peaks within 5 ns of HOLD. The V_RST excursion at ss_hot is a slow rise of 4 µV over the
150 ns, so the shorter window reads less of it.

3.3.5 Rejected settings and open items
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settings that were tried and rejected are listed below (scratch decks of each bench).

=======================================  ====================================================================
setting                                  result
=======================================  ====================================================================
band sweep in four runs of four bands,   first band of each run up to 0.26 % high with VRING up to 0.7 mV
each at the step of its fastest band     high, since VRING still rings 1.2 ns after the ring starts, and
                                         the operating point at band 8 needed source stepping
bands timed at OSC instead of CK         up to 0.1 % lower at tt and G_c up to 0.015 /V lower, because CK's
                                         edges move against OSC's while the clock buffer's input settles
band sweeps at 25 points a period        mismatch bench about 415 s on an idle core, fastest band 0.38 %
                                         slow
supply bench with 5 ns of settling       band 15 moved by 0.001 %/% between its windows, half the limit
startup run in pieces through            clock power 0.7 % and, in another run, 3 % higher after the seam
``wrnodev``
startup run with a first piece up to     EN driven to −17 V at 0.5 ns, settling times 0.42 ns late and clock
7 ns at up to 50 ps                      power 11 % high, for an estimated 8 s saved
damped trapezoidal rule (xmu 0.45)       carried the startup deck at 6 ps at three corners, not at 8 ps and
                                         not the vmid deck at 6 ps at ff_cold
vmid bench with HOLD 20 ns after the     VRING excursion 0.004 mV at tt against 0.001 mV, because VRING still
operating point                          rang and its base was 3 µV low
=======================================  ====================================================================

The startup bench takes about 100 s of CPU a corner on an idle core against its 60 s, and the vmid bench about
65 s against 60 s. Both are set by the ring, clock buffer and prescaler, which must be simulated at 5 ps or less
while the slow nodes settle, and the startup run cannot end before 100 ns at ss_hot, where V_RST settles at
58 ns and must then hold for 40 ns. A cheaper form would change what is measured, for example the clock power
from a short run of its own, which was not tried. The five benches were not run at the crossings, at doubled wire
loads or in a whole sign-off run, and the mismatch bench was run once after the change.

3.4 Loop bench
--------------

Before the change the loop bench settled its preset twice for 12 ns at 1 ps, ran a settling run of 40 cycles
with behavioural oscillator and dividers that still made a 6 GHz CK for the switch timing on transistors, also
at 1 ps, and then a first-DIV run and a twelve-cycle run with all ten cells on transistors at 1 ps from a 40 ps
error. Power and spur came from cycles 9 to 12 of that run. The bench now runs the chain of section 1.5: three
settled runs of 12, 6 and 6 ns at 3 ps, a settling run on the model's phase-domain oscillator at 5 ps, and one
transistor run of twelve cycles at 3 ps that starts in lock, gives power and spur over its first four cycles
and then takes a 40 ps REF step. The time-out is 60 minutes.

The bench's CPU time is listed below. The fits and the loop part are the kernel's CPU time of the bench and its
simulators (cpu_s, less the fits' share for the loop part), and the runs are ngspice's analysis times, which
are wall clock. The machine ran 8 to 13 simulations on its 8 cores at the time, and the same 12 ns settled run
took 22.4 s at a load of 7 and 57.5 s at a load of 12, so these times are upper bounds of an unloaded core's.
The first row is ``signoff sim signoff/terlok.toml loop --corner tt`` at commit c9e3dc4 (load 6 to 7). The
others are a scratch driver that runs ``bench/lib/core.tcl`` of commit c9e3dc4 on the fit dictionary that
``bench/lib/fit.tcl`` of the same tree gave in a ``signoff sim`` of the bench at that corner (load 7 to 11). Its
figures are those of the bench, since nothing else differs, and at tt the two gave the same figures to the
printed digit. The fits are those of the same tree, still at a 1 ps step.

=========  =================  ========  ==========  ==========  ==========  ==========
corner     run                fits (s)  settled     settling    transistor  loop part
                                        runs (s)    run (s)     runs (s)    (s)
=========  =================  ========  ==========  ==========  ==========  ==========
tt         signoff sim        1278      51          133         363         568
tt         driver             1476      63          135         430         617
ss_hot     driver             1642      63          143         379         573
ff_cold    driver             1247      55          146         537         622
=========  =================  ========  ==========  ==========  ==========  ==========

Before the change the bench took 7,370 to 7,790 s of summed analysis time a corner in a loaded sign-off run, of
which the fits took 2,600 to 3,800 s and the settling run alone 3,555 s at ff_cold. The transistor run is now two
thirds of the loop part. At about 570 to 620 s the loop part does not yet fit the 7 minutes that an aim of 10
minutes a corner for the whole bench leaves after 3 minutes of fits, and no run was made on an unloaded core.

The figures are listed below, before from sign-off run E (README) and after from the driver of commit c9e3dc4 at
the three corners, all from schematic runs except the model's trajectory in model_error_pct.

==========================  =========================  =========================  ==============================
figure                      run E (tt, ss_hot, ff)     now (tt, ss_hot, ff)       tolerance and reason
==========================  =========================  =========================  ==============================
initial_error_ps            50.77, 67.22, 49.63        46.05, 60.85, 45.67        10 ps, the 40 ps placed plus
                                                                                  the shift of the lock point by
                                                                                  the switches' charge, which
                                                                                  now comes from phase-domain
                                                                                  edges
lock_error_ps               0.149, 0.650, 0.303        0.120, 0.654, 0.236        0.1 ps, as the integral path
                                                                                  moves the offset by up to
                                                                                  0.08 ps a cycle at the end
power_mw                    1.017, 0.968, 1.134        1.016, 0.963, 1.135        1 %
spur_dbc                    −40.7, −39.2, −36.1        −42.2, −39.9, −41.9        moves by design (cycles in
                                                                                  lock), 1.5 dB against a DFT
                                                                                  of CLK_OUT
model_error_pct             10.94, 13.68, 17.86        21.72, 8.14, 26.47         new definition (step from
                                                                                  lock), limit 20 % missed at
                                                                                  tt and ff_cold
check_initial_error_ps      not recorded               39.67, 38.89, 39.55        2 ps of the 40 ps step
check_lock_spread_ps        new                        0.855, 4.125, 0.811        printed, not judged
count_ok                    1, 1, 1                    1, 1, 1                    exact
first_correction_ok         1, 1, 1                    1, 1, 1                    exact
lock_offset_ps              not recorded               398.38, 524.31, 395.27     10 ps
lkw_margin_ps               not recorded               438.93, 322.82, 437.36     10 ps
preset_band                 not recorded               9, 14, 5                   exact
preset_vc                   not recorded               0.3635, 0.2888, 0.3472     5 mV
preset_error_pct            not recorded               0.001, −0.001, −0.007      0.05 %
==========================  =========================  =========================  ==============================

The initial error is now the distance from the REF edge placed 40 ps after the fitted lock offset to the lock
offset that the settling run reaches, and the two differ by the switches' charge. Run E did not record the lock
offset, the LKW margin or the presets, and no earlier loop run of the present circuits records them.

The power and the spur are now taken over four cycles in lock. In run E they came from cycles 9 to 12 after a
40 ps error, while the offset still moved by 0.3 ps a cycle, and the spur at ff_cold read 5.8 dB worse. A
discrete Fourier transform of CLK_OUT over the same four cycles (a scratch script, sampled every 0.1 ps) gives the
first sidebands listed below, against the bench's fit of the edge times. At ss_hot the ring runs 0.034 % slow
over the window, and with a rectangular window the carrier then leaks into the sideband bins, so the Hann window
at the measured frequency is the fair comparison there.

=========  ===========  ====================  ==================
corner     bench (dBc)  DFT, rectangular      DFT, Hann at the
                        at 6 GHz (dBc)        measured f (dBc)
=========  ===========  ====================  ==================
tt         −42.2        −42.5                 −41.1
ss_hot     −39.9        −36.1                 −40.4
ff_cold    −41.9        −41.6                 −40.7
=========  ===========  ====================  ==================

The steps were checked against 1 ps runs at tt. A settling run at 1 ps gave an initial error of 45.73 ps, a lock
error of 0.093 ps and a lock offset of 402.32 ps, against 46.06, 0.120 and 402.02 ps at 5 ps, and its offsets
stayed within 0.31 ps of the 1 ps run in every cycle. The transistor run with its presets settled at 1 ps gave
1.0154 mW, −42.3 dBc, an in-lock spread of 0.82 ps and a model error of 21.92 %, against 1.0157 mW, −42.2 dBc,
0.85 ps and 21.69 % at 3 ps, and its errors after the step stayed within 0.17 ps of the 3 ps run (runs of twelve
cycles after the step, scratch driver of commit 8f66c35). A settling run at 10 ps was rejected. It gave a lock
error of 0.574 ps at tt against 0.093 ps at 1 ps and offsets that wandered by up to ±1.0 ps from the 1 ps run,
with or without a tighter truncation tolerance (trtol = 1), because the step stayed at its maximum through the
edges of terlok_osc.

The bench was run again at the three corners on the present tree, with the cheaper fits, the model's bounded
step and the ring curve as a cubic through four points (section 3.1), by ``signoff sim`` at commit 99014bd at a
load of 5 to 9 on the eight cores. Its figures are listed below beside those of the driver above.

=====================  =========================  =========================
figure                 driver, c9e3dc4            signoff sim, 99014bd
=====================  =========================  =========================
initial_error_ps       46.05, 60.85, 45.67        46.14, 60.67, 45.51
lock_error_ps          0.120, 0.654, 0.236        0.047, 0.651, 0.087
power_mw               1.016, 0.963, 1.135        1.003, 0.962, 1.135
spur_dbc               −42.2, −39.9, −41.9        −44.9, −39.9, −42.5
model_error_pct        21.72, 8.14, 26.47         9.44, 10.99, 14.52
cpu_s, whole bench     not measured               725, 669, 695
=====================  =========================  =========================

The lock error and the spur moved by more than the tolerances above, because the settling run's oscillator and
the transistor run's preset now follow the corrected curve. Those two moves are a correction of the fit, not an
effect of the step, and both rows gained margin. The model error is within its 20 % at every corner. At ss_hot
the transistor run's offset still falls by about 1.3 ps a cycle over its four lock cycles (section 2.8), which
stays open, and ``make lock-full`` was not rerun.

3.5 Block fits, model bench and noise sources
---------------------------------------------

Each block fit now runs at the step that its block needs, in place of the earlier runs at a 1 ps step. The fits
are listed below. ``fit::all`` keeps its keys, so the loop bench takes the same dictionary.

=================  ==================  ======================================================================
fit                step                change
=================  ==================  ======================================================================
bias               50 ps               160 ns from EN as before, and the time at which V_REG reaches 95 %
                                       of its level
band sweep         40 points a cycle   of the fastest probe, 2.2 to 3.5 ps over the corners, after a probe at
                                       5 ps, with windows of three periods of the slowest probe instead of
                                       four
ring supply        10 ps               only until VRING crosses 63 % of the level that the band sweep gives
                                       at band 8 and 0.36 V, and repeated at half the step if it stops
detector           5 ps                six cycles as before
switch timing      3 ps                LOOP_EN rises two cycles before the release, so the first reference
                                       period after the release is measured and the run is 24 cycles shorter
=================  ==================  ======================================================================

The switch timing from the first cycle after the release equals that from the second cycle of the earlier run
within 0.05 ps at tt, because in both the measured cycle is the first with LOOP_EN high. The VRING level of the
band sweep agrees with the settled start-up level within 0.2 mV at the three corners. The loop model's runs step
at up to 100 ps with the bounds of section 1.8, and the kicked and reference runs of the noise sources step at
3 ps instead of 0.8 ps and start kicking 1 ns after the operating point instead of 2 ns. The kicks keep their
count, spacing and charge, because the budget uses all 24 and the linearity check the other four. The time-outs
are 30 minutes for the model bench and 10 for the noise-source bench.

The model bench's CPU (cpu_s) is listed below. Every run was ``signoff sim signoff/terlok.toml model --corner
CORNER`` on the shared machine, where other benches ran at the same time. A fixed deck (the bias fit of commit
1ab3f44 at a 50 ps step) took 3.55 s at a load average of about 2 and 5.0 to 6.6 s at 7, so the loaded figures
are roughly 1.4 to 1.9 times those of an unloaded core. Before is commit 1ab3f44. After is commit 725e86e at tt
and ff_cold, and the same code less the startup fit's repeat at ss_hot, where the repeat does not act.

=================  ============  ============  ============  ============  ============  ============
part               tt before     tt after      ss_hot bef.   ss_hot aft.   ff_cold bef.  ff_cold aft.
=================  ============  ============  ============  ============  ============  ============
fits, cpu (s)      787           235           1805          271           1506          268
bench, cpu (s)     1512          498           2722          579           2547          594
load average       2 to 8        7             9 to 11       10 to 11      9 to 11       8 to 10
=================  ============  ============  ============  ============  ============  ============

At tt after the change the analysis times split into 144 s for the band sweep, 52 s for the switch timing, 19 s
for the detector, 10 s for the ring supply and 5 s for the bias among the fits, and 141 s for the cold start,
94 s for the noise sources, 13 s for the phase-step runs and 6 s for the slow start. The cold start has 1.15
million time points over 12.6 µs, about 430 a reference cycle in lock, most of them in the transitions of the
detector's memories, which the error control resolves at reltol 1e-4. With the load factor above, the bench takes
about 5 minutes of an unloaded core a corner and its fits about 2.5 minutes. The jitter fault
(``circuit_filter_unit``) reran the bench at tt in 568 s of CPU at a load of 10.

The noise-source bench (``signoff sim signoff/terlok.toml noisesrc --corner tt``, load 7) took 412 s of CPU
before and 149 s after. Its figures are listed below (schematic).

=========================  ===============  ===========  ===========
figure                     tolerance        before       after
=========================  ===============  ===========  ===========
isf_peak_ps_per_fc         2 %              −2.4745      −2.4447
isf_mean_ps_per_fc         0.05 ps/fC       −0.1975      −0.2407
isf_rms_ps_per_fc          1 %              1.7006       1.7107
isf_linearity_pct          below 10         4.74         1.63
kick_charge_fc             1 %              0.18194      0.18249
ring_white_a2_per_hz       1 %              5.8396e-23   5.8402e-23
ring_flicker_corner_mhz    5 %              0.31514      0.30948
vring_noise_1mhz_nv        1 %              30.390       30.389
vring_noise_10mhz_nv       1 %              11.858       11.858
gs_per_v                   1 %              2.3600       2.3541
kpd_mv_per_ps              0.5 %            0.58375      0.58402
detector_sigma_ps          1 %              1.3337       1.3317
f0_ghz                     0.2 %            5.9904       5.9925
ring_power_mw              1 %              0.22888      0.22965
=========================  ===============  ===========  ===========

The ISF's mean is the difference of its two lobes, 12 % of its rms, so its tolerance is stated against the rms.
The linearity figure is the largest difference of the double-charge kicks from the single-charge ISF, and it fell
with the step because the 0.8 ps runs placed their steps differently after each kick. The bench's own probes now
run at 3 ps, which moves its VC for 6 GHz, hence f0. At tt and the noise point of commit 1ab3f44 (band 9, VC
0.3613 V) the jitter estimate from the new sources was 2.3762 ps against 2.3786 ps, white 1.1365 against
1.1373 ps, flicker 0.3464 against 0.3445 ps and VRING 1.9717 against 1.9744 ps (scratch runs of
``noise::sources``).

The model bench's figures are listed below with their tolerances, from the runs above. They come from the model
with its parameters from schematic fits, and the jitter figures are model estimates. The figures after the change at tt are
the same in two runs, at commits 1be0359 and 725e86e.

==========================  ==================  ===============================  ===============================
figure                      tolerance           before tt / ss_hot / ff_cold     after tt / ss_hot / ff_cold
==========================  ==================  ===============================  ===============================
bandwidth_mhz               2 %                 15.969 / 16.972 / 15.919         15.927 / 16.466 / 16.031
bandwidth_mhz_n20           2 %                 15.515 / 16.171 / 15.765         15.581 / 16.139 / 15.609
bandwidth_mhz_n24           2 %                 15.483 / 16.972 / 15.919         15.718 / 15.244 / 16.031
bandwidth_mhz_n26           2 %                 15.969 / 16.337 / 15.904         15.927 / 16.466 / 16.018
lock_time_us                4 ns (a REF cycle)  2.5145 / 2.5545 / 2.5185         2.5145 / 2.5065 / 2.5185
settle_time_us              20 ns               2.538 / 2.562 / 2.502            2.542 / 2.490 / 2.518
cold_start_band             same band           9 / 14 / 5                       9 / 13 / 5
monitor_error               same                0 / 0 / 0                        0 / 0 / 0
monitor_flags               same                0 / 0 / 0                        0 / 0 / 0
lol_windows                 same                1 / 1 / 1                        1 / 1 / 1
slow_start_ok               same                1 / 1 / 1                        1 / 1 / 1
slow_start_settle_us        20 ns               0.264 / 0.200 / 0.204            0.268 / 0.380 / 0.204
jitter_rms_ps               3 %                 2.3786 / 2.9118 / 2.0507         2.4064 / 2.8553 / 2.0348
jitter_ring_white_ps        3 %                 1.1373 / 1.4865 / 0.9311         1.1519 / 1.5209 / 0.9275
jitter_ring_flicker_ps      5 %                 0.3445 / 0.3531 / 0.3151         0.3490 / 0.3753 / 0.3157
jitter_supply_ps            3 %                 1.9744 / 2.3872 / 1.6992         1.9953 / 2.3102 / 1.6803
jitter_detector_ps          3 %                 0.5894 / 0.6675 / 0.5931         0.6008 / 0.6017 / 0.5977
l_1mhz_dbc_hz               0.3 dB              −69.91 / −68.24 / −70.26         −69.93 / −69.01 / −70.31
fom_dbc_hz                  0.3 dB              −151.86 / −151.46 / −150.88      −151.87 / −151.93 / −150.99
==========================  ==================  ===============================  ===============================

The bandwidth tolerance of 2 % covers the step error of the earlier 5 ps deck (0.4 %) and its start sweep, which
moved the step response at N = 24 by 1.5 % at tt. The jitter tolerance of 3 % covers the move of the lock VC by
1 mV at tt, where the table now runs band 9 0.07 % slower, which gave 1.2 %. A band step of the lock point moves
the estimate by 9 % (2.59 ps at band 10 against 2.41 ps at band 9, tt). The shares and the detector's parts
follow the same tolerance. At tt and ff_cold every figure stays within its tolerance, and every row is met at the
three corners.

At ss_hot the search now ends on band 13 instead of 14, and the figures that follow the band move with it.
Band 13 runs 0.12 % under 6 GHz at V_MID in the earlier table and 0.24 % under in the present one, inside the
0.8 % that the 128-cycle count resolves, so the count of that band reads 127 or 128 depending on where the DIV
edges fall in the window. With the earlier fits and the present model the search still ended on band 14
(scratch cold start), so the fitted table's step error decides it. On band 13 the bandwidth at N = 24 and the
largest bandwidth, the lock time (−48 ns), the settle time (−72 ns), the slow start's settling (+180 ns, from
band 12 instead of 13), the flicker, VRING and detector parts of the jitter, L(1 MHz) and the figure of merit
move beyond their tolerances at ss_hot. At band 14 with the present fits the bench gives a bandwidth of
16.892 MHz at N = 24 and a jitter estimate of 2.9245 ps (scratch runs of ``model::bandwidth_at`` and
``model::noise_sources``), within 0.5 % of the earlier 16.972 MHz and 2.9118 ps, with L(1 MHz) at
−68.25 dBc/Hz and a figure of merit of −151.38 dBc/Hz. At tt the present table puts band 9 0.07 % under the
target at V_MID, so the table alone would choose band 10, which is why the noise point now follows the search.

The block fits are listed below with their tolerances and their largest move over the three corners. Each fit's
figure at each corner is in the bench logs of the runs above.

==========================  =================  ==========================================================
figure                      tolerance          largest move, before to after
==========================  =================  ==========================================================
fit_c_p, c_c, c_i           exact              none (netlist values)
fit_vring_v                 1 mV               +0.2 mV (ff_cold, 0.5520 to 0.5522 V)
fit_v_rst_v, fit_v_mid_v    1 mV               none to the printed 0.1 mV, within 1 µV at tt
fit_ldo_tau_ns              1 %                0.003 ns
fit_kpd_mv_per_ps           0.5 %              −0.1 % (ff_cold, 0.6260 to 0.6254)
fit_theta0_ps               1 ps               −0.57 ps (ff_cold, −9.24 to −9.81 ps)
fit_div_latency_cycles      0.01 cycles        +0.0036
fit_div_high, tce_lead,     0.01 cycles        0.0037 (lkw_end, ff_cold)
sr_lead, lkw_end
fit_ck_lead_cycles          0.01 cycles        +0.0036 (0.6 ps)
fit_sp_delay_ps             1 ps               −0.56 ps
fit_t_prop_ps, fit_t_int    1 ps               0.16 ps
fit_gap_pi, gap_ip, gap_rp  0.2 ps             +0.08 ps
frequency table             0.3 %              −0.15 % (tt), −0.16 % (ss_hot), −0.19 % (ff_cold)
==========================  =================  ==========================================================

The frequency table moves down by 0.05 to 0.07 % on average and by up to 0.19 % at the fastest bands, which is the
trapezoidal step error at 40 points a cycle (−0.13 % at 7.76 GHz for a 3 ps step). The 0.3 % tolerance lies well
inside the 0.8 % count resolution of the band search. The timing figures are relative to CK and move by up to
0.6 ps with the 3 ps step.

The settings that were tried and rejected are listed below (scratch runs of the model bench at tt and ss_hot).
The settings that failed a run are in section 2.10.

=======================================  ====================================================================
setting                                  result
=======================================  ====================================================================
reltol 5e-4 in the cold start            lock offset moved by 0.15 ps
the two bands next to 6 GHz swept again  within 0.03 % of the 1 ps table, but the search at ss_hot still
at 100 points a cycle                    ended on band 13, for 25 to 40 s more
=======================================  ====================================================================

The figures above are those of the three-point curve. The cubic curve of section 3.1 moves the model's loop gain
by design, and its bandwidth, lock time and jitter estimate after that correction are given there. At ss_hot the
search ends on band 14 again with the cubic curve. No run of the model bench at the crossings or at doubled wire
loads is recorded after either change.

3.6 Controller layout flow
--------------------------

The flow bench runs the stock ORFS flow for ASAP7 as before, and its rows keep their sense and their margins. The
settings of section 1.10 cut its CPU time by about a fifth, and the routed layout is unchanged apart from the
placement. Each change and what it saves are listed below.

=====================================  ==========================  ============================================
change                                 where                       what it saves
=====================================  ==========================  ============================================
PLACE_DENSITY 0.60 to 0.48             flow/config.mk              detailed routing starts from 256
                                                                   violations instead of 290, and each of its
                                                                   four iterations is shorter
detailed router reuses the access      flow/config.mk              the second pin access of the flow, about
points of global routing                                           one minute of CPU
(``-no_pin_access``)
SKIP_REPORT_METRICS = 1, turned back   flow/config.mk,             six timing reports of 3 to 6 s each
on for the final report                flow/final_metrics.tcl
no IR-drop analysis                    flow/config.mk              1 to 2 s in the final report
make stops at the final report         bench/flow/flow.tcl         the KLayout GDS merge, 3 to 4 s
=====================================  ==========================  ============================================

Global placement finds 47 % of the core taken by cells and raises any density below 0.48 to 0.48, so 0.48 is the
lowest setting that means what it says, and 0.45 gave the same placement bit for bit with a warning. The core
utilization, aspect ratio and margin, and therefore the core area, are unchanged. On the same global route the
stock detailed-router arguments and ``-no_pin_access`` gave identical routed DEF, SPEF and netlist and the same
violations per iteration (290, 50, 14 and 0), in a scratch run from the global route of the flow at commit
1ab3f44. Only the database differs, in the access points that it stores.

The time of each part of the flow before the changes is listed below (commit 1ab3f44, ``taskset -c 0,1`` with a
busy shell loop on the same two cores, from the step logs of the flow). The machine's load average rose from 0.3
to 8.1 during the run, with other simulations on the same cores part of the time.

==================  ==========  =========
part                wall (s)    CPU (s)
==================  ==========  =========
synthesis           13          13
floorplan           26          25
placement           48          49
clock tree          20          21
global route        62          79
detailed route      336         431
fill                12          12
GDS merge           3           3
final report        14          14
timing, make        31          28
bench               564         676
==================  ==========  =========

The detailed router takes 60 % of the time. Of its 336 s, 46 s are pin access, which global routing had already
done (47 s), and the rest are four iterations. The first three tear up and reroute every net whatever the
violations (the router's fixed schedule), so the router costs about three full routings unless its first
iteration ends clean, which no setting tried here came near. Every OpenROAD step reads the slow and fast Liberty
(about 5.5 s of CPU a step, 16 steps), which the flow needs for its repairs at both corners. Before the change
the flow bench took 8.4 minutes on two cores (``signoff sim`` at commit d22e026).

The settings that were tried and dropped are listed below (scratch runs of one thread, violations after the
router's first iteration and its CPU time against a run of the present settings started at the same time).

=====================================================  ===========  =========================================
setting                                                violations   result
=====================================================  ===========  =========================================
stock settings (PLACE_DENSITY 0.60)                    290          reference
PLACE_DENSITY 0.45 (0.48 in effect)                    256          kept, 11 % less CPU in the router
cell padding of 2 sites in both placements             365          pin access halved, routing 60 % longer
CORE_UTILIZATION 55, PLACE_DENSITY 0.68                about 300    first iteration 20 % longer
CORE_UTILIZATION 30, PLACE_DENSITY 0.35                345          first iteration 20 % longer
global routing layer adjustment 0.5 instead of 0.25    287          no change
MAX_ROUTING_LAYER M5 instead of M7                     374, 308     first iteration 0 to 7 % shorter, more
                                                                    violations to clear
=====================================================  ===========  =========================================

The routed layout is the same at any thread count (the same database after detailed routing with 1, 2, 3 and 4
threads), so the thread count only sets how two cores are shared. The detailed route of the new settings was run
from one global route with 1 to 4 threads, each run pinned to two cores beside a busy loop, two runs at a time on
separate pairs of cores so that both saw the same load (load average 7 to 14). The runs are listed below.

=========  ==================  ==========  =========
threads    against             wall (s)    CPU (s)
=========  ==================  ==========  =========
1          2 threads: 671 s    794         528
3          2 threads: 590 s    563         537
4          2 threads: 625 s    486         557
=========  ==================  ==========  =========

The CPU time does not depend on the thread count within the 5 % that the load moves it. The wall time falls with
more threads only because the flow then takes a larger share of the two cores. Beside one busy thread, two
threads get two thirds of the machine and four threads four fifths, so on a CI machine of two cores the bench
beside the flow loses what the flow gains, and the whole run, whose total is set by CPU, takes as long. Two
threads use both cores when the flow runs alone, so NUM_CORES stays at the machine's core count.

The figures are listed below. Before is sign-off run E and the run of the first table (commit 1ab3f44), which
agree to the printed digit. After is the bench at commit f38735f, run three times with figures that agree to the
printed digit and identical routed DEF and SPEF. The slacks may move by 10 ps, half the flow's 20 ps repair
margin, because the placement changed, and the cell count by 1 %, because the repair buffers follow the
placement.

========================================  ==========  ==========  ===========
figure                                    before      after       tolerance
========================================  ==========  ==========  ===========
setup slack, slow (ns)                    0.4479      0.4495      ±0.010
hold slack, slow (ns)                     0.0546      0.0588      ±0.010
setup slack, fast (ns)                    0.6043      0.6045      ±0.010
hold slack, fast (ns)                     0.0197      0.0207      ±0.010
setup_slack_ns (row logic_setup, ≥ 0)     0.4479      0.4495      ±0.010
hold_slack_ns (row logic_hold, ≥ 0)       0.0197      0.0207      ±0.010
route_violations (row logic_route, 0)     0           0           exact
cells                                     1998        2002        ±1 %
core_area_um2                             472.4       472.4       exact
========================================  ==========  ==========  ===========

The worst paths are the same at both corners as before. The router cleared its violations in four iterations
both before (290, 50, 14 and 0) and after (256, 43, 11 and 0).

The machine was never quiet during these runs, and the load moved a run's wall time by a factor of two. The run
times before and after were therefore taken as a pair started together, before (a clean export of commit
1ab3f44) on cores 2 and 3 and after (commit d8fa3d6 with the bench's stop at the final report, the same layout
as f38735f) on cores 4 and 5, each beside its own busy loop, at a load average of 7 to 11.5. They are listed
below.

==================  ====================  ====================
part                before, wall / CPU    after, wall / CPU
==================  ====================  ====================
synthesis           21 / 19               21 / 18
floorplan           61 / 43               45 / 40
placement           140 / 89              81 / 73
clock tree          39 / 41               31 / 31
global route        125 / 137             128 / 122
detailed route      785 / 817             629 / 599
fill                28 / 20               31 / 22
GDS merge           8 / 6                 not run
final report        31 / 25               27 / 24
bench               1311 / 1250           1054 / 976
==================  ====================  ====================

The bench took 20 % less wall time and 22 % less CPU. Applied to the run of the first table (564 s of wall and
676 s of CPU), that gives about 450 s (7.5 minutes) of wall and 530 s of CPU on two cores beside one busy
process. A single run after the changes under the same condition took 748 s at a load average of 7 to 9, against
564 s for the run before at a load that started at 0.3, so that figure measures the machine. The slowest run
after the changes took 17.6 minutes beside two other flow runs and other simulations, and the time-out stays at
20 minutes. The filler cells and KLayout's start in the flow's sub-makes were dropped after these runs, so their
effect on the run time is not measured.

The planted fault flow_div_period (DIV's period typed a decade short, 175 ps) is still caught on the new
settings. The flow bench on a patched copy of commit 9f68910 (``signoff sim``, beside a run of the unpatched
bench) gave a setup slack of −0.587 ns at the slow corner and −0.219 ns at the fast one, so row logic_setup
fails, against 0.4495 ns without the fault. Its hold slack (0.0174 ns) and route (no violations) were met.

3.7 Whole run on two cores
--------------------------

The whole ``.ci/run`` of commit ad5cbcf was run on a clean clone with an empty HOME, pinned to two cores with
``taskset -c 0,1`` (sign-off run G, 22:36 to 23:31 UTC on 21 December 2026). Nothing else ran on those two cores,
and the other six cores of the machine were nearly idle. Run G ended SIGNOFF PASS, with the specification's 39
rows and the 4 faults passed, and its 790 unit tests passed. It took 3282 s (54.7 minutes) of wall time, of which
the rows took 2726 s and the faults 496 s, and 6436 s (107.3 minutes) of CPU time, 6359 s user and 77 s system.
The last landed run before this work, of commit f8d75af on eight shared cores, had taken 149 minutes of wall time
and 12.8 CPU-hours.

The CPU time of each bench in run G (cpu_s, seconds) is listed below against its share of the budget of the plan
(TERLOK architecture, section 8.1).

==============================  =======  =======  =======  ==========  ======================
bench                           tt       ss_hot   ff_cold  total       budget
==============================  =======  =======  =======  ==========  ======================
loop                            571.6    544.2    580.3    1696.1      1200 a corner
model                           364.6    369.9    402.6    1137.1      720 a corner, 1080 at tt
vco                             109.5    101.0    115.7    326.2
supply                                   69.5              69.5
startup                         99.6     84.5     101.7    285.8
vmid                            57.4     56.6     66.9     180.9
pd                              45.1     38.7     54.2     138.0
swctl                           54.0     47.0     46.8     147.8
divider                         88.0     86.2     91.1     265.3
coreop                          9.0      6.4      11.1     26.5
block benches above                                        1440.0      600 a corner, 1800
mismatch                        559.8                      559.8       900
logic                           33.3                       33.3
reset                           0.03                       0.0
flow                            558.2                      558.2
logic, reset and flow                                      591.5       720
fault circuit_filter_unit       334.0                      334.0
fault circuit_precharge_source  10.0     5.3      13.5     28.8
fault flow_div_period           550.1                      550.1
fault logic_lock_count          28.6                       28.6
faults                                                     941.4       1800
all benches                                                6365.8      10800
==============================  =======  =======  =======  ==========  ======================

The rows took 5425 s of CPU in 2726 s of wall time, so the two cores were busy through the run. Every bench is
within its budget, and the whole run used 60 % of the plan's 180 minutes. Sign-off run H repeated the whole
``.ci/run`` on commit 4f3bdcf, after changes to the benches' code that move no figure, the same way (00:05 to
01:14 UTC on 22 December 2026). It ended SIGNOFF PASS with the same figures in every bench log, and took
4126 s (68.8 minutes) of wall time and 8105 s of CPU. The rows took 6923 s of CPU and the faults 1098 s, 28 and
17 % more than in run G for the same runs, so the machine ran slower in run H. The build, the pending list and the unit
tests took the other 70 s of CPU. CI's aim of 30 minutes is not met on two cores, and the item stays on the
pending list.

Sign-off run J repeated the whole ``.ci/run`` on commit a327550 the same way (04:21 to 06:10 UTC on 22
December 2026), after the lock-margin changes. It ended SIGNOFF OPEN with exit 0: the specification's rows and
the four faults passed, three project rows (regulator_headroom, supply_sensitivity_low_passives and
spur_run_in_lock) were missed and stand on the pending list, and 951 unit tests passed. It took 6530 s (108.8
minutes) of wall time and 12681 s of CPU; the rows took 5495 s and the faults 956 s of wall time. The unchanged
vco and vmid benches took 1.9 to 2.0 times their CPU of run G, and ``make crossings`` and the wire-load runs used
four other cores for most of the run, so the machine ran at about half run G's speed. Scaled by that factor the
run would take about 60 minutes on two quiet cores, an estimate that no run has shown. Its figures equal those of
run I, the same sign-off of commit 343c41b on eight cores in the working tree (37.7 minutes of wall time).

3.8 Benches changed for the lock margins
----------------------------------------

The CPU times of the benches that the lock-margin changes touched are listed below (cpu_s in seconds, tt /
ss_hot / ff_cold). The runs after the change were made by ``signoff sim`` at the commits named in section 1 on
the eight shared cores at a load average of 4 to 8, while run G had two quiet cores. The unchanged vco and vmid
benches took 1.9 to 2.1 and 1.3 to 1.6 times their run G figures under that load, and the unchanged model fits
1.9 times, so the columns compare only where a bench was also rerun unchanged under the same load.

=====================  ===========================  ===========================  ===================================
bench                  run G                        after, loaded                unchanged bench, same load
=====================  ===========================  ===========================  ===================================
loop                   571.6 / 544.2 / 580.3        864.9 / 788.3 / 1029.6       909.0 at tt
model                  364.6 / 369.9 / 402.6        695.1 / 726.0 / 675.3        fits 324.8 / 330.2 / 347.0, against
                                                                                 169.9 at tt in run G
startup                99.6 / 84.5 / 101.7          312.9 / 266.1 / 311.6
supply                 69.5 at ss_hot               205.0 / 192.3 / 212.2
swctl                  54.0 / 47.0 / 46.8           117.4 / 114.8 / 102.0        89.6 / 79.2 / 88.6
pd                     45.1 / 38.7 / 54.2           109.2 / 83.6 / 92.8          89.7 / 78.5 / 103.2
coreop                 9.0 / 6.4 / 11.1             18.5 / 11.8 / 14.2
pdmismatch             (new)                        279.4 at tt
logic                  33.3                         41.2                         44.1
flow                   558.2                        863                          (load 5 to 6)
pdbias, not in CI      129.0 / 120.1 / 118.9        252.7 / 260.4 / 226.1        (first column under the same load)
=====================  ===========================  ===========================  ===================================

The run time grows in four places.

* The startup bench's restart costs about as much as its cold start (167 and 145 s of analysis at tt under
  load), so the bench takes about twice its CPU of run G.
* The supply bench runs eight runs of 12 ns instead of six of 10 ns, about 1.6 times its CPU, at ss_hot alone in
  sign-off.
* The pdmismatch bench adds nine transients at tt: the bias fit, the switch-timing run at N = 26 (17.7 s of
  analysis) and eight detector fits of 19.9 to 41.4 s each under load.
* The model bench's cold starts at N = 20 and 26 run 3.4 µs each, and the run at N = 24 is 0.95 µs shorter. Their
  decks at tt took 160.9 s of CPU against 139.6 s for run G's single cold start beside them, about 16 s at run
  G's load, or 4 to 6 % of the bench. A 200 ps maximum step in place of 100 ps took longer (22.3 against 20.3 s
  for the first 3.4 µs), since the oscillator model's own bounds set the step.

The loop bench's offset probe and the settled runs' ten devices of terlok_slf take 34.6, 30.8 and 32.8 s under
load, about 5 % of the bench, within the scatter of the load. The logic bench is within the load's scatter. The
swctl bench read 15 to 45 % above the unchanged bench under a similar load and the pd bench −10 to +22 %, which the
load's scatter does not separate from the lvt counter and the 24 devices of the detector's arrays. Scaled to run
G's load, the startup, supply, pdmismatch and model changes add about 550 s of CPU and the loop bench's probe about
85 s, about 10 % of run G's 6436 s, which would bring its 54.7 minutes to about 60 minutes of wall time on two
cores (an estimate). Section 3.7 gives the measured run time of sign-off run J.

4 Planted faults
================

Each planted fault is a patch in ``tests/faults/`` that the sign-off applies to a copy of the project before it
rebuilds what the patch touches and reruns one row at that row's corners. A fault is caught when that row, met
by the design, is missed. The four faults are listed below.

===========================  =====================  ==========================  ===============================
Fault                        File                   Row that must fail          Bench and corners
===========================  =====================  ==========================  ===============================
logic_lock_count             rtl/terlok_ctrl.sv     logic_bench                 logic, no corner
flow_div_period              flow/terlok_ctrl.sdc   logic_setup                 flow, no corner
circuit_filter_unit          design/terlok_ldo.sch  jitter                      model, tt
circuit_precharge_source     design/terlok_pd.sch   core_operating_point        coreop, tt, ss_hot and ff_cold
===========================  =====================  ==========================  ===============================

4.1 Lock count
--------------

``logic_lock_count`` puts the reset value of LOCK_COUNT back at 16 hits, the value of the first plan (design
review L5). A loop that slips by 1 % of T_REF a cycle then stays inside LKW for 16 edges and is declared locked,
and the logic bench's slipping case fails.

4.2 DIV period
--------------

``flow_div_period`` types DIV's period in the constraints a decade short (175 ps). The flow cannot close the DIV
counter or the Gray-code crossing at that period, and the routed controller shows −0.60 ns of setup slack at the
slow corner, so row logic_setup fails (flow bench in a scratch copy, branch commit 085f36d). Hold and routing
still pass, and the flow completes, so the catch is not a crash.

4.3 Regulator reference filter
------------------------------

``circuit_filter_unit`` writes terlok_ldo's filter capacitor CF as 2 fF instead of 2 pF, a unit slip. The pole
with the 160 kΩ RF moves from 0.5 MHz to 0.5 GHz, above the 125 MHz end of the jitter band, so the bias core's
noise on V_REG reaches the regulator's input and VRING without a filter (section 1.4). Row jitter catches it.
With the first V_REG reference the model bench at tt estimated 25.87 ps, of which VRING through G_s gave
25.83 ps, against 3.07 ps without the patch (schematic, commit 1ae64f5). With the present reference it estimates
11.35 ps against 2.38 ps (``signoff sim`` on a patched copy of a tree with the present reference and the
same netlists as commit d9164f4, and the same on commit 1ab3f44). With the block fits and noise sources at the
steps of section 3.5 it estimates 10.37 ps, of which VRING through G_s gives 10.29 ps (``signoff sim`` on a
patched copy of commit 1be0359, model estimate). The fault moves band 9 below the target at V_MID in the fitted
table, so the earlier bench took its noise point on band 10, while the search and now the noise point stay on
band 9. With the loop step response of commit 1ab3f44 the present sources give 10.22 ps, so the loop's response
accounts for 0.15 ps of the difference and the band for the rest. With the ring curve as a cubic (section 3.1),
whose larger G_c at the lock point gives the loop more gain against VRING noise, sign-off run G estimates
9.45 ps with the fault, of which VRING through G_s gives 9.37 ps, against 2.19 ps without it (model estimate).
Every other model row is still met, since a capacitor does not move the DC level at the regulator's input.

4.4 Detector precharge source
-----------------------------

``circuit_precharge_source`` labels the source of terlok_pd's precharge switch NPRE as VDD, the label of its
bulk, instead of V_RST. While LOOP_EN is low, S_R is high and the precharge holds VP at the supply instead of at
the reset level. Row core_operating_point catches it, because the coreop bench requires VP within 1 mV of
V_RST. VP sits at 0.700, 0.665 and 0.735 V at tt, ss_hot and ff_cold against V_RST at 0.600 V, at N = 20, 24
and 26 (schematic, commit 1ae64f5). A first version wired NPRE's gate to S_R instead of its complement. Its
leakage then held VP within 3.5 mV of V_RST at tt and within 1 mV at ss_hot, so that slip was caught at tt
only through leakage and not at ss_hot, and the source slip was chosen instead.
