# ============================================================================
# settle.tcl   settling and disturbance of slow analog nodes
# ============================================================================

namespace eval settle {}

# Checks
proc settle::samples {times values} {
    if {[llength $times] < 2} {
        error "fewer than two samples"
    }
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    set last {}
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "sample $time $value is not a number"
        }
        if {$last ne {} && $time <= $last} {
            error "times do not increase at $time"
        }
        set last $time
    }
}

# Mean of the samples from one time to another
proc settle::mean {times values from to} {
    samples $times $values
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no samples between $from and $to"
    }
    return [expr {$sum / $count}]
}

# Change of the mean from the first half of a span to the second, with its
# sign: a level that still moves shows here
proc settle::drift {times values from to} {
    if {!($to > $from)} {
        error "the span from $from to $to is empty"
    }
    set middle [expr {0.5 * ($from + $to)}]
    return [expr {[mean $times $values $middle $to] - [mean $times $values $from $middle]}]
}

# Moving mean over a trailing window, so that a ripple faster than the
# window leaves the slow movement of the node
proc settle::smooth {times values window} {
    samples $times $values
    if {!($window > 0)} {
        error "the window must be positive, not $window"
    }
    set result {}
    set first 0
    set sum 0.0
    set index 0
    foreach time $times value $values {
        set sum [expr {$sum + $value}]
        while {[lindex $times $first] < $time - $window} {
            set sum [expr {$sum - [lindex $values $first]}]
            incr first
        }
        lappend result [expr {$sum / ($index - $first + 1)}]
        incr index
    }
    return $result
}

# Largest distance from a level between two times, with its sign
proc settle::excursion {times values level from to} {
    samples $times $values
    set worst {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        set offset [expr {$value - $level}]
        if {$worst eq {} || abs($offset) > abs($worst)} {
            set worst $offset
        }
    }
    if {$worst eq {}} {
        error "no samples between $from and $to"
    }
    return $worst
}

# Time after which the node stays within a band around its level up to the
# end of the span. A node that never leaves the band settles at once; one
# that is still outside at the end has not settled, which is an error.
proc settle::time {times values level band from to} {
    samples $times $values
    if {!($band > 0)} {
        error "the band must be positive, not $band"
    }
    set settled $from
    set inside 0
    set count 0
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        incr count
        if {abs($value - $level) > $band} {
            set settled {}
            set inside 0
        } elseif {$settled eq {}} {
            set settled $time
            incr inside
        } else {
            incr inside
        }
    }
    if {$count == 0} {
        error "no samples between $from and $to"
    }
    if {$settled eq {}} {
        error "the node is outside its band at the end of the span"
    }
    return $settled
}

# First time at or after a given time where the node rises through a level
# from below it
proc settle::rise {times values level from} {
    samples $times $values
    set below 0
    foreach time $times value $values {
        if {$time < $from} continue
        if {$value < $level} {
            set below 1
        } elseif {$below} {
            return $time
        }
    }
    error "no rise through $level after $from"
}
