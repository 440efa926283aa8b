# ============================================================================
# core.tcl   closed-loop runs of the analog core from fitted presets
# ============================================================================

source [file join [file dirname [info script]] .. lib design.tcl]
source [file join [file dirname [info script]] .. lib model.tcl]

namespace eval core {
    variable fRef          $design::fRef
    variable ratio         $design::ratio
    variable release       1.5e-9
    variable errorPs       40
    variable stepPs        40
    variable lockCycles    4
    variable stepCycles    8
    variable settleCycles  40
    variable lastCycles    8
    variable settleStop    12e-9
    variable chainStop     6e-9
    variable refEdgeDelay  11e-12
    variable refHigh       1.98e-9
    variable refEdge       20e-12
    variable step          3e-12
    variable phaseStep     5e-12
    variable secantSpan    1e-3
    variable freeNodes     {xbias.spd xbias.yp xbias.spa xbias.yb}
    variable vectors       {ref div clk_out ivdd vp vc vi sp vring sr vrst}
    variable phaseVectors  {ref div vc vi vp vrst}
    variable log           {}
}

# ----------------------------------------------------------------------------
# Presets from the fits
# ----------------------------------------------------------------------------

# Band and VC that the band search and the loop leave at the target
# The band is the controller's search replayed on the fitted frequency at
# V_MID, so it is the one a cold start would settle in. VC comes from the
# fitted curve of that band; it may leave the fitted span by at most 50 mV.
proc core::preset {table vMid target} {
    foreach band [dict keys $table] {
        if {![string is integer -strict $band]} {
            error "band table key $band is not a band"
        }
    }
    set band [design::searched_band $table $vMid $target]
    set points [dict get $table $band]
    if {[catch {design::control_for $points $target} vc]} {
        error "band $band: $vc"
    }
    set voltages [lsort -real [lmap point $points {lindex $point 0}]]
    if {$vc < [lindex $voltages 0] - 0.05 || $vc > [lindex $voltages end] + 0.05} {
        error [format "band %d: the curve does not reach %.4g GHz within 50 mV of its fitted span (%.3f V)" \
            $band [expr {$target / 1e9}] $vc]
    }
    return [dict create band $band vc $vc]
}

# Fitted points with one measured point in place of the nearest within
# 5 mV, or else of the farthest
proc core::refit {points vc f} {
    for {set i 0} {$i < [llength $points]} {incr i} {
        if {abs([lindex $points $i 0] - $vc) < 0.005} {
            return [lreplace $points $i $i [list $vc $f]]
        }
    }
    set far 0
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {abs([lindex $points $i 0] - $vc) > abs([lindex $points $far 0] - $vc)} {
            set far $i
        }
    }
    return [lreplace $points $far $far [list $vc $f]]
}


# VC at which ln f reaches the target on the line through two measured
# points {vc f}
proc core::secant {first second target} {
    foreach point [list $first $second] {
        if {[llength $point] != 2} {
            error "a measured point is {vc f}, not \"$point\""
        }
        foreach value $point {
            if {![string is double -strict $value]} {
                error "a measured point holds a non-number: \"$point\""
            }
        }
        if {[lindex $point 1] <= 0} {
            error "a measured frequency must be positive: \"$point\""
        }
    }
    if {![string is double -strict $target] || $target <= 0} {
        error "the target must be a positive frequency, not \"$target\""
    }
    lassign $first v1 f1
    lassign $second v2 f2
    if {$v1 == $v2} {
        error "the two measured points share the control voltage $v1"
    }
    set slope [expr {log($f2 / $f1) / ($v2 - $v1)}]
    if {$slope <= 0} {
        error "the measured frequency does not rise with VC between $v1 and $v2 V"
    }
    return [expr {$v2 - log($f2 / $target) / $slope}]
}

# VC for the target from two settled points, by the secant while they lie
# at least span apart and by the fitted gain (d ln f / dVC) from the second
# point when they lie closer. The settled frequency wanders by about 0.005 %
# from run to run, so a secant over a fraction of a millivolt is noise.
proc core::correct {first second target gain span} {
    lassign $first v1
    lassign $second v2 f2
    if {![string is double -strict $gain] || $gain <= 0} {
        error "the fitted gain must be positive, not \"$gain\""
    }
    if {[string is double -strict $v1] && [string is double -strict $v2] && abs($v2 - $v1) < $span} {
        if {![string is double -strict $f2] || $f2 <= 0 || ![string is double -strict $target] || $target <= 0} {
            error "a measured point or the target is not a positive frequency: \"$second\", \"$target\""
        }
        return [expr {$v2 - log($f2 / $target) / $gain}]
    }
    return [secant $first $second $target]
}

# ----------------------------------------------------------------------------
# Measures of a closed-loop run
# ----------------------------------------------------------------------------

# CK rising edges between each pair of successive DIV rising edges
proc core::counts {div ck} {
    if {[llength $div] < 2} {
        error "[llength $div] DIV edges, fewer than 2"
    }
    measure::increasing $div "the DIV edge list"
    measure::increasing $ck "the CK edge list"
    if {[llength $ck] == 0 || [lindex $ck 0] > [lindex $div 0] || [lindex $ck end] < [lindex $div end]} {
        error "the CK edges do not span the DIV edges"
    }
    set result {}
    foreach t0 [lrange $div 0 end-1] t1 [lrange $div 1 end] {
        set count 0
        foreach t $ck {
            if {$t >= $t0 && $t < $t1} {
                incr count
            }
        }
        lappend result $count
    }
    return $result
}

# 1 when each of the first steps of the offset moves it closer to lock
# without passing it by more than it was off before that step
proc core::toward {offsets lock steps} {
    if {![string is integer -strict $steps] || $steps < 1} {
        error "steps must be a positive integer, not $steps"
    }
    if {[llength $offsets] < $steps + 1} {
        error "[llength $offsets] offsets for $steps steps"
    }
    foreach value [concat $offsets [list $lock]] {
        if {![string is double -strict $value]} {
            error "non-number among the offsets: \"$value\""
        }
    }
    for {set k 0} {$k < $steps} {incr k} {
        set before [expr {[lindex $offsets $k] - $lock}]
        set after [expr {[lindex $offsets [expr {$k + 1}]] - $lock}]
        if {$before == 0 || abs($after) >= abs($before)} {
            return 0
        }
    }
    return 1
}

# Largest gap of two offset trajectories over their shared cycles, as a
# percentage of the initial error
proc core::trajectory_error {reference other initial} {
    if {![string is double -strict $initial] || $initial == 0} {
        error "the initial error must be a non-zero number, not \"$initial\""
    }
    set shared [expr {min([llength $reference], [llength $other])}]
    if {$shared < 2} {
        error "the trajectories share $shared cycles"
    }
    set worst 0.0
    foreach a [lrange $reference 0 $shared-1] b [lrange $other 0 $shared-1] {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "non-number in a trajectory: \"$a\", \"$b\""
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return [expr {100.0 * $worst / abs($initial)}]
}

# REF rising times: count edges a period apart from the first, those from
# index stepAt on moved by step
proc core::ref_times {first period count stepAt step} {
    foreach value [list $first $period $step] {
        if {![string is double -strict $value]} {
            error "REF times need numbers, not \"$value\""
        }
    }
    if {$period <= 0} {
        error "the reference period must be positive, not $period"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "the edge count must be a positive integer, not $count"
    }
    if {![string is integer -strict $stepAt] || $stepAt < 0 || $stepAt > $count} {
        error "the step must come at an edge from 0 to $count, not $stepAt"
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$first + $k * $period + ($k >= $stepAt ? $step : 0.0)}]
    }
    return $result
}

# Piecewise-linear clock from 0 to vdd: each edge rises over edge from its
# time and falls high later; a rise that starts before the last fall has
# ended is an error
proc core::pwl_clock {times high edge vdd} {
    foreach value [list $high $edge $vdd] {
        if {![string is double -strict $value] || $value <= 0} {
            error "a clock needs a positive high time, edge and level, not \"$value\""
        }
    }
    if {[llength $times] == 0} {
        return "0 0 1 0"
    }
    set points [list 0 0]
    set free 0.0
    foreach t $times {
        if {![string is double -strict $t]} {
            error "a clock edge time is not a number: \"$t\""
        }
        if {$t <= $free} {
            error "the clock edge at $t s starts before the previous pulse has ended"
        }
        set fall [expr {$t + $edge + $high}]
        lappend points [format %.9g $t] 0 [format %.9g [expr {$t + $edge}]] $vdd \
            [format %.9g $fall] $vdd [format %.9g [expr {$fall + $edge}]] 0
        set free [expr {$fall + $edge}]
    }
    return [join $points " "]
}

# Response to a phase step: the offset of the last cycle before the step is
# the lock reference, and every later offset is given from it
proc core::step_errors {offsets stepAt} {
    if {![string is integer -strict $stepAt] || $stepAt < 1} {
        error "the step needs at least one cycle before it, not $stepAt"
    }
    if {[llength $offsets] < $stepAt + 2} {
        error "[llength $offsets] offsets, fewer than two after a step at cycle $stepAt"
    }
    foreach value $offsets {
        if {![string is double -strict $value]} {
            error "non-number among the offsets: \"$value\""
        }
    }
    set reference [lindex $offsets [expr {$stepAt - 1}]]
    return [list $reference [lmap value [lrange $offsets $stepAt end] {expr {$value - $reference}}]]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc core::note {text} {
    variable log
    puts $log $text
    flush $log
}

proc core::band_values {band} {
    set values {}
    foreach bit {0 1 2 3} level [design::band_bits $band] {
        lappend values BAND$bit [expr {$level ? "{vdd}" : 0}]
    }
    return $values
}

proc core::select_values {ratio} {
    set values {}
    foreach bit {0 1 2} level [design::select_bits $ratio] {
        lappend values NSEL$bit [expr {$level ? "{vdd}" : 0}]
    }
    return $values
}

proc core::edges {waves vector {edge rise}} {
    return [measure::crossings [dict get $waves time] [dict get $waves $vector] \
        [expr {$::env(SIGNOFF_VDD) / 2.0}] $edge]
}

# Waveforms of a run as a dictionary of vectors; a time point that wrdata
# writes twice at a breakpoint is kept once
proc core::waves {path vectors} {
    set columns [fit::distinct [::run::columns $path [llength $vectors]]]
    set waves [dict create time [lindex $columns 0]]
    foreach vector $vectors column [lrange $columns 1 end] {
        dict set waves $vector $column
    }
    return $waves
}

# Bias, regulator, ring and clock buffer alone at the preset for stop
# Writes two start files of .ic lines: one for the whole core and one for
# the bias alone, used where the oscillator is in the phase domain.
proc core::settle {band vc fits stop} {
    variable step
    variable freeNodes
    set folder [::run::folder]
    set vdd $::env(SIGNOFF_VDD)

    # A later settled run continues from the end of the last one, ring
    # included. The band's floating plates still move the ring by about
    # 0.005 % every 2 ns 10 ns after a start, and the operating point of the
    # bias alone failed at ff_cold from the bare presets.
    set last [file join $folder settle.ic]
    set lines {}
    if {[file exists $last]} {
        set in [open $last]
        while {[gets $in line] >= 0} {
            if {[regexp {^\.ic v\(([^)]+)\) = (\S+)$} $line -> node value] &&
                $node ni {vdd en band0 band1 band2 band3 vc vi vp hold sp_source si_source} &&
                ![string match xslf.* $node]} {
                lappend lines ".ic v($node)=$value"
            }
        }
        close $in
        if {[llength $lines] < 20} {
            error "settle.ic holds [llength $lines] nodes of the last settled run"
        }
    } else {
        lappend lines ".ic v(v_rst)=[dict get $fits v_rst] v(xvco.vring)=[format %.6f [dict get $fits vring]]\
            v(xvco.osc)=0 v(ck)=$vdd"
    }
    set start [file join $folder settle_start.spice]
    set out [open $start w]
    puts $out [join $lines \n]
    close $out
    set values [dict create START $start STOP $stop STEP $step VC [format %.6f $vc] \
        WAVES [file join $folder settle.txt] NODES settle.ic {*}[band_values $band]]
    set before $::run::cpu

    # ngspice writes wrnodev's file under its name in lower case, so the run
    # starts in the run folder and the file is named there.
    set here [pwd]
    cd $folder
    set failed [catch {::run::shunted loop/loop_settle.sp settle $values} message options]
    cd $here
    if {$failed} {
        return -options $options $message
    }
    set waves [waves [file join $folder settle.txt] {vring clk_out}]
    set edges [measure::within [edges $waves clk_out] [expr {$stop - 4e-9}] $stop]
    set f [measure::frequency $edges]
    note [format "settle     band %2d  vc %.4f  %.2f ns  cpu %.1f s  VRING %.5f V  f %.5f GHz" \
        $band $vc [expr {$stop * 1e9}] [expr {$::run::cpu - $before}] \
        [lindex [dict get $waves vring] end] [expr {$f / 1e9}]]

    # The output stacks of IB_PD and IB_OTA follow their loads, and the settled
    # run's stand-in for the detector's mirror is not the detector, so they are
    # left to each run's operating point. Held there, they set the output
    # current through the degeneration resistors, and the detector's filtered
    # sink gate then drifted by 1 mV over the first 200 ns.
    set core {}
    set bias {}
    set in [open [file join $folder settle.ic]]
    while {[gets $in line] >= 0} {
        if {[regexp {^\.ic v\(((?:xvco|xbias)\.[^)]+|ck|v_reg|v_mid|ib_ota)\) = (\S+)$} $line -> node value] &&
                $node ni $freeNodes} {
            lappend core ".ic v(xcore.$node)=$value"
            if {![string match xvco.* $node] && $node ne "ck"} {
                lappend bias ".ic v($node)=$value"
            }
        }
    }
    close $in
    if {[llength $core] < 10 || [llength $bias] < 4} {
        error "settle.ic holds [llength $core] core and [llength $bias] bias nodes"
    }
    foreach name {core bias} {
        set out [open [file join $folder start_$name.spice] w]
        puts $out [join [set $name] \n]
        close $out
    }
    return $f
}

# One run of loop.sp with REF rising at the given times; returns its
# waveforms
proc core::simulate {name start band vc vRst refTimes stop} {
    variable ratio
    variable release
    variable vectors
    variable step
    variable refHigh
    variable refEdge
    set folder [::run::folder]
    set vdd $::env(SIGNOFF_VDD)
    set values [dict create VDD $vdd STOP $stop STEP $step \
        REF [pwl_clock $refTimes $refHigh $refEdge $vdd] RELEASE $release \
        RELEASE_END [expr {$release + 20e-12}] START $start V_RST $vRst VC [format %.6f $vc] \
        WAVES [file join $folder $name.txt] {*}[band_values $band] {*}[select_values $ratio]]
    set before $::run::cpu
    ::run::shunted loop/loop.sp $name $values
    set waves [waves [file join $folder $name.txt] $vectors]
    note [format "%-10s band %2d  vc %.4f  stop %.2f ns  cpu %.1f s" $name $band $vc \
        [expr {$stop * 1e9}] [expr {$::run::cpu - $before}]]
    return $waves
}

# First DIV edge after the release, REF held low
# The edge comes 7 or 8 VCO cycles after the release, as the CK phase then
# sets, so the run ends half a nanosecond after the fitted latency.
proc core::first_div {name start band vc vRst latency} {
    variable release
    set stop [expr {$release + $latency + 0.5e-9}]
    set waves [simulate $name $start $band $vc $vRst {} $stop]
    set edges [measure::within [edges $waves div] $release $stop]
    if {[llength $edges] == 0} {
        error "$name: no DIV edge within [format %.2f [expr {$stop * 1e9}]] ns"
    }
    return [lindex $edges 0]
}

# First DIV edge and the lock offset that the first share gives
# REF rises once, at the offset lock from the first DIV edge, and the run
# ends just after the first S_P rises. VP then holds what the detector
# took over the actual offset, and in lock it equals VI, so the offset is
# moved by their difference over the detector gain.
proc core::probe {name start band vc vRst firstDiv lock kpd spDelay} {
    variable release
    variable refEdgeDelay
    set ref [expr {$firstDiv + $lock - $refEdgeDelay}]
    set stop [expr {$firstDiv + $spDelay + 0.1e-9}]
    set waves [simulate $name $start $band $vc $vRst [list $ref] $stop]
    set divs [measure::within [edges $waves div] $release $stop]
    set refs [measure::within [edges $waves ref] $release $stop]
    set shares [measure::within [edges $waves sp] $release $stop]
    if {[llength $divs] == 0 || [llength $refs] == 0 || [llength $shares] == 0} {
        error "$name: [llength $divs] DIV, [llength $refs] REF and [llength $shares] S_P edges, one of each needed"
    }
    set firstDiv [lindex $divs 0]
    set actual [expr {[lindex $refs 0] - $firstDiv}]
    if {abs($actual) > [design::ref_period] / 2.0} {
        error [format "$name: REF lies %.1f ps from the first DIV edge, beyond half a period" [expr {$actual * 1e12}]]
    }
    set share [lindex $shares 0]
    set times [dict get $waves time]
    set vp [measure::average $times [dict get $waves vp] [expr {$share - 40e-12}] [expr {$share - 10e-12}]]
    set vi [measure::average $times [dict get $waves vi] [expr {$share - 40e-12}] [expr {$share - 10e-12}]]
    set corrected [expr {$actual + ($vp - $vi) / $kpd}]
    note [format "%-10s offset %.2f ps, VP %.5f V against VI %.5f V, so lock at %.2f ps" $name \
        [expr {$actual * 1e12}] $vp $vi [expr {$corrected * 1e12}]]
    return [list $firstDiv $corrected]
}

# Offsets, VC and VI at each REF edge after the first DIV edge
proc core::trajectory {name waves stop} {
    variable release
    set refEdges [measure::within [edges $waves ref] 0 $stop]
    set divEdges [measure::within [edges $waves div] $release $stop]
    set offsets [measure::offsets $refEdges $divEdges]
    set folder [::run::folder]
    set out [open [file join $folder $name.offsets.txt] w]
    puts $out "# cycle  REF edge (ns)  REF-to-DIV offset (ps, positive when DIV leads)  VC (V)  VI (V)"
    set from [expr {[lindex $divEdges 0] - 2e-9}]
    set cycle 0
    set compared {}
    foreach t $refEdges {
        if {$t < $from} continue
        if {$cycle >= [llength $offsets]} break
        lappend compared $t
        set vc [measure::average [dict get $waves time] [dict get $waves vc] [expr {$t - 20e-12}] $t]
        set vi [measure::average [dict get $waves time] [dict get $waves vi] [expr {$t - 20e-12}] $t]
        puts $out [format "%3d  %10.4f  %9.3f  %.5f  %.5f" [expr {$cycle + 1}] [expr {$t * 1e9}] \
            [expr {[lindex $offsets $cycle] * 1e12}] $vc $vi]
        incr cycle
    }
    close $out
    note "$name offsets (ps): [lmap value $offsets {format %.2f [expr {$value * 1e12}]}]"
    return [list $offsets $compared $divEdges]
}

# ----------------------------------------------------------------------------
# Start from the fits
# ----------------------------------------------------------------------------

proc core::start {fits} {
    variable settleStop
    variable chainStop
    variable secantSpan
    foreach key {f_table v_mid v_rst vring div_latency} {
        if {![dict exists $fits $key]} {
            error "the fits lack $key"
        }
    }
    set target [design::vco_frequency]
    set preset [preset [dict get $fits f_table] [dict get $fits v_mid] $target]
    set band [dict get $preset band]
    set fitted [dict get $preset vc]
    set points [dict get $fits f_table $band]
    set gain [design::gain $points $fitted]
    note [format "preset     band %d, VC %.5f V, G_c %.3f /V, lock offset %.2f ps, DIV latency %.2f cycles (fits)" \
        $band $fitted $gain [expr {[design::lock_offset $fits $fitted] * 1e12}] [dict get $fits div_latency]]

    # The fitted points come from a sweep at another step with short windows,
    # so the ring is settled at the fitted VC, that point takes the place of
    # one fitted point, and VC is solved once more. A second settled run
    # there still left the ring 0.05 % fast at tt, so a third one at the VC
    # that the two settled points give starts every transistor run.
    set first [settle $band $fitted $fits $settleStop]
    set second [design::control_for [refit $points $fitted $first] $target]
    set atSecond [settle $band $second $fits $chainStop]
    set vc [correct [list $fitted $first] [list $second $atSecond] $target $gain $secantSpan]
    set f [settle $band $vc $fits $chainStop]
    set lock [design::lock_offset $fits $vc]
    note [format "preset     %.5f GHz at the fitted VC, %.5f GHz at VC %.5f V (%+.3f %%), lock offset %.2f ps" \
        [expr {$first / 1e9}] [expr {$f / 1e9}] $vc [expr {100.0 * ($f / $target - 1.0)}] [expr {$lock * 1e12}]]
    set slope [expr {log($atSecond / $first) / ($second - $fitted)}]
    puts [format "preset band %d at VC %.4f V: fitted G_c %.3f /V, %.3f /V between the settled runs at %.4f and %.4f V" \
        $band $fitted $gain $slope $fitted $second]
    return [dict create band $band vc $vc lock $lock vc_fit $fitted lock_fit [design::lock_offset $fits $fitted] \
        v_rst [format %.6f [dict get $fits v_rst]] latency [expr {[dict get $fits div_latency] / $target}] \
        f $f preset_error [expr {$f / $target - 1.0}]]
}

# ----------------------------------------------------------------------------
# Closed loop with every cell on transistors
# ----------------------------------------------------------------------------
# REF is placed at the lock offset from the first DIV edge, and from edge
# stepAt on it comes step later. Power and spur are taken over window, a
# list of the first REF edge and the count of cycles from it.

proc core::transistor {name start cycles stepAt step window} {
    variable fRef
    variable ratio
    variable refEdgeDelay
    set folder [::run::folder]
    set vdd $::env(SIGNOFF_VDD)
    set tRef [design::ref_period]
    dict with start {}
    set core [file join $folder start_core.spice]

    set firstDiv [first_div ${name}_start $core $band $vc $v_rst $latency]
    if {[info exists probe]} {
        lassign [probe ${name}_probe $core $band $vc $v_rst $firstDiv $lock {*}$probe] firstDiv lock
    }
    set refTimes [ref_times [expr {$firstDiv + $lock - $refEdgeDelay}] $tRef $cycles $stepAt $step]
    set stop [expr {[lindex $refTimes end] + $refEdgeDelay + 0.15e-9}]
    set waves [simulate $name $core $band $vc $v_rst $refTimes $stop]
    lassign [trajectory $name $waves $stop] offsets refEdges divEdges
    if {[llength $offsets] < $cycles} {
        error "$name: [llength $offsets] reference cycles compared, not $cycles"
    }
    set counts [counts $divEdges [edges $waves clk_out]]
    set countOk [expr {[llength $counts] >= $cycles - 1 && [lsearch -exact -not $counts $ratio] < 0}]
    note "$name CK cycles per DIV: $counts"

    lassign $window from count
    set windowStart [lindex $refEdges $from]
    set windowEnd [expr {$windowStart + $count * $tRef}]
    set power {}
    foreach current [dict get $waves ivdd] {
        lappend power [expr {-$vdd * $current}]
    }
    set powerW [measure::average [dict get $waves time] $power $windowStart $windowEnd]
    set clock [measure::within [edges $waves clk_out] $windowStart $windowEnd]
    set clock [lrange $clock 0 [expr {$count * $ratio - 1}]]
    note [format "$name power and spur from %.3f to %.3f ns, %d CLK_OUT edges" \
        [expr {$windowStart * 1e9}] [expr {$windowEnd * 1e9}] [llength $clock]]
    set spurFft [measure::spur_fft [dict get $waves time] [dict get $waves clk_out] $windowStart $windowEnd \
        [expr {$ratio * $fRef}] $fRef 3]
    return [dict create offsets $offsets lock $lock counts $counts count_ok $countOk \
        power $powerW spur [measure::spur_worst $clock $fRef 3] spur_fft $spurFft f_lock [measure::frequency $clock]]
}

# ----------------------------------------------------------------------------
# Settling run on the phase-domain oscillator
# ----------------------------------------------------------------------------
# terlok_osc makes DIV, S_P, S_I and S_R from its integrated phase with the
# fitted counts, so the step follows the detector and the filter, which stay
# on transistors with the bias. Its frequency is the fitted curve, so the run
# starts from the fitted VC and its lock offset.

proc core::settling {name start fits cycles} {
    variable ratio
    variable release
    variable errorPs
    variable refEdgeDelay
    variable refHigh
    variable refEdge
    variable phaseStep
    variable phaseVectors
    set folder [::run::folder]
    set vdd $::env(SIGNOFF_VDD)
    set tRef [design::ref_period]
    dict with start {}

    # The oscillator holds its phase while RST is high and gives its first
    # DIV edge latency VCO cycles after RST crosses mid-supply, 10 ps into
    # its fall. VC holds its preset until the first S_P, after that edge.
    set firstDiv [expr {$release + 10e-12 + [dict get $fits div_latency] / [design::vco_frequency $ratio]}]
    set refTimes [ref_times [expr {$firstDiv + $lock_fit + $errorPs * 1e-12 - $refEdgeDelay}] \
        $tRef $cycles $cycles 0.0]
    set stop [expr {[lindex $refTimes end] + $refEdgeDelay + 0.15e-9}]
    set values [dict create STOP $stop STEP $phaseStep OSC [::model::osc_parameters $fits $ratio 1e-12] \
        REF [pwl_clock $refTimes $refHigh $refEdge $vdd] RELEASE $release \
        RELEASE_END [expr {$release + 20e-12}] START [file join $folder start_bias.spice] \
        V_RST $v_rst VC [format %.6f $vc_fit] WAVES [file join $folder $name.txt] {*}[band_values $band]]
    set before $::run::cpu
    ::run::shunted loop/loop_phase.sp $name $values
    set waves [waves [file join $folder $name.txt] $phaseVectors]
    note [format "%-10s band %2d  vc %.4f  stop %.2f ns  cpu %.1f s" $name $band $vc_fit \
        [expr {$stop * 1e9}] [expr {$::run::cpu - $before}]]

    lassign [trajectory $name $waves $stop] offsets refEdges divEdges
    if {[llength $offsets] < $cycles} {
        error "$name: [llength $offsets] reference cycles compared, not $cycles"
    }
    note [format "$name first DIV edge %.2f ps from its prediction" \
        [expr {([lindex $divEdges 0] - $firstDiv) * 1e12}]]

    # V_RST under the precharge load, over the last reference cycle
    set end [lindex [dict get $waves time] end]
    set loaded [measure::average [dict get $waves time] [dict get $waves vrst] [expr {$end - $tRef}] $end]
    return [list $offsets $loaded]
}

# ----------------------------------------------------------------------------
# Model from the same start
# ----------------------------------------------------------------------------
# The model runs at its own fitted VC and locks at its own fitted offset. Its
# REF edges follow those of the transistor run from its first DIV edge, which
# a short first run gives. Returns the model's offsets.

proc core::model {start fits cycles stepAt step} {
    variable ratio
    variable release
    set tRef [design::ref_period]
    dict with start {}
    # LOOP_EN is high from the start in the model, so its switch timing can
    # fire one S_P between the release and the first DIV edge. C_P starts at
    # VC to make that share a no-op; S_R precharges it before the first DIV.
    set common [dict create fits $fits ratio $ratio band $band release $release \
        vc0 $vc_fit vi0 $vc_fit vp0 $vc_fit]

    set guess [expr {$release + $latency + 1.0e-9}]
    set result [::model::run [dict merge $common [dict create name model_start \
        stop [expr {$guess + 0.2e-9}] ref [list $guess [expr {$guess + $tRef}]]]]]
    set divs [measure::within [dict get $result div] $release 1]
    if {[llength $divs] == 0} {
        error "model_start: no DIV edge after the release"
    }
    set firstDiv [lindex $divs 0]

    set ref [ref_times [expr {$firstDiv + $lock_fit}] $tRef $cycles $stepAt $step]
    set result [::model::run [dict merge $common [dict create name model \
        stop [expr {[lindex $ref end] + 0.15e-9}] ref $ref]]]
    return [measure::offsets $ref [measure::within [dict get $result div] $release 1]]
}

# ----------------------------------------------------------------------------
# Loop bench: settling run, then one transistor run in lock with a step
# ----------------------------------------------------------------------------

proc core::loop {fits} {
    variable settleCycles
    variable lastCycles
    variable lockCycles
    variable stepCycles
    variable stepPs
    variable ratio
    variable log
    set log [open [file join [::run::folder] loop_runs.txt] w]
    set start [start $fits]

    lassign [settling settling $start $fits $settleCycles] settling vRstLoaded
    set final [lindex $settling end]
    set initial [expr {abs([lindex $settling 0] - $final)}]
    set spread [measure::spread [lrange $settling end-[expr {$lastCycles - 1}] end]]

    # The settling run has the transistor detector and filter, so its final
    # offset holds the switches' charge injection that the fitted lock offset
    # leaves out. Moved by the detector slope to the VC of the transistor
    # run, it is the lock offset that run is placed at.
    set lock [expr {$final + ([dict get $start vc_fit] - [dict get $start vc]) / [dict get $fits kpd]}]
    note [format "settling   lock offset %.2f ps (fitted %.2f ps), so %.2f ps at the transistor run's VC" \
        [expr {$final * 1e12}] [expr {[dict get $start lock_fit] * 1e12}] [expr {$lock * 1e12}]]
    dict set start lock $lock

    # The precharge of C_P draws about 80 uA from V_RST, which sits some
    # 10 mV under its unloaded fit in lock and takes five cycles to get
    # there from its 100 pF. The transistor run starts in lock, so it starts
    # from the loaded level of the settling run.
    note [format "settling   V_RST %.5f V loaded (fitted unloaded %.5f V)" $vRstLoaded [dict get $start v_rst]]
    dict set start v_rst [format %.6f $vRstLoaded]

    # The transistor run's own lock offset differs from the settling run's
    # by a few picoseconds (2.6 ps at tt and 8 ps at ss_hot), since its
    # switch timing and its ring's coupling to VC are the circuit's. Placed
    # there, it drifted by 0.6 to 1.5 ps a cycle through the lock cycles, so
    # a short first run corrects the offset from its first share.
    dict set start probe [list [dict get $fits kpd] [dict get $fits sp_delay]]

    # Transistor run: lockCycles in lock for power and spur, then a REF step
    set step [expr {$stepPs * 1e-12}]
    set cycles [expr {$lockCycles + $stepCycles}]
    set check [transistor check $start $cycles $lockCycles $step [list 0 $lockCycles]]
    set offsets [dict get $check offsets]
    set inLock [lrange $offsets 0 [expr {$lockCycles - 1}]]
    lassign [step_errors $offsets $lockCycles] reference checkErrors
    set checkError [lindex $checkErrors 0]
    set toward [toward [lrange $offsets $lockCycles end] $reference 2]
    note [format "check      in lock %.2f to %.2f ps against the placed %.2f ps; step from %.2f ps" \
        [expr {[tcl::mathfunc::min {*}$inLock] * 1e12}] [expr {[tcl::mathfunc::max {*}$inLock] * 1e12}] \
        [expr {[dict get $check lock] * 1e12}] [expr {$reference * 1e12}]]
    note [format "check      spur %.1f dBc from the edges, %.1f dBc from the spectrum of CLK_OUT" \
        [dict get $check spur] [dict get $check spur_fft]]

    set modelOffsets [model $start $fits [llength $offsets] $lockCycles $step]
    set modelErrors [lindex [step_errors $modelOffsets $lockCycles] 1]
    note "model      errors after the step (ps): [lmap value $modelErrors {format %.2f [expr {$value * 1e12}]}]"
    note "check      errors after the step (ps): [lmap value $checkErrors {format %.2f [expr {$value * 1e12}]}]"
    set modelError [trajectory_error $checkErrors $modelErrors $step]
    close $log

    puts "# initial_error_ps, lock_error_ps, lock_offset_ps: settling run of $settleCycles cycles,\
        phase-domain oscillator and dividers"
    puts "# power_mw, spur_dbc, spur_fft_dbc, spur_method_gap_db, check_lock_spread_ps: transistor run,\
        $lockCycles cycles in lock before its step, spur from the CLK_OUT edges and from its spectrum"
    puts "# count_ok, first_correction_ok, check_initial_error_ps: transistor run, $stepCycles cycles\
        after a $stepPs ps REF step"
    puts "# model_error_pct: model against the transistor run after the step, as a share of the step"
    puts "# preset_band, preset_vc, preset_error_pct: settled runs of bias, regulator, ring and buffers"
    ::run::figure initial_error_ps [expr {$initial * 1e12}] %.2f
    ::run::figure lock_error_ps [expr {$spread * 1e12}] %.3f
    ::run::figure count_ok [dict get $check count_ok] %d
    ::run::figure first_correction_ok $toward %d
    ::run::figure power_mw [expr {[dict get $check power] * 1e3}] %.3f
    ::run::figure spur_dbc [dict get $check spur] %.1f
    ::run::figure spur_fft_dbc [dict get $check spur_fft] %.1f
    ::run::figure spur_method_gap_db [expr {abs([dict get $check spur] - [dict get $check spur_fft])}] %.2f
    ::run::figure model_error_pct $modelError %.2f
    ::run::figure check_initial_error_ps [expr {$checkError * 1e12}] %.2f
    ::run::figure check_lock_spread_ps [expr {[measure::spread $inLock] * 1e12}] %.3f
    ::run::figure check_lock_offset_ps [expr {[dict get $check lock] * 1e12}] %.2f

    # Lock needs REF inside LKW, which closes lkw_end VCO cycles after DIV
    set lkwEnd [expr {[dict get $fits lkw_end] / [design::vco_frequency $ratio]}]
    ::run::figure lock_offset_ps [expr {$lock * 1e12}] %.2f
    ::run::figure lkw_margin_ps [expr {($lkwEnd - $lock) * 1e12}] %.2f
    ::run::figure preset_band [dict get $start band] %d
    ::run::figure preset_vc [dict get $start vc] %.4f
    ::run::figure preset_error_pct [expr {100.0 * [dict get $start preset_error]}] %.3f
    ::run::finish
}

# ----------------------------------------------------------------------------
# Long run: forty cycles with every cell on transistors
# ----------------------------------------------------------------------------

proc core::full {fits} {
    variable settleCycles
    variable lastCycles
    variable errorPs
    variable log
    set log [open [file join [::run::folder] loop_runs.txt] w]

    set start [start $fits]
    set lock [dict get $start lock]
    set run [transistor full $start $settleCycles 0 [expr {$errorPs * 1e-12}] \
        [list [expr {$settleCycles - 1 - $lastCycles}] $lastCycles]]
    set offsets [dict get $run offsets]
    set final [lindex $offsets end]
    close $log

    puts "# every figure: transistor run of $settleCycles cycles"
    ::run::figure initial_error_ps [expr {abs([lindex $offsets 0] - $final) * 1e12}] %.2f
    ::run::figure lock_error_ps [expr {[measure::spread [lrange $offsets end-[expr {$lastCycles - 1}] end]] * 1e12}] %.3f
    ::run::figure count_ok [dict get $run count_ok] %d
    ::run::figure first_correction_ok [toward $offsets $final 2] %d
    ::run::figure power_mw [expr {[dict get $run power] * 1e3}] %.3f
    ::run::figure spur_dbc [dict get $run spur] %.1f
    ::run::figure f_lock_ghz [expr {[dict get $run f_lock] / 1e9}] %.5f
    ::run::figure lock_offset_ps [expr {$final * 1e12}] %.2f
    ::run::figure fitted_lock_offset_ps [expr {$lock * 1e12}] %.2f
    ::run::figure preset_band [dict get $start band] %d
    ::run::figure preset_vc [dict get $start vc] %.4f
    ::run::figure preset_error_pct [expr {100.0 * [dict get $start preset_error]}] %.3f
}
