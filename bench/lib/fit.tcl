# ============================================================================
# fit.tcl   block fits on transistors for the behavioural loop
# ============================================================================
# fit::all runs short transistor benches at the corner of the environment and
# returns the fit dictionary in SI units. Every window is derived from the
# signals it measures or from SIGNOFF_VDD, never from the corner's name.

namespace eval fit {
    variable here [file dirname [file normalize [info script]]]

    # Time steps (s), and points a cycle of the fastest band in the sweep
    variable probeStep   5e-12
    variable cyclePoints 40
    variable pdStep      5e-12
    variable swctlStep   3e-12
    variable startStep   10e-12
    variable biasStep    50e-12
}
source [file join $fit::here run.tcl]
source [file join $fit::here measure.tcl]
source [file join $fit::here design.tcl]
source [file join $fit::here op.tcl]

proc fit::seconds {value} {
    return [format %.9g $value]
}

# ----------------------------------------------------------------------------
# Small measurements
# ----------------------------------------------------------------------------

# Straight line through points {x y}: returns {slope intercept}
proc fit::line {points} {
    if {[llength $points] < 2} {
        error "a line needs at least two points, not [llength $points]"
    }
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        if {[llength $point] != 2} {
            error "a point is not {x y}: \"$point\""
        }
        lassign $point x y
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "a point holds a non-number: \"$point\""
        }
        incr n
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {abs($denominator) < 1e-30 * max(1.0, $sxx * $n)} {
        error "the points share one x"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# Detector gain and zero offset from {offset droop} points, droop being the
# fall of VP over the window. droop = kpd * (offset - theta0), so a droop
# that falls with the offset (a swapped edge) is an error.
proc fit::detector {points} {
    lassign [line $points] slope intercept
    if {$slope <= 0} {
        error "the droop does not grow with the REF delay (slope $slope)"
    }
    return [list $slope [expr {-$intercept / $slope}]]
}

# Value of a capacitor line in a netlist, with cscale and the SPICE scale
# suffixes resolved: the line's element name, in the named subcircuit
proc fit::capacitor {path subckt element cscale} {
    if {![file exists $path]} {
        error "no netlist [file tail $path]"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal -nocase $name $subckt]
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside} continue
        set words [regexp -all -inline {'[^']*'|\{[^\}]*\}|\S+} $line]
        if {[string equal -nocase [lindex $words 0] $element]} {
            if {[llength $words] < 4} {
                error "$element in $subckt has no value"
            }
            return [value [lindex $words 3] $cscale]
        }
    }
    error "no $element in subcircuit $subckt"
}

proc fit::value {text cscale} {
    set text [string trim $text "'{} "]
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set expression {}
    foreach token [regexp -all -inline {[0-9.]+[eE][-+]?[0-9]+[a-zA-Z]*|[*/()+-]|[^*/()+\s-]+} $text] {
        if {[regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $token -> number suffix]} {
            set suffix [string tolower $suffix]
            if {$suffix eq {}} {
                append expression $number
            } elseif {[dict exists $scale $suffix]} {
                append expression "($number*[dict get $scale $suffix])"
            } elseif {[dict exists $scale [string range $suffix 0 0]] && [string range $suffix 0 2] ne "meg"} {
                append expression "($number*[dict get $scale [string range $suffix 0 0]])"
            } else {
                error "unknown scale in \"$token\""
            }
        } elseif {[string tolower $token] eq "cscale"} {
            append expression "($cscale)"
        } elseif {$token in {* / ( ) + -}} {
            append expression $token
        } else {
            error "cannot read the value \"$text\" (at \"$token\")"
        }
    }
    if {[catch {expr $expression} result]} {
        error "cannot read the value \"$text\""
    }
    if {$result <= 0} {
        error "the value \"$text\" is not positive"
    }
    return [expr {double($result)}]
}

# Settled level as the mean over the tail, and the time to reach the given
# fraction of the move from the start level, from a start time
proc fit::settling {times values start fraction tail} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        error "the trace has [llength $times] times and [llength $values] values"
    }
    set end [lindex $times end]
    if {$start < [lindex $times 0] || $start >= $end - $tail} {
        error "the start time lies outside the trace or in its tail"
    }
    set final [measure::average $times $values [expr {$end - $tail}] $end]
    return [list $final [rise_time $times $values $start $fraction $final]]
}

# Time from a start time to the first crossing of the given fraction of the
# move from the level at the start to a final level
proc fit::rise_time {times values start fraction final} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        error "the trace has [llength $times] times and [llength $values] values"
    }
    measure::numbers $values "the trace"
    measure::numbers [list $start $fraction $final] "the start, fraction and final level"
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "the start time lies outside the trace"
    }
    set initial {}
    foreach t $times v $values {
        if {$t >= $start} {
            set initial $v
            break
        }
    }
    set move [expr {$final - $initial}]
    if {abs($move) < 1e-3} {
        error "the trace moves by only [format %.3g $move] V"
    }
    set level [expr {$initial + $fraction * $move}]
    set t0 {}
    foreach t $times v $values {
        if {$t0 ne {} && $t >= $start && ($v - $level) * ($v0 - $level) <= 0 && $v != $v0} {
            return [expr {$t0 + ($level - $v0) / ($v - $v0) * ($t - $t0) - $start}]
        }
        set t0 $t
        set v0 $v
    }
    error "the trace never reaches [format %.4g $level] V"
}

# ----------------------------------------------------------------------------
# Ring frequency of every band
# ----------------------------------------------------------------------------
# Every band is held at the fitted control voltages in one transient. A probe
# run at a coarse step first measures the slowest setting, band 8 at the
# second control voltage and the fastest setting. Each setting of the main
# run then gets a window of three periods of the fastest probe that it
# cannot run below, assuming only that frequency rises with band and VC
# (which the table is checked for afterwards). The main run's step gives the
# fastest probe 40 points a cycle.

# Piecewise-linear points that step at each segment start
proc fit::steps {segments script} {
    set edge 20e-12
    set points {}
    set last {}
    foreach segment $segments {
        lassign $segment band vc start
        set level [eval $script]
        if {$last eq {}} {
            lappend points 0 $level
        } elseif {$level != $last} {
            lappend points [format %.6g $start] $last [format %.6g [expr {$start + $edge}]] $level
        }
        set last $level
    }
    lappend points [format %.6g [lindex $segments end 4]] $last
    return [join $points " "]
}

# Segments {band vc start measureFrom end} from settings {band vc window}
proc fit::schedule {settings} {
    set segments {}
    set time 0.0
    set last {}
    foreach setting $settings {
        lassign $setting band vc window
        if {$last eq {}} {
            set settle 1.2e-9
        } elseif {$band == $last} {
            set settle 0.15e-9
        } else {
            set settle 0.5e-9
        }
        set from [expr {$time + $settle}]
        set end [expr {$from + $window}]
        lappend segments [list $band $vc $time $from $end]
        set time $end
        set last $band
    }
    return $segments
}

# Settings {band vc window} of the main run from probe results {band vc f}:
# each window holds the given count of periods of the fastest probe that is
# neither above the setting's band nor above its VC, less 5 %
proc fit::windows {probes controls count} {
    if {[llength $probes] == 0} {
        error "no probe results"
    }
    foreach entry $probes {
        if {[llength $entry] != 3} {
            error "a probe result is not {band vc frequency}: \"$entry\""
        }
        measure::numbers $entry "a probe result"
        if {[lindex $entry 2] <= 0} {
            error "a probe frequency is not positive: \"$entry\""
        }
    }
    set settings {}
    for {set band 0} {$band < $design::bands} {incr band} {
        foreach vc $controls {
            set floor {}
            foreach entry $probes {
                lassign $entry b v f
                if {$band >= $b && $vc >= $v && ($floor eq {} || $f > $floor)} {
                    set floor $f
                }
            }
            if {$floor eq {}} {
                error "no probe lies at or below band $band and VC = $vc V"
            }
            lappend settings [list $band $vc [expr {$count / (0.95 * $floor)}]]
        }
    }
    return $settings
}

# Columns without the repeated samples of a breakpoint, which wrdata can
# write twice at its printed precision
proc fit::distinct {columns} {
    set kept [lrepeat [llength $columns] {}]
    set last {}
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $columns 0 $i]
        if {$last ne {} && $t <= $last} continue
        for {set c 0} {$c < [llength $columns]} {incr c} {
            lset kept $c end+1 [lindex $columns $c $i]
        }
        set last $t
    }
    return $kept
}

# Frequency of every segment ($band,$vc) and its mean ring supply
# (vring,$band,$vc), from CK rising edges inside the segment's window. A
# segment that follows another of its band also gets the capacitance on VC
# (load,$band,$vc) as the charge that the VC source gives between the last
# CK rising edges of the two windows over the step in VC. Both ends sit at
# one phase of the ring, so the ring's own ripple on VC cancels.
proc fit::sweep {name segments step {count 3}} {
    set vdd $::env(SIGNOFF_VDD)
    set waves [file join [run::folder] $name.txt]
    set values [dict create STOP [seconds [expr {[lindex $segments end 4] + 20e-12}]] WAVES $waves \
        STEP [format %.3g $step]]
    foreach bit {0 1 2 3} {
        dict set values BAND$bit [steps $segments "expr {\[lindex \[design::band_bits \$band\] $bit\] * $vdd}"]
    }
    dict set values VC [steps $segments {set vc}]

    run::shunted lib/fit_vco.sp $name $values
    lassign [run::columns $waves 3] times ck vring current
    file delete $waves

    lassign [distinct [list $times $ck $vring $current]] times ck vring current
    set rises [measure::crossings $times $ck [expr {$vdd / 2.0}] rise]
    set result {}
    set last {}
    foreach segment $segments {
        lassign $segment band vc start from end
        set inside [measure::within $rises $from $end]
        if {[llength $inside] < $count} {
            error "band $band at VC = $vc V: [llength $inside] CK rising edges in its window, $count needed"
        }
        dict set result $band,$vc [measure::frequency $inside]
        dict set result vring,$band,$vc [measure::average $times $vring $from $end]
        if {$last ne {} && [lindex $last 0] == $band} {
            lassign $last -> lastVc lastEdge
            dict set result load,$band,$vc [charge_load $times $current $lastEdge [lindex $inside end] \
                [expr {$vc - $lastVc}]]
        }
        set last [list $band $vc [lindex $inside end]]
    }
    return $result
}

# Capacitance that takes the charge of a source current (ngspice sign,
# positive into the source) between two times over a voltage step
proc fit::charge_load {times current from to step} {
    if {![string is double -strict $step] || $step == 0} {
        error "the voltage step must be a non-zero number, not \"$step\""
    }
    set charge [expr {-[measure::average $times $current $from $to] * ($to - $from)}]
    set load [expr {$charge / $step}]
    if {$load <= 0} {
        error [format "the charge over a %.4g V step gives %.4g F, not a positive load" $step $load]
    }
    return $load
}

# Frequency table, and the ring supply at band 8, the band that the search
# tries first, as the mean of the two inner control voltages, which lie about
# V_MID
proc fit::vco {} {
    variable probeStep
    variable cyclePoints
    set controls [design::controls]
    set low [lindex $controls 0]
    set second [lindex $controls 1]
    set high [lindex $controls end]
    set probes [list [list 0 $low 1.2e-9] [list 8 $second 1.2e-9] [list 15 $high 1.2e-9]]
    set probe [sweep fit_vco_probe [schedule $probes] $probeStep 2]
    set measured {}
    foreach setting $probes {
        lassign $setting band vc
        lappend measured [list $band $vc [dict get $probe $band,$vc]]
    }
    set fastest [dict get $probe 15,$high]
    set step [expr {1.0 / ($cyclePoints * $fastest)}]
    puts [format "fit_vco: step %.2f ps, %d points a cycle at %.3f GHz" \
        [expr {$step * 1e12}] $cyclePoints [expr {$fastest / 1e9}]]
    set main [sweep fit_vco [schedule [windows $measured $controls 3.0]] $step]

    set table {}
    for {set band 0} {$band < $design::bands} {incr band} {
        set points {}
        set last {}
        foreach vc $controls {
            set f [dict get $main $band,$vc]
            if {$last ne {} && $f <= $last} {
                error "band $band does not rise with VC at $vc V"
            }
            lappend points [list $vc $f]
            set last $f
        }
        dict set table $band $points
    }
    set inner [lrange $controls 1 end-1]
    set sum 0.0
    foreach vc $inner {
        set sum [expr {$sum + [dict get $main vring,8,$vc]}]
    }

    # Ring's load on VC between the two inner control voltages, mean of
    # the bands, less the deck's own 20 fF
    set loads {}
    for {set band 0} {$band < $design::bands} {incr band} {
        lappend loads [dict get $main load,$band,[lindex $controls 2]]
    }
    set load [expr {[::tcl::mathop::+ {*}$loads] / [llength $loads] - 20e-15 * [corner_parameter cscale]}]
    puts [format "fit_vco: VC load of the ring %.3f fF (bands %.3f to %.3f fF with the deck's C_C)" \
        [expr {$load * 1e15}] [expr {[tcl::mathfunc::min {*}$loads] * 1e15}] [expr {[tcl::mathfunc::max {*}$loads] * 1e15}]]
    if {$load <= 0} {
        error [format "the ring's load on VC comes out at %.3f fF, not positive" [expr {$load * 1e15}]]
    }
    return [dict create f_table $table vring [expr {$sum / [llength $inner]}] c_vc $load]
}

# ----------------------------------------------------------------------------
# Detector gain and zero offset
# ----------------------------------------------------------------------------
# One reference cycle for each REF delay (ps) after DIV; the first cycle only
# lets the bias settle. The delays span the detector's operating range
# around lock (VC from 0.25 to 0.47 V).

proc fit::pd {{delays {300 150 250 350 450 550}} {name fit_pd}} {
    variable pdStep
    set vdd $::env(SIGNOFF_VDD)
    set period [design::ref_period]
    set cycle [expr {1.0 / [design::vco_frequency]}]
    set edge 18e-12
    set gap 20e-12
    set first 3e-9
    set lists [dict create REF {0 0} DIV {0 0} S_R [list 0 $vdd] S_P {0 0} S_I [list 0 $vdd]]
    set meas {}
    set index 0
    foreach delay $delays {
        set div [expr {$first + $index * $period}]
        set ref [expr {$div + $delay * 1e-12}]
        set spOn [expr {$div + $design::spDelay * $cycle}]
        set spOff [expr {$spOn + $design::spWidth * $cycle}]
        set release [expr {$div - 1e-9}]
        set again [expr {$spOff + $gap}]
        dict lappend lists REF [seconds $ref] 0 [seconds [expr {$ref + $edge}]] $vdd \
            [seconds [expr {$ref + 1e-9}]] $vdd [seconds [expr {$ref + 1e-9 + $edge}]] 0
        dict lappend lists DIV [seconds $div] 0 [seconds [expr {$div + $edge}]] $vdd \
            [seconds [expr {$div + 0.33e-9}]] $vdd [seconds [expr {$div + 0.33e-9 + $edge}]] 0
        dict lappend lists S_R [seconds $release] $vdd [seconds [expr {$release + $edge}]] 0 \
            [seconds $again] 0 [seconds [expr {$again + $edge}]] $vdd
        dict lappend lists S_I [seconds [expr {$spOn - $gap - $edge}]] $vdd [seconds [expr {$spOn - $gap}]] 0 \
            [seconds $again] 0 [seconds [expr {$again + $edge}]] $vdd
        dict lappend lists S_P [seconds $spOn] 0 [seconds [expr {$spOn + $edge}]] $vdd \
            [seconds $spOff] $vdd [seconds [expr {$spOff + $edge}]] 0
        lappend meas "meas tran start$index find v(VP) at=[seconds [expr {$div - 50e-12}]]" \
            "meas tran window$index find v(VP) at=[seconds [expr {$spOn - 15e-12}]]"
        incr index
    }
    set values [dict create STOP [seconds [expr {$first + $index * $period - 0.5e-9}]] MEAS [join $meas \n] \
        STEP [format %.3g $pdStep]]
    dict for {key points} $lists {
        dict set values $key [join $points " "]
    }
    set log [run::ngspice [run::deck lib/fit_pd.sp $name $values]]
    set points {}
    for {set i 1} {$i < [llength $delays]} {incr i} {
        set droop [expr {[run::value $log start$i] - [run::value $log window$i]}]
        lappend points [list [expr {[lindex $delays $i] * 1e-12}] $droop]
    }
    return [detector $points]
}

# ----------------------------------------------------------------------------
# Divider latency and switch timing at N = 24
# ----------------------------------------------------------------------------
# CK runs at 6 GHz from a bench source. RST is held for 16 cycles and LOOP_EN
# rises two cycles before the release, so the switch timing's first cycle is
# the reference period from the first DIV edge to the second. Times are in
# seconds and counts in VCO cycles.

proc fit::after {list time what} {
    foreach t $list {
        if {$t > $time} {
            return $t
        }
    }
    error "no $what after [format %.1f [expr {$time * 1e12}]] ps"
}

proc fit::before {list time what} {
    set found {}
    foreach t $list {
        if {$t < $time} {
            set found $t
        }
    }
    if {$found eq {}} {
        error "no $what before [format %.1f [expr {$time * 1e12}]] ps"
    }
    return $found
}

# Divider and switch timing from the columns {time div tce sp si sr lkw ck}
# of a run whose RST is released at a time: the first two DIV edges after the
# release and the switch controls around them
proc fit::switch_timing {columns release period ratio level} {
    if {[llength $columns] != 8} {
        error "the switch timing needs 8 columns, not [llength $columns]"
    }
    lassign $columns time div tce sp si sr lkw ck
    foreach name {div tce sp si sr lkw ck} {
        set up($name) [measure::crossings $time [set $name] $level rise]
        set down($name) [measure::crossings $time [set $name] $level fall]
    }
    set divRise [measure::within $up(div) $release [lindex $time end]]
    if {[llength $divRise] < 2} {
        error "[llength $divRise] DIV rising edges after the release, 2 needed"
    }
    lassign $divRise div1 div2
    set spRise [after $up(sp) $div1 "S_P rise"]
    set spFall [after $down(sp) $spRise "S_P fall"]
    set siFall [before $down(si) $spRise "S_I fall"]
    set siRise [after $up(si) $spFall "S_I rise"]
    set siNext [after $down(si) $siRise "S_I fall"]
    set srRise [after $up(sr) $spFall "S_R rise"]
    set srFall [after $down(sr) $srRise "S_R fall"]
    set tceRise [before $up(tce) $div2 "TCE rise"]
    set divFall [after $down(div) $div1 "DIV fall"]
    set ckRise [before $up(ck) $div1 "CK rise"]
    set lkwFall [after $down(lkw) $div1 "LKW fall"]
    if {$spRise > $div2 || $srFall > $div2} {
        error "S_P or the S_R release comes after the second DIV edge"
    }

    set result [dict create \
        ratio        [expr {($div2 - $div1) / $period}] \
        div_latency  [expr {($div1 - $release) / $period}] \
        div_high     [expr {($divFall - $div1) / $period}] \
        tce_lead     [expr {($div2 - $tceRise) / $period}] \
        sr_lead      [expr {($div2 - $srFall) / $period}] \
        ck_lead      [expr {($div1 - $ckRise) / $period}] \
        lkw_end      [expr {($lkwFall - $div1) / $period}] \
        sp_delay     [expr {$spRise - $div1}] \
        t_prop       [expr {$spFall - $spRise}] \
        t_int        [expr {$siNext - $siRise}] \
        gap_pi       [expr {$siRise - $spFall}] \
        gap_ip       [expr {$spRise - $siFall}] \
        gap_rp       [expr {$srRise - $spFall}]]
    if {abs([dict get $result ratio] - $ratio) > 0.05} {
        error "the divider divides by [format %.3f [dict get $result ratio]], not $ratio"
    }
    return $result
}

# Keys of a switch-timing deck: CK at the period, RST released and LOOP_EN
# raised at the given times, and REF 0.4 ns after the tenth CK cycle from
# the release, a reference period apart
proc fit::switch_keys {ratio period edge release loopOn stop waves} {
    lassign [design::select_bits $ratio] select0 select1 select2
    set tRef [expr {$ratio * $period}]
    return [dict create \
        EDGE        [seconds $edge] \
        CKHIGH      [seconds [expr {$period / 2 - $edge}]] \
        PERIOD      [seconds $period] \
        NSEL0       $select0 \
        NSEL1       $select1 \
        NSEL2       $select2 \
        RELEASE     [seconds $release] \
        RELEASE_END [seconds [expr {$release + 20e-12}]] \
        LOOP_ON     [seconds $loopOn] \
        LOOP_ON_END [seconds [expr {$loopOn + 20e-12}]] \
        REF_DELAY   [seconds [expr {$release + 10 * $period + 0.4e-9}]] \
        REF_HIGH    [seconds [expr {$tRef / 2 - 20e-12}]] \
        REF_PERIOD  [seconds $tRef] \
        STOP        [seconds $stop] \
        WAVES       $waves]
}

proc fit::swctl {} {
    variable swctlStep
    set vdd $::env(SIGNOFF_VDD)
    set ratio $design::ratio
    set period [expr {1.0 / [design::vco_frequency $ratio]}]
    set edge 17e-12
    set release [expr {16 * $period}]
    set loopOn [expr {$release - 2 * $period}]
    # The run ends about 16 cycles after the second DIV edge, so the S_I fall
    # before the next S_P falls inside it for S_P up to 2 ns after DIV. Ending
    # 8 cycles earlier missed it at ss_hot with doubled wire loads.
    set stop [expr {$release + (2 * $ratio) * $period}]
    set waves [file join [run::folder] fit_swctl.txt]
    set values [switch_keys $ratio $period $edge $release $loopOn $stop $waves]
    dict set values STEP [format %.3g $swctlStep]
    run::ngspice [run::deck lib/fit_swctl.sp fit_swctl $values]
    set columns [distinct [run::columns $waves 7]]
    file delete $waves

    # Release edge of RST behind its 200 ohm, taken at the source's midpoint
    return [switch_timing $columns [expr {$release + 10e-12}] $period $ratio [expr {$vdd / 2.0}]]
}

# ----------------------------------------------------------------------------
# Ring supply time constant from EN
# ----------------------------------------------------------------------------
# The settled ring supply comes from the band sweep, so this run only has to
# reach 63 % of it. VRING stays near 0 V until the bias has started and V_REG
# has risen, so the run ends 5 ns after V_REG reaches 95 % of its level in
# the bias run, and is repeated twice as long, up to three times, while
# VRING has not crossed. At tt a 10 ps step gave the time constant of a 1 ps
# step within 1 ps; with 20 ps the ring stops on a time step too small. At
# ff_cold the 10 ps run stopped so before EN rose, so a run that stops on a
# time step too small is repeated at half the step, down to 2.5 ps.

proc fit::startup_run {values} {
    variable startStep
    set steps [list $startStep [expr {$startStep / 2.0}] [expr {$startStep / 4.0}]]
    op::stepped lib/fit_startup.sp fit_startup $values $steps STEP
}

proc fit::startup {vring ready} {
    set vdd $::env(SIGNOFF_VDD)
    set enable 1e-9
    set waves [file join [run::folder] fit_startup.txt]
    set stop [expr {$ready + 5e-9}]
    for {set attempt 0} {$attempt < 3} {incr attempt} {
        startup_run [dict create TEN $enable STOP [seconds $stop] WAVES $waves]
        lassign [run::columns $waves 2] times vRing en
        file delete $waves
        set start [lindex [measure::crossings $times $en [expr {$vdd / 2.0}] rise] 0]
        if {$start eq {}} {
            error "EN never rose"
        }
        if {![catch {rise_time $times $vRing $start [expr {1.0 - exp(-1.0)}] $vring} tau]} {
            return [dict create vring $vring ldo_tau $tau]
        }
        if {![string match "*never reaches*" $tau]} {
            error $tau
        }
        puts [format "fit_startup: VRING below 63 %% of %.4f V at %.0f ns" $vring [expr {$stop * 1e9}]]
        set stop [expr {2 * $stop}]
    }
    error [format "VRING never reaches 63 %% of %.4f V within %.0f ns" $vring [expr {$stop / 2 * 1e9}]]
}

# ----------------------------------------------------------------------------
# Settled V_RST and V_MID
# ----------------------------------------------------------------------------
# V_RST settles in up to 64 ns (ss_hot), longer than the ring supply, so the
# bias block runs alone for 160 ns. The levels are the means of the last
# 10 ns, and each must have moved by less than 1 mV over the 20 ns before.
# The bias block holds no node faster than its followers, so the step is
# 50 ps, which gave the levels of a 1 ps step within 2 uV at tt. The time at
# which V_REG reaches 95 % of its level bounds the startup run.

proc fit::bias {} {
    variable biasStep
    set vdd $::env(SIGNOFF_VDD)
    set enable 1e-9
    set stop 160e-9
    set tail 10e-9
    set waves [file join [run::folder] fit_bias.txt]
    run::ngspice [run::deck lib/fit_bias.sp fit_bias [dict create TEN $enable STOP $stop WAVES $waves \
        STEP [format %.3g $biasStep]]]
    lassign [run::columns $waves 4] times vRst vMid vReg en
    file delete $waves
    set result {}
    foreach {key wave} [list v_rst $vRst v_mid $vMid v_reg $vReg] {
        set final [measure::average $times $wave [expr {$stop - $tail}] $stop]
        set before [measure::average $times $wave [expr {$stop - 3 * $tail}] [expr {$stop - 2 * $tail}]]
        if {abs($final - $before) > 1e-3} {
            error "$key still moves by [format %.2f [expr {($final - $before) * 1e3}]] mV at the end of the bias run"
        }
        dict set result $key $final
    }
    set start [lindex [measure::crossings $times $en [expr {$vdd / 2.0}] rise] 0]
    if {$start eq {}} {
        error "EN never rose"
    }
    set ready [rise_time $times $vReg $start 0.95 [dict get $result v_reg]]
    return [list [dict remove $result v_reg] [expr {$start + $ready}]]
}

# ----------------------------------------------------------------------------
# All fits
# ----------------------------------------------------------------------------

# Corner parameter from the environment, whatever the case of its name
proc fit::corner_parameter {name} {
    foreach key [array names ::env] {
        if {[string equal -nocase $key SIGNOFF_$name]} {
            return $::env($key)
        }
    }
    error "the environment holds no SIGNOFF_[string toupper $name]"
}

# ----------------------------------------------------------------------------

# The bias, the band sweep and the ring supply's start form one chain, the
# longest, which is listed first; the detector and the switch timing share
# no input with it, so the three can run side by side in up to count slots.
proc fit::ring {} {
    lassign [bias] levels ready
    set oscillator [vco]
    set supply [startup [dict get $oscillator vring] $ready]
    return [dict merge $levels $supply [dict create f_table [dict get $oscillator f_table] \
        c_vc [dict get $oscillator c_vc]]]
}

proc fit::all {{count 1}} {
    set netlist $::env(SIGNOFF_NETLIST)
    set cscale [corner_parameter cscale]
    set fits [dict create]
    dict set fits c_p [capacitor $netlist terlok_slf CP $cscale]
    dict set fits c_c [capacitor $netlist terlok_slf CC $cscale]
    dict set fits c_i [capacitor $netlist terlok_slf CI $cscale]
    set runs [run::together $count {
        ring    fit::ring
        pd      fit::pd
        swctl   fit::swctl
    }]
    set fits [dict merge $fits [run::take $runs ring]]
    lassign [run::take $runs pd] kpd theta0
    dict set fits kpd $kpd
    dict set fits theta0 $theta0
    set fits [dict merge $fits [run::take $runs swctl]]
    return $fits
}

# Fits of a bench's corner in up to count slots, logged with their CPU time
proc fit::measured {count} {
    set fits [all $count]
    report $fits
    puts [format "fits: analysis %.1f s, cpu %.1f s" $run::cpu [cpu::seconds]]
    return $fits
}

# Fitted figures, the frequency table as log lines
proc fit::report {fits} {
    set units {c_p pF 1e12 c_c fF 1e15 c_vc fF 1e15 c_i pF 1e12 vring V 1 v_rst V 1 v_mid V 1 ldo_tau ns 1e9
        kpd mV/ps 1e-9 theta0 ps 1e12 div_latency cycles 1 div_high cycles 1 tce_lead cycles 1
        sr_lead cycles 1 ck_lead cycles 1 lkw_end cycles 1 sp_delay ps 1e12 t_prop ps 1e12 t_int ps 1e12
        gap_pi ps 1e12 gap_ip ps 1e12 gap_rp ps 1e12}
    foreach {key unit scale} $units {
        if {[dict exists $fits $key]} {
            set name fit_${key}_[string tolower [string map {/ _per_} $unit]]
            run::figure $name [expr {[dict get $fits $key] * $scale}] %.4f
        }
    }
    dict for {band points} [dict get $fits f_table] {
        set line [format "fit band %2d" $band]
        foreach point $points {
            append line [format "  %.4f V %.4f GHz" [lindex $point 0] [expr {[lindex $point 1] / 1e9}]]
        }
        puts $line
    }
}
