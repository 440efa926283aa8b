# ============================================================================
# pdmismatch.tcl   detector gain and lock margin over mismatch seeds
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib fit.tcl]
source [file join $here margin.tcl]
source [file join $here .. loop core.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
# The seeds are those of the mismatch bench. The detector is drawn first
# alone, then with the bias and the filter, whose draws move IB_PD and V_RST.
# The margin is taken at N = 26, where LKW is shortest, and at the lowest
# fitted VC, where the lock offset is largest. The end of LKW takes the 5 ps
# step of the swctl bench, which gave it within 1 ps of the fit's 3 ps
# (916.4 and 915.6 ps at tt on the six-cycle LKW). The draw of least margin
# then closes the loop for the settling run of the loop bench.

set seeds     {1 2 3 4 5 6 7 8}
set ratio     $design::ratioHigh
set vcLock    $design::vcLow
set lkwStep   5e-12
set alone     {terlok_pd}
set together  {terlok_bias terlok_pd terlok_slf}
set cycles    40
set lastCycles 8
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
# Drawn netlists and seeded runs
# ----------------------------------------------------------------------------
proc drawn_netlist {name cells} {
    global netlist
    return [margin::write_drawn [run::folder] pdmismatch_$name $netlist $cells]
}

# The script runs in the caller's frame with the draw's netlist and header.
proc seeded {name seed drawnNetlist script} {
    global header netlist
    set ::env(SIGNOFF_HEADER) [margin::seeded_header [run::folder] $name $header $seed]
    set ::env(SIGNOFF_NETLIST) $drawnNetlist
    catch {uplevel 1 $script} result options
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    return -options $options $result
}

proc margin_row {fits lkwEnd vcLock} {
    return [dict create kpd [dict get $fits kpd] theta0 [dict get $fits theta0] v_rst [dict get $fits v_rst] \
        offset [design::lock_offset $fits $vcLock] margin [margin::lock $lkwEnd $fits $vcLock]]
}

# ----------------------------------------------------------------------------
# Detector drawn alone
# ----------------------------------------------------------------------------
lassign [drawn_netlist alone $alone] aloneNetlist aloneCount
set rows {}
foreach seed $seeds {
    set name seed$seed
    lassign [seeded pdmismatch_$name $seed $aloneNetlist {fit::pd $delays pdmismatch_$name}] kpd theta0
    set row [margin_row [dict create kpd $kpd theta0 $theta0 v_rst $vRst] $lkwEnd $vcLock]
    puts [format "%-8s  K_PD %.4f mV/ps  theta0 %6.1f ps  theta_SO %6.1f ps  margin %6.1f ps" $name \
        [expr {$kpd * 1e-9}] [expr {$theta0 * 1e12}] [expr {[dict get $row offset] * 1e12}] \
        [expr {[dict get $row margin] * 1e12}]]
    run::figure kpd_mv_per_ps_$name [expr {$kpd * 1e-9}] %.4f
    run::figure theta0_ps_$name [expr {$theta0 * 1e12}] %.1f
    run::figure lkw_margin_ps_$name [expr {[dict get $row margin] * 1e12}] %.1f
    lappend rows $name $row
}
set kpds [lmap {name row} $rows {dict get $row kpd}]
set thetas [lmap {name row} $rows {dict get $row theta0}]
lassign [margin::least $rows margin] worstSeed worstMargin
puts [format "drawn devices %d  V_RST %.4f V  LKW end at N = %d: %.3f cycles, %.1f ps  least margin at %s" \
    $aloneCount $vRst $ratio $lkwCycles [expr {$lkwEnd * 1e12}] $worstSeed]
run::figure lkw_end_ps [expr {$lkwEnd * 1e12}] %.1f
run::figure kpd_min_mv_per_ps [expr {[tcl::mathfunc::min {*}$kpds] * 1e-9}] %.4f
run::figure kpd_max_mv_per_ps [expr {[tcl::mathfunc::max {*}$kpds] * 1e-9}] %.4f
run::figure theta0_min_ps [expr {[tcl::mathfunc::min {*}$thetas] * 1e12}] %.1f
run::figure theta0_max_ps [expr {[tcl::mathfunc::max {*}$thetas] * 1e12}] %.1f
run::figure lkw_margin_min_ps [expr {$worstMargin * 1e12}] %.1f

# ----------------------------------------------------------------------------
# Bias, detector and filter drawn together
# ----------------------------------------------------------------------------
# Each draw settles its own bias from EN for V_RST, and the detector fit
# carries the drawn IB_PD.
lassign [drawn_netlist together $together] togetherNetlist togetherCount
set rows {}
foreach seed $seeds {
    set name together_seed$seed
    set fits [seeded pdmismatch_$name $seed $togetherNetlist {
        lassign [fit::bias] drawnLevels
        lassign [fit::pd $delays pdmismatch_$name] kpd theta0
        dict create kpd $kpd theta0 $theta0 v_rst [dict get $drawnLevels v_rst] v_mid [dict get $drawnLevels v_mid]
    }]
    set row [margin_row $fits $lkwEnd $vcLock]
    dict set row seed $seed
    puts [format "%-15s  K_PD %.4f mV/ps  theta0 %6.1f ps  V_RST %.4f V  V_MID %.4f V  theta_SO %6.1f ps  margin %6.1f ps" \
        $name [expr {[dict get $fits kpd] * 1e-9}] [expr {[dict get $fits theta0] * 1e12}] [dict get $fits v_rst] \
        [dict get $fits v_mid] [expr {[dict get $row offset] * 1e12}] [expr {[dict get $row margin] * 1e12}]]
    run::figure kpd_mv_per_ps_$name [expr {[dict get $fits kpd] * 1e-9}] %.4f
    run::figure v_rst_v_$name [dict get $fits v_rst] %.4f
    run::figure lkw_margin_ps_$name [expr {[dict get $row margin] * 1e12}] %.1f
    lappend rows $name $row
}
set kpds [lmap {name row} $rows {dict get $row kpd}]
lassign [margin::least $rows margin] worstName worstMargin
set worstSeed [dict get [dict get $rows $worstName] seed]
puts [format "drawn devices %d (%s)  least margin at seed %d" $togetherCount [join $together ", "] $worstSeed]
run::figure together_kpd_min_mv_per_ps [expr {[tcl::mathfunc::min {*}$kpds] * 1e-9}] %.4f
run::figure together_kpd_max_mv_per_ps [expr {[tcl::mathfunc::max {*}$kpds] * 1e-9}] %.4f
run::figure together_lkw_margin_min_ps [expr {$worstMargin * 1e12}] %.1f

# ----------------------------------------------------------------------------
# Closed loop with the draw of least margin
# ----------------------------------------------------------------------------
# The loop bench's settling run at N = 24: detector, filter and bias on
# transistors with the draw, the oscillator and dividers in the phase domain
# from fits of the same draw, REF placed 40 ps off the fitted lock offset.
set core::log [open [file join [run::folder] pdmismatch_loop_runs.txt] w]
set loop [seeded pdmismatch_loop $worstSeed $togetherNetlist {
    set fits [fit::all 1]
    set start [core::start $fits]
    lassign [core::settling settling $start $fits $cycles] offsets
    list $fits $offsets
}]
close $core::log
lassign $loop fits offsets
if {[llength $offsets] < $cycles} {
    error "the settling run compared [llength $offsets] reference cycles, not $cycles"
}
set final [lindex $offsets end]
set lkwEndLoop [expr {[dict get $fits lkw_end] / [design::vco_frequency]}]
puts "# loop_*: settling run of $cycles cycles at N = $design::ratio with the draw of seed $worstSeed"
run::figure loop_seed $worstSeed %d
run::figure loop_initial_error_ps [expr {abs([lindex $offsets 0] - $final) * 1e12}] %.2f
run::figure loop_lock_error_ps [expr {[measure::spread [lrange $offsets end-[expr {$lastCycles - 1}] end]] * 1e12}] %.3f
run::figure loop_lock_offset_ps [expr {$final * 1e12}] %.2f
run::figure loop_lkw_margin_ps [expr {($lkwEndLoop - $final) * 1e12}] %.2f
run::finish
