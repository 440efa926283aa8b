# ============================================================================
# fit.tcl   block fits on transistors for the behavioural loop
# ============================================================================
# fit::all runs short transistor benches at the corner of the environment and
# returns the fit dictionary in SI units. Every window is derived from the
# signals it measures or from SIGNOFF_VDD, never from the corner's name.

namespace eval fit {
    variable here [file dirname [file normalize [info script]]]
    variable controls {0.25 0.36 0.47}
}
source [file join $fit::here run.tcl]
source [file join $fit::here measure.tcl]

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
            return [list $final [expr {$t0 + ($level - $v0) / ($v - $v0) * ($t - $t0) - $start}]]
        }
        set t0 $t
        set v0 $v
    }
    error "the trace never reaches [format %.4g $level] V"
}

# ----------------------------------------------------------------------------
# Ring frequency of every band
# ----------------------------------------------------------------------------
# Every band is held at three control voltages in one transient. A probe run
# first measures the slowest, a middle and the fastest setting; each setting
# of the main run then gets a window of four periods of the slowest probe
# that it cannot run below, assuming only that frequency rises with band and
# VC (which the table is checked for afterwards).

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

proc fit::sweep {name segments} {
    set vdd $::env(SIGNOFF_VDD)
    set waves [file join [run::folder] $name.txt]
    set values [dict create STOP [seconds [expr {[lindex $segments end 4] + 20e-12}]] WAVES $waves]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set values BAND$bit [steps $segments "expr {((\$band >> $bit) & 1) * $vdd}"]
    }
    dict set values VC [steps $segments {set vc}]

    run::shunted fit_vco.sp $name $values
    lassign [run::columns $waves 2] times ck vring
    file delete $waves

    lassign [distinct [list $times $ck]] times ck
    set rises [measure::crossings $times $ck [expr {$vdd / 2.0}] rise]
    set result {}
    foreach segment $segments {
        lassign $segment band vc start from end
        set inside [measure::within $rises $from $end]
        if {[llength $inside] < 4} {
            error "band $band at VC = $vc V: [llength $inside] CK rising edges in its window"
        }
        dict set result $band,$vc [measure::frequency $inside]
    }
    return $result
}

proc fit::vco {} {
    variable controls
    lassign $controls low middle high
    set probes [list [list 0 $low 2.0e-9] [list 8 $middle 1.5e-9] [list 15 $high 1.0e-9]]
    set probe [sweep fit_vco_probe [schedule $probes]]
    set floors {}
    foreach setting $probes {
        lassign $setting band vc
        lappend floors [list $band $vc [dict get $probe $band,$vc]]
    }

    set settings {}
    for {set band 0} {$band < 16} {incr band} {
        foreach vc $controls {
            set floor {}
            foreach entry $floors {
                lassign $entry b v f
                if {$band >= $b && $vc >= $v && ($floor eq {} || $f > $floor)} {
                    set floor $f
                }
            }
            lappend settings [list $band $vc [expr {4.2 / (0.95 * $floor)}]]
        }
    }
    set main [sweep fit_vco [schedule $settings]]

    set table {}
    for {set band 0} {$band < 16} {incr band} {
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
    return $table
}

# ----------------------------------------------------------------------------
# Detector gain and zero offset
# ----------------------------------------------------------------------------
# One reference cycle for each REF delay (ps) after DIV; the first cycle only
# lets the bias settle. The delays span the detector's operating range
# around lock (VC from 0.25 to 0.47 V).

proc fit::pd {{delays {300 150 250 350 450 550}} {name fit_pd}} {
    set vdd $::env(SIGNOFF_VDD)
    set period 4e-9
    set cycle [expr {1.0 / 6e9}]
    set edge 18e-12
    set gap 20e-12
    set first 3e-9
    set lists [dict create REF {0 0} DIV {0 0} S_R [list 0 $vdd] S_P {0 0} S_I [list 0 $vdd]]
    set meas {}
    set index 0
    foreach delay $delays {
        set div [expr {$first + $index * $period}]
        set ref [expr {$div + $delay * 1e-12}]
        set spOn [expr {$div + 8 * $cycle}]
        set spOff [expr {$spOn + 3 * $cycle}]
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
    set values [dict create STOP [seconds [expr {$first + $index * $period - 0.5e-9}]] MEAS [join $meas \n]]
    dict for {key points} $lists {
        dict set values $key [join $points " "]
    }
    set log [run::ngspice [run::deck fit_pd.sp $name $values]]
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
# CK runs at 6 GHz from a bench source. RST is held for 16 cycles; LOOP_EN
# rises 24 cycles after the release, and the reference period from the
# second DIV edge to the third is measured. Returns times in seconds and
# counts in VCO cycles.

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

proc fit::swctl {} {
    set vdd $::env(SIGNOFF_VDD)
    set ratio 24
    set period [expr {1.0 / 6e9}]
    set edge 17e-12
    set release [expr {16 * $period}]
    set loopOn [expr {$release + 24 * $period}]
    # The run ends about 16 cycles after the third DIV edge, so the S_I fall
    # before the next S_P falls inside it for S_P up to 2 ns after DIV. Ending
    # 8 cycles earlier missed it at ss_hot with doubled wire loads.
    set stop [expr {$release + (3 * $ratio) * $period}]
    set select [expr {$ratio - 20}]
    set waves [file join [run::folder] fit_swctl.txt]
    set values [dict create \
        EDGE        [seconds $edge] \
        CKHIGH      [seconds [expr {$period / 2 - $edge}]] \
        PERIOD      [seconds $period] \
        NSEL0       [expr {$select & 1}] \
        NSEL1       [expr {($select >> 1) & 1}] \
        NSEL2       [expr {($select >> 2) & 1}] \
        RELEASE     [seconds $release] \
        RELEASE_END [seconds [expr {$release + 20e-12}]] \
        LOOP_ON     [seconds $loopOn] \
        LOOP_ON_END [seconds [expr {$loopOn + 20e-12}]] \
        REF_DELAY   [seconds [expr {$release + 10 * $period + 0.4e-9}]] \
        REF_HIGH    [seconds [expr {$ratio * $period / 2 - 20e-12}]] \
        REF_PERIOD  [seconds [expr {$ratio * $period}]] \
        STOP        [seconds $stop] \
        WAVES       $waves]
    run::ngspice [run::deck fit_swctl.sp fit_swctl $values]
    lassign [distinct [run::columns $waves 7]] time div tce sp si sr lkw ck
    file delete $waves
    set half [expr {$vdd / 2.0}]
    foreach name {div tce sp si sr lkw ck} {
        set up($name) [measure::crossings $time [set $name] $half rise]
        set down($name) [measure::crossings $time [set $name] $half fall]
    }

    # Release edge of RST behind its 200 ohm, taken at the source's midpoint
    set rstEdge [expr {$release + 10e-12}]
    set divRise [measure::within $up(div) $rstEdge [lindex $time end]]
    if {[llength $divRise] < 3} {
        error "[llength $divRise] DIV rising edges after the release, 3 needed"
    }
    lassign $divRise div1 div2 div3
    if {$div2 < $loopOn} {
        error "the second DIV edge comes before LOOP_EN rises"
    }
    set spRise [after $up(sp) $div2 "S_P rise"]
    set spFall [after $down(sp) $spRise "S_P fall"]
    set siFall [before $down(si) $spRise "S_I fall"]
    set siRise [after $up(si) $spFall "S_I rise"]
    set siNext [after $down(si) $siRise "S_I fall"]
    set srRise [after $up(sr) $spFall "S_R rise"]
    set srFall [after $down(sr) $srRise "S_R fall"]
    set tceRise [before $up(tce) $div3 "TCE rise"]
    set divFall [after $down(div) $div2 "DIV fall"]
    set ckRise [before $up(ck) $div2 "CK rise"]
    set lkwFall [after $down(lkw) $div2 "LKW fall"]

    set result [dict create \
        ratio        [expr {($div3 - $div2) / $period}] \
        div_latency  [expr {($div1 - $rstEdge) / $period}] \
        div_high     [expr {($divFall - $div2) / $period}] \
        tce_lead     [expr {($div3 - $tceRise) / $period}] \
        sr_lead      [expr {($div3 - $srFall) / $period}] \
        ck_lead      [expr {($div2 - $ckRise) / $period}] \
        lkw_end      [expr {($lkwFall - $div2) / $period}] \
        sp_delay     [expr {$spRise - $div2}] \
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

# ----------------------------------------------------------------------------
# Ring supply and references from EN
# ----------------------------------------------------------------------------
# The ring supply's level is the mean of the last 8 ns, and its time
# constant the time from EN to 63 % of its move. VRING settles in 20 to 27 ns
# at the three corners but takes about 50 ns at ss with -40 C, so a run whose
# level still moves by 2 mV against the 8 ns before is run again twice as
# long, up to 180 ns. The level only presets the settled runs of the loop
# bench, and 2 mV is about 0.4 % of the ring's frequency.

proc fit::startup {} {
    set vdd $::env(SIGNOFF_VDD)
    set enable 1e-9
    set tail 8e-9
    set waves [file join [run::folder] fit_startup.txt]
    foreach stop {45e-9 90e-9 180e-9} {
        run::ngspice [run::deck fit_startup.sp fit_startup [dict create TEN $enable STOP $stop WAVES $waves]]
        lassign [run::columns $waves 4] times vRst vMid vRing en
        file delete $waves
        set start [lindex [measure::crossings $times $en [expr {$vdd / 2.0}] rise] 0]
        if {$start eq {}} {
            error "EN never rose"
        }
        set end [lindex $times end]
        set final [measure::average $times $vRing [expr {$end - $tail}] $end]
        set before [measure::average $times $vRing [expr {$end - 2 * $tail}] [expr {$end - $tail}]]
        set move [expr {$final - $before}]
        if {abs($move) <= 2e-3} {
            lassign [settling $times $vRing $start [expr {1.0 - exp(-1.0)}] $tail] vring tau
            return [dict create vring $vring ldo_tau $tau]
        }
        puts [format "fit_startup: VRING still moves by %.2f mV at %.0f ns" [expr {$move * 1e3}] [expr {$stop * 1e9}]]
    }
    error [format "VRING still moves by %.2f mV at the end of a %.0f ns run" [expr {$move * 1e3}] [expr {$stop * 1e9}]]
}

# ----------------------------------------------------------------------------
# Settled V_RST and V_MID
# ----------------------------------------------------------------------------
# V_RST settles in up to 64 ns (ss_hot), longer than the ring supply, so the
# bias block runs alone for 160 ns. The levels are the means of the last
# 10 ns, and each must have moved by less than 1 mV over the 20 ns before.

proc fit::bias {} {
    set vdd $::env(SIGNOFF_VDD)
    set enable 1e-9
    set stop 160e-9
    set tail 10e-9
    set waves [file join [run::folder] fit_bias.txt]
    run::ngspice [run::deck fit_bias.sp fit_bias [dict create TEN $enable STOP $stop WAVES $waves]]
    lassign [run::columns $waves 3] times vRst vMid en
    file delete $waves
    set result {}
    foreach {key wave} [list v_rst $vRst v_mid $vMid] {
        set final [measure::average $times $wave [expr {$stop - $tail}] $stop]
        set before [measure::average $times $wave [expr {$stop - 3 * $tail}] [expr {$stop - 2 * $tail}]]
        if {abs($final - $before) > 1e-3} {
            error "$key still moves by [format %.2f [expr {($final - $before) * 1e3}]] mV at the end of the bias run"
        }
        dict set result $key $final
    }
    return $result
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

# The fits share no input, so they can run side by side in up to count
# slots. The frequency table, the longest of them, is started first.
proc fit::all {{count 1}} {
    set netlist $::env(SIGNOFF_NETLIST)
    set cscale [corner_parameter cscale]
    set fits [dict create]
    dict set fits c_p [capacitor $netlist terlok_slf CP $cscale]
    dict set fits c_c [capacitor $netlist terlok_slf CC $cscale]
    dict set fits c_i [capacitor $netlist terlok_slf CI $cscale]
    set runs [run::together $count {
        vco     fit::vco
        startup fit::startup
        bias    fit::bias
        pd      fit::pd
        swctl   fit::swctl
    }]
    set fits [dict merge $fits [run::take $runs startup] [run::take $runs bias]]
    lassign [run::take $runs pd] kpd theta0
    dict set fits kpd $kpd
    dict set fits theta0 $theta0
    set fits [dict merge $fits [run::take $runs swctl]]
    dict set fits f_table [run::take $runs vco]
    return $fits
}

# Fitted figures, the frequency table as log lines
proc fit::report {fits} {
    set units {c_p pF 1e12 c_c fF 1e15 c_i pF 1e12 vring V 1 v_rst V 1 v_mid V 1 ldo_tau ns 1e9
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
            append line [format "  %.2f V %.4f GHz" [lindex $point 0] [expr {[lindex $point 1] / 1e9}]]
        }
        puts $line
    }
}
