# ============================================================================
# measure.tcl   waveform and edge measurements for the benches
# ============================================================================
# Times are in seconds and frequencies in hertz. Every procedure raises an
# error on an input that it cannot measure, never returns a default.

namespace eval measure {
    namespace export crossings period frequency duty offsets spread \
        spur spurs spur_worst sidebands spur_fft average within
    variable pi [expr {acos(-1.0)}]
}

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

proc measure::numbers {list what} {
    foreach item $list {
        if {![string is double -strict $item]} {
            error "$what holds a non-number: \"$item\""
        }
    }
}

proc measure::increasing {list what} {
    numbers $list $what
    set last {}
    foreach item $list {
        if {$last ne {} && $item <= $last} {
            error "$what is not increasing at $item (after $last)"
        }
        set last $item
    }
}

proc measure::enough {list count what} {
    if {[llength $list] < $count} {
        error "$what has [llength $list] entries, fewer than $count"
    }
}

# ----------------------------------------------------------------------------
# Level crossings
# ----------------------------------------------------------------------------
# A sample that lies exactly on the level counts once, as the end of the
# interval that reaches it.

proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not \"$edge\""
    }
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    enough $times 2 "the waveform"
    increasing $times "the time list"
    numbers $values "the value list"
    numbers [list $level] "the level"

    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$edge eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            lappend result [expr {$t0 + ($level - $v0) / double($v1 - $v0) * ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# Edges inside a window, ends included
proc measure::within {edges from to} {
    numbers [list $from $to] "the window"
    increasing $edges "the edge list"
    set result {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend result $edge
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Period, frequency and duty cycle
# ----------------------------------------------------------------------------

proc measure::period {edges} {
    enough $edges 2 "the edge list"
    increasing $edges "the edge list"
    return [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1.0)}]
}

proc measure::frequency {edges} {
    return [expr {1.0 / [period $edges]}]
}

# High time over whole periods from the first to the last rising edge, as a
# fraction. The two lists must alternate, falls outside that span ignored.
proc measure::duty {rises falls} {
    enough $rises 2 "the rising edge list"
    enough $falls 1 "the falling edge list"
    increasing $rises "the rising edge list"
    increasing $falls "the falling edge list"

    set merged {}
    foreach t $rises { lappend merged [list $t rise] }
    foreach t $falls { lappend merged [list $t fall] }
    set merged [lsort -real -index 0 $merged]
    set previous {}
    foreach item $merged {
        lassign $item t kind
        if {$kind eq $previous} {
            error "edges do not interleave: two ${kind}s in a row at $t"
        }
        set previous $kind
    }

    set high 0.0
    set first [lindex $rises 0]
    set last [lindex $rises end]
    set start {}
    foreach item $merged {
        lassign $item t kind
        if {$t < $first || $t > $last} continue
        if {$kind eq "rise"} {
            set start $t
        } else {
            set high [expr {$high + $t - $start}]
        }
    }
    return [expr {$high / ($last - $first)}]
}

# ----------------------------------------------------------------------------
# Reference-to-divider offsets
# ----------------------------------------------------------------------------
# Each REF edge from half a median REF period before the first DIV edge is
# paired with the nearest DIV edge. The offset tRef - tDiv is positive when
# DIV leads. A REF edge with no DIV edge within half a period is an error.

proc measure::offsets {ref div} {
    enough $ref 2 "the REF edge list"
    enough $div 1 "the DIV edge list"
    increasing $ref "the REF edge list"
    increasing $div "the DIV edge list"

    set periods {}
    foreach t0 [lrange $ref 0 end-1] t1 [lrange $ref 1 end] {
        lappend periods [expr {$t1 - $t0}]
    }
    set periods [lsort -real $periods]
    set count [llength $periods]
    if {$count % 2} {
        set median [lindex $periods [expr {$count / 2}]]
    } else {
        set median [expr {([lindex $periods [expr {$count / 2 - 1}]] + [lindex $periods [expr {$count / 2}]]) / 2.0}]
    }
    set half [expr {$median / 2.0}]

    set result {}
    set start [expr {[lindex $div 0] - $half}]
    foreach tRef $ref {
        if {$tRef < $start} continue
        set best {}
        foreach tDiv $div {
            set gap [expr {$tRef - $tDiv}]
            if {$best eq {} || abs($gap) < abs($best)} {
                set best $gap
            }
        }
        if {abs($best) > $half} {
            error "REF edge at $tRef has no DIV edge within half a period"
        }
        lappend result $best
    }
    if {[llength $result] == 0} {
        error "no REF edge follows the first DIV edge"
    }
    return $result
}

proc measure::spread {values} {
    enough $values 1 "the value list"
    numbers $values "the value list"
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# ----------------------------------------------------------------------------
# Reference spur from edge times
# ----------------------------------------------------------------------------
# The edge times are fitted in one least-squares solve by a quadratic grid
# and a cosine and sine at each h * fref. The quadratic takes the slow drift
# of a loop that is still settling, which would otherwise leak into the
# tones. The time amplitude A of a tone gives a phase amplitude
# Phi = 2 pi A / T and a sideband of 20 log10(Phi / 2) dBc. The window should
# hold a whole number of reference periods. A spotless grid is floored at
# -300 dBc.

proc measure::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "the least-squares system is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set index $column} {$index < $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] - $factor * [lindex $matrix $column $index]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $result $index]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

proc measure::spurs {edges fref harmonics} {
    variable pi
    increasing $edges "the edge list"
    numbers [list $fref $harmonics] "the spur arguments"
    if {$fref <= 0} {
        error "the reference frequency must be positive, not $fref"
    }
    if {![string is integer -strict $harmonics] || $harmonics < 1} {
        error "harmonics must be a positive integer, not $harmonics"
    }
    enough $edges 3 "the edge list"
    set first [lindex $edges 0]
    set span [expr {[lindex $edges end] - $first}]
    if {$span * $fref < 2.0} {
        error "the edges span [format %.3g [expr {$span * $fref}]] reference periods, fewer than 2"
    }
    set count [llength $edges]
    if {$count < 3 + 2 * $harmonics + 1} {
        error "$count edges are too few for a grid and $harmonics tones"
    }
    set period [expr {$span / ($count - 1)}]

    # Normal equations, times taken from the first edge
    set half [expr {($count - 1) / 2.0}]
    set size [expr {3 + 2 * $harmonics}]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    set k 0
    foreach t $edges {
        set u [expr {($k - $half) / $half}]
        set row [list 1.0 $u [expr {$u * $u}]]
        for {set h 1} {$h <= $harmonics} {incr h} {
            set angle [expr {2.0 * $pi * $h * $fref * $t}]
            lappend row [expr {cos($angle)}] [expr {sin($angle)}]
        }
        set y [expr {$t - $first}]
        for {set i 0} {$i < $size} {incr i} {
            set ri [lindex $row $i]
            lset vector $i [expr {[lindex $vector $i] + $ri * $y}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $ri * [lindex $row $j]}]
            }
        }
        incr k
    }
    set fit [solve $matrix $vector]

    # Tones as sidebands
    set result {}
    for {set h 1} {$h <= $harmonics} {incr h} {
        set amplitude [expr {hypot([lindex $fit [expr {1 + 2 * $h}]], [lindex $fit [expr {2 + 2 * $h}]])}]
        set phase [expr {2.0 * $pi * $amplitude / $period}]
        if {$phase > 1e-15} {
            lappend result [expr {max(-300.0, 20.0 * log10($phase / 2.0))}]
        } else {
            lappend result -300.0
        }
    }
    return $result
}

proc measure::spur {edges fref} {
    return [lindex [spurs $edges $fref 1] 0]
}

proc measure::spur_worst {edges fref {harmonics 3}} {
    return [tcl::mathfunc::max {*}[spurs $edges $fref $harmonics]]
}

# ----------------------------------------------------------------------------
# Reference spur from the spectrum of the waveform
# ----------------------------------------------------------------------------
# The Fourier integral of the piecewise-linear waveform is taken exactly over
# each sample interval, so the solver's uneven steps need no resampling. The
# window must hold a whole number of reference periods and the carrier must
# be a multiple of fref, which makes every bin orthogonal to the others and
# to the carrier's harmonics. A sideband below -300 dBc is floored there.

# Complex Fourier integral {re im} of the waveform over [from, to] at
# frequency f, divided by the window
proc measure::fourier {times values from to f} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    set re 0.0
    set im 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set left [expr {max($t0, $from)}]
        set right [expr {min($t1, $to)}]
        if {$right > $left} {
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            set a [expr {$v0 + $slope * ($left - $t0)}]
            set b [expr {$v0 + $slope * ($right - $t0)}]
            set h [expr {$right - $left}]
            if {$w == 0.0} {
                set re [expr {$re + 0.5 * ($a + $b) * $h}]
            } else {
                # Integral of (a + slope u) exp(-j w (left + u)) du over [0, h]
                set cl [expr {cos($w * $left)}]
                set sl [expr {sin($w * $left)}]
                set cr [expr {cos($w * $right)}]
                set sr [expr {sin($w * $right)}]
                set re [expr {$re + ($b * $sr - $a * $sl) / $w + $slope * ($cr - $cl) / ($w * $w)}]
                set im [expr {$im + ($b * $cr - $a * $cl) / $w - $slope * ($sr - $sl) / ($w * $w)}]
            }
        }
        set t0 $t1
        set v0 $v1
    }
    set span [expr {$to - $from}]
    return [list [expr {$re / $span}] [expr {$im / $span}]]
}

# Lower and upper sidebands {lower upper} (dBc) at carrier -/+ h * fref for
# h from 1 to harmonics
proc measure::sidebands {times values from to carrier fref harmonics} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    enough $times 2 "the waveform"
    increasing $times "the time list"
    numbers $values "the value list"
    numbers [list $from $to $carrier $fref $harmonics] "the spectrum arguments"
    if {$fref <= 0 || $carrier <= 0} {
        error "the carrier and reference frequencies must be positive, not $carrier and $fref"
    }
    if {![string is integer -strict $harmonics] || $harmonics < 1} {
        error "harmonics must be a positive integer, not $harmonics"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $from >= $to} {
        error "the window \[$from, $to\] does not lie inside the data \[[lindex $times 0], [lindex $times end]\]"
    }
    set periods [expr {($to - $from) * $fref}]
    if {$periods < 1.999999 || abs($periods - round($periods)) > 1e-6 * $periods} {
        error "the window holds [format %.6g $periods] reference periods, not a whole number of at least 2"
    }
    set ratio [expr {$carrier / $fref}]
    if {abs($ratio - round($ratio)) > 1e-6 * $ratio || round($ratio) <= $harmonics} {
        error "the carrier [format %.6g $carrier] Hz is not a multiple of fref above its $harmonics sidebands"
    }

    lassign [fourier $times $values $from $to $carrier] re im
    set reference [expr {hypot($re, $im)}]
    set swing [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    if {$reference <= 1e-6 * $swing || $swing == 0} {
        error "the waveform holds no carrier at [format %.6g $carrier] Hz"
    }
    set result {}
    for {set h 1} {$h <= $harmonics} {incr h} {
        set pair {}
        foreach sign {-1 1} {
            lassign [fourier $times $values $from $to [expr {$carrier + $sign * $h * $fref}]] re im
            set ratio [expr {hypot($re, $im) / $reference}]
            lappend pair [expr {$ratio > 1e-15 ? max(-300.0, 20.0 * log10($ratio)) : -300.0}]
        }
        lappend result $pair
    }
    return $result
}

# Worst tone of the first harmonics, each as the mean power of its two
# sidebands, which is the phase-modulation sideband that the edge method
# gives
proc measure::spur_fft {times values from to carrier fref {harmonics 3}} {
    set worst -300.0
    foreach pair [sidebands $times $values $from $to $carrier $fref $harmonics] {
        lassign $pair lower upper
        set mean [expr {(pow(10.0, $lower / 10.0) + pow(10.0, $upper / 10.0)) / 2.0}]
        set worst [expr {max($worst, max(-300.0, 10.0 * log10($mean)))}]
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Time average
# ----------------------------------------------------------------------------
# Trapezoid rule over [from, to], the waveform interpolated at both ends.

proc measure::average {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    enough $times 2 "the waveform"
    increasing $times "the time list"
    numbers $values "the value list"
    numbers [list $from $to] "the window"
    if {$from >= $to} {
        error "the window \[$from, $to\] is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "the window \[$from, $to\] lies outside the data \[[lindex $times 0], [lindex $times end]\]"
    }

    set area 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set left [expr {max($t0, $from)}]
        set right [expr {min($t1, $to)}]
        if {$right > $left} {
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            set vLeft [expr {$v0 + $slope * ($left - $t0)}]
            set vRight [expr {$v0 + $slope * ($right - $t0)}]
            set area [expr {$area + 0.5 * ($vLeft + $vRight) * ($right - $left)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [expr {$area / ($to - $from)}]
}
