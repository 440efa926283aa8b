# ============================================================================
# supply.tcl   frequency shift per supply change
# ============================================================================

namespace eval supply {}

proc supply::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        error "$what is not a number: \"$value\""
    }
    if {!($value > 0)} {
        error "$what must be positive, not $value"
    }
}

# Frequency from the rising edges of a window over an even number of
# periods, because the prescaler makes alternate CK periods differ
proc supply::frequency {edges least} {
    foreach edge $edges {
        if {![string is double -strict $edge]} {
            error "the edge list holds a non-number: \"$edge\""
        }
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
    if {!($last > $first)} {
        error "the edges do not increase"
    }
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
        if {![string is double -strict $value]} {
            error "the shift of band $band is not a number: \"$value\""
        }
        if {$result eq {} || abs($value) > abs([lindex $result 1])} {
            set result [list $band $value]
        }
    }
    return $result
}

# Settling check: the shift from a later window must agree with the shift
# from an earlier one
proc supply::settled {early late limit} {
    foreach value [list $early $late $limit] {
        if {![string is double -strict $value]} {
            error "the settling check holds a non-number: \"$value\""
        }
    }
    set drift [expr {$late - $early}]
    if {abs($drift) > $limit} {
        error [format "the shift moved by %.5f %%/%% between windows, more than %.5f" $drift $limit]
    }
    return $drift
}
