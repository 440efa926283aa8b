==============================
TERLOK datasheet
==============================

1 Description
=============

TERLOK is a 6 GHz ring-oscillator PLL that clocks the transmit serializer of a serial-link PHY. It multiplies a
250 MHz reference by N = 20 to 26 and drives a 20 fF serializer clock load at 5.0 to 6.5 GHz. A built-in monitor
counts the divided output against the reference and flags a loss of lock.

The loop filter is a switched-loop filter with fast phase-error correction. A charge-sampling phase detector
discharges C_P from the divider edge to the reference edge. A short proportional window (T_PROP, three VCO cycles)
then shares C_P onto the small C_C at the oscillator control VC, and a long integral window (T_INT) shares C_C
into C_I, which equals C_P. The proportional window corrects each measured error within its own reference
cycle, and the integral path keeps the loop's integrator, which holds the reference spur low.

The oscillator is a three-stage inverter ring on a regulated supply (VRING) with a 4-bit bank of switched MOS
capacitors, which gives sixteen bands. A TSPC prescaler and a Johnson counter divide by N. A small controller on
REF powers the blocks up, selects the band by a binary search, closes the loop and watches lock.

The design targets the ASAP7 predictive FinFET models at 0.70 V ±5 % from −40 to 125 C. It is pre-layout. The ten
analog cells are xschem schematics with estimated wire loads, and the controller is synthesisable SystemVerilog
that goes through the kit's stock OpenROAD flow. No figure of an analog cell in this datasheet comes from an
extracted layout, and the controller's slacks are timed on parasitics that OpenRCX extracts from its routed
layout.

2 Block diagram
===============

The blocks and their connections are shown below. The analog cells run from VDD except the ring, which runs
from VRING. The controller's outputs all change on REF edges.

::

     REF --+-> terlok_pd -VP-> terlok_slf -VC-> terlok_ring -OSC-> terlok_clkbuf -CK-+-> terlok_outbuf -> CLK_OUT
           |    ^  ^  ^ S_R      ^ S_P, S_I      ^ VRING                             |
           |    |  |  |          |               |                                   |
           |    |  |  +------ terlok_swctl <-----|------------- CK ------------------+
           |    |  |             ^ DIV, TCE      |                                   |
           |    |  +- DIV - terlok_counter <CK2--|-- terlok_prescaler <-- CK --------+
           |    |                                |
           |    +-- IB_PD, V_RST --+         terlok_ldo <- V_REG, IB_OTA -+
           |                       +-------- terlok_bias -----------------+
           |                                 (V_MID to terlok_slf)
           |
           +-> terlok_ctrl <- DIV, LKW            rst_n, reg_addr, reg_wdata, reg_we in
                  |                               reg_rdata, lock, lol, cal_done, cal_fail out
                  +-> EN to terlok_bias and terlok_ldo, HOLD to terlok_slf, LOOP_EN to terlok_swctl,
                      BAND[3:0] to terlok_ring, NSEL[2:0] and RST to terlok_counter and terlok_prescaler

The levels above the cells are hand-written SPICE. terlok_vco holds the regulator, ring and clock buffer,
terlok_divider holds the prescaler and counter, and terlok_core holds every analog cell. Each cell appears once
in terlok_core.

3 Pins and registers
====================

3.1 Pins
--------

TERLOK is terlok_core and terlok_ctrl connected as in section 2. Its pins are listed below.

==================  =========  ======  ==============================================================
Pin                 Direction  Domain  Description
==================  =========  ======  ==============================================================
VDD, VSS            supply     ---     0.70 V supply and ground of the core and the controller
REF                 in         REF     250 MHz reference (clk_ref of the controller)
rst_n               in         REF     reset, asserted low at any time and released on REF
reg_addr[3:0]       in         REF     register address
reg_wdata[15:0]     in         REF     register write data
reg_we              in         REF     register write strobe, sampled on the rising REF edge
reg_rdata[15:0]     out        REF     register read data, combinational from reg_addr
CLK_OUT             out        VCO     N × f_REF into the 20 fF serializer clock load
lock                out        REF     high while the loop is locked
lol                 out        REF     loss of lock, held until cleared through STATUS
cal_done            out        REF     band search finished with a count inside its thresholds
cal_fail            out        REF     band search count out of range, or a second lock timeout
==================  =========  ======  ==============================================================

The controller and the core are connected by the nets below, which are not pins of the IP.

==================  ==============  ======  =======================================================
Controller port     Core net        Domain  Function
==================  ==============  ======  =======================================================
bias_en             EN              REF     enables the bias, the regulators and their start-up
band[3:0]           BAND0 to BAND3  REF     oscillator band, band 0 slowest
nsel[2:0]           NSEL0 to NSEL2  REF     divide ratio less 20
hold                HOLD            REF     ties VC and VI to V_MID during the band search
loop_en             LOOP_EN         REF     starts the switch timing, closing the loop
div_rst             RST             REF     holds the divider in reset, released on the falling REF edge
div_clk             DIV             DIV     divided output, counted by the monitor
lock_window         LKW             DIV     lock window from the switch timing, sampled on REF
==================  ==============  ======  =======================================================

3.2 Registers
-------------

The registers are 16 bits wide and are written on the rising REF edge while reg_we is high. Writes in the first
two REF cycles after rst_n rises are lost, because the synchronized reset still holds the registers. The
register map is listed below.

=======  ============  ======  ==================================================================
Address  Name          Reset   Fields
=======  ============  ======  ==================================================================
0x0      CONTROL       0x0003  [0] enable, [1] relock after a loss of lock, [15] restart (write only)
0x1      DIVIDE        24      [4:0] N from 20 to 26, other values ignored, a valid write restarts
0x2      BAND          0x0000  [3:0] band, [4] override, which counts this band instead of searching
0x3      COUNT_LOW     117     [11:0] lowest accepted count of the final band
0x4      COUNT_HIGH    140     [11:0] highest accepted count of the final band
0x5      WAIT          32      [7:0] REF cycles from enable to the band search
0x6      LOCK_COUNT    48      [7:0] consecutive REF edges inside LKW that declare lock
0x7      TIMEOUT       256     [9:0] REF cycles from loop closure to a lock timeout
0x8      STATUS        0x0100  [0] lock, [1] lol (write 1 to clear), [2] cal_done, [3] cal_fail,
                               [7:4] band, [11:8] state, [12] restart used
0x9      LAST_COUNT    0       [11:0] last search or monitor window count
0xA      SEARCH_COUNT  0       [11:0] count of the final band
=======  ============  ======  ==================================================================

4 Operating conditions
======================

The conditions under which the figures of section 6 were simulated are listed below.

==============================  ========================================================================
Condition                       Value
==============================  ========================================================================
Supply VDD                      0.665 to 0.735 V, 0.70 V typical
Temperature                     −40 to 125 C
Process                         ASAP7 BSIM-CMG cards tt, ss and ff
Corners                         tt (0.70 V, 25 C, passives ×1.00), ss_hot (0.665 V, 125 C, ×1.15),
                                ff_cold (0.735 V, −40 C, ×0.85)
Crossings                       ss at −40 C, ff at 125 C and 0.665 V, ss_hot with passives ×0.85,
                                ff_cold with passives ×1.15
Reference                       250 MHz, 0 to VDD, 20 ps edges through 200 Ω in the loop bench
Divide ratio N                  20 to 26, 24 at reset
Output frequency                5.0 to 6.5 GHz, 6.0 GHz at N = 24
Output load                     20 fF
Wire load                       0.15 fF on every local net (cwire), doubled in section 7
Resistor and capacitor spread   ±15 % over corners (rscale, cscale), ideal elements
Threshold mismatch              20 mV per device (vt_sigma), eight fixed seeds at tt, and a hundred draws
                                of bias, detector and filter at tt and at ss with −40 C (block fits)
==============================  ========================================================================

The reference's own phase noise is not part of the IP and is left out of the jitter estimate.

5 Operation
===========

5.1 Start-up and band search
----------------------------

After rst_n rises the controller raises EN and waits 32 REF cycles (128 ns) for the bias and the regulators.
VRING settles within 1 % in 14.5, 30.9 and 9.5 ns at tt, ss_hot and ff_cold (startup bench, run K, schematic).
During the search HOLD ties VC and VI to V_MID (0.36 V) and the loop is open.

The search counts DIV cycles over a 128-cycle REF window at four trial bands, and each trial band settles for six
REF cycles before its window. A band that counts 128 or more reads fast. The search keeps the answer between a
low and a high bound, where a high bound of 16 stands for no band fast enough. A fast band sets the high bound to
itself and a slow band sets the low bound one above itself. The first trial is band 8 and every later trial is
low + (high − low − 1)/2, rounded down, so the search ends after four windows at every outcome. The trials are
listed below.

=====  ================================  ==============================================
Step   Trial bands                       Note
=====  ================================  ==============================================
1      8                                 splits the 17 outcomes 9 : 8
2      3 or 12
3      1, 5, 10 or 14
4      0, 2, 4, 6, 9, 11, 13 or 15       band 0 and band 15 are counted whenever either
                                         can be the answer
=====  ================================  ==============================================

The answer is the slowest band that reads fast, so the final band runs at or just above N × f_REF at V_MID,
within the 0.8 % resolution of the count. Band 15 is taken when no band reads fast. Band 7 is taken without a
window of its own when the search leaves it between a slow band 6 and a fast band 8, so the loop starts at most
one band slow of the slowest fast band. The threshold check of band 7 then takes the mean of its neighbours'
counts, which SEARCH_COUNT reads. A final count outside COUNT_LOW to COUNT_HIGH raises cal_fail, and a target outside the
bank always ends on a counted band 0 or band 15, so it raises cal_fail too. The loop closes 578 REF cycles after
the reset is released.

5.2 Lock
--------

The loop closes when HOLD falls and LOOP_EN rises at one REF edge. The divider is released on the next falling
REF edge, so the first DIV edge leads REF by about 0.7 ns, close to the lock offset. Lock is declared after 48
consecutive REF edges inside LKW. A lock not reached within 256 REF cycles restarts the search once, and a second
timeout raises cal_fail.

LKW runs from the end of TCE to the seventh VCO cycle counted by the switch timing, so it lasts 1.02 to 1.37 ns
over N = 20 to 26 (swctl bench, run K, schematic), below the 1.88 ns that 48 hits allow against a 1 % slip. S_P
starts one VCO cycle after the end of LKW, so a REF edge near that end still closes the detector's window before
S_P. The end of LKW after DIV, lkw_start plus lkw, is listed below (swctl bench, run K, schematic).

=====  =======  ==================================  ====================
N      f (GHz)  End of LKW (ps), tt / ss_hot /      VCO cycles
                ff_cold
=====  =======  ==================================  ====================
20     5.0      1401.3 / 1407.0 / 1398.9            6.99 to 7.04
24     6.0      1167.9 / 1174.4 / 1165.4            6.99 to 7.05
26     6.5      1078.3 / 1085.2 / 1075.0            6.99 to 7.05
=====  =======  ==================================  ====================

In lock DIV leads REF by 407.5, 417.3 and 401.3 ps at tt, ss_hot and ff_cold (loop bench, run K, settling run),
and LKW ends 761.3, 757.5 and 764.9 ps after that point.

5.3 Monitor and loss of lock
----------------------------

In lock the monitor counts DIV cycles over back-to-back windows of 1,024 REF cycles. A reading more than two
counts from 1,024, or four consecutive REF edges outside LKW, raises lol and clears lock. The controller then
searches again if CONTROL.relock is set, and otherwise it tries to reacquire lock in the same band. The band is
searched only at start-up and is not followed afterwards. A later change of die temperature can take N × f_REF
out of the band, and the loop then loses lock and, with CONTROL.relock set, searches again, so the output is
unlocked for about the 2.5 µs of a cold start. lol stays high until a 1 is written to STATUS bit 1.

6 Results
=========

6.1 Runs
--------

Unless a figure names another run, it comes from sign-off run K, the whole ``.ci/run`` of commit cdfffb3 on a
clean clone with an empty HOME, pinned to two cores with ``taskset -c 0,1`` while ``make mismatch-draws`` used six
other cores. Run K ended SIGNOFF OPEN. Every row of the specification passed and every planted fault was caught,
and the four project rows that were missed stand on the pending list with their figures (section 6.5). Only
SIGNOFF PASS is a sign-off. Three kinds of source are named in the tables below. A schematic figure is a
transistor simulation of the cell netlists with wire loads. A model figure comes from the behavioural loop in
ngspice, fitted at its corner to block simulations of the same run, with the controller co-simulated through
Verilator. An estimate is computed from simulated sensitivities and device noise, since ngspice devices are
silent in a transient. The logic rows come from simulations of the RTL.

The loop bench uses the two-run form. The settling run holds the detector, filter and bias on transistors for
forty reference cycles. The oscillator, the dividers and the switch timing, which counts VCO cycles from DIV as
the dividers do, are the model's phase-domain oscillator with the counts of the divider and switch-timing fits
at the corner. The transistor run holds all ten cells on transistors. It starts in lock from the settled preset,
placed at the lock offset that a short first run measures, and gives power and spur over its first four cycles.
REF then takes a 40 ps step, on which the count, the first two corrections and the model's agreement are judged.
The model is started from the same point.

6.2 Rows of the specification
-----------------------------

Every row of the specification's limits is listed below. A figure in parentheses was printed but is not judged
at that corner, and a blank cell means that the row is not run there.

=====================  ===================  ============  =======  ========  =================================
Row                    Limit                tt            ss_hot   ff_cold   Run and source
=====================  ===================  ============  =======  ========  =================================
range_low              ≤ 5.0 GHz            3.83          3.08     4.66      vco, schematic
range_high             ≥ 6.5 GHz            9.15          7.30     11.41     vco, schematic
band_overlap           ≥ 2 %                10.81         10.05    10.61     vco, schematic
band_overlap_mismatch  ≥ 2 % at tt          8.54                             mismatch, schematic, 8 seeds
range_low_mismatch     ≤ 5.0 GHz at tt      4.17                             mismatch, schematic, 8 seeds
range_high_mismatch    ≥ 6.5 GHz at tt      8.24                             mismatch, schematic, 8 seeds
supply_sensitivity     ≤ 0.2 %/% at ss_hot                0.0265             supply, schematic
lock_start             ≥ 30 ps              42.41         50.56    42.77     loop settling run, schematic and model
lock_tt                ≤ 1 ps at tt         0.179         (0.172)  (0.245)   loop settling run, schematic and model
lock                   ≤ 1 ps               0.179         0.172    0.245     loop settling run, schematic and model
power                  ≤ 20 mW at tt        1.013         (0.963)  (1.139)   loop transistor run, schematic
reference_spur         ≤ −35 dBc at ss_hot  (−53.8)       −51.2    (−56.0)   loop transistor run, schematic
model_agreement        ≤ 20 %               1.95          1.65     3.49      loop, model against schematic
loop_bandwidth         ≤ 25 MHz             20.78         19.08    22.33     model
lock_time              ≤ 3 µs               2.5185        2.5305   2.5265    model
monitor_count          ≤ 1 count            0             0        0         model
monitor_quiet          0 flags              0             0        0         model
loss_of_lock           ≤ 2 windows          1             1        1         model
jitter                 ≤ 4 ps at tt         2.16          (2.58)   (1.78)    model, estimate
jitter_stretch         ≤ 3 ps at tt         2.16          (2.58)   (1.78)    model, estimate (stretch)
logic_bench            0 checks             0                                logic, Verilator, RTL
logic_cases            ≥ 10 cases           23                               logic, Verilator, RTL
logic_reset            0 outputs            0                                reset, Icarus, RTL
logic_setup            ≥ 0 ns               0.430                            flow, routed, OpenRCX
logic_hold             ≥ 0 ns               0.023                            flow, routed, OpenRCX
logic_route            0 violations         0                                flow, detailed router
=====================  ===================  ============  =======  ========  =================================

The loop bandwidth and the lock time are the largest over N = 20, 24 and 26, and the lock time runs from reset
through the band search to the lock flag. The bandwidth over N is 20.24 to 20.78 MHz at tt, 17.86 to 19.08 MHz at
ss_hot and 21.50 to 22.33 MHz at ff_cold.

The controller is placed and routed by the stock ORFS flow for ASAP7 at a placement density of 0.48 and timed
with OpenRCX parasitics at the slow and fast corners, one corner to a timing session, with a 5 % derate. The
worst setup slack is 0.4296 ns at the slow corner (0.5968 ns at the fast one), and the worst hold slack is
0.0233 ns at the fast corner (0.0635 ns at the slow one), with 2,294 cells in a core of 546.7 µm². REF is
constrained at 4 ns and DIV at 1.75 ns, the period of the fastest band at ff_cold (11.4 GHz) divided by 20.

The supply row is judged at ss_hot alone, and run K ran the supply bench at ss_hot only. Power and spur are taken
over the four cycles in lock at the start of the transistor run. The spur is taken from the time error of the
CLK_OUT edges, fitted by a quadratic edge grid together with the tones at one to three times f_REF, so that a slow
drift of the offset is not read as a spur. A Fourier integral of CLK_OUT over the same cycles stands beside it
(−53.4, −50.3 and −50.5 dBc at tt, ss_hot and ff_cold), 0.36 and 0.91 dB from the edges at tt and ss_hot and
5.56 dB at ff_cold. A breakdown of the ripple on VC in lock showed that the charge of the S_P and S_I switches on
C_C is far too small to set the spur, so the filter is unchanged. At ss_hot and ff_cold the offset spreads by
1.859 and 0.974 ps over the four cycles, against the project's 0.5 ps, because the transistor run starts off its
lock point, and the Fourier integral reads that drift as sidebands at ff_cold (section 6.5).

The jitter is an estimate at N = 24, integrated from 10 kHz to 125 MHz. At tt it splits into VRING noise through
the ring's supply gain (1.76 ps), the ring's own white noise (1.04 ps) and flicker (0.28 ps), and the detector
(0.63 ps), added as root-sum-square. The stretch row's 3 ps is met at tt.

The model takes each band's tuning curve as the cubic through four fitted points, because the ring's gain G_c is
bell-shaped over the control range (0.37 and 0.47 /V at its ends and 0.95 /V in its middle, band 9 at tt). The
model's C_C is the filter's 20 fF plus the ring's load on VC, which the oscillator fit measures from the charge of
its VC source (6.22, 5.48 and 7.31 fF at tt, ss_hot and ff_cold). Without that load the model's error on the phase
step was 9.44, 10.99 and 14.52 % (run G).

The mismatch bench draws a 20 mV threshold offset on every device of the bias, the regulator and the ring (and of
the clock buffer and prescaler) for eight fixed seeds. The bias core's unit arrays add 36 devices to terlok_bias,
so every later device takes a different draw of the same seeds than in earlier runs.

6.3 Project rows
----------------

The project adds the rows below, which guard the design's own assumptions or hold a specification row with
margin. Every row is met in run K except four, which are marked missed and stand on the pending list with their
figures (section 6.5).

================================  =============  ======  ==========  ==========  ===============================
Row                               Limit          tt      ss_hot      ff_cold     Run and source
================================  =============  ======  ==========  ==========  ===============================
core_operating_point              1              1       1           1           coreop, schematic
detector_sign                     0 errors       0       0           0           pd, schematic
precharge_clear_of_window         ≥ 5 ps         14.0    19.0        10.6        swctl, schematic
precharge_width                   ≥ 500 ps       603.2   603.2       602.3       swctl, schematic
lock_window_covers_offset         ≥ 650 ps       1033.8  1017.1      1044.4      swctl, schematic
divider_recovery                  ≤ 12 cycles    11      11          11          divider, schematic
divider_ratio                     1              1       1           1           divider, schematic
divider_reset_state               1              1       1           1           divider, schematic
startup_settle                    ≤ 64 ns        14.46   30.90       9.50        startup, schematic
restart_ring_settle               ≤ 1 mV         0.033   0.335       0.017       startup, schematic
regulator_headroom                ≥ 100 mV at            59.36,                  supply, schematic
                                  ss_hot                 missed
supply_sensitivity_low_passives   ≤ 0.2 %/% at           no figure,              supply, schematic
                                  ss_hot                 missed
hold_ring_quiet                   ≤ 1 mV         0.000   0.000       0.000       vmid, schematic
hold_mid_settle                   ≤ 16 ns        1.38    7.51        2.61        vmid, schematic
first_correction                  1              1       1           1           loop transistor run, schematic
divider_count                     1              1       1           1           loop transistor run, schematic
spur_in_lock                      ≤ −50 dBc      −53.8   −51.2       −56.0       loop transistor run, schematic
spur_methods_agree                ≤ 2 dB         0.36    0.91        5.56,       loop transistor run, schematic
                                                                     missed
spur_run_in_lock                  ≤ 0.5 ps       0.357   1.859,      0.974,      loop transistor run, schematic
                                                         missed      missed
model_agreement_margin            ≤ 15 %         1.95    1.65        3.49        loop, model against schematic
lock_time_margin                  ≤ 2.7 µs       2.5185  2.5305      2.5265      model
settle_time                       ≤ 3 µs         2.474   2.498       2.506       model
lkw_margin                        ≥ 100 ps       498.6   568.6       560.6       model, block fits
lock_window_margin_mismatch       ≥ 100 ps at    453.2                           pdmismatch, schematic detector,
                                  tt                                             8 seeds
lock_window_margin_bias_mismatch  ≥ 100 ps at    342.5                           pdmismatch, schematic bias,
                                  tt                                             detector and filter, 8 seeds
lock_bias_mismatch                ≤ 1 ps at tt   0.289                           pdmismatch, settling run of the
                                                                                 draw of least margin (seed 1)
================================  =============  ======  ==========  ==========  ===============================

The restart row holds VRING's 1 ns mean 50 ns after EN rises again from a 50 ns low against its level after the
cold start. Both start-up timers are emptied while EN is low, so each filter bypass opens for its whole 70 ns
after a short EN low. Before that change VRING read 4.65 mV low at tt. The headroom is the least VDD − VRING over bands
0, 8 and 15 and over the band of the largest supply shift with every resistor and capacitor at 0.85, and the
low-passives row is that shift. The spread row holds the REF-to-DIV offset over the four cycles of power and
spur, since a drift of 0.5 ps over them leaks about −60 dBc into the spectrum at f_REF. The spur's two methods
agree only on cycles in lock.

The model's cold starts run from reset through the band search to lock at N = 20, 24 and 26. Its figures per N
are listed below (model bench, run K, model with the controller co-simulated, tt / ss_hot / ff_cold). The lock
time and the settling time of the rows above are the largest over N, and the LKW margin is the least. The margin
is the end of LKW less the lock offset θ_0 + (V_RST − V_C)/K_PD with the band one step fast of the searched band,
V_C taken from that band's curve, which covers a search that ends one band below the table's choice.

==================  ==========================  ==========================  ==========================
Figure              N = 20                      N = 24                      N = 26
==================  ==========================  ==========================  ==========================
lock_time_us_nN     2.5065 / 2.5065 / 2.5065    2.5065 / 2.5065 / 2.5065    2.5185 / 2.5305 / 2.5265
settle_time_us_nN   2.450 / 2.486 / 2.446       2.458 / 2.466 / 2.482       2.474 / 2.498 / 2.506
cold_start_band_nN  5 / 10 / 0                  9 / 13 / 5                  11 / 15 / 7
lkw_margin_ps_nN    895.7 / 826.5 / 951.5       654.5 / 614.4 / 665.9       498.6 / 568.6 / 560.6
==================  ==========================  ==========================  ==========================

Every lock comes within 2.531 µs, 6 % inside the project's 2.7 µs and 16 % inside the specification's 3 µs. At
N = 20 and ff_cold the search ends on band 0 after its four windows. The least LKW margin lies at N = 26, where
LKW is shortest. The model's DIV edges are measured to the femtosecond.

The pdmismatch bench draws the detector alone over the eight seeds of the mismatch bench at tt, with every other
cell undrawn, and takes K_PD and θ_0 of each draw from the detector fit. Its margin is the end of LKW at N = 26
(1078.1 ps after DIV) less the lock offset at the lowest fitted V_C (0.25 V), which bounds every band one step
fast at tt. The bench then draws the bias, the detector and the filter together over the same seeds, with V_RST
from each draw's own bias run, and closes the loop on the draw of least margin in the loop bench's settling run at
N = 24. The draws are listed below (pdmismatch bench, run K, schematic). Drawn alone, the detector's K_PD spreads
from −3.6 to +16.3 % of the undrawn 0.5829 mV/ps of the fits at tt, and drawn with the bias and filter from
−10.9 to +34.7 %.

====  ==========  ============  ==============  =============  ===============
Seed  K_PD alone  Margin alone  V_RST together  K_PD together  Margin together
      (mV/ps)     (ps)          (V)             (mV/ps)        (ps)
====  ==========  ============  ==============  =============  ===============
1     0.5955      489.4         0.6351          0.5196         342.5
2     0.6212      512.2         0.6159          0.6271         499.7
3     0.6128      508.5         0.6140          0.6249         504.9
4     0.5618      453.2         0.5965          0.5668         474.0
5     0.6141      508.2         0.5485          0.6486         631.9
6     0.6610      549.2         0.5759          0.6698         601.5
7     0.6777      561.9         0.5770          0.7854         681.0
8     0.5623      454.6         0.5209          0.5827         625.3
====  ==========  ============  ==============  =============  ===============

The settling run with seed 1, the draw of least margin, starts 40.22 ps from its lock offset and settles to
634.63 ps, 534.12 ps before the end of LKW at N = 24, with a spread of 0.289 ps over its last eight cycles. On
the bias before its present core the same bench put the lock offset of seeds 1 and 4 403.9 and 1214.3 ps past
the end of LKW (K_PD 0.241 and 0.158 mV/ps) and stopped at seed 6, whose bias had not settled at the end of its
run (``signoff sim`` at commit 00ec955).

The draw of least margin at tt over a hundred draws (seed 80) was also run for forty cycles with every cell on
transistors (``signoff sim`` of the one-case forty-cycle bench with that draw, commit cdfffb3, schematic). It moves
from 724.1 ps toward its fitted lock offset of 685.1 ps and ends at 684.4 ps, more than 440 ps inside LKW at every
cycle. It settles at about half the usual rate (3.768 ps of spread over its last eight cycles), because its V_MID
is 44 mV low and its band locks at VC = 0.26 V, where the ring's gain is 0.40 /V.

A hundred draws of the bias, the detector and the filter together at tt and at ss with −40 C are recorded in
``doc/mismatch_draws.rst`` (``make mismatch-draws``, block fits, schematic). Each draw there takes its own band
table on its drawn V_REG and the band that the search ends on at its own V_MID.

The detector's I_PD sink follows its filtered gate exponentially, so it settles slowly after EN. The pdbias
bench, which is not part of the sign-off, starts bias, detector and filter from 0 V with EN rising and the loop
open, and gives the time from EN after which the sink current stays within 1 % of its final mean. The loop closes
no earlier than 2272 ns after EN, after the start-up wait and the four search windows, and the spare is the
difference. The figures are listed below (pdbias bench by ``signoff sim`` at commit befe0c1, schematic).

======================  ========  ========  ========
Figure                  tt        ss_hot    ff_cold
======================  ========  ========  ========
Sink current (µA)       624.77    706.88    586.79
Settling time (ns)      1293.4    1625.4    972.5
Spare (ns)              978.6     646.6     1299.5
======================  ========  ========  ========

6.4 Faults
----------

Each planted fault is a patch that the sign-off applies to a copy of the project, and the row that must catch
it is listed below. No fault has a switch in the product.

========================  =================================================  ====================  ==================
Fault                     Slip                                               Row that must fail    Figure with fault
========================  =================================================  ====================  ==================
logic_lock_count          LOCK_COUNT reset value 16 instead of 48            logic_bench           7 failed checks
flow_div_period           DIV period typed a decade short (175 ps)           logic_setup           −0.580 ns
circuit_filter_unit       regulator filter capacitor 2 fF instead of 2 pF    jitter                8.50 ps at tt
circuit_precharge_source  detector precharge source on VDD, not V_RST        core_operating_point  0 at every corner
========================  =================================================  ====================  ==================

Every fault was caught by its row in run K, with the figures above. With the precharge fault VP sits at VDD (0.700, 0.665 and 0.735 V at tt, ss_hot and ff_cold) against V_RST at 0.600 V
(``signoff sim`` on a patched copy at commit 1ae64f5).

6.5 Open items
--------------

Every row of the specification is met in run K, so the sign-off ends SIGNOFF OPEN rather than SIGNOFF PASS only
because of the items of the pending list. They are given below with their figures. The first two are cases off
the corner grid, and both are set by a detector gain that follows temperature.

* At ss with −40 C the model's cold start does not lock at N = 26. K_PD is 0.349 mV/ps there, against 0.58 to
  0.63 mV/ps at the three corners, because I_PD is the beta multiplier's current, which rises with temperature,
  and V_RST is 0.648 V (model bench at that crossing, commit 300f012). At N = 26 the lock offset needed with
  band 11 lies near the end of the detector's window, and the loop slipped until the lock timeout. The lock
  offset at VC = 0.25 V is 1135.7 ps there, 52 ps past the end of LKW. The same low gain leaves little margin
  for mismatch at N = 24. Over a hundred draws of the bias, detector and filter together (``make
  mismatch-draws`` at commit cdfffb3, block fits, schematic), 97 of the 99 measured draws put the lock offset
  before the end of LKW there, and seeds 99 and 15 put it 137.4 and 91.8 ps past that end (K_PD 0.261 and 0.228
  mV/ps). The fits of seed 66 stopped, because its V_MID follower does not settle (V_MID wanders between 0.285 and
  0.305 V up to 600 ns after EN).
  At tt all 100 draws lock, with at least 487.8 ps to the end of LKW.
* At ff with 125 C and 0.665 V the model's bandwidth is 27.44, 27.54 and 27.15 MHz at N = 20, 24 and 26 (make
  crossings, commit 002f3ac), against the 25 MHz limit and the 22.5 MHz that 10 % of margin needs. K_PD is 0.80
  mV/ps there against 0.63 mV/ps at ff_cold, since I_PD rises with temperature. A detector reference that holds
  over temperature and the passive spread would mend both cases, and it is not built.
* At ss_hot with every resistor and capacitor at 0.85 the regulator's pass device is in dropout. Its headroom is
  59.36 mV against 100 mV (V_REG 0.6141 V and VRING 0.6056 V at VDD = 0.665 V, run K, supply bench), so row
  regulator_headroom is missed. V_REG's reference rises by 67 mV from passives at 1.15 to 0.85. In the same case
  the supply bench's two frequency windows disagree by 0.029 %/% and the late one reads +0.341 %/%, so the bench
  prints no sensitivity and row supply_sensitivity_low_passives is missed. About 0.5 %/% was measured there
  earlier against 0.2 %/%.
* The lock offset of the loop bench's transistor run spreads by 1.859 ps at ss_hot and 0.974 ps at ff_cold over
  the four cycles of power and spur, against 0.5 ps (0.357 ps at tt), so row spur_run_in_lock is missed at both
  corners. The run is placed at the lock offset that one probe share gives, and the loop then moves away from it
  by 0.3 to 0.6 ps a cycle. At ff_cold the Fourier integral of CLK_OUT reads that drift as sidebands (−50.5 dBc
  against −56.0 dBc from the edges), so row spur_methods_agree is missed there (5.56 dB against 2 dB).
* The transistor run is at N = 24 only, and the slow settling once seen on transistors at ss_hot with N = 20
  (0.756 ps after forty cycles, on earlier circuits) has no transistor run on the present circuits.
* The wire-load report, the crossings and the forty-cycle runs of section 7 were made before the present bias
  core and have not been rerun.
* The whole ``.ci/run`` took 54.1 minutes of wall time on two cores in run K and 59.8 minutes in its repeat at
  commit aa5af64, against CI's aim of 30 minutes.
* The quarter-rate output, the integrator's SystemVerilog model and the cells' symbols are not built.

7 Margins
=========

The tables below were made on earlier circuits and benches. Before the present bias core, ``make crossings``
(``doc/crossings.rst``, commit 002f3ac) ran 44 runs, of which 36 exit 0. The model misses its bandwidth at ff
with 125 C and 0.665 V (27.44 / 27.54 / 27.15 MHz at N = 20 / 24 / 26) and at ss_hot with the passives at 0.85
(27.48 / 27.18 / 26.75 MHz) and does not lock at N = 26 at ss with −40 C, and the supply, startup and vmid benches
stop on their settling checks in five runs. The wire-load report (``doc/wire_report.rst``) holds run J at one times
the loads and, at twice the loads, the vco bench at every corner and the loop bench at tt and ss_hot, where it
misses the spur in lock (−49.2 dBc), the methods' agreement (2.65 dB) and the spread (2.979 ps). The forty-cycle
runs were not repeated. The pending list carries each of these misses.

7.1 Doubled wire loads
----------------------

The vco, loop and supply benches were run at the three corners with every wire load doubled (``make
wire-report``, report "Margins at doubled wire loads", schematic). The figures at one and two times the loads
are listed below. They were made before the present V_REG reference, which moves V_REG by less than 0.5 mV at
the three corners. The runs at one times are those of sign-off run D (commit 6d77917). The vco and supply runs at
two times were made on the same circuits, and the loop runs at two times at commit 1ae64f5, whose circuits equal
run D's. The supply
bench at tt ran at two times only, and at ff_cold with two times it stopped on a time step too small and gave
no figure.

=======  ==============================  ============  ============  ============
Corner   Figure                          Limit         1×            2×
=======  ==============================  ============  ============  ============
tt       highest band frequency (GHz)    ≥ 6.5         9.158         8.924
tt       lowest band frequency (GHz)     ≤ 5.0         3.823         3.808
tt       least band overlap (%)          ≥ 2           10.83         10.97
tt       supply sensitivity (%/%)        ≤ 0.2                       0.0166
tt       lock error (ps)                 ≤ 1           0.047         0.065
tt       reference spur (dBc)            ≤ −35         −40.4         −39.0
tt       power (mW)                      ≤ 20          0.994         1.006
tt       model agreement (%)             ≤ 20          7.58          5.70
tt       LKW end less lock offset (ps)   ≥ 0           340           372
ss_hot   highest band frequency (GHz)    ≥ 6.5         7.276         7.061
ss_hot   lowest band frequency (GHz)     ≤ 5.0         3.063         3.048
ss_hot   least band overlap (%)          ≥ 2           10.19         10.38
ss_hot   supply sensitivity (%/%)        ≤ 0.2         0.0638        0.0644
ss_hot   lock error (ps)                 ≤ 1           0.650         0.582
ss_hot   reference spur (dBc)            ≤ −35         −39.3         −39.5
ss_hot   power (mW)                      ≤ 20          0.961         0.975
ss_hot   model agreement (%)             ≤ 20          13.28         21.60
ss_hot   LKW end less lock offset (ps)   ≥ 0           326           563
ff_cold  highest band frequency (GHz)    ≥ 6.5         11.40         11.17
ff_cold  lowest band frequency (GHz)     ≤ 5.0         4.644         4.630
ff_cold  least band overlap (%)          ≥ 2           10.71         10.83
ff_cold  lock error (ps)                 ≤ 1           0.272         0.244
ff_cold  reference spur (dBc)            ≤ −35         −36.0         −35.8
ff_cold  power (mW)                      ≤ 20          1.116         1.127
ff_cold  model agreement (%)             ≤ 20          18.24         20.39
ff_cold  LKW end less lock offset (ps)   ≥ 0           441           456
=======  ==============================  ============  ============  ============

Doubling the loads lowers the top band by 2.6 % at tt and 3.0 % at ss_hot, which leaves 0.56 GHz of margin at
ss_hot. The loop keeps its lock error, spur and power at every corner. The spur at ff_cold, which is not judged
there, keeps 0.8 dB. The model's agreement with the transistor run is the row that moves most, from 13.3 to
21.6 % at ss_hot and from 18.2 to 20.4 % at ff_cold, past the 20 % limit at both. These runs took each band's
tuning curve as a quadratic through three points, which underestimates the ring's gain where the loop locks.
With the cubic curve and the ring's load in the model's C_C the error at one times the loads is 6.32 % at
ss_hot and 3.62 % at ff_cold (run J), and the report has not been rerun at twice the loads, so the item stays on
the pending list. At ss_hot with doubled loads the switch timing starts S_P two VCO cycles late at 6 and 6.5 GHz,
which lengthens LKW to 940 ps and still meets every switch-timing row (swctl bench by ``signoff sim``).

7.2 Corner crossings
--------------------

Each block's shortest bench ran once at the four crossings of section 4 (``make crossings``, report "TERLOK
corner crossings", commit 5ee6063, schematic). The circuits of that commit lack the noise filters of the
bias block, the regulator and the detector, and they hold the first V_REG reference. Of the 36 runs, 33 met
every row. The band range and overlap hold at every crossing, with a least overlap of 7.96 % at ff with 125 C
and 0.665 V and a top band of 7.23 GHz at ss_hot with the passives at ×0.85. The three failures were the core
operating point at N = 24 at ss with −40 C and at both passive crossings. With the present reference the coreop
bench converges at N = 20, 24 and 26 at all four crossings, and the startup and vco benches meet their rows at
the two temperature crossings (``signoff sim``, circuits of commit d9164f4). The other benches were not rerun
at the crossings on the present reference.

The loop also ran forty reference cycles with every cell on transistors at the three corners and the two
temperature crossings (``make lock-full``, report "Forty-cycle lock on transistors", commits 894e043 and
3c7de3d, schematic), on the same circuits as the crossings. The results are listed below.

============================  ==================  ===============  ==========  ==========  =================
Case                          Initial error (ps)  Lock error (ps)  Power (mW)  Spur (dBc)  Lock offset (ps)
============================  ==================  ===============  ==========  ==========  =================
tt                            44.06               0.531            0.990       −54.1       515.0
ss_hot                        52.16               0.500            0.949       −43.9       540.5
ff_cold                       47.45               0.147            1.113       −58.3       408.1
ss at −40 C                   33.85               1.090            0.697       −54.0       849.1
ff at 125 C and 0.665 V       53.23               0.005            1.346       −38.8       269.6
============================  ==================  ===============  ==========  ==========  =================

The loop settles in every case. The lock error at ss with −40 C exceeds 1 ps and its lock offset lies past the
fifth-cycle LKW of those circuits.

7.3 Mismatch
------------

Threshold mismatch moves the band range mostly through V_REG rather than through the ring. Drawn one group at a
time in scratch decks of the first reference, the regulator's own draw moved VRING by 3 to 13 mV and the ring's
draw by less than 1 mV, while the bias block alone reproduced the whole shift, because that reference summed
threshold differences. The present reference takes V_REG from the gate-source voltage of six unit devices, and
the devices that set V_REG and VRING are drawn as unit arrays, so the draws average. Over the eight draws of the
mismatch bench at commit a64f90b VRING lay between 0.526 and 0.613 V, against 0.316 to 0.652 V with the first
reference. The worst draws are listed below, from run K and from that earlier run (mismatch bench, schematic).
The bench prints the worst figure over the seeds and not its seed, and the draws have moved with the devices
added since that run (section 6.2).

=====================  ===================  ============  ================  =====================
Row                    Limit                Run K         Commit a64f90b    Seed at commit a64f90b
=====================  ===================  ============  ================  =====================
range_low_mismatch     ≤ 5.0 GHz            4.17 GHz      4.27 GHz          5
range_high_mismatch    ≥ 6.5 GHz            8.24 GHz      8.59 GHz          2
band_overlap_mismatch  ≥ 2 %                8.54 %        7.79 %            5
=====================  ===================  ============  ================  =====================

The price of a reference built on one gate-source voltage is its spread over process and temperature where
the two do not cancel. At the three sign-off corners V_REG stays within 0.5 mV of the first reference, but at
ss with −40 C it is 0.594 V and at ff with 125 C and 0.665 V it is 0.501 V (scratch deck). The startup and vco
benches meet their rows at both crossings (``signoff sim``, commit 699f668).

8 Capacitors and area
=====================

Nothing is drawn, so the area is an estimate. The generator ``bench/area.tcl`` (``make area``) reads the ten
cell netlists, sums every capacitor at cscale = 1 and the fins of every device (nfin × m) by cell, and converts
them at an assumed capacitor density of 2 fF/µm² and an assumed 0.015 µm² per fin. Its output, "Capacitor total
and area estimate", gives the reasons for both densities. The totals are listed below. The cells were counted on the
netlists of run K's circuits, and the controller's core is that of the flow bench in run K.

==============================  ==============
Quantity                        Value
==============================  ==============
Capacitors in the schematics    242.5 pF
Wire loads at 1×                39.2 fF
Device fins                     6,614
Capacitor area                  0.121 mm²
Device area                     99 µm²
Analog cells                    0.121 mm²
Controller (routed core)        547 µm²
==============================  ==============

The capacitors take nearly all of the area. The V_RST and VRING decoupling capacitors (100 pF each) take 82.4 %
of the capacitor total, and the V_REG and V_MID capacitors (20 and 10 pF) a further 12.3 %. MOS capacitors under
the routing could hold these at a higher density, which the estimate does not assume.

9 Plots
=======

The two plots of the loop bench at ss_hot were drawn from sign-off run I on the present circuits. The others were
drawn from sign-off run G and earlier runs, on the circuits of those runs.

.. figure:: plots/tuning.png

   Band tuning curves at tt, ss_hot and ff_cold, sixteen bands at VC = 0.25, 0.36 and 0.47 V joined by straight
   lines (vco bench, sign-off run G, schematic, drawn by doc/plots/tuning.tcl). The ring's gain is bell-shaped
   between those points, which the straight lines do not show.

.. figure:: plots/lock_tt_full.png

   REF-to-DIV offset per reference cycle and VC and VI over forty cycles at tt with every cell on transistors
   (``make lock-full``, commit 894e043, schematic, drawn by doc/plots/lock.tcl).

.. figure:: plots/lock_ss_hot_settling.png

   The loop bench's settling run at ss_hot: detector, filter and bias on transistors with the model's
   phase-domain oscillator, dividers and switch timing (sign-off run I, whose figures equal run J's, schematic
   and model, drawn by doc/plots/lock.tcl).

.. figure:: plots/lock_ss_hot_check.png

   The loop bench's transistor run at ss_hot: four cycles in lock, then a 40 ps REF step (sign-off run I, whose
   figures equal run J's, schematic, drawn by doc/plots/lock.tcl). The offset still creeps by about 0.5 ps a
   cycle over the four lock cycles (pending list).

.. figure:: plots/phase_noise.png

   Phase noise by source in lock at tt and N = 24, with the free-running ring for comparison (model bench of run
   G, model estimate from the ISF and ``.noise``, drawn by doc/plots/noise.tcl).

.. figure:: plots/routed_ctrl.png

   The routed controller, 1,998 cells in a core of 472 µm² (flow bench by ``signoff sim`` at commit d22e026,
   stock ORFS flow for ASAP7, drawn by doc/plots/routed_ctrl.tcl).

10 Comparison with the published SLF PLL
========================================

TERLOK follows the SLF PLL with fast phase-error correction of "Low-Jitter and Low-Spur Ring-Oscillator-Based
Phase-Locked Loops", Chapter 3. The published figures of Table 3-I (section 3.6) are measured silicon in 65 nm
CMOS. TERLOK's are simulations of a pre-layout design, from run K unless marked. Both are listed below.

==============================  ===================================  ===========================
Quantity                        TERLOK                               Chapter 3, Table 3-I
==============================  ===================================  ===========================
Source                          pre-layout simulation, ASAP7 models  measured, 65 nm CMOS
Output frequency                6.0 GHz (5.0 to 6.5)                 3.008 GHz
Reference                       250 MHz                              47 MHz
N                               24 (20 to 26)                        64
L(1 MHz), in lock               −103.5 dBc/Hz, estimate, run G       −121.6 dBc/Hz
Integrated jitter               2.16 ps, estimate                    357 fs
Integration range               10 kHz to 125 MHz                    1 kHz to 80 MHz
Reference spur                  −53.8 dBc tt, −51.2 dBc ss_hot       −71 dBc
Power                           1.013 mW, analog core                4.6 mW
Area                            0.121 mm², analog cells, estimate    0.047 mm²
FOM_JIT                         −233.2 dB                            −242.3 dB
==============================  ===================================  ===========================

FOM_JIT is 10 log10(σ_t² · P / 1 mW) with σ_t in seconds, so TERLOK's is 10 log10((2.162e−12)² × 1.013) =
−233.2 dB. The model bench prints only the free-running L(1 MHz), −69.9 dBc/Hz at tt. The locked figure is read
at 1 MHz from the total of the budget table that the same bench wrote in run G, whose ring ran at 5.99 GHz. At
the same carrier the published −121.6 dBc/Hz at 3.008 GHz is −115.6 dBc/Hz.

TERLOK falls short of the published loop by a wide margin. Its jitter is 6.1 times larger, its FOM_JIT 9.1 dB
worse and its spur 17 to 20 dB higher. The noise budget gives two causes. VRING noise reaches the ring through
its supply gain and makes up 1.76 ps of the 2.16 ps, mostly from the regulator's own devices and its input
filter resistor above the loop bandwidth. The ring and its regulator also draw only 0.23 mW (run G) against the
published oscillator's 4.12 mW, so the ring's own white noise (1.04 ps) alone exceeds the published total. The
published loop runs a bandwidth above 20 MHz from a 47 MHz reference, close to half of it, where TERLOK's
specification holds the bandwidth to 25 MHz from 250 MHz, and TERLOK runs at 17 to 22 MHz. The published loop
therefore suppresses its oscillator's noise over a much larger share of the integration range.
