# ============================================================================
# pdbias.tcl   precharge residue, static offset and sink settling
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib run.tcl]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib op.tcl]
source [file join $here pulses.tcl]
source [file join $here margin.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set leads     {0.30e-9 0.45e-9}
set cycles    10
set settle    2
set firstRef  3.0e-9
set mirror    32
set cP        1e-12

# The shortest precharge, the one at N = 20, ends 1 ns ahead of DIV.
set precharge 0.5e-9
set release   1.0e-9

# Sink current from EN, at a coarse step since no clock edge is simulated.
# A 1 ns ceiling stopped on a time step too small as the bias started at tt,
# and 0.2 ns passed, so a stopped run is repeated at 0.1 ns. The loop first
# closes after the start-up wait and four search steps of six settling and
# 128 counted REF cycles each.
set enable      10e-9
set settleStop  3e-6
set settleTail  0.3e-6
set settleSteps {0.2e-9 0.1e-9}
set settleBand  0.01
set closeCycles [expr {32 + 4 * (6 + 128)}]

# ----------------------------------------------------------------------------
# Edges of every cycle
# ----------------------------------------------------------------------------
set divs {}
set lead {}
for {set cycle 0} {$cycle <= $cycles} {incr cycle} {
    set theta [lindex $leads [expr {$cycle % [llength $leads]}]]
    lappend lead $theta
    lappend divs [expr {$firstRef + $cycle * $tRef - $theta}]
}
set stop [expr {[lindex $divs $cycles] - 0.2e-9}]

set divPulses {}
set spPulses {}
set siPulses {}
set srPulses [list [list 0 [expr {[lindex $divs 0] - $release}]]]
for {set cycle 0} {$cycle < $cycles} {incr cycle} {
    set div [lindex $divs $cycle]
    set next [lindex $divs [expr {$cycle + 1}]]
    set spOn [expr {$div + $design::spDelay * $tVco}]
    set spOff [expr {$spOn + $design::spWidth * $tVco}]
    lappend divPulses [list $div [expr {$div + $divHigh}]]
    lappend spPulses [list $spOn $spOff]
    lappend siPulses [list [expr {$spOff + $gap}] [expr {$next + $design::spDelay * $tVco - $gap}]]
    lappend srPulses [list [expr {$next - $release - $precharge}] [expr {$next - $release}]]
    if {[lindex $srPulses end 0] < $spOff + $gap} {
        error "S_R of cycle $cycle would overlap S_P"
    }
}

# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------
# Cycle k: VP at the end of its window (just before S_P), V_RST there, the
# precharge that follows and the droop of V_RST during it.
set measures {}
for {set cycle 0} {$cycle < $cycles} {incr cycle} {
    set div [lindex $divs $cycle]
    set window [expr {$div + $design::spDelay * $tVco - 15e-12}]
    lassign [lindex $srPulses [expr {$cycle + 1}]] srOn srOff
    lappend measures "meas tran vp_$cycle find v(VP) at=[seconds $window]"
    lappend measures "meas tran vrst_$cycle find v(V_RST) at=[seconds $window]"
    lappend measures "meas tran start_$cycle find v(VP) at=[seconds [expr {$div - 20e-12}]]"
    lappend measures "meas tran startrst_$cycle find v(V_RST) at=[seconds [expr {$div - 20e-12}]]"
    lappend measures "meas tran vpend_$cycle find v(VP) at=[seconds [expr {$srOff - 10e-12}]]"
    lappend measures "meas tran rstend_$cycle find v(V_RST) at=[seconds [expr {$srOff - 10e-12}]]"
    lappend measures "meas tran rstbefore_$cycle find v(V_RST) at=[seconds [expr {$srOn - 10e-12}]]"
    lappend measures "meas tran rstmin_$cycle min v(V_RST) from=[seconds $srOn] to=[seconds [expr {$srOff + 0.2e-9}]]"
}

set keys [dict create \
    EDGE     [seconds $edge] \
    TREF     [seconds $tRef] \
    REFDELAY [seconds $firstRef] \
    REFHIGH  [seconds [expr {$tRef / 2 - $edge}]] \
    DIVPWL   [train $divPulses $stop] \
    SRPWL    [train $srPulses $stop] \
    SPPWL    [train $spPulses $stop] \
    SIPWL    [train $siPulses $stop] \
    TAVG0    [seconds [lindex $divs 1]] \
    TEND     [seconds [expr {$stop - 0.1e-9}]] \
    TAVG1    [seconds [lindex $divs end-1]] \
    TSTOP    [seconds $stop] \
    MEASURES [join $measures "\n"]]
set log [run::ngspice [run::deck pd/pdbias.sp pdbias $keys]]

# ----------------------------------------------------------------------------
# Residue, droop and the static-offset relation
# ----------------------------------------------------------------------------
# The gain is the design's own, I_PD/C_P, from the measured IB_PD.
set ibPd [run::value $log ib_pd]
if {$ibPd <= 0} {
    error "IB_PD is not sourced into the detector: $ibPd A"
}
set cscale [run::value $log cscale]
set gain [expr {$mirror * $ibPd / ($cP * $cscale)}]

set residue 0.0
set droop 0.0
set error 0.0
for {set cycle 0} {$cycle < $cycles} {incr cycle} {
    foreach name {vp vrst start startrst vpend rstend rstbefore rstmin} {
        set $name [run::value $log ${name}_$cycle]
    }
    set theta [lindex $lead $cycle]
    set thetaSo [expr {($vrst - $vp) / $gain}]
    set share [expr {($thetaSo / $theta - 1) * 100}]
    set left [expr {($vpend - $rstend) * 1e3}]
    set sag [expr {($rstbefore - $rstmin) * 1e3}]
    puts [format "cycle %2d  lead %5.0f ps  vp %7.2f mV  (V_RST-VP)/K %6.1f ps  %+6.2f %%  start %+7.3f mV  residue %+8.4f mV  droop %6.3f mV" \
        $cycle [expr {$theta * 1e12}] [expr {$vp * 1e3}] [expr {$thetaSo * 1e12}] $share \
        [expr {($start - $startrst) * 1e3}] $left $sag]
    if {$cycle < $settle} {
        continue
    }
    if {abs($left) > abs($residue)} {
        set residue $left
    }
    if {$sag > $droop} {
        set droop $sag
    }
    if {abs($share) > abs($error)} {
        set error $share
    }
}

# ----------------------------------------------------------------------------
# Sink current from EN
# ----------------------------------------------------------------------------
set waves [file join [run::folder] pdsettle.txt]
op::stepped pd/pdsettle.sp pdsettle [dict create TEN [seconds $enable] STOP [seconds $settleStop] WAVES $waves] \
    $settleSteps
lassign [run::columns $waves 2] times sink en
file delete $waves
set start [lindex [measure::crossings $times $en [expr {$::env(SIGNOFF_VDD) / 2.0}] rise] 0]
if {$start eq {}} {
    error "EN never rose in the settling run"
}
set sinkSettle [margin::settle $times $sink $start $settleBand $settleTail]
set sinkFinal [margin::final $times $sink $settleTail]
set close [expr {$closeCycles * $tRef}]
puts [format "sink %.2f uA within %.0f %% at %.1f ns after EN, the loop closes %.0f ns after EN" \
    [expr {$sinkFinal * 1e6}] [expr {$settleBand * 100}] [expr {$sinkSettle * 1e9}] [expr {$close * 1e9}]]

run::figure ib_pd_ua [expr {$ibPd * 1e6}] %.3f
run::figure kpd_design_mv_per_ps [expr {$gain * 1e-9}] %.4f
run::figure residue_mv $residue %.4f
run::figure theta_err_pct $error %.2f
run::figure v_rst_droop_mv $droop %.3f
run::figure sink_ua [expr {$sinkFinal * 1e6}] %.2f
run::figure sink_settle_ns [expr {$sinkSettle * 1e9}] %.1f
run::figure sink_settle_spare_ns [expr {($close - $sinkSettle) * 1e9}] %.1f
run::finish
