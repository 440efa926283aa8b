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
     - Open: the model's bandwidth at N = 20, 24 and 26 at every corner is not built yet (listed).
   * - R3
     - At 9 /V the jitter terms added to 4.3 ps against the 4 ps limit.
     - B
     - Low G_c and a fixed VRING remove the filter and detector terms from the budget.
     - Open: the noise budget is not built yet (listed).
   * - R4
     - A 470-device loop over 264 ns needed 49 to 78 minutes of CPU.
     - B
     - The loop run is held to about 40 reference cycles, and its settling is the phase-step response that the
       model will be compared with.
     - loop bench, which prints its CPU time: 2390 s at tt and 2502 s at ff_cold for 370 devices, so the two-run
       form is owed (listed).
   * - R5
     - A −17 dB regulator gave 0.85 % of frequency per 1 % of supply against the 0.2 % limit.
     - B
     - The reference, LDO and bank drivers are held to −30 dB. Scratch runs gave −23 to −25 dB for VRING at
       ss_hot, short of it, because the pass devices have 115 mV of headroom there.
     - Open: the supply bench is not built yet (listed).
   * - R6
     - A late first DIV edge gave V_P = 0 and drove V_I to the floor. A ring 7 % slow failed from 63 of 80
       first-edge phases.
     - A
     - A REF-first latch leaves VP at V_RST, and the window closes at S_P. The band search, the counter restart
       and the lock timeout belong to the controller.
     - pd bench over lead and lag: VP stays within 1 mV of V_RST when REF comes first, at every corner. The model
       cold start and the logic case are not built yet (listed).
   * - R7
     - DIV had fallen at every REF edge, so lock never rose and the monitor never started.
     - A
     - terlok_swctl gives LKW, high from the DIV rising edge to S_P.
     - swctl bench: LKW is 1.36 to 1.39 ns wide at N = 24. The logic bench is not built yet (listed).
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
     - The search rules and thresholds belong to the controller.
     - Open: the controller and its bench are not built yet (listed).
   * - R12
     - A common offset of 28 mV σ in the OTA moved every band by G_s·V_os and lost N = 26 or N = 20 about once in
       six, while the mismatch bench printed only the overlap.
     - B
     - The bank is sized for process, temperature and a margin for mismatch, and every device carries its own
       threshold draw.
     - Open: the mismatch bench is not built yet (listed).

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
     - vco bench. Mismatch on the bias devices waits for the mismatch bench (listed).
   * - S3
     - No bench started the bias from EN, and a slowly settling V_REG during the first count window would make
       the band search end about 20 % fast.
     - B
     - The startup bench starts bias, LDO, ring, clock buffer and prescaler from EN with every node at 0 V.
       VRING settles within 1 % in 20 to 27 ns and V_RST in 64 ns at ss_hot. The sequencer's wait must cover
       the VRING figure with margin, and V_RST must settle before the loop closes.
     - startup bench at every corner and the row startup_settle. The controller's wait is not built yet (listed
       with this rule).
