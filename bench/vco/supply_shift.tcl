# ============================================================================
# supply.tcl   frequency shift per supply change
# ============================================================================

namespace eval supply {}

# Input checks
# string is double accepts NaN, which passes every comparison unseen.
proc supply::real {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        error "$what is not a number: \"$value\""
    }
}

proc supply::number {value what} {
    real $value $what
    if {!($value > 0)} {
        error "$what must be positive, not $value"
    }
}

# Rising crossings of a level, each placed on the cubic through the two
# samples either side of it. A crossing in the first or last interval of
# the record has no sample beyond it and is placed on the straight line.
# At a 5 ps step the line reads the ring's OSC periods up to 0.03 ps apart,
# the cubic within 0.002 ps.
proc supply::rises {times values level} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 4} {
        error "a cubic crossing needs at least four samples, not [llength $times]"
    }
    real $level "the level"
    set last {}
    foreach time $times value $values {
        real $time "a time"
        real $value "a value"
        if {$last ne {} && !($time > $last)} {
            error "the times do not increase at $time"
        }
        set last $time
    }

    set count [llength $times]
    set result {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set v0 [lindex $values $k]
        set v1 [lindex $values [expr {$k + 1}]]
        if {!($v0 < $level && $v1 >= $level)} continue
        set t0 [lindex $times $k]
        set t1 [lindex $times [expr {$k + 1}]]
        if {$k == 0 || $k == $count - 2} {
            lappend result [expr {$t0 + ($level - $v0) / double($v1 - $v0) * ($t1 - $t0)}]
            continue
        }
        set ts [lrange $times [expr {$k - 1}] [expr {$k + 2}]]
        set vs [lrange $values [expr {$k - 1}] [expr {$k + 2}]]

        # The cubic starts below the level and ends on or above it, so halving
        # the interval keeps a crossing inside.
        set low $t0
        set high $t1
        for {set step 0} {$step < 48} {incr step} {
            set middle [expr {0.5 * ($low + $high)}]
            if {[cubic $ts $vs $middle] < $level} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend result [expr {0.5 * ($low + $high)}]
    }
    return $result
}

# Lagrange cubic through four samples, at one time
proc supply::cubic {ts vs t} {
    set sum 0.0
    for {set i 0} {$i < 4} {incr i} {
        set weight 1.0
        for {set j 0} {$j < 4} {incr j} {
            if {$i != $j} {
                set weight [expr {$weight * ($t - [lindex $ts $j]) / ([lindex $ts $i] - [lindex $ts $j])}]
            }
        }
        set sum [expr {$sum + $weight * [lindex $vs $i]}]
    }
    return $sum
}

# Frequency from the rising edges of a window over an even number of
# periods, because the prescaler makes alternate CK periods differ
proc supply::frequency {edges least} {
    set last {}
    foreach edge $edges {
        real $edge "an edge"
        if {$last ne {} && !($edge > $last)} {
            error "the edges do not increase at $edge"
        }
        set last $edge
    }
    set count [llength $edges]
    if {$count % 2 == 0} {
        incr count -1
    }
    if {$count - 1 < $least} {
        error "[llength $edges] rising edges give [expr {max($count - 1, 0)}] periods, fewer than $least"
    }
    set first [lindex $edges 0]
    set last [lindex $edges [expr {$count - 1}]]
    return [expr {($count - 1) / ($last - $first)}]
}

# Percent of frequency change per percent of supply change, signed, from
# the frequency at the nominal and at the raised supply
proc supply::shift {nominal raised fNominal fRaised} {
    number $nominal "the nominal supply"
    number $raised "the raised supply"
    number $fNominal "the frequency at the nominal supply"
    number $fRaised "the frequency at the raised supply"
    set step [expr {100.0 * ($raised / $nominal - 1.0)}]
    if {abs($step) < 1e-6} {
        error "the two supplies are equal ($nominal V)"
    }
    return [expr {100.0 * ($fRaised / $fNominal - 1.0) / $step}]
}

# Band of largest shift magnitude from {band shift ...}: returns {band shift}
proc supply::worst {shifts} {
    if {[llength $shifts] == 0 || [llength $shifts] % 2} {
        error "the shifts are not pairs of band and value: \"$shifts\""
    }
    set result {}
    foreach {band value} $shifts {
        real $value "the shift of band $band"
        if {$result eq {} || abs($value) > abs([lindex $result 1])} {
            set result [list $band $value]
        }
    }
    return $result
}

# Settling check: the shift from a later window must agree with the shift
# from an earlier one
proc supply::settled {early late limit} {
    real $early "the shift of the first window"
    real $late "the shift of the second window"
    real $limit "the settling limit"
    set drift [expr {$late - $early}]
    if {abs($drift) > $limit} {
        error [format "the shift moved by %.5f %%/%% between windows, more than %.5f" $drift $limit]
    }
    return $drift
}

# Least headroom of the pass device from {supply vring ...} pairs
proc supply::headroom {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "the levels are not pairs of supply and VRING: \"$pairs\""
    }
    set least {}
    foreach {supply vring} $pairs {
        number $supply "the supply"
        number $vring "VRING"
        set margin [expr {$supply - $vring}]
        if {$least eq {} || $margin < $least} {
            set least $margin
        }
    }
    return $least
}

# Passives of the second case: the low end of the spread, or {} where the
# corner's own passives are already there and the first case covers it
proc supply::low_passives {rscale cscale low} {
    number $rscale "rscale"
    number $cscale "cscale"
    number $low "the low end of the spread"
    if {abs($rscale - $low) < 1e-9 && abs($cscale - $low) < 1e-9} {
        return {}
    }
    return [dict create rscale $low cscale $low]
}
