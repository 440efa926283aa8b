# ============================================================================
# core.test.tcl   known-answer tests of the loop bench's presets and measures
# ============================================================================

source [file join $check::root bench lib measure.tcl]
source [file join $check::root bench loop core.tcl]

# Band table with 5 % steps from 5 GHz at band 0 and G_c = 0.8 /V
proc table {{step 1.05} {gain 0.8}} {
    set result {}
    for {set band 0} {$band < 16} {incr band} {
        set points {}
        foreach vc [design::controls] {
            lappend points [list $vc [expr {5e9 * pow($step, $band) * exp($gain * ($vc - 0.36))}]]
        }
        dict set result $band $points
    }
    return $result
}

# ----------------------------------------------------------------------------
# Preset
# ----------------------------------------------------------------------------
# 1.05^3 = 1.158 < 1.2 <= 1.05^4 = 1.216, so band 4 and VC below V_MID
set expected [expr {0.36 + log(1.2 / pow(1.05, 4)) / 0.8}]
check::equal "preset band is the slowest reaching the target" \
    {dict get [core::preset [table] 0.36 6e9] band} 4
check::near "preset VC from the fitted curve" \
    {dict get [core::preset [table] 0.36 6e9] vc} $expected 1e-9
check::equal "target just below band 4 at V_MID" \
    {dict get [core::preset [table] 0.36 [expr {5e9 * pow(1.05, 4) * 0.9999}]] band} 4
check::equal "target just above band 4 at V_MID" \
    {dict get [core::preset [table] 0.36 [expr {5e9 * pow(1.05, 4) * 1.0001}]] band} 5
check::equal "target inside band 0" {dict get [core::preset [table] 0.36 4.9e9] band} 0
check::fails "preset: target under the range of band 0" {core::preset [table] 0.36 4e9} "band 0: *does not reach*"
check::fails "preset: no band reaches the target" {core::preset [table] 0.36 20e9} "*does not reach*"
check::fails "preset: band missing" {core::preset [dict remove [table] 7] 0.36 6e9} "*lacks band 7*"
check::fails "preset: garbled band key" {core::preset [dict set [table] x {}] 0.36 6e9}

# ----------------------------------------------------------------------------
# CK count per DIV
# ----------------------------------------------------------------------------
set ck {}
for {set k 0} {$k < 80} {incr k} {
    lappend ck [expr {$k + 0.5}]
}
check::equal "24 CK edges per DIV" {core::counts {1 25 49 73} $ck} {24 24 24}
check::equal "a short and a long cycle" {core::counts {1 24 49} $ck} {23 25}
check::equal "a missing CK edge" {core::counts {1 25 49} [lsearch -all -inline -not $ck 30.5]} {24 23}
check::fails "counts: one DIV edge" {core::counts {1} $ck}
check::fails "counts: CK edges end early" {core::counts {1 25 90} $ck} "*span*"
check::fails "counts: garbled DIV edge" {core::counts {1 x 49} $ck}
check::fails "counts: DIV edges out of order" {core::counts {25 1 49} $ck}

# ----------------------------------------------------------------------------
# Direction of the first corrections
# ----------------------------------------------------------------------------
check::equal "from above toward lock" {core::toward {540 530 522 516} 500 2} 1
check::equal "from below toward lock" {core::toward {460 470 478 484} 500 2} 1
check::equal "first step away from lock" {core::toward {540 545 530 516} 500 2} 0
check::equal "second step away from lock" {core::toward {540 530 535 516} 500 2} 0
check::equal "from below moving down" {core::toward {460 455 470} 500 2} 0
check::equal "overshoot past lock by more" {core::toward {540 455 480} 500 2} 0
check::equal "small overshoot is closer" {core::toward {540 490 498} 500 2} 1
check::fails "toward: too few offsets" {core::toward {540 530} 500 2}
check::fails "toward: garbled offset" {core::toward {540 x 520} 500 2}
check::fails "toward: zero steps" {core::toward {540 530 520} 500 0}

# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------
check::near "largest gap over the shared cycles" {core::trajectory_error {40 30 22} {40 28 21 99} 40} 5.0 1e-9
check::near "largest gap last" {core::trajectory_error {40 30 22} {40 30 14} 40} 20.0 1e-9
check::near "largest gap first" {core::trajectory_error {40 30 22} {32 30 22} 40} 20.0 1e-9
check::near "negative initial error" {core::trajectory_error {-40 -30} {-40 -26} -40} 10.0 1e-9
check::fails "trajectory: one shared cycle" {core::trajectory_error {40} {40 30} 40}
check::fails "trajectory: zero initial error" {core::trajectory_error {40 30} {40 30} 0}
check::fails "trajectory: garbled value" {core::trajectory_error {40 30} {40 y} 40}

# ----------------------------------------------------------------------------
# Preset refined by a settled point
# ----------------------------------------------------------------------------
set points {{0.25 5.75e9} {0.323333 6.08e9} {0.396667 6.43e9} {0.47 6.78e9}}
check::equal "settled point replaces the farthest" {core::refit $points 0.30 5.9e9} \
    {{0.25 5.75e9} {0.323333 6.08e9} {0.396667 6.43e9} {0.30 5.9e9}}
check::equal "settled point replaces the farthest from above" {core::refit $points 0.42 6.5e9} \
    {{0.42 6.5e9} {0.323333 6.08e9} {0.396667 6.43e9} {0.47 6.78e9}}
check::equal "settled point on a fitted one replaces it" {core::refit $points 0.322 6.2e9} \
    {{0.25 5.75e9} {0.322 6.2e9} {0.396667 6.43e9} {0.47 6.78e9}}
check::near "the refitted curve passes through the settled point" \
    {design::control_for [core::refit $points 0.36 6.3e9] 6.3e9} 0.36 1e-9

# ----------------------------------------------------------------------------
# REF edges with a phase step
# ----------------------------------------------------------------------------
check::near "REF edges stepped from the third" {core::ref_times 1e-9 4e-9 5 2 40e-12} \
    {1e-9 5e-9 9.04e-9 13.04e-9 17.04e-9} 1e-18
check::near "REF edges stepped back from the first" {core::ref_times 1e-9 4e-9 3 0 -40e-12} \
    {0.96e-9 4.96e-9 8.96e-9} 1e-18
check::near "REF edges without a step" {core::ref_times 1e-9 4e-9 3 3 40e-12} {1e-9 5e-9 9e-9} 1e-18
check::fails "REF edges: step past the last edge" {core::ref_times 1e-9 4e-9 3 4 40e-12}
check::fails "REF edges: no period" {core::ref_times 1e-9 0 3 1 40e-12}
check::fails "REF edges: garbled step" {core::ref_times 1e-9 4e-9 3 1 x}

check::equal "clock of two pulses" {core::pwl_clock {1e-9 5e-9} 1.98e-9 20e-12 0.7} \
    "0 0 1e-09 0 1.02e-09 0.7 3e-09 0.7 3.02e-09 0 5e-09 0 5.02e-09 0.7 7e-09 0.7 7.02e-09 0"
check::equal "clock without edges stays low" {core::pwl_clock {} 1.98e-9 20e-12 0.7} "0 0 1 0"
check::fails "clock: a pulse that overlaps the last" {core::pwl_clock {1e-9 3e-9} 1.98e-9 20e-12 0.7} \
    "*before the previous pulse*"
check::fails "clock: edges out of order" {core::pwl_clock {5e-9 1e-9} 1.98e-9 20e-12 0.7}
check::fails "clock: garbled edge" {core::pwl_clock {1e-9 y} 1.98e-9 20e-12 0.7}
check::fails "clock: no high time" {core::pwl_clock {1e-9} 0 20e-12 0.7}

# ----------------------------------------------------------------------------
# Response to the phase step
# ----------------------------------------------------------------------------
check::near "errors from the last offset before the step" \
    {lindex [core::step_errors {500 501 502 542 530 521} 3] 1} {40 28 19} 1e-12
check::near "lock reference before the step" {lindex [core::step_errors {500 501 502 542 530} 3] 0} 502 1e-12
check::near "a step back gives negative errors" \
    {lindex [core::step_errors {500 460 470} 1] 1} {-40 -30} 1e-12
check::fails "step errors: step at the first cycle" {core::step_errors {542 530 521} 0}
check::fails "step errors: one cycle after the step" {core::step_errors {500 501 542} 2}
check::fails "step errors: garbled offset" {core::step_errors {500 x 542 530} 2}

# ----------------------------------------------------------------------------
# Preset VC from two settled points
# ----------------------------------------------------------------------------
set slow [list 0.36 [expr {6e9 * exp(-0.8 * 0.004)}]]
set fast [list 0.37 [expr {6e9 * exp(0.8 * 0.006)}]]
check::near "secant through a slow and a fast point" {core::secant $slow $fast 6e9} 0.364 1e-9
check::near "secant in either order" {core::secant $fast $slow 6e9} 0.364 1e-9
check::near "secant beyond both points" {core::secant $slow $fast [expr {6e9 * exp(0.8 * 0.01)}]} 0.374 1e-9
check::fails "secant: falling frequency" {core::secant {0.36 6e9} {0.37 5.9e9} 6e9} "*does not rise*"
check::fails "secant: one control voltage" {core::secant {0.36 6e9} {0.36 6.1e9} 6e9}
check::fails "secant: garbled point" {core::secant {0.36 x} {0.37 6.1e9} 6e9}
check::fails "secant: no frequency" {core::secant {0.36 0} {0.37 6.1e9} 6e9}

# Two points 0.07 mV apart whose frequencies fell by 0.002 % run to run: the
# fitted gain of 0.8 /V from the second point gives 0.36 + 0.0005 / 0.8.
set near [list 0.36007 [expr {6e9 * exp(0.0005)}]]
set close [list 0.36 [expr {6e9 * exp(0.00052)}]]
check::near "close points take the fitted gain" {core::correct $close $near 6e9 0.8 1e-3} [expr {0.36007 - 0.0005 / 0.8}] 1e-9
check::near "close points in either order" {core::correct $near $close 6e9 0.8 1e-3} [expr {0.36 - 0.00052 / 0.8}] 1e-9
check::near "twice the gain halves the move" {core::correct $close $near 6e9 1.6 1e-3} [expr {0.36007 - 0.0005 / 1.6}] 1e-9
check::near "points a span apart take the secant" {core::correct $slow $fast 6e9 2.0 1e-3} 0.364 1e-9
check::fails "close points: garbled frequency" {core::correct {0.36 6e9} {0.36005 x} 6e9 0.8 1e-3} "*not a positive frequency*"
check::fails "close points: no gain" {core::correct $close $near 6e9 0 1e-3} "*gain must be positive*"
check::fails "close points: garbled gain" {core::correct $close $near 6e9 x 1e-3} "*gain must be positive*"
