# ============================================================================
# margin.tcl   detector draws, lock margin and settling measures
# ============================================================================

source [file join [file dirname [info script]] .. lib design.tcl]
source [file join [file dirname [info script]] .. lib measure.tcl]

namespace eval margin {}

# ----------------------------------------------------------------------------
# Netlist with some subcircuits drawn
# ----------------------------------------------------------------------------
# Every device of the cells carries delvtrand = mismatch * agauss(...). The
# named subcircuits' devices lose the mismatch factor, so they are drawn
# while a deck's mismatch = 0 leaves every other cell undrawn. Returns the
# text and the count of drawn devices.
proc margin::drawn {text subckts} {
    if {[llength $subckts] == 0} {
        error "no subcircuit to draw"
    }
    if {[llength [lsort -unique -nocase $subckts]] != [llength $subckts]} {
        error "a subcircuit is named twice in \"$subckts\""
    }
    set lines {}
    set inside 0
    set found [dict create]
    set counts [dict create]
    foreach subckt $subckts {
        dict set found [string tolower $subckt] 0
        dict set counts [string tolower $subckt] 0
    }
    set current {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
            set inside [dict exists $found $current]
            if {$inside} {
                dict incr found $current
            }
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*N} $line]} {
            set changed [regsub -all {\{mismatch\*agauss\(} $line "\{agauss(" line]
            if {$changed != 1} {
                error "device line of $current has $changed mismatch draws: [string range $line 0 60]"
            }
            dict incr counts $current
        }
        lappend lines $line
    }
    set count 0
    foreach subckt $subckts {
        set key [string tolower $subckt]
        if {[dict get $found $key] != 1} {
            error "the netlist holds [dict get $found $key] subcircuits named $subckt"
        }
        if {[dict get $counts $key] == 0} {
            error "subcircuit $subckt has no device to draw"
        }
        incr count [dict get $counts $key]
    }
    return [list [join $lines \n] $count]
}

# Netlist with some cells drawn, written into a folder; returns its path and
# the count of drawn devices
proc margin::write_drawn {folder name netlist cells} {
    set in [open $netlist]
    lassign [drawn [read $in] $cells] text count
    close $in
    set path [file join $folder ${name}_netlist.spice]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return [list $path $count]
}

# Corner header with a seed of its own, written into a folder
# The seed option must come ahead of the header's own, since ngspice keeps
# the first one of a deck.
proc margin::seeded_header {folder name header seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "a seed is a positive integer, not \"$seed\""
    }
    set path [file join $folder ${name}_header.spice]
    set out [open $path w]
    puts $out ".option seed=$seed"
    puts $out ".include $header"
    close $out
    return $path
}

# ----------------------------------------------------------------------------
# Lock margin
# ----------------------------------------------------------------------------
# Time from the lock offset at a control voltage to the end of LKW, both
# after the DIV rise; positive while REF samples LKW high
proc margin::lock {lkwEnd fits vc} {
    if {![string is double -strict $lkwEnd] || !($lkwEnd > 0)} {
        error "the end of LKW is not a positive time: \"$lkwEnd\""
    }
    return [expr {$lkwEnd - [design::lock_offset $fits $vc]}]
}

# Lock point of a draw: the band that the search ends on at the fitted V_MID,
# the VC where it reaches the target, the lock offset there and its margins
# to the end of LKW and to the start of S_P, both after the DIV rise
proc margin::searched {fits target lkwEnd spStart} {
    foreach key {f_table v_mid} {
        if {![dict exists $fits $key]} {
            error "the fits lack $key"
        }
    }
    foreach {what value} [list "the end of LKW" $lkwEnd "the start of S_P" $spStart] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "$what is not a positive time: \"$value\""
        }
    }
    set table [dict get $fits f_table]
    set band [design::searched_band $table [dict get $fits v_mid] $target]
    set vc [design::control_for [dict get $table $band] $target]
    set offset [design::lock_offset $fits $vc]
    return [dict create band $band vc $vc offset $offset lkw [expr {$lkwEnd - $offset}] sp [expr {$spStart - $offset}]]
}

# End of LKW after the first DIV rise that follows a release time, from the
# traces of DIV and LKW at one level
proc margin::lkw_end {times div lkw release level} {
    set divRise [measure::within [measure::crossings $times $div $level rise] $release [lindex $times end]]
    if {[llength $divRise] == 0} {
        error "no DIV rise after the release"
    }
    set start [lindex $divRise 0]
    set lkwFall [measure::within [measure::crossings $times $lkw $level fall] $start [lindex $times end]]
    if {[llength $lkwFall] == 0} {
        error "LKW never falls after the DIV rise"
    }
    return [expr {[lindex $lkwFall 0] - $start}]
}

# Least value of a key over rows {name dict}: returns {name value}
proc margin::least {rows key} {
    if {[llength $rows] == 0} {
        error "no rows to take the least $key of"
    }
    set best {}
    foreach {name row} $rows {
        if {![dict exists $row $key]} {
            error "row $name has no $key"
        }
        set value [dict get $row $key]
        if {![string is double -strict $value]} {
            error "$key of row $name is not a number: \"$value\""
        }
        if {$best eq {} || $value < [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
# Time-weighted mean of a trace over its tail
proc margin::final {times values tail} {
    set end [lindex $times end]
    set sum 0.0
    set weight 0.0
    set t0 {}
    foreach t $times v $values {
        if {$t0 ne {} && $t > $end - $tail} {
            set from [expr {max($t0, $end - $tail)}]
            set vFrom [expr {$v0 + ($v - $v0) * ($from - $t0) / ($t - $t0)}]
            set sum [expr {$sum + ($v + $vFrom) / 2.0 * ($t - $from)}]
            set weight [expr {$weight + $t - $from}]
        }
        set t0 $t
        set v0 $v
    }
    if {!($weight > 0)} {
        error "the trace has no samples in its tail"
    }
    return [expr {$sum / $weight}]
}

# Time from a start time after which a trace stays within the fraction of its
# final level, the mean over the tail. A trace that leaves the band inside
# the tail has not settled.
proc margin::settle {times values start fraction tail} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        error "the trace has [llength $times] times and [llength $values] values"
    }
    foreach list [list $times $values] what {times values} {
        foreach value $list {
            if {![string is double -strict $value]} {
                error "the $what hold a non-number: \"$value\""
            }
        }
    }
    set end [lindex $times end]
    if {$start < [lindex $times 0] || $start >= $end - $tail} {
        error "the start time lies outside the trace or in its tail"
    }
    set final [final $times $values $tail]
    if {$final == 0} {
        error "the final level is zero"
    }
    set band [expr {abs($fraction * $final)}]
    set last {}
    set index 0
    foreach t $times v $values {
        if {$t >= $start && abs($v - $final) > $band} {
            if {$t > $end - $tail} {
                error "the trace leaves [expr {$fraction * 100}] % of its final level in its tail"
            }
            set last $index
        }
        incr index
    }
    if {$last eq {}} {
        return 0.0
    }

    # Crossing into the band after the last sample outside it
    set t0 [lindex $times $last]
    set v0 [lindex $values $last]
    set t1 [lindex $times [expr {$last + 1}]]
    set v1 [lindex $values [expr {$last + 1}]]
    set level [expr {$v0 > $final ? $final + $band : $final - $band}]
    set crossing [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
    return [expr {$crossing - $start}]
}
