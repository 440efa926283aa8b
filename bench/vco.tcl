# ============================================================================
# vco.tcl   band edges, control gain and supply gain of the ring
# ============================================================================

set here [file dirname [info script]]
source [file join $here lib fit.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
# Every band is held at three control voltages in one transient. A segment
# settles first, then four CK periods are measured, an even number because the
# prescaler loads alternate CK cycles differently. Four periods agree with six
# within 0.1 % and keep a corner inside five minutes of CPU. The windows follow
# a floor taken from a short first run of the slowest and fastest bands, so
# slow bands get long windows. A window that catches fewer than four rising
# edges is an error.

set controls   {0.25 0.36 0.47}
set bands      16
set settleRun  1.2e-9
set settleBand 0.5e-9
set settleStep 0.15e-9
set periods    4
set vdd        $::env(SIGNOFF_VDD)

# Supply gain at mid VC, with V_REG lowered by a current into its feedback tap
set supplyBands  {0 5 8 10 15}
set supplySettle 1.0e-9
set supplyLoad   300e3

# First run: bands 0 and 15 at the lowest VC, each over a fixed window long
# enough for any ring above 2 GHz
set probeWindow 2.5e-9
set floorMargin 0.88
set floor0 {}
set span {}

# Band floor between the measured ends, geometric in the band code, less the
# margin, and rising with VC no faster than the lowest G_c of the ring
proc floor_hz {band vc} {
    global floor0 span
    return [expr {$floor0 * pow($span, $band / 15.0) * exp(0.55 * ($vc - 0.25))}]
}

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
# A segment is {band vc start measureFrom end}.

proc schedule {settings firstSettle bandSettle stepSettle} {
    global periods
    set segments {}
    set time 0.0
    set settle $firstSettle
    set last {}
    foreach setting $settings {
        lassign $setting band vc
        if {$last ne {}} {
            set settle [expr {$band == $last ? $stepSettle : $bandSettle}]
        }
        set from [expr {$time + $settle}]
        set end [expr {$from + $periods / [floor_hz $band $vc]}]
        lappend segments [list $band $vc $time $from $end]
        set time $end
        set last $band
    }
    return $segments
}

# Deck values, with the run 20 ps past the last window
proc stimulus {segments} {
    global vdd
    set stop [expr {[lindex $segments end 4] + 20e-12}]
    set values [dict create STOP [format %.6g $stop]]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set values BAND$bit [fit::steps $segments "expr {((\$band >> $bit) & 1) * $vdd}"]
    }
    dict set values VC [fit::steps $segments {set vc}]
    return $values
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc segment_frequency {times ck level from to} {
    set rises [measure::within [measure::crossings $times $ck $level rise] $from $to]
    if {[llength $rises] < 4} {
        error "only [llength $rises] CK rising edges between [format %.4g $from] and [format %.4g $to] s"
    }
    return [measure::frequency $rises]
}

# Runs one deck and returns {band,vc frequency band,vc supply ...}
proc sweep {template name segments extra} {
    global vdd
    set waves [file join [run::folder] $name.txt]
    set values [dict merge [stimulus $segments] $extra [dict create WAVES $waves]]
    run::ngspice [run::deck $template $name $values]
    lassign [run::columns $waves 2] times ck vring

    # A breakpoint can be written twice at the printed precision
    set kept [list {} {} {}]
    set last {}
    foreach t $times c $ck v $vring {
        if {$last ne {} && $t <= $last} continue
        lset kept 0 end+1 $t
        lset kept 1 end+1 $c
        lset kept 2 end+1 $v
        set last $t
    }
    lassign $kept times ck vring
    set result {}
    foreach segment $segments {
        lassign $segment band vc start from end
        dict set result $band,$vc frequency [segment_frequency $times $ck [expr {$vdd / 2.0}] $from $end]
        dict set result $band,$vc supply [measure::average $times $vring $from $end]
    }
    return $result
}

set vcMin [lindex $controls 0]
set probeEnd [expr {$settleRun + $probeWindow}]
set probeTop [expr {$probeEnd + $settleBand}]
set probe [sweep vco.sp vco_probe [list \
    [list 0 $vcMin 0.0 $settleRun $probeEnd] \
    [list 15 $vcMin $probeEnd $probeTop [expr {$probeTop + $probeWindow}]]] {}]
set slowest [dict get $probe 0,$vcMin frequency]
set fastest [dict get $probe 15,$vcMin frequency]
if {!($fastest > $slowest)} {
    error "band 15 ([format %.4g $fastest] Hz) is not faster than band 0 ([format %.4g $slowest] Hz)"
}
set floor0 [expr {$floorMargin * $slowest}]
set span [expr {$fastest / $slowest}]
puts [format "first run  band 0 %.4f GHz  band 15 %.4f GHz" [expr {$slowest / 1e9}] [expr {$fastest / 1e9}]]

set settings {}
for {set band 0} {$band < $bands} {incr band} {
    foreach vc $controls {
        lappend settings [list $band $vc]
    }
}
set main [sweep vco.sp vco_sweep [schedule $settings $settleRun $settleBand $settleStep] {}]
foreach key [dict keys $main] {
    set frequency($key) [dict get $main $key frequency]
    set supply($key) [dict get $main $key supply]
}

set vcMid [lindex $controls 1]
set settings {}
foreach band $supplyBands {
    lappend settings [list $band $vcMid]
}
set moved [sweep vco_supply.sp vco_supply [schedule $settings $settleRun $supplySettle $settleStep] \
    [dict create RFB $supplyLoad]]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

lassign $controls vcMin vcMid vcMax
set fLow {}
set fHigh {}
set overlapMin {}
set gcMin {}
set gcMax {}
set stepMax {}
puts [format "%-5s %9s %9s %9s %7s %7s %7s %7s %8s" band "f(0.25)" "f(0.36)" "f(0.47)" \
    "G_c lo" "G_c hi" step overlap VRING]
for {set band 0} {$band < $bands} {incr band} {
    set bottom $frequency($band,$vcMin)
    set middle $frequency($band,$vcMid)
    set top $frequency($band,$vcMax)
    if {!($bottom < $middle && $middle < $top)} {
        error "band $band does not rise with VC: $bottom $middle $top"
    }
    set gcLow [expr {log($middle / $bottom) / ($vcMid - $vcMin)}]
    set gcHigh [expr {log($top / $middle) / ($vcMax - $vcMid)}]
    foreach gc [list $gcLow $gcHigh] {
        if {$gcMin eq {} || $gc < $gcMin} { set gcMin $gc }
        if {$gcMax eq {} || $gc > $gcMax} { set gcMax $gc }
    }
    if {$fLow eq {} || $bottom < $fLow} { set fLow $bottom }
    if {$fHigh eq {} || $top > $fHigh} { set fHigh $top }

    set step {}
    set overlap {}
    if {$band > 0} {
        set below [expr {$band - 1}]
        set step [expr {100.0 * ($middle / $frequency($below,$vcMid) - 1.0)}]
        set overlap [expr {100.0 * ($frequency($below,$vcMax) - $bottom) / $bottom}]
        if {$overlapMin eq {} || $overlap < $overlapMin} { set overlapMin $overlap }
        if {$stepMax eq {} || $step > $stepMax} { set stepMax $step }
    }
    puts [format "%-5d %9.4f %9.4f %9.4f %7.3f %7.3f %7s %7s %8.4f" $band \
        [expr {$bottom / 1e9}] [expr {$middle / 1e9}] [expr {$top / 1e9}] $gcLow $gcHigh \
        [expr {$step eq {} ? "-" : [format %.2f $step]}] \
        [expr {$overlap eq {} ? "-" : [format %.2f $overlap]}] $supply($band,$vcMid)]
}

# Supply gain against the main run at mid VC
set gsList {}
foreach band $supplyBands {
    set key $band,$vcMid
    set shift [expr {[dict get $moved $key supply] - $supply($key)}]
    if {abs($shift) < 5e-3} {
        error "the feedback-tap current moved VRING by only [format %.2f [expr {1e3 * $shift}]] mV at band $band"
    }
    set gs [expr {log([dict get $moved $key frequency] / $frequency($key)) / $shift}]
    lappend gsList $gs
    puts [format "band %2d  VRING %.4f V to %.4f V  G_s %.3f /V" $band $supply($key) \
        [dict get $moved $key supply] $gs]
}
set gsSorted [lsort -real $gsList]

run::figure f_low_ghz [expr {$fLow / 1e9}]
run::figure f_high_ghz [expr {$fHigh / 1e9}]
run::figure overlap_min_pct $overlapMin
run::figure step_max_pct $stepMax
run::figure gc_min $gcMin
run::figure gc_max $gcMax
run::figure gs_min [lindex $gsSorted 0]
run::figure gs_mid [lindex $gsList [expr {[llength $gsList] / 2}]]
run::figure gs_max [lindex $gsSorted end]
run::finish
