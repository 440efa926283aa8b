# ============================================================================
# core.tcl   closed-loop runs of the analog core from fitted presets
# ============================================================================

namespace eval core {
    variable fRef          250e6
    variable ratio         24
    variable release       1.5e-9
    variable errorPs       40
    variable checkCycles   12
    variable settleCycles  40
    variable lastCycles    8
    variable powerCycles   4
    variable settleStop    12e-9
    variable refEdgeDelay  11e-12
    variable vectors       {ref div clk_out ivdd vp vc vi sp vring sr vrst}
    variable log           {}
}

# ----------------------------------------------------------------------------
# Presets from the fits
# ----------------------------------------------------------------------------

# ln f of a band at vc, the quadratic through its three fitted points
proc core::ln_f {points vc} {
    if {[llength $points] != 3} {
        error "a band needs three fitted points, not [llength $points]: $points"
    }
    set total 0.0
    foreach i {0 1 2} {
        lassign [lindex $points $i] xi fi
        if {![string is double -strict $xi] || ![string is double -strict $fi] || $fi <= 0} {
            error "fitted point {[lindex $points $i]} is not a control voltage and a frequency"
        }
        set term [expr {log($fi)}]
        foreach j {0 1 2} {
            if {$j == $i} continue
            set xj [lindex $points $j 0]
            if {$xj == $xi} {
                error "two fitted points share the control voltage $xi"
            }
            set term [expr {$term * ($vc - $xj) / ($xi - $xj)}]
        }
        set total [expr {$total + $term}]
    }
    return $total
}

# Coefficients of that quadratic about vc: ln f, slope and curvature
proc core::ln_f_terms {points vc} {
    set h 0.01
    set below [ln_f $points [expr {$vc - $h}]]
    set at    [ln_f $points $vc]
    set above [ln_f $points [expr {$vc + $h}]]
    return [list $at [expr {($above - $below) / (2 * $h)}] \
        [expr {($above - 2 * $at + $below) / (2 * $h * $h)}]]
}

# Band and VC that the band search and the loop leave at the target
# The binary search of the controller is replayed on the fitted frequency
# at V_MID, so the band is the one a cold start would settle in. VC comes
# from the fitted curve of that band; it may leave the fitted span by at
# most 50 mV.
proc core::preset {table vMid target} {
    foreach band [lsort -integer [dict keys $table]] {
        if {![string is integer -strict $band]} {
            error "band table key $band is not a band"
        }
    }
    for {set band 0} {$band < 16} {incr band} {
        if {![dict exists $table $band]} {
            error "the band table lacks band $band"
        }
    }
    set low 0
    set high 15
    while {$low < $high} {
        set band [expr {($low + $high) / 2}]
        if {exp([ln_f [dict get $table $band] $vMid]) >= $target} {
            set high $band
        } else {
            set low [expr {$band + 1}]
        }
    }
    set band $low
    if {[catch {solve [dict get $table $band] $target} vc]} {
        error "band $band: $vc"
    }
    return [dict create band $band vc $vc]
}

# VC at which the quadratic through three points gives the target; it may
# leave the span of the points by at most 50 mV
proc core::solve {points target} {
    set voltages [lsort -real [lmap point $points {lindex $point 0}]]
    set from [expr {[lindex $voltages 0] - 0.05}]
    set to [expr {[lindex $voltages end] + 0.05}]
    set goal [expr {log($target)}]
    set atFrom [expr {[ln_f $points $from] - $goal}]
    set atTo [expr {[ln_f $points $to] - $goal}]
    if {$atFrom * $atTo > 0} {
        error [format "the curve {%s} does not reach %.4g GHz between %.3f and %.3f V" \
            $points [expr {$target / 1e9}] $from $to]
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($from + $to) / 2.0}]
        set atMiddle [expr {[ln_f $points $middle] - $goal}]
        if {$atMiddle * $atFrom > 0} {
            set from $middle
            set atFrom $atMiddle
        } else {
            set to $middle
        }
    }
    return [expr {($from + $to) / 2.0}]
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


# REF-to-DIV offset at which the detector leaves C_P at VC
proc core::lock_offset {fits vc} {
    foreach key {kpd theta0 v_rst} {
        if {![dict exists $fits $key]} {
            error "the fits lack $key"
        }
    }
    set kpd [dict get $fits kpd]
    if {$kpd <= 0} {
        error "detector slope $kpd V/s is not positive"
    }
    return [expr {[dict get $fits theta0] + ([dict get $fits v_rst] - $vc) / $kpd}]
}

# ----------------------------------------------------------------------------
# Measures of a closed-loop run
# ----------------------------------------------------------------------------

# CK rising edges between each pair of successive DIV rising edges
proc core::counts {div ck} {
    if {[llength $div] < 2} {
        error "[llength $div] DIV edges, fewer than 2"
    }
    foreach list [list $div $ck] what {DIV CK} {
        set last {}
        foreach t $list {
            if {![string is double -strict $t]} {
                error "the $what edge list holds a non-number: \"$t\""
            }
            if {$last ne {} && $t <= $last} {
                error "the $what edge list is not increasing at $t"
            }
            set last $t
        }
    }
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
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend values BAND$bit [expr {($band >> $bit) & 1 ? "{vdd}" : 0}]
    }
    return $values
}

proc core::edges {waves vector {edge rise}} {
    return [measure::crossings [dict get $waves time] [dict get $waves $vector] \
        [expr {$::env(SIGNOFF_VDD) / 2.0}] $edge]
}

# Bias, regulator, ring and clock buffer alone at the preset
# Writes two start files of .ic lines: one for the whole core and one for
# the bias alone, used where the oscillator is behavioural.
proc core::settle {band vc fits} {
    variable settleStop
    set folder [::run::folder]
    set vdd $::env(SIGNOFF_VDD)
    set none [file join $folder none.spice]
    set out [open $none w]
    puts $out "* no stand-ins"
    close $out

    # A later settled run starts the bias from the last one, because the
    # operating point of the bias alone failed at ff_cold from the bare presets.
    set start $none
    set last [file join $folder settle.ic]
    if {[file exists $last]} {
        set lines {}
        set in [open $last]
        while {[gets $in line] >= 0} {
            if {[regexp {^\.ic v\(((?:xbias)\.[^)]+|v_reg|v_mid|ib_ota)\) = (\S+)$} $line -> node value]} {
                lappend lines ".ic v($node)=$value"
            }
        }
        close $in
        set start [file join $folder settle_start.spice]
        set out [open $start w]
        puts $out [join $lines \n]
        close $out
    }
    set values [dict create VDD $vdd STANDINS $none START $start STOP $settleStop VC [format %.6f $vc] \
        V_RST [dict get $fits v_rst] VRING [format %.6f [dict get $fits vring]] \
        WAVES [file join $folder settle.txt] NODES settle.ic {*}[band_values $band]]
    set before $::run::cpu

    # ngspice writes wrnodev's file under its name in lower case, so the run
    # starts in the run folder and the file is named there.
    set here [pwd]
    cd $folder
    set failed [catch {::run::shunted loop_settle.sp settle $values} message options]
    cd $here
    if {$failed} {
        return -options $options $message
    }
    lassign [::run::columns [file join $folder settle.txt] 2] time ring clock
    set waves [dict create time $time vring $ring clk_out $clock]
    set edges [measure::within [edges $waves clk_out] [expr {$settleStop - 4e-9}] $settleStop]
    set f [measure::frequency $edges]
    note [format "settle     band %2d  vc %.4f  %.2f ns  cpu %.1f s  VRING %.5f V  f %.5f GHz" \
        $band $vc [expr {$settleStop * 1e9}] [expr {$::run::cpu - $before}] \
        [lindex $ring end] [expr {$f / 1e9}]]

    set core {}
    set bias {}
    set in [open [file join $folder settle.ic]]
    while {[gets $in line] >= 0} {
        if {[regexp {^\.ic v\(((?:xvco|xbias)\.[^)]+|ck|v_reg|v_mid|ib_ota)\) = (\S+)$} $line -> node value]} {
            lappend core ".ic v(xcore.$node)=$value"
            if {![string match xvco.* $node] && $node ne "ck"} {
                lappend bias ".ic v(xcore.$node)=$value"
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

# One run of loop.sp; returns its waveforms
proc core::simulate {name standins start band vc vRst refDelay stop} {
    variable release
    variable vectors
    set folder [::run::folder]
    set values [dict create VDD $::env(SIGNOFF_VDD) STANDINS $standins STOP $stop \
        REF_DELAY $refDelay RELEASE $release RELEASE_END [expr {$release + 20e-12}] \
        START $start V_RST $vRst VC [format %.6f $vc] WAVES [file join $folder $name.txt] \
        {*}[band_values $band]]
    set before $::run::cpu
    ::run::shunted loop.sp $name $values
    set columns [::run::columns [file join $folder $name.txt] [llength $vectors]]
    set waves [dict create time [lindex $columns 0]]
    foreach vector $vectors column [lrange $columns 1 end] {
        dict set waves $vector $column
    }
    note [format "%-10s band %2d  vc %.4f  stop %.2f ns  cpu %.1f s" $name $band $vc \
        [expr {$stop * 1e9}] [expr {$::run::cpu - $before}]]
    return $waves
}

# First DIV edge after the release, REF held low
proc core::first_div {name standins start band vc vRst latency} {
    variable release
    set stop [expr {$release + $latency + 1.0e-9}]
    set waves [simulate $name $standins $start $band $vc $vRst 1 $stop]
    set edges [measure::within [edges $waves div] $release $stop]
    if {[llength $edges] == 0} {
        error "$name: no DIV edge within [format %.2f [expr {$stop * 1e9}]] ns"
    }
    return [lindex $edges 0]
}

# REF delay that puts the first comparison at the lock offset plus the error
proc core::ref_delay {firstDiv lock} {
    variable fRef
    variable errorPs
    variable refEdgeDelay
    set tRef [expr {1.0 / $fRef}]
    set delay [expr {$firstDiv + $lock + $errorPs * 1e-12 - $refEdgeDelay}]
    return [expr {$delay - floor($delay / $tRef) * $tRef}]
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
    foreach t $refEdges {
        if {$t < $from} continue
        if {$cycle >= [llength $offsets]} break
        set vc [measure::average [dict get $waves time] [dict get $waves vc] [expr {$t - 20e-12}] $t]
        set vi [measure::average [dict get $waves time] [dict get $waves vi] [expr {$t - 20e-12}] $t]
        puts $out [format "%3d  %10.4f  %9.3f  %.5f  %.5f" [expr {$cycle + 1}] [expr {$t * 1e9}] \
            [expr {[lindex $offsets $cycle] * 1e12}] $vc $vi]
        incr cycle
    }
    close $out
    note "$name offsets (ps): [lmap value $offsets {format %.2f [expr {$value * 1e12}]}]"
    return [list $offsets $refEdges $divEdges]
}

# ----------------------------------------------------------------------------
# Start from the fits
# ----------------------------------------------------------------------------

proc core::start {fits} {
    variable fRef
    variable ratio
    foreach key {f_table v_mid v_rst vring div_latency} {
        if {![dict exists $fits $key]} {
            error "the fits lack $key"
        }
    }
    set target [expr {$ratio * $fRef}]
    set preset [preset [dict get $fits f_table] [dict get $fits v_mid] $target]
    set band [dict get $preset band]
    set fitted [dict get $preset vc]
    note [format "preset     band %d, VC %.5f V, lock offset %.2f ps, DIV latency %.2f cycles (fits)" \
        $band $fitted [expr {[lock_offset $fits $fitted] * 1e12}] [dict get $fits div_latency]]

    # Three fitted points can leave ln f about 1 % off between them, so the
    # ring is settled at the fitted VC, that point takes the place of one
    # fitted point, and VC is solved once more. A second settled run at the
    # new VC checks it and gives the start of every transistor run.
    set first [settle $band $fitted $fits]
    set vc [solve [refit [dict get $fits f_table $band] $fitted $first] $target]
    set f [settle $band $vc $fits]
    set lock [lock_offset $fits $vc]
    note [format "preset     %.5f GHz at the fitted VC, %.5f GHz at VC %.5f V (%+.3f %%), lock offset %.2f ps" \
        [expr {$first / 1e9}] [expr {$f / 1e9}] $vc [expr {100.0 * ($f / $target - 1.0)}] [expr {$lock * 1e12}]]
    return [dict create band $band vc $vc lock $lock vc_fit $fitted lock_fit [lock_offset $fits $fitted] \
        v_rst [format %.6f [dict get $fits v_rst]] latency [expr {[dict get $fits div_latency] / $target}] \
        f $f preset_error [expr {$f / $target - 1.0}]]
}

# ----------------------------------------------------------------------------
# Closed loop with every cell on transistors
# ----------------------------------------------------------------------------
# Power and spur are taken over the last tail cycles.

proc core::transistor {name start cycles tail} {
    variable fRef
    variable ratio
    set folder [::run::folder]
    set vdd $::env(SIGNOFF_VDD)
    set tRef [expr {1.0 / $fRef}]
    dict with start {}
    set none [file join $folder none.spice]
    set core [file join $folder start_core.spice]

    set firstDiv [first_div ${name}_start $none $core $band $vc $v_rst $latency]
    set refDelay [ref_delay $firstDiv $lock]
    set firstRef [expr {$firstDiv + fmod($refDelay - $firstDiv + 10 * $tRef, $tRef)}]
    set stop [expr {$firstRef + ($cycles - 1) * $tRef + 0.15e-9}]
    set waves [simulate $name $none $core $band $vc $v_rst $refDelay $stop]
    lassign [trajectory $name $waves $stop] offsets refEdges divEdges
    if {[llength $offsets] < $cycles} {
        error "$name: [llength $offsets] reference cycles compared, not $cycles"
    }
    set counts [counts $divEdges [edges $waves clk_out]]
    set countOk [expr {[llength $counts] >= $cycles - 1 && [lsearch -exact -not $counts $ratio] < 0}]
    note "$name CK cycles per DIV: $counts"
    note [format "$name initial error %.2f ps against the lock offset %.2f ps" \
        [expr {([lindex $offsets 0] - $lock) * 1e12}] [expr {$lock * 1e12}]]

    set windowEnd [lindex $refEdges end]
    set windowStart [expr {$windowEnd - $tail * $tRef}]
    set power {}
    foreach current [dict get $waves ivdd] {
        lappend power [expr {-$vdd * $current}]
    }
    set powerW [measure::average [dict get $waves time] $power $windowStart $windowEnd]
    set clock [measure::within [edges $waves clk_out] $windowStart $windowEnd]
    set clock [lrange $clock 0 [expr {$tail * $ratio - 1}]]
    return [dict create offsets $offsets counts $counts count_ok $countOk \
        toward [toward $offsets $lock 2] power $powerW spur [measure::spur_worst $clock $fRef 3] \
        f_lock [measure::frequency $clock]]
}

# ----------------------------------------------------------------------------
# Closed loop on the behavioural oscillator and dividers
# ----------------------------------------------------------------------------
# Detector, filter, switch timing and bias stay on transistors.

# The stand-in follows the fitted curve, so it starts from the fitted VC
# and its lock offset.
proc core::behavioural {name start fits cycles} {
    variable fRef
    variable ratio
    variable release
    set folder [::run::folder]
    set tRef [expr {1.0 / $fRef}]
    dict with start {}
    set vc $vc_fit
    set lock $lock_fit
    set standins [file join $folder standins.spice]
    lassign [ln_f_terms [dict get $fits f_table $band] $vc] lnF slope curve
    set out [open $standins w]
    puts $out "* behavioural oscillator and dividers, band $band as fitted"
    puts $out ".param osc_ln_f=$lnF osc_slope=$slope osc_curve=$curve osc_vc=$vc"
    foreach cell {logic terlok_vco terlok_prescaler terlok_counter} {
        puts $out ".include [file join $::run::root bench behav $cell.spice]"
    }
    close $out
    set bias [file join $folder start_bias.spice]

    # The stand-ins alone give the first DIV edge: VC holds its preset until
    # the first S_P, so the detector and the bias need not be simulated. The
    # stand-in counter restarts from its own state, so the run covers a whole
    # divider cycle rather than the fitted latency.
    set stop [expr {$release + ($ratio + 2.0) / $f + 0.5e-9}]
    set values [dict create STANDINS $standins VC [format %.6f $vc] RELEASE $release \
        RELEASE_END [expr {$release + 20e-12}] STOP $stop WAVES [file join $folder ${name}_start.txt]]
    ::run::ngspice [::run::deck loop_div.sp ${name}_start $values]
    lassign [::run::columns [file join $folder ${name}_start.txt] 2] time div
    set edges [measure::within [measure::crossings $time $div [expr {$::env(SIGNOFF_VDD) / 2.0}] rise] \
        $release $stop]
    if {[llength $edges] == 0} {
        error "${name}_start: no DIV edge within [format %.2f [expr {$stop * 1e9}]] ns"
    }
    set firstDiv [lindex $edges 0]
    set refDelay [ref_delay $firstDiv $lock]
    set firstRef [expr {$firstDiv + fmod($refDelay - $firstDiv + 10 * $tRef, $tRef)}]
    set stop [expr {$firstRef + ($cycles - 1) * $tRef + 0.15e-9}]
    set waves [simulate $name $standins $bias $band $vc $v_rst $refDelay $stop]
    set offsets [lindex [trajectory $name $waves $stop] 0]
    if {[llength $offsets] < $cycles} {
        error "$name: [llength $offsets] reference cycles compared, not $cycles"
    }
    # V_RST under the precharge load, over the last reference cycle
    set end [lindex [dict get $waves time] end]
    set loaded [measure::average [dict get $waves time] [dict get $waves vrst] [expr {$end - $tRef}] $end]
    return [list $offsets $loaded]
}

# ----------------------------------------------------------------------------
# Model from the same start
# ----------------------------------------------------------------------------
# The model runs at its own fitted VC and lock offset, with its first REF
# edge placed so that its initial error equals that of the transistor run.
# A short first run gives the model's first DIV edge. Returns the model's
# offsets from its lock offset.

proc core::model {start fits error cycles} {
    variable fRef
    variable ratio
    variable release
    set tRef [expr {1.0 / $fRef}]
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

    # REF begins after the first DIV edge, where the transistor switch
    # timing starts to act.
    set first [expr {$firstDiv + $lock_fit + $error}]
    set ref {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend ref [expr {$first + $k * $tRef}]
    }
    set result [::model::run [dict merge $common [dict create name model \
        stop [expr {[lindex $ref end] + 0.15e-9}] ref $ref]]]
    set offsets [measure::offsets $ref [measure::within [dict get $result div] $release 1]]
    return [lmap value $offsets {expr {$value - $lock_fit}}]
}

# ----------------------------------------------------------------------------
# Loop bench: ten cycles on transistors and the settling run
# ----------------------------------------------------------------------------

proc core::loop {fits} {
    variable fRef
    variable checkCycles
    variable settleCycles
    variable lastCycles
    variable powerCycles
    variable ratio
    variable log
    set log [open [file join [::run::folder] loop_runs.txt] w]
    set start [start $fits]

    lassign [behavioural settling $start $fits $settleCycles] settling vRstLoaded
    set final [lindex $settling end]
    set initial [expr {abs([lindex $settling 0] - $final)}]
    set spread [measure::spread [lrange $settling end-[expr {$lastCycles - 1}] end]]

    # The settling run has the transistor detector, filter and switches, so
    # its final offset holds the switches' charge injection that the fitted
    # lock offset leaves out. Moved by the detector slope to the VC of the
    # transistor run, it is the lock offset that run is placed and judged by.
    set lock [expr {$final + ([dict get $start vc_fit] - [dict get $start vc]) / [dict get $fits kpd]}]
    note [format "settling   lock offset %.2f ps (fitted %.2f ps), so %.2f ps at the transistor run's VC" \
        [expr {$final * 1e12}] [expr {[dict get $start lock_fit] * 1e12}] [expr {$lock * 1e12}]]
    dict set start lock $lock

    # The precharge of C_P draws about 80 uA from V_RST, which sits some
    # 10 mV under its unloaded fit in lock and takes five cycles to get
    # there from its 100 pF. The check run starts in lock, so it starts
    # from the loaded level of the settling run; from the unloaded one its
    # first corrections would answer a smaller error than the one placed.
    note [format "settling   V_RST %.5f V loaded (fitted unloaded %.5f V)" $vRstLoaded [dict get $start v_rst]]
    dict set start v_rst [format %.6f $vRstLoaded]
    set check [transistor check $start $checkCycles $powerCycles]
    set offsets [dict get $check offsets]
    set checkError [expr {[lindex $offsets 0] - $lock}]

    set modelError {}
    if {[llength [info commands ::model::run]]} {
        set modelErrors [model $start $fits $checkError [llength $offsets]]
        set checkErrors [lmap value $offsets {expr {$value - $lock}}]
        note "model      errors (ps): [lmap value $modelErrors {format %.2f [expr {$value * 1e12}]}]"
        note "check      errors (ps): [lmap value $checkErrors {format %.2f [expr {$value * 1e12}]}]"
        set modelError [trajectory_error $checkErrors $modelErrors $checkError]
    } else {
        note "model      model::run is not loaded, so model_error_pct is not measured"
    }
    close $log

    puts "# initial_error_ps, lock_error_ps: settling run, behavioural oscillator and dividers"
    puts "# count_ok, first_correction_ok, power_mw, spur_dbc: transistor run of $checkCycles cycles"
    puts "# model_error_pct: model against the transistor run"
    ::run::figure initial_error_ps [expr {$initial * 1e12}] %.2f
    ::run::figure lock_error_ps [expr {$spread * 1e12}] %.3f
    ::run::figure count_ok [dict get $check count_ok] %d
    ::run::figure first_correction_ok [dict get $check toward] %d
    ::run::figure power_mw [expr {[dict get $check power] * 1e3}] %.3f
    ::run::figure spur_dbc [dict get $check spur] %.1f
    if {$modelError ne {}} {
        ::run::figure model_error_pct $modelError %.2f
    }
    ::run::figure check_initial_error_ps [expr {$checkError * 1e12}] %.2f

    # Lock needs REF inside LKW, which closes lkw_end VCO cycles after DIV
    set lkwEnd [expr {[dict get $fits lkw_end] / ($ratio * $fRef)}]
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
    variable log
    set log [open [file join [::run::folder] loop_runs.txt] w]

    set start [start $fits]
    set lock [dict get $start lock]
    set run [transistor full $start $settleCycles $lastCycles]
    set offsets [dict get $run offsets]
    set final [lindex $offsets end]
    dict set run toward [toward $offsets $final 2]
    close $log

    puts "# every figure: transistor run of $settleCycles cycles"
    ::run::figure initial_error_ps [expr {abs([lindex $offsets 0] - $final) * 1e12}] %.2f
    ::run::figure lock_error_ps [expr {[measure::spread [lrange $offsets end-[expr {$lastCycles - 1}] end]] * 1e12}] %.3f
    ::run::figure count_ok [dict get $run count_ok] %d
    ::run::figure first_correction_ok [dict get $run toward] %d
    ::run::figure power_mw [expr {[dict get $run power] * 1e3}] %.3f
    ::run::figure spur_dbc [dict get $run spur] %.1f
    ::run::figure f_lock_ghz [expr {[dict get $run f_lock] / 1e9}] %.5f
    ::run::figure lock_offset_ps [expr {$final * 1e12}] %.2f
    ::run::figure fitted_lock_offset_ps [expr {$lock * 1e12}] %.2f
    ::run::figure preset_band [dict get $start band] %d
    ::run::figure preset_vc [dict get $start vc] %.4f
    ::run::figure preset_error_pct [expr {100.0 * [dict get $start preset_error]}] %.3f
}
