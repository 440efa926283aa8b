=============================
TERLOK design review
=============================

The plan was reviewed before any circuit existed, by reviewers who had only the requirements and the plan. Each
finding came with a failing case worked through by hand, with a per-cycle loop map, or with a short ngspice probe.
The plan was then fixed. A second reading of the revised plan added three cases. This table keeps each finding
with its fix and the test or run that now covers it.

Severity A blocks lock, B misses a row of the specification, and C costs margin.

1 Findings on the first plan
============================

The findings on the first plan are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 5 30 25

   * - Case
     - Failing case
     - Sev.
     - Fix, or reason for none
     - Test or run
   * - R1
     - Supply tuning of the ring gave d ln f/dVRING of 6.6 to 12.2 /V, so no K_PD met both the 25 MHz bandwidth
       and a detector window shorter than T_REF.
     - A
     - VRING is fixed by terlok_ldo. VC tunes the ring through a light starving path with G_c of 0.6 to 1.0 /V.
     - vco bench, which prints G_c and G_s at each corner. The bandwidth row waits for the model.
   * - R2
     - The loop gain β spread 3.4 : 1 over corners and bands, reaching 26 MHz at ff_cold.
     - B
     - T_PROP is counted in VCO cycles (swctl bench: within 2 ps of three cycles at every corner). The
       switched-capacitor I_PD reference is not built in the first cut, so I_PD still follows rscale.
     - model bench at every corner, N = 20, 24 and 26, row loop_bandwidth: 15.1 to 16.6 MHz.
   * - R3
     - At 9 /V the jitter terms added to 4.3 ps against the 4 ps limit.
     - B
     - Low G_c and a fixed VRING remove the filter and detector terms from the budget. On the schematic the
       bias core's noise on VRING (136 nV/√Hz) and on the detector sink undid that (25.1 ps), so the
       regulator's reference, V_RST's reference and the sink's gate are now filtered.
     - model bench at tt, noise budget from the ISF and ``.noise``: 2.38 ps estimated against 4 ps (VRING
       1.97, ring 1.14 and 0.34, detector 0.59 ps, sign-off run E), rows jitter and jitter_stretch. Planted
       fault circuit_filter_unit (CF at 2 fF) raises the estimate to 11.35 ps, a miss of row jitter.
   * - R4
     - A 470-device loop over 264 ns needed 49 to 78 minutes of CPU.
     - B
     - The loop run is held to about 40 reference cycles, and its settling is the phase-step response that the
       model will be compared with.
     - The all-transistor run took 2390 s at tt for 370 devices, so the loop bench now uses the two-run form of
       the specification and prints its CPU time. The 40-cycle run is make lock-full.
   * - R5
     - A −17 dB regulator gave 0.85 % of frequency per 1 % of supply against the 0.2 % limit.
     - B
     - The reference, LDO and bank drivers are held to −30 dB. Scratch runs gave −23 to −25 dB for VRING at
       ss_hot, short of it, because the pass devices have 115 mV of headroom there.
     - supply bench at ss_hot (bias, LDO, ring and bank drivers on VDD, VC held): 0.064 %/% at ss_hot, 0.016 at
       tt and 0.010 at ff_cold against 0.2 (row supply_sensitivity). The chain gives −26.1 dB at ss_hot, short
       of the −30 dB aim, which G_s of 2.2 /V makes unnecessary.
   * - R6
     - A late first DIV edge gave V_P = 0 and drove V_I to the floor. A ring 7 % slow failed from 63 of 80
       first-edge phases.
     - A
     - A REF-first latch leaves VP at V_RST, and the window closes at S_P. The search ends on the fast side,
       the counter restarts from REF when the loop closes, and a lock timeout of 256 REF cycles restarts the
       search once.
     - pd bench over lead and lag at every corner. Logic case one_band_slow_eight_phases. model bench slow
       start at every corner.
   * - R7
     - DIV had fallen at every REF edge, so lock never rose and the monitor never started.
     - A
     - terlok_swctl gives LKW, high from the end of TCE to the seventh VCO cycle after DIV, and the controller
       samples it on REF.
     - swctl bench (LKW 1.02 to 1.37 ns). Logic bench with the measured LKW: lock at N = 20, 24 and 26. model
       bench cold start with the controller co-simulated, row lock_time.
   * - R8
     - Resetting C_P drew 90 to 102 µA with 1.3 mA peaks, so a 10 kΩ V_RST source cut θ_SO from 0.9 to
       0.15 ns.
     - A
     - V_RST comes from a regulator with 100 pF. The precharge switch is a 320-fin PMOS (about 34 Ω at ss_hot),
       and C_P is 1 pF.
     - pdbias bench at tt, ss_hot and ff_cold with a 0.5 ns precharge: residue within 0.03 mV and the static
       offset within 3 % of (V_RST − V_C)/K_PD.
   * - R9
     - A VDD inverter driven by the VRING swing gave 40 to 60 % duty.
     - C
     - terlok_clkbuf has an AC-coupled, self-biased first stage.
     - clkbuf bench: CK 49.9 to 51.3 % and CLK_OUT 50.0 to 51.9 % at the three corners and the crossings.
   * - R10
     - Switch timing counted in CK2 cycles gave T_PROP of 0.333 or 0.667 ns, and the windows overran T_REF.
     - C
     - terlok_swctl counts VCO cycles from DIV: S_P eight cycles after DIV for three cycles, S_I from a gap after
       S_P to a gap before the next S_P.
     - swctl bench with the divider at N = 20, 24 and 26 at every corner, and the rows precharge_clear_of_window
       and precharge_width.
   * - R11
     - cal_fail rose for reachable targets, and a search ending at band 0 judged an unmeasured band.
     - B
     - The search ends on the slowest band counting at least 128 after four windows at every outcome, and counts
       band 0 and band 15 whenever they can be the answer. The thresholds are registers (117 to 140).
     - Logic cases search_every_band, top_band_end_of_fine_range, bottom_band_end_of_fine_range,
       target_above_fastest_band and target_below_slowest_band.
   * - R12
     - A common offset of 28 mV σ in the OTA moved every band by G_s·V_os and lost N = 26 or N = 20 about once in
       six, while the mismatch bench printed only the overlap.
     - B
     - The bank is sized for process, temperature and a margin for mismatch, and every device carries its own
       threshold draw. V_REG comes from one gate-source voltage of unit devices, and the devices that set
       V_REG and VRING are drawn as unit arrays, since the first reference of threshold differences spread
       V_REG from 0.25 to 0.69 V under the draws (design notes 2.12).
     - mismatch bench at tt over eight seeds, each device drawn with 20 mV: f_low 4.27 GHz, f_high 8.59 GHz,
       least overlap 7.79 % (commit a64f90b), rows range_low_mismatch, range_high_mismatch and
       band_overlap_mismatch.

2 Cases on the revised plan
===========================

The cases found by reading the revised plan are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 5 30 25

   * - Case
     - Failing case
     - Sev.
     - Fix, or reason for none
     - Test or run
   * - S1
     - At N = 20 and 5 GHz the precharge S_R, started by TCE two ns before DIV, overlapped S_P for 0.2 ns and
       pulled VC toward V_RST, and only N = 24 ran on transistors.
     - A
     - S_R runs from the end of S_P to TCE, which leads DIV by six VCO cycles. The precharge switch is sized for
       0.5 ns.
     - swctl bench at N = 20, 24 and 26 with the divider, detector and filter on transistors: S_R starts 19 to
       35 ps after S_P ends and lasts at least 0.57 ns. Rows precharge_clear_of_window and precharge_width.
   * - S2
     - The range benches fed V_REG from a bench source, so a bias error of 3 % (an 11 % slower ring) never
       reached the range rows.
     - B
     - The vco bench takes V_REG and IB_OTA from terlok_bias. V_REG measured 0.5475 to 0.5494 V over the three
       corners in the startup bench.
     - vco bench. Mismatch on the bias devices: mismatch bench (finding R12).
   * - S3
     - No bench started the bias from EN, and a slowly settling V_REG during the first count window would make
       the band search end about 20 % fast.
     - B
     - The startup bench starts bias, LDO, ring, clock buffer and prescaler from EN with every node at 0 V.
       VRING settles within 1 % in 20 to 27 ns and V_RST in 64 ns at ss_hot. The sequencer's wait must cover
       the VRING figure with margin, and V_RST must settle before the loop closes.
     - startup bench at every corner and the row startup_settle. The controller waits 32 REF cycles (128 ns)
       with the divider held, which the logic bench checks.

3 Findings on the first loop
============================

The first loop on transistors was read for faults between the blocks, and its loop and oscillator benches were
rerun at tt, at N = 20 and 26, with the band one step off, and at the two crossings (ss at −40 C and 0.665 V,
ff at 125 C and 0.665 V). The findings and what now covers them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 5 30 25

   * - Case
     - Failing case
     - Sev.
     - Fix, or reason for none
     - Test or run
   * - L1
     - The core had no defined operating point. The loop bench failed it at ss_hot, at ff with 125 C and
       0.665 V and at tt with N = 26 (singular matrix at the precharge switch and VP), and presets on CK, S_R,
       S_P and S_I hid it at tt.
     - A
     - While LOOP_EN is low the switch timing forces its counter idle with S_R high and S_P and S_I low, and the
       detector's latches are armed at DC. RST holds the prescaler with CK2 high and forces the counter into
       state 5. The loop deck presets only V_RST, VC, VI and the settled bias and oscillator nodes, CK among
       them, because the ring has no DC state of its own.
     - coreop bench at N = 20, 24 and 26 with no preset on S_R, S_P, S_I or VP: converges at tt, ss_hot,
       ff_cold and at ff with 125 C and 0.665 V (row core_operating_point), and, with the present V_REG
       reference, at all four crossings (signoff sim, circuits of commit d9164f4). divider bench operating point without a
       shunt (row divider_reset_state). loop bench at the three corners.
       Planted fault circuit_precharge_source (NPRE's source on VDD) leaves VP at VDD, a miss of row
       core_operating_point at the three corners.
   * - L2
     - At ff_cold the offset moved 24 ps away from lock over four cycles before settling.
     - B
     - The cause was an S_P fired as LOOP_EN rose, before any DIV edge, which shared the precharged V_RST onto
       C_C and ran the ring up to 1.4 % fast. The switch timing now stays idle until LOOP_EN, and the preset VC
       is solved again from a settled point.
     - Project row first_correction (loop bench transistor run, every corner).
   * - L3
     - A REF edge that fell in the precharge was lost, so a DIV more than about 1.0 ns late opened a window
       that only S_P closed and slowed a slow ring further.
     - A
     - The REF-first latch is armed at S_P and by an idle timer instead of by the precharge, so every REF edge
       between S_P and the next DIV counts as REF first and leaves VP at V_RST. The controller releases the
       divider on the falling REF edge after the loop closes, so the first DIV leads REF by about 0.7 ns. A REF
       edge during S_P itself (2.2 to 2.7 ns ahead of DIV) still gives a slow-down, since no memory of the
       last saturated direction is built.
     - pd bench with REF 0.6, 0.9, 1.1, 1.4 and 2.0 ns ahead of DIV at the three corners and both crossings:
       speed-up in every case (row detector_sign). model bench slow start, band one step slow and the first DIV
       0.3 ns late, at every corner (slow_start_ok).
   * - L4
     - The divider's Johnson counter had 22 states outside its count, including the loop of all outputs low and
       all high that a start from 0 V enters, and only RST left them.
     - B
     - Stage 0 takes not O4 and not (I0 and I3), so every state enters the count within ten CK2 cycles. RST is
       held through the start-up wait, and a monitor reading more than 2 from 1,024 starts a new search with
       the divider reset.
     - divider bench from 0 V with RST low and from the worst state, at every corner (rows divider_recovery
       and divider_ratio). Logic case divider_wrong_cycle. Unit test counter_states.
   * - L5
     - LKW was 34 % of T_REF, so a loop slipping by up to 2.1 % was declared locked after 16 edges.
     - C
     - LKW ends seven VCO cycles after DIV (1.02 to 1.37 ns), and lock needs 48 consecutive REF edges inside it.
       The model bench reports beside the lock flag the first time at which the phase error stays within 1 ps
       over eight cycles.
     - swctl bench, row lock_window_covers_offset. Logic cases lkw_measured_slip_1pct_not_locked and
       lkw_slip_1pct_sixteen_hits_false_lock. model bench, project row settle_time.
       Planted fault logic_lock_count (16 hits) fails the logic bench.
   * - L6
     - At ss with −40 C and 0.665 V, V_REG was 0.586 V and V_RST 0.635 V. At ff with 125 C and 0.665 V, V_REG
       was 0.507 V and VRING 0.503 V. The reference had been centred where process and temperature cancel, and
       the vco bench chose its windows by the corner's name.
     - B
     - V_X is the sum of two threshold differences of NMOS flavours, flat within about 1 mV over process,
       temperature and rscale. V_RST stays at 0.60 V. The vco bench takes its window floor from a first run of
       bands 0 and 15, and no bench keys a setting on the corner's name.
     - make crossings (doc/crossings.rst) for every block bench, and make lock-full (doc/lock_full.rst) at both
       crossings. At ss with −40 C the detector gain falls to 0.33 mV/ps, the loop locks 5 ps past the end
       of LKW and the model's lock flag never rises (listed).
   * - L7
     - V_MID was a tap of V_REG's feedback divider. C_I and C_C switched onto it at 50 mV raised V_REG by 57 mV
       and VRING by 50 mV at ss_hot, and V_REG took over 150 ns to recover.
     - C
     - V_MID has its own follower from VDD (40 µA, 10 pF) on the divider tap.
     - vmid bench at every corner, rows hold_ring_quiet and hold_mid_settle.
   * - L8
     - ``.option rshunt`` was set inside terlok_divider.spice and reached every deck that included it.
     - C
     - The option is gone from the netlist. Decks that keep a shunt set it themselves and say why.
     - Reading of the netlists and decks. divider bench operating point without a shunt.
   * - L9
     - The loop bench locked only from a VC that it trimmed itself with a secant search, did not converge with
       the band one step slow, and stepped VC to −1.26 V at ss with −40 C.
     - B
     - The preset band is the binary search replayed on the fits of the same script at V_MID, and VC comes from
       the fitted curve, checked by one settled run. The model locks from the band that the co-simulated
       search leaves.
     - loop bench (preset band and VC printed). model bench cold start at every corner (rows lock_time and
       settle_time).

4 Findings on the corners and the next stage
============================================

The design was reviewed again once every row of the specification passed at the three corners, with model,
supply and loop runs off the CI grid (N = 20 and 26, the crossings, the passive spread against the slow
transistors) and an FFT of CLK_OUT against the bench's spur. The plan of the next stage (TERLOK architecture,
section 8) was then reviewed before any design work on it, from the specification and the plan with the built
netlists for facts. The findings and what now covers them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 5 30 25

   * - Case
     - Failing case
     - Sev.
     - Fix, or reason for none
     - Test or run
   * - Q4
     - The first CPU budget of the next stage (loop 20 minutes with two transistor runs, model 8 minutes, block
       benches 8 minutes) could not hold. At a 1 ps step the two twelve-cycle transistor runs alone took 16 to
       19 minutes, the settling run 17 minutes, the model's own fits 6.5 minutes and the vco bench 4 to 5
       minutes.
     - B
     - The loop bench makes one transistor run that starts in lock, gives power and spur over its first four
       cycles in lock and then takes a 40 ps REF step for the model's comparison. Its settling run uses the
       model's phase-domain oscillator and dividers at 5 ps. The maximum step of every bench and block fit is
       matched to its block (design notes, section 3), and a bench runs one ngspice at a time unless
       TERLOK_SLOTS sets more.
     - The whole ``.ci/run`` on two cores (``taskset -c 0,1``), whose wall time, total CPU and CPU of each bench
       the README records.

       Sign-off run G (commit ad5cbcf, two cores): 54.7 minutes of wall time and 107.3 minutes of CPU, SIGNOFF
       PASS. The loop bench took 544 to 580 s of CPU a corner against a budget of 20 minutes, the model bench
       365 to 403 s, the eight block benches 463 to 488 s a corner together.
   * - Q5
     - The one-off rows were undercounted. The mismatch bench needs 32 settings a seed (20 to 24 minutes at a
       1 ps step), the flow fault reruns the 8.4-minute flow, and the jitter fault reruns the whole model bench.
       With the loop at 1 ps the total came to about 260 minutes of CPU, 130 minutes on two cores, against the
       80 minutes aimed at.
     - A
     - The model bench is held within its budget (about 5 minutes of an unloaded core a corner), and the jitter
       fault reruns it at tt, since the jitter figure's bench is fixed by the locked limits. The mismatch bench
       steps at 30 points a period of its fastest band (about 490 s on an idle core). The flow's CPU fell by
       about a fifth. Every bench runs one ngspice at a time unless TERLOK_SLOTS sets more.
     - The whole ``.ci/run`` on two cores (``taskset -c 0,1``), whose wall time, total CPU and CPU of each bench
       the README records.

       Sign-off run G: the mismatch bench took 560 s of CPU, the four faults 941 s together (the jitter fault's
       model bench at tt 334 s, the flow fault 550 s), and the whole run 107.3 minutes of CPU and 54.7 minutes
       of wall time on two cores, within the 80 minutes.
   * - T1
     - At ss with −40 C, K_PD is 0.35 mV/ps and V_RST 0.648 V, so the lock offset depends on where the searched
       band falls. A model cold start at N = 26 there ended on band 11 with DIV leading REF by 890 ps against an
       LKW that ends near 780 ps, LOCK never rose, and CAL_FAIL rose at 6.54 µs. Forty cycles on transistors at
       N = 24 there locked only 53 ps inside LKW.
     - A
     - Open. LKW now ends on the seventh VCO cycle (1083.9 ps after DIV at that crossing and N = 26), but a
       detector gain that holds over temperature and the passive spread is not built. K_PD is 0.349 mV/ps
       there, against 0.80 to 1.03 mV/ps at ff with 125 C and 0.665 V. The model at ss with −40 C locks at
       N = 20 and 24 but not at N = 26 (band 11, the loop slips), and θ_SO at V_C = 0.25 V lies 52 ps past the
       end of LKW. The fix proposed is a switched-capacitor reference for I_PD with a code fixed during the
       start-up wait and then held (design notes, section 2.11).
     - Pending list row lock_flag_ss_cold. Model bench at that crossing (commit 177d15f), row lkw_margin at
       the corners.
   * - T2
     - At N = 20 and ff_cold band 0 runs at 4.995 GHz at V_MID, every search step reads fast, and the fifth
       window adds 0.54 µs, so the lock flag comes at 3.04 µs against 3 µs. The model bench ran its cold start at
       N = 24 only.
     - A
     - The band search ends after four windows at every outcome, takes band 7 between a slow band 6 and a fast
       band 8, and counts band 0 and band 15 whenever they can be the answer. The loop closes 578 REF cycles
       after the reset. The model bench runs its cold start at N = 20, 24 and 26, and lock_time_us and
       settle_time_us take the largest.
     - model bench, rows lock_time_margin (at most 2.7 µs) and settle_time: lock within 2.5065 to 2.5545 µs and
       settling within 2.634 µs at N = 20, 24 and 26 and the three corners, 2.5065 µs at N = 20 and ff_cold
       (commit ae70980, model). Logic cases lock_n20, lock_n24, lock_n26, search_every_band and the three band 0
       cases at N = 20.
   * - T3
     - At ss_hot with the passives at −15 %, V_REG is 0.616 V and VRING 0.600 V at a VDD of 0.665 V, so the pass
       device is in dropout, and VRING rises 3.0 mV for 6.65 mV of VDD (−6.9 dB, about 0.5 %/%). The supply
       bench stops on its settling check there, and ``make crossings`` leaves the supply bench out.
     - A
     - Open. The supply bench now runs that case and prints the headroom, and ``make crossings`` runs the supply
       bench. The headroom is 58.09 mV at ss_hot with the passives at 0.85, against 100 mV, because V_REG's
       reference rises with the resistor spread. A reference of threshold differences held V_REG within 3 mV
       over the passive spread (scratch copy of terlok_bias) but needs 166 more instances, and it was not
       taken into the design.
     - supply bench, rows regulator_headroom and supply_sensitivity_low_passives, both on the pending list
       (commit 0202e9a: no shift printed for the case at ss_hot).
   * - T4
     - At ff with 125 C and 0.665 V the model bench gave a bandwidth of 28.15, 25.17 and 28.59 MHz at N = 20, 24
       and 26 against 25 MHz (23.2 MHz before the present V_REG reference), locking at VC 0.27 to 0.31 V. A band
       one step fast would lock near VC 0.20 to 0.25 V, below every fitted point.
     - A
     - Open. K_PD is 0.80 to 1.03 mV/ps there, 28 % above ff_cold, while G_c is about the same, so the fix is
       the detector gain of T1 (a switched-capacitor reference with a held code), not the controller.
     - Pending list row bandwidth_ff_hot. Model bench at that crossing: 25.518, 25.742 and 25.198 MHz at N = 20,
       24 and 26 (commit ae70980, model).
   * - T5
     - The start-up bypass timers of the V_REG and V_RST filters are not discharged when EN falls, so an EN low
       of less than about 70 ns leaves the bypass open. After a 50 ns EN low at tt, VRING was 4.6 mV low 50 ns
       after the next rise and still 1.8 mV low at 350 ns, through the first search window (1 mV is about
       0.23 % of frequency).
     - C
     - Both timers are emptied while EN is low, each by a 2-fin NMOS that its own EN inverter turns on, so
       each bypass opens for its whole 70 ns after a short EN low.
     - startup bench, restart from an operating point with EN high after a 50 ns EN low, row
       restart_ring_settle (at most 1 mV): 0.044, 0.147 and 0.009 mV at tt, ss_hot and ff_cold (commits 79ddd12
       and b59bc2b), against 4.650 mV at tt before.
   * - T6
     - The spur was taken over cycles 9 to 12 of a run that starts with a 40 ps step and still moved about
       0.3 ps a cycle there. An FFT of CLK_OUT over the same cycles gave −39.9, −38.3 and −35.7 dBc at tt,
       ss_hot and ff_cold, so the method holds but the run was not in lock. The ripple that remains in lock is
       the charge that S_P and S_I leave on C_C.
     - B
     - The transistor run is placed at the lock offset that a short probe measures from its first share, and
       the settled runs hold VC through terlok_slf. The spur is taken from the CLK_OUT edges and from the
       spectrum of CLK_OUT over the four cycles in lock. The switch charge gives 5.9 µV at f_REF on VC in lock
       (about −85 dBc), so the switches were kept. At ss_hot and ff_cold the offset still spreads by 1.52 and
       0.70 ps over the four cycles, set by V_RST's recovery after the release at ss_hot. This is open.
     - loop bench, rows spur_in_lock (−53.6, −53.5 and −53.0 dBc at tt, ss_hot and ff_cold), spur_methods_agree
       (0.45, 1.63 and 0.46 dB) and spur_run_in_lock (0.428, 1.521 and 0.702 ps against 0.5, missed at ss_hot
       and ff_cold), commits 7c6caec and 58e7eb6, schematic. Sign-off run J: −52.3, −52.4 and −53.4 dBc, 0.61,
       0.78 and 0.27 dB, and 0.411, 1.488 and 0.726 ps (the last two on the pending list).
   * - T7
     - The model's C_C leaves out the ring's VC gate load (about 1.4 to 1.9 fF a stage), so the model's
       integral share is smaller than the transistors'. The model error is 17.9 % at ff_cold and 21.6 % at
       ss_hot with the wire loads doubled.
     - B
     - The oscillator fit measures the ring's load on VC from the charge of its band sweep (5.48 to 7.31 fF),
       and the model's C_C counts it.
     - loop bench, row model_agreement_margin (at most 15 %): 1.14, 6.37 and 3.67 % at tt, ss_hot and ff_cold
       (commits 7c6caec and 58e7eb6), and 1.87, 6.32 and 3.62 % in sign-off run J, against 9.44, 10.99 and
       14.52 % in run G. At twice the wire loads in the wire report (``make wire-report``).
   * - T8
     - At ss_hot with N = 20 the loop settles slowly. Forty cycles on transistors (5.0 GHz, band 10) ended with
       a lock error of 0.756 ps against 1 ps, with the offset still creeping by 0.1 ps a cycle, while the lock
       rows are judged at N = 24 only.
     - B
     - The model's cold start prints its lock error and settling time at N = 20, 24 and 26, and the settle_time
       row takes the largest. The transistor lock error stays at N = 24.
     - model bench, lock_error_ps_nN 0 at every N and corner (the DIV edges are whole picoseconds, so this
       reads under 1 ps) and settling within 2.634 µs, row settle_time (commit ae70980, model). loop bench,
       rows lock and lock_tt at N = 24.
   * - Q1
     - A detector current from a switched capacitor has no DC state, because REF stands still at an operating
       point, and behind the sink's gate filter (100 kΩ, 2 pF) it needs 0.67, 0.92 and 1.22 µs at ff_cold, tt
       and ss_hot to settle within 1 %. Started as the benches start, I_PD would sit at 48 to 70 % of its value
       and the lock offset would drift by 70 to 140 ps over the last eight cycles, past LKW at ss_hot.
     - A
     - I_PD stays the beta multiplier's current, so K_PD has a DC state. The sink current settles within 1 %
       0.97 to 1.63 µs after EN, inside the 2.27 µs before the loop first closes. A switched-capacitor reference
       (T1) would need a code fixed during the start-up wait and held.
     - pdbias bench, sink_settle_ns 1293.4, 1625.4 and 972.5 ns and sink_settle_spare_ns 978.6, 646.6 and
       1299.5 ns at tt, ss_hot and ff_cold (commit befe0c1, schematic). The bench has no row.
   * - Q2
     - The lock-offset formula left out the detector's zero offset and the switch charge (72 ps at ss_hot), and
       the diode (6 fins) and sink (200 fins) of the detector's mirror are single instances, so one 20 mV draw
       moves I_PD by 12 to 22 %. At ss_hot, N = 26 and one band step fast the margin to the end of LKW is 52 to
       100 ps, and a draw of −1σ puts the lock offset at 775 to 930 ps, at or past the end of LKW.
     - A
     - The mirror's diode and sink are unit arrays of 1-fin and 25-fin devices, and LKW ends on the seventh VCO
       cycle. The margins take θ_0 from the detector fit.
     - model bench, row lkw_margin (at least 100 ps): least 149.1, 129.9 and 254.0 ps at tt, ss_hot and ff_cold on
       the fifth-cycle LKW (commit ae70980, model), and 481.0, 458.1 and 562.4 ps on the seventh (sign-off run J,
       model). pdmismatch bench at tt, row lock_window_margin_mismatch: least margin 373.4 ps over eight seeds, K_PD
       0.498 to 0.671 mV/ps (sign-off run J, schematic).
   * - Q3
     - A spacing error of 3 ps between the quarter-rate phases over eight seeds cannot hold with single
       instances. Each edge path crosses about six devices, so a spacing has a σ of 2.0 to 3.1 ps and the worst
       of 32 spacings a median of 4.5 to 7.0 ps.
     - B
     - Not yet built; the case stands on the pending list.
     - Pending list row quarter_rate_output.

5 Findings from the mismatch runs
=================================

The finding below came from drawing the bias, detector and filter together, and it is listed with its fix and
the runs that now cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 5 30 25

   * - Case
     - Failing case
     - Sev.
     - Fix, or reason for none
     - Test or run
   * - F1
     - With 20 mV offsets IB_PD spread 0.32 to 67.9 µA over 100 draws at tt; two of eight seeds missed LKW.
     - A
     - K = 32 core on a degenerated PMOS mirror feeding both outputs.
     - pdmismatch rows lock_window_margin_bias_mismatch, lock_bias_mismatch.
