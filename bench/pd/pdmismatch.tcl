# ============================================================================
# pdmismatch.tcl   detector gain and lock margin over mismatch seeds
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib fit.tcl]
source [file join $here margin.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
# Only terlok_pd is drawn, with the seeds of the mismatch bench. The margin
# is taken at N = 26, where LKW is shortest, and at the lowest fitted VC,
# where the lock offset is largest. The end of LKW takes the 5 ps step of
# the swctl bench, which gave it within 1 ps of the fit's 3 ps (916.4 and
# 915.6 ps at tt on the six-cycle LKW).

set seeds    {1 2 3 4 5 6 7 8}
set ratio    $design::ratioHigh
set vcLock   $design::vcLow
set lkwStep  5e-12
info default fit::pd delays delays

set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)

# ----------------------------------------------------------------------------
# Undrawn parts: V_RST and the end of LKW
# ----------------------------------------------------------------------------
# The run ends ten VCO cycles after the first DIV edge, which comes seven to
# eight cycles after the release.
proc lkw_end {ratio step} {
    set vdd $::env(SIGNOFF_VDD)
    set period [expr {1.0 / [design::vco_frequency $ratio]}]
    set release [expr {16 * $period}]
    set loopOn [expr {$release - 2 * $period}]
    set stop [expr {$release + 18 * $period}]
    set waves [file join [run::folder] pdmismatch_swctl.txt]
    set values [fit::switch_keys $ratio $period 17e-12 $release $loopOn $stop $waves]
    dict set values STEP [format %.3g $step]
    run::ngspice [run::deck lib/fit_swctl.sp pdmismatch_swctl_n$ratio $values]
    lassign [fit::distinct [run::columns $waves 7]] time div tce sp si sr lkw
    file delete $waves
    set end [margin::lkw_end $time $div $lkw [expr {$release + 10e-12}] [expr {$vdd / 2.0}]]
    return [list $end [expr {$end / $period}]]
}

lassign [fit::bias] levels
set vRst [dict get $levels v_rst]
lassign [lkw_end $ratio $lkwStep] lkwEnd lkwCycles

# ----------------------------------------------------------------------------
# Drawn detector
# ----------------------------------------------------------------------------
set in [open $netlist]
lassign [margin::drawn [read $in] terlok_pd] drawnText drawnCount
close $in
set drawnNetlist [file join [run::folder] pdmismatch_netlist.spice]
set out [open $drawnNetlist w]
puts -nonewline $out $drawnText
close $out

# The seed option must come ahead of the header's own, since ngspice keeps
# the first one of a deck.
proc detector {name seed} {
    global header netlist drawnNetlist delays
    set path [file join [run::folder] ${name}_header.spice]
    set out [open $path w]
    puts $out ".option seed=$seed"
    puts $out ".include $header"
    close $out
    set ::env(SIGNOFF_HEADER) $path
    set ::env(SIGNOFF_NETLIST) $drawnNetlist
    catch {fit::pd $delays $name} result options
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    return -options $options $result
}

set rows {}
foreach seed $seeds {
    set name seed$seed
    lassign [detector pdmismatch_$name $seed] kpd theta0
    set fits [dict create kpd $kpd theta0 $theta0 v_rst $vRst]
    set offset [design::lock_offset $fits $vcLock]
    set row [dict create kpd $kpd theta0 $theta0 offset $offset margin [margin::lock $lkwEnd $fits $vcLock]]
    puts [format "%-8s  K_PD %.4f mV/ps  theta0 %6.1f ps  theta_SO %6.1f ps  margin %6.1f ps" $name \
        [expr {$kpd * 1e-9}] [expr {$theta0 * 1e12}] [expr {$offset * 1e12}] \
        [expr {[dict get $row margin] * 1e12}]]
    run::figure kpd_mv_per_ps_$name [expr {$kpd * 1e-9}] %.4f
    run::figure theta0_ps_$name [expr {$theta0 * 1e12}] %.1f
    run::figure lkw_margin_ps_$name [expr {[dict get $row margin] * 1e12}] %.1f
    lappend rows $name $row
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
set kpds [lmap {name row} $rows {dict get $row kpd}]
set thetas [lmap {name row} $rows {dict get $row theta0}]
lassign [margin::least $rows margin] worstSeed worstMargin
puts [format "drawn devices %d  V_RST %.4f V  LKW end at N = %d: %.3f cycles, %.1f ps  least margin at %s" \
    $drawnCount $vRst $ratio $lkwCycles [expr {$lkwEnd * 1e12}] $worstSeed]

run::figure lkw_end_ps [expr {$lkwEnd * 1e12}] %.1f
run::figure kpd_min_mv_per_ps [expr {[tcl::mathfunc::min {*}$kpds] * 1e-9}] %.4f
run::figure kpd_max_mv_per_ps [expr {[tcl::mathfunc::max {*}$kpds] * 1e-9}] %.4f
run::figure theta0_min_ps [expr {[tcl::mathfunc::min {*}$thetas] * 1e12}] %.1f
run::figure theta0_max_ps [expr {[tcl::mathfunc::max {*}$thetas] * 1e12}] %.1f
run::figure lkw_margin_min_ps [expr {$worstMargin * 1e12}] %.1f
run::finish
