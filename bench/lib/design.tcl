# ============================================================================
# design.tcl   design facts that the benches share
# ============================================================================
# Times are in seconds, frequencies in hertz and voltages in volts. A fact
# asked of an input that it cannot take raises an error.

namespace eval design {
    # Reference and divider
    variable fRef      250e6
    variable ratio     24
    variable ratioLow  20
    variable ratioHigh 26
    variable ratios    {20 24 26}

    # Oscillator bands and the control range that the fits span
    variable bands     16
    variable vcLow     0.25
    variable vcHigh    0.47
    variable points    4

    # Switch timing in VCO cycles from the DIV rise
    variable spDelay   8
    variable spWidth   3

    # Shunts on every node, tried in turn, for decks with nodes that have no
    # DC path (at most 70 pA to 7 nA a node)
    variable shunts    {1e10 1e9 1e8}

    # A control voltage is solved within the fitted span widened by this
    variable reach     0.2
}

# ----------------------------------------------------------------------------
# Reference, divide ratio and band code
# ----------------------------------------------------------------------------

proc design::ref_period {} {
    variable fRef
    return [expr {1.0 / $fRef}]
}

# Oscillator frequency that a divide ratio locks to
proc design::vco_frequency {{ratio {}}} {
    variable fRef
    if {$ratio eq {}} {
        set ratio $design::ratio
    }
    check_ratio $ratio
    return [expr {$ratio * $fRef}]
}

proc design::check_ratio {ratio} {
    variable ratioLow
    variable ratioHigh
    if {![string is integer -strict $ratio] || $ratio < $ratioLow || $ratio > $ratioHigh} {
        error "the divide ratio must be $ratioLow to $ratioHigh, not \"$ratio\""
    }
}

# BAND0 to BAND3 of a band, 0 or 1 each; band 0 is the slowest
proc design::band_bits {band} {
    variable bands
    if {![string is integer -strict $band] || $band < 0 || $band >= $bands} {
        error "band must be 0 to [expr {$bands - 1}], not \"$band\""
    }
    return [lmap bit {0 1 2 3} {expr {($band >> $bit) & 1}}]
}

# NSEL0 to NSEL2 of a divide ratio, which the counter takes as N - 20
proc design::select_bits {ratio} {
    variable ratioLow
    check_ratio $ratio
    set select [expr {$ratio - $ratioLow}]
    return [lmap bit {0 1 2} {expr {($select >> $bit) & 1}}]
}

# ----------------------------------------------------------------------------
# Control range
# ----------------------------------------------------------------------------

proc design::vc_middle {} {
    variable vcLow
    variable vcHigh
    return [expr {($vcLow + $vcHigh) / 2.0}]
}

# Control voltages at which the oscillator fit measures every band, evenly
# spaced over the control range
proc design::controls {} {
    variable vcLow
    variable vcHigh
    variable points
    set result {}
    for {set k 0} {$k < $points} {incr k} {
        lappend result [format %.6g [expr {$vcLow + ($vcHigh - $vcLow) * $k / ($points - 1)}]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Tuning curve of a band
# ----------------------------------------------------------------------------
# ln f is the cubic through the band's four fitted points {vc f}, in Newton's
# form, and beyond the end points the tangent there, so that value and slope
# are continuous. terlok_osc.va carries the same equation.

proc design::curve {points} {
    set count $design::points
    if {[llength $points] != $count} {
        error "a band needs $count fitted points, not [llength $points]: $points"
    }
    set sorted {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "a fitted point is {vc f}, not \"$point\""
        }
        lassign $point vc f
        if {![string is double -strict $vc] || ![string is double -strict $f] || !($f > 0)} {
            error "fitted point {$point} is not a control voltage and a frequency"
        }
        lappend sorted [list $vc [expr {log($f)}]]
    }
    set sorted [lsort -real -index 0 $sorted]
    set xs [lmap point $sorted {lindex $point 0}]
    set ys [lmap point $sorted {lindex $point 1}]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $xs $i] == [lindex $xs [expr {$i - 1}]]} {
            error "two fitted points share the control voltage [lindex $xs $i]"
        }
    }

    # Divided differences, each level in place
    set coefficients $ys
    for {set level 1} {$level < $count} {incr level} {
        for {set i [expr {$count - 1}]} {$i >= $level} {incr i -1} {
            lset coefficients $i [expr {([lindex $coefficients $i] - [lindex $coefficients [expr {$i - 1}]]) /
                ([lindex $xs $i] - [lindex $xs [expr {$i - $level}]])}]
        }
    }
    return [list $xs $coefficients]
}

# ln f and d ln f/dVC of a curve at one control voltage
proc design::evaluate {curve vc} {
    lassign $curve xs coefficients
    if {![string is double -strict $vc]} {
        error "the control voltage is not a number: \"$vc\""
    }
    set at [expr {min(max($vc, [lindex $xs 0]), [lindex $xs end])}]
    set value [lindex $coefficients end]
    set slope 0.0
    for {set i [expr {[llength $xs] - 2}]} {$i >= 0} {incr i -1} {
        set slope [expr {$slope * ($at - [lindex $xs $i]) + $value}]
        set value [expr {$value * ($at - [lindex $xs $i]) + [lindex $coefficients $i]}]
    }
    return [list [expr {$value + $slope * ($vc - $at)}] $slope]
}

proc design::ln_f {points vc} {
    return [lindex [evaluate [curve $points] $vc] 0]
}

# G_c = d ln f/dVC, in 1/V
proc design::gain {points vc} {
    return [lindex [evaluate [curve $points] $vc] 1]
}

proc design::frequency {table band vc} {
    if {![dict exists $table $band]} {
        error "the frequency table has no band $band"
    }
    return [expr {exp([ln_f [dict get $table $band] $vc])}]
}

# Control voltage at which a band's curve reaches the target, by bisection
# over the fitted span widened by the reach each way
proc design::control_for {points target} {
    variable reach
    if {![string is double -strict $target] || !($target > 0)} {
        error "the target must be a positive frequency, not \"$target\""
    }
    set curve [curve $points]
    set xs [lindex $curve 0]
    set from [expr {[lindex $xs 0] - $reach}]
    set to [expr {[lindex $xs end] + $reach}]
    set goal [expr {log($target)}]
    set atFrom [expr {[lindex [evaluate $curve $from] 0] - $goal}]
    set atTo [expr {[lindex [evaluate $curve $to] 0] - $goal}]
    if {$atFrom * $atTo > 0} {
        error [format "the curve {%s} does not reach %.4g GHz between %.3f and %.3f V" \
            $points [expr {$target / 1e9}] $from $to]
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($from + $to) / 2.0}]
        set atMiddle [expr {[lindex [evaluate $curve $middle] 0] - $goal}]
        if {$atMiddle * $atFrom > 0} {
            set from $middle
            set atFrom $atMiddle
        } else {
            set to $middle
        }
    }
    return [expr {($from + $to) / 2.0}]
}

# ----------------------------------------------------------------------------
# Band search and lock point
# ----------------------------------------------------------------------------

# Bands that the controller's search counts, replayed on the table at V_MID,
# as {band fast} pairs in order. The answer lies between low and high, where
# 16 stands for no band fast enough. Band 8 is counted first and every later
# trial sits just below the middle of the bounds.
proc design::search_steps {table vMid target} {
    variable bands
    for {set band 0} {$band < $bands} {incr band} {
        if {![dict exists $table $band]} {
            error "the band table lacks band $band"
        }
    }
    set low 0
    set high $bands
    set trial 8
    set steps {}
    for {set step 0} {$step < 4} {incr step} {
        if {$step > 0} {
            set trial [expr {$low + ($high - $low - 1) / 2}]
        }
        set fast [expr {[frequency $table $trial $vMid] >= $target}]
        if {$fast} {
            set high $trial
        } else {
            set low [expr {$trial + 1}]
        }
        lappend steps [list $trial $fast]
    }
    return $steps
}

# Band that the search leaves: the slowest band that reads fast, band 15
# when none does, and band 7 when the search leaves it between a slow band 6
# and a fast band 8 without counting it
proc design::searched_band {table vMid target} {
    variable bands
    set low 0
    foreach step [search_steps $table $vMid $target] {
        lassign $step band fast
        if {!$fast} {
            set low [expr {max($low, $band + 1)}]
        }
    }
    return [expr {min($low, $bands - 1)}]
}

# REF-to-DIV offset at which the detector leaves C_P at VC, positive when
# DIV leads: theta0 + (V_RST - VC)/K_PD
proc design::lock_offset {fits vc} {
    foreach key {kpd theta0 v_rst} {
        if {![dict exists $fits $key]} {
            error "the fits lack $key"
        }
    }
    set kpd [dict get $fits kpd]
    if {!($kpd > 0)} {
        error "detector slope $kpd V/s is not positive"
    }
    return [expr {[dict get $fits theta0] + ([dict get $fits v_rst] - $vc) / $kpd}]
}

# ----------------------------------------------------------------------------
# Lock window margin
# ----------------------------------------------------------------------------

# Margin of the end of LKW, lkw_end VCO cycles after the DIV rise, over the
# lock offset of a band at a divide ratio
proc design::lkw_margin {fits ratio band} {
    foreach key {f_table lkw_end} {
        if {![dict exists $fits $key]} {
            error "the fits lack $key"
        }
    }
    set lkwEnd [dict get $fits lkw_end]
    if {![string is double -strict $lkwEnd] || !($lkwEnd > 0)} {
        error "the end of LKW must be a positive number of VCO cycles, not \"$lkwEnd\""
    }
    set target [vco_frequency $ratio]
    set table [dict get $fits f_table]
    if {![dict exists $table $band]} {
        error "the frequency table has no band $band"
    }
    set vc [control_for [dict get $table $band] $target]
    return [expr {$lkwEnd / $target - [lock_offset $fits $vc]}]
}

# Least LKW margin over the divide ratios with the band one step fast of the
# searched band (band 15 when the search ends there), as the margin and a
# list of {ratio band margin}
proc design::lkw_margin_min {fits {ratios {}}} {
    variable bands
    if {$ratios eq {}} {
        set ratios $design::ratios
    }
    foreach key {f_table v_mid} {
        if {![dict exists $fits $key]} {
            error "the fits lack $key"
        }
    }
    set least {}
    set each {}
    foreach ratio $ratios {
        set searched [searched_band [dict get $fits f_table] [dict get $fits v_mid] [vco_frequency $ratio]]
        set band [expr {min($searched + 1, $bands - 1)}]
        set margin [lkw_margin $fits $ratio $band]
        lappend each [list $ratio $band $margin]
        if {$least eq {} || $margin < $least} {
            set least $margin
        }
    }
    return [list $least $each]
}
