# ============================================================================
# settle.test.tcl   known-answer tests of the settling measurements
# ============================================================================

source [file join $check::root bench bias settle.tcl]

# Exponential recovery from a dip of depth at t0 with time constant tau,
# sampled every step up to stop, on a level
proc recovery {level depth t0 tau step stop} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]
        set v $level
        if {$t >= $t0} {
            set v [expr {$level - $depth * exp(-($t - $t0) / $tau)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# ----------------------------------------------------------------------------
# Mean and smoothing
# ----------------------------------------------------------------------------

check::near "mean of a ramp" {settle::mean {0 1 2 3 4} {0 1 2 3 4} 1 3} 2.0 1e-12
check::fails "mean: empty span" {settle::mean {0 1 2} {0 1 2} 5 6} "*no samples*"
check::fails "mean: garbled value" {settle::mean {0 1 2} {0 x 2} 0 2} "*not a number*"
check::fails "mean: unequal lengths" {settle::mean {0 1 2} {0 1} 0 2} "*against*"
check::fails "mean: times out of order" {settle::mean {0 2 1} {0 1 2} 0 2} "*do not increase*"

# A ripple of period 2 averages out over a window of one period
set times {}
set values {}
for {set i 0} {$i <= 40} {incr i} {
    lappend times [expr {0.5 * $i}]
    lappend values [expr {0.3 + 0.01 * sin(acos(-1.0) * 0.5 * $i)}]
}
set smooth [settle::smooth $times $values 1.5]
check::near "smoothing removes the ripple" {lindex $smooth end} 0.3 1e-9
check::near "smoothing keeps a step's level" {lindex [settle::smooth {0 1 2 3 4 5} {0 0 1 1 1 1} 1.0] end} 1.0 1e-12
check::near "smoothing starts from the first sample" {lindex [settle::smooth {0 1 2} {2 4 6} 1.0] 0} 2.0 1e-12
check::fails "smooth: zero window" {settle::smooth {0 1 2} {0 1 2} 0}
check::fails "smooth: one sample" {settle::smooth {0} {0} 1}

# ----------------------------------------------------------------------------
# Drift over a span
# ----------------------------------------------------------------------------
# A ramp of 1 mV a unit moves its mean by 2.5 mV between the halves of 0 to 5.

set ramp [lmap i {0 1 2 3 4 5 6 7 8 9 10} {expr {0.5 * $i}}]
set rising [lmap t $ramp {expr {0.3 + 1e-3 * $t}}]
set falling [lmap t $ramp {expr {0.3 - 1e-3 * $t}}]
check::near "drift of a rising ramp" {settle::drift $ramp $rising 0 5} 2.5e-3 1e-9
check::near "drift of a falling ramp" {settle::drift $ramp $falling 0 5} -2.5e-3 1e-9
check::near "drift of a level" {settle::drift $ramp [lrepeat 11 0.3] 0 5} 0.0 1e-12
check::near "drift only inside its span" {settle::drift $ramp $rising 1 3} 1.0e-3 1e-9
check::fails "drift: empty span" {settle::drift $ramp $rising 3 3} "*empty*"
check::fails "drift: no samples" {settle::drift $ramp $rising 6 8} "*no samples*"
check::fails "drift: garbled value" {settle::drift {0 1 2 3} {0 1 x 3} 0 3} "*not a number*"

# ----------------------------------------------------------------------------
# Excursion
# ----------------------------------------------------------------------------

lassign [recovery 0.55 0.02 10 5 0.1 60] times values
check::near "dip depth with its sign" {settle::excursion $times $values 0.55 0 60} -0.02 1e-9
check::near "rise beats a smaller dip" {settle::excursion {0 1 2 3} {0.5 0.47 0.54 0.5} 0.5 0 3} 0.04 1e-12
check::near "dip beats a smaller rise" {settle::excursion {0 1 2 3} {0.5 0.54 0.45 0.5} 0.5 0 3} -0.05 1e-12
check::near "excursion only inside its span" {settle::excursion {0 1 2 3} {0.9 0.51 0.5 0.1} 0.5 1 2} 0.01 1e-12
check::fails "excursion: empty span" {settle::excursion {0 1} {0 1} 0 5 6} "*no samples*"

# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------
# A 20 mV dip with tau = 5 is back within 1 mV after 5 ln 20 = 14.98.

lassign [recovery 0.36 0.02 10 5 0.01 80] times values
check::near "settling of an exponential" {expr {[settle::time $times $values 0.36 0.001 10 80] - 10}} \
    [expr {5 * log(20)}] 0.02
check::near "tau doubled, time doubled" \
    {lassign [recovery 0.36 0.02 10 10 0.01 120] t v; expr {[settle::time $t $v 0.36 0.001 10 120] - 10}} \
    [expr {10 * log(20)}] 0.02
check::near "a node that never leaves settles at once" {settle::time {0 1 2 3} {1 1 1 1} 1 0.1 1 3} 1 1e-12
check::near "the last excursion counts" {settle::time {0 1 2 3 4 5} {1 2 1 2 1 1} 1 0.1 0 5} 4 1e-12
check::fails "settle: outside at the end" {settle::time {0 1 2 3} {1 1 1 2} 1 0.1 0 3} "*outside*"
check::fails "settle: no band" {settle::time {0 1 2} {1 1 1} 1 0 0 2}
check::fails "settle: empty span" {settle::time {0 1 2} {1 1 1} 1 0.1 5 6} "*no samples*"

# ----------------------------------------------------------------------------
# Rising crossing
# ----------------------------------------------------------------------------

set pulse {0 0 0.7 0.7 0 0 0.7 0.7}
set ticks {0 1 2 3 4 5 6 7}
check::near "rise: first edge" {settle::rise $ticks $pulse 0.35 0} 2 1e-12
check::near "rise: second edge after the fall" {settle::rise $ticks $pulse 0.35 3} 6 1e-12
check::near "rise: a level high at the start is not a rise" {settle::rise {0 1 2 3} {0.7 0.7 0 0.7} 0.35 0} 3 1e-12
check::fails "rise: falling only" {settle::rise {0 1 2} {0.7 0.35 0} 0.5 0} "*no rise*"
check::fails "rise: none after the time" {settle::rise $ticks $pulse 0.35 7} "*no rise*"
check::fails "rise: garbled sample" {settle::rise {0 1 2} {0 x 0.7} 0.35 0} "*not a number*"
