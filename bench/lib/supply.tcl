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
