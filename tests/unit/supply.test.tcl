# ============================================================================
# supply.test.tcl   known-answer tests of the supply shift
# ============================================================================

source [file join $check::root bench vco supply_shift.tcl]

# ----------------------------------------------------------------------------
# Frequency over whole period pairs
# ----------------------------------------------------------------------------

# 5 GHz edges with alternate periods 0.202 and 0.198 ns
set edges {}
set t 1e-9
for {set k 0} {$k < 12} {incr k} {
    lappend edges $t
    set t [expr {$t + ($k % 2 ? 0.198e-9 : 0.202e-9)}]
}
check::near "frequency of 11 edges over 10 periods" {supply::frequency [lrange $edges 0 10] 4} 5e9 1.0
check::near "frequency drops the odd last period" {supply::frequency $edges 4} 5e9 1.0
check::near "frequency at 4 GHz" {supply::frequency {0 0.25e-9 0.5e-9 0.75e-9 1e-9} 4} 4e9 1.0
check::fails "frequency: too few periods" {supply::frequency {0 0.25e-9 0.5e-9 0.75e-9} 4} "*fewer than 4*"
check::fails "frequency: no edges" {supply::frequency {} 2} "*fewer than 2*"
check::fails "frequency: garbled edge" {supply::frequency {0 0.25e-9 x 0.75e-9 1e-9} 2} "*not a number*"
check::fails "frequency: edge out of order inside" {supply::frequency {0 0.5e-9 0.25e-9 0.75e-9 1e-9} 2} "*do not increase*"
check::fails "frequency: edges not increasing" {supply::frequency {1e-9 0.75e-9 0.5e-9} 2} "*do not increase*"

# ----------------------------------------------------------------------------
# Shift per percent of supply
# ----------------------------------------------------------------------------

# 1 % more supply, 0.1 % more frequency
check::near "shift of 0.1 %/%" {supply::shift 0.665 0.67165 5e9 5.005e9} 0.1 1e-9
check::near "shift of a slowing ring" {supply::shift 0.7 0.707 4e9 3.996e9} -0.1 1e-9
check::near "shift over a 2 % step" {supply::shift 0.7 0.714 4e9 4.008e9} 0.1 1e-9
check::near "supplies swapped reverse the sign" {supply::shift 0.67165 0.665 5e9 5.005e9} -0.1 1e-3
check::near "frequencies swapped reverse the sign" {supply::shift 0.665 0.67165 5.005e9 5e9} -0.0999 1e-4
check::fails "shift: equal supplies" {supply::shift 0.665 0.665 5e9 5.005e9} "*equal*"
check::fails "shift: garbled frequency" {supply::shift 0.665 0.67165 5e9 5.0e9x} "*not a number*"
check::fails "shift: frequency not a number" {supply::shift 0.665 0.67165 5e9 NaN} "*not a number*"
check::fails "shift: missing frequency" {supply::shift 0.665 0.67165 5e9 {}} "*not a number*"
check::fails "shift: zero frequency" {supply::shift 0.665 0.67165 0 5e9} "*positive*"
check::fails "shift: negative supply" {supply::shift -0.665 0.67165 5e9 5.005e9} "*positive*"

# ----------------------------------------------------------------------------
# Worst band
# ----------------------------------------------------------------------------

check::equal "worst: larger positive last" {supply::worst {0 0.05 8 0.12}} {8 0.12}
check::equal "worst: larger positive first" {supply::worst {8 0.12 0 0.05}} {8 0.12}
check::equal "worst: negative of larger magnitude" {supply::worst {0 0.05 15 -0.15 8 0.12}} {15 -0.15}
check::equal "worst: negative first" {supply::worst {15 -0.15 0 0.05 8 0.12}} {15 -0.15}
check::equal "worst: one band" {supply::worst {5 -0.02}} {5 -0.02}
check::fails "worst: nothing measured" {supply::worst {}} "*pairs*"
check::fails "worst: band without a value" {supply::worst {0 0.05 8}} "*pairs*"
check::fails "worst: garbled value" {supply::worst {0 0.05 8 fast}} "*not a number*"
check::fails "worst: NaN value" {supply::worst {0 0.05 8 NaN}} "*not a number*"

# ----------------------------------------------------------------------------
# Settling between windows
# ----------------------------------------------------------------------------

check::near "settled within the limit" {supply::settled 0.100 0.102 0.005} 0.002 1e-12
check::near "settled: drift keeps its sign" {supply::settled 0.102 0.100 0.005} -0.002 1e-12
check::fails "settled: drift beyond the limit" {supply::settled 0.100 0.110 0.005} "*moved*"
check::fails "settled: falling drift beyond the limit" {supply::settled 0.110 0.100 0.005} "*moved*"
check::fails "settled: missing window" {supply::settled 0.100 {} 0.005} "*not a number*"
check::fails "settled: NaN window" {supply::settled NaN 0.100 0.005} "*not a number*"

# ----------------------------------------------------------------------------
# Cubic crossings
# ----------------------------------------------------------------------------
# A 5 GHz sine from 0 to 0.55 V, 13 ps off the 5 ps sample grid, rises through
# 0.4 V at 13 ps + (asin(0.125 / 0.275) / 2 pi + k) / 5 GHz. The straight line
# between samples misses those times by up to 0.05 ps.

proc sine {step stop {sign 1}} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set k 0} {$k * $step <= $stop + 1e-18} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [expr {0.275 + $sign * 0.275 * sin(2 * $pi * 5e9 * ($t - 13e-12))}]
    }
    return [list $times $values]
}

proc worst_miss {edges first} {
    set worst 0.0
    set k 0
    foreach edge $edges {
        set expected [expr {$first + $k / 5e9}]
        set worst [expr {max($worst, abs($edge - $expected))}]
        incr k
    }
    return $worst
}

set first [expr {13e-12 + asin(0.125 / 0.275) / (2 * acos(-1.0) * 5e9)}]
lassign [sine 5e-12 2e-9] times values
check::equal "cubic rises: one a period" {llength [supply::rises $times $values 0.4]} 10
check::true "cubic rises: within 0.002 ps" {[worst_miss [supply::rises $times $values 0.4] $first] < 2e-15}
check::near "cubic rises: frequency" {supply::frequency [supply::rises $times $values 0.4] 4} 5e9 100.0
check::true "cubic rises: falls are not taken" {
    abs([lindex [supply::rises {*}[sine 5e-12 2e-9 -1] 0.4] 0] - $first) > 50e-12
}
check::near "cubic rises: a half step finds the same first edge" {
    lindex [supply::rises {*}[sine 2.5e-12 2e-9] 0.4] 0
} $first 2e-15
check::near "cubic rises: a straight ramp in the first interval" {supply::rises {0 1 2 3 4} {0 1 2 3 4} 0.5} 0.5 1e-12
check::near "cubic rises: a straight ramp in the last interval" {supply::rises {0 1 2 3 4} {0 0 0 0 2} 1.0} 3.5 1e-12
check::near "cubic rises: a straight ramp inside" {supply::rises {0 1 2 3 4 5} {0 1 2 3 4 5} 2.25} 2.25 1e-9
check::fails "cubic rises: too few samples" {supply::rises {0 1 2} {0 1 2} 0.5} "*at least four*"
check::fails "cubic rises: unequal lengths" {supply::rises {0 1 2 3} {0 1 2} 0.5} "*against*"
check::fails "cubic rises: garbled value" {supply::rises {0 1 2 3} {0 1 x 3} 0.5} "*not a number*"
check::fails "cubic rises: times out of order" {supply::rises {0 2 1 3} {0 1 2 3} 0.5} "*do not increase*"
check::fails "cubic rises: NaN level" {supply::rises {0 1 2 3} {0 1 2 3} NaN} "*not a number*"

# ----------------------------------------------------------------------------
# Headroom and the second case's passives
# ----------------------------------------------------------------------------

check::near "headroom of one pair" {supply::headroom {0.665 0.549}} 0.116 1e-12
check::near "headroom: least last" {supply::headroom {0.7 0.55 0.665 0.60}} 0.065 1e-12
check::near "headroom: least first" {supply::headroom {0.665 0.60 0.7 0.55}} 0.065 1e-12
check::near "headroom: VRING above the supply is negative" {supply::headroom {0.665 0.70}} -0.035 1e-12
check::fails "headroom: no levels" {supply::headroom {}} "*not pairs*"
check::fails "headroom: odd list" {supply::headroom {0.665 0.6 0.7}} "*not pairs*"
check::fails "headroom: garbled VRING" {supply::headroom {0.665 0.6x}} "*not a number*"
check::fails "headroom: NaN VRING" {supply::headroom {0.665 NaN}} "*not a number*"
check::equal "low passives from the high end" {supply::low_passives 1.15 1.15 0.85} {rscale 0.85 cscale 0.85}
check::equal "low passives from nominal" {supply::low_passives 1.0 1.0 0.85} {rscale 0.85 cscale 0.85}
check::equal "low passives already there" {supply::low_passives 0.85 0.85 0.85} {}
check::equal "low passives: only rscale there" {supply::low_passives 0.85 1.0 0.85} {rscale 0.85 cscale 0.85}
check::fails "low passives: missing rscale" {supply::low_passives {} 1.0 0.85} "*not a number*"
check::fails "low passives: garbled cscale" {supply::low_passives 1.0 abc 0.85} "*not a number*"
