# ============================================================================
# loop.tcl   closed-loop lock of the analog core at N = 24
# ============================================================================
# Usage: tclsh bench/loop.tcl ?-behav CELLS?
# CELLS (a list, or all) are replaced by their stand-ins in bench/behav.

set here        [file dirname [file normalize [info script]]]
source [file join $here lib run.tcl]
source [file join $here lib measure.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set cells       {bias pd slf swctl ldo ring clkbuf prescaler counter outbuf}
set fRef        250e6
set tRef        [expr {1.0 / $fRef}]
set ratio       24
set fTarget     [expr {$ratio * $fRef}]
set vdd         $::env(SIGNOFF_VDD)
set level       [expr {$vdd / 2.0}]
set release     1.5e-9
set vMid        0.36
set vReset      0.60
set vRing       0.55
set gainGuess   1.0
set kpdGuess    0.64e9
set cycles      40
set lastCycles  8
set stepPs      50
set fTolerance  3e-4
set searchStop  2.0e-9
set presetStop  7.0e-9
set settleStop  18e-9
set settledStop 24e-9
set vectors     {ref div clk_out ivdd vp vc vi sp vring}

set behav       {}
if {[llength $argv] == 2 && [lindex $argv 0] eq "-behav"} {
    set behav [lindex $argv 1]
    if {$behav eq "all"} {
        set behav $cells
    }
} elseif {[llength $argv] != 0} {
    error "usage: tclsh bench/loop.tcl ?-behav CELLS?"
}
foreach cell $behav {
    if {$cell ni $cells} {
        error "no stand-in for $cell"
    }
}

# ----------------------------------------------------------------------------
# Stand-ins
# ----------------------------------------------------------------------------
# ngspice keeps the first definition of a subcircuit, so the stand-ins are
# included ahead of the cell netlists.
set folder [run::folder]
set standins [file join $folder standins.spice]
set out [open $standins w]
puts $out "* stand-ins: [expr {[llength $behav] ? $behav : {none}}]"
if {[llength $behav]} {
    puts $out ".include [file join $run::root bench behav logic.spice]"
}
foreach cell $behav {
    puts $out ".include [file join $run::root bench behav terlok_$cell.spice]"
}
close $out

set log [open [file join $folder loop_runs.txt] w]

# ----------------------------------------------------------------------------
# One run of the core
# ----------------------------------------------------------------------------
# Returns a dictionary of waveforms. refDelay of 1 s keeps REF low. start is
# the file of .ic lines for the regulator, ring and bias.
proc core_run {name band vc stop refDelay start} {
    global release standins vReset vectors log vdd
    set values [dict create VDD $vdd STANDINS $standins STOP $stop REF_DELAY $refDelay \
        RELEASE $release RELEASE_END [expr {$release + 20e-12}] START $start \
        V_RST $vReset VC [format %.6f $vc] WAVES [file join [run::folder] $name.txt]]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set values BAND$bit [expr {($band >> $bit) & 1 ? "{vdd}" : 0}]
    }
    set deck [run::deck loop.sp $name $values]
    set before $run::cpu
    run::ngspice $deck
    set columns [run::columns [file join [run::folder] $name.txt] [llength $vectors]]
    set waves [dict create time [lindex $columns 0]]
    foreach vector $vectors column [lrange $columns 1 end] {
        dict set waves $vector $column
    }
    puts $log [format "%-10s band %2d  vc %.4f  stop %.2f ns  cpu %.1f s" $name $band $vc \
        [expr {$stop * 1e9}] [expr {$run::cpu - $before}]]
    flush $log
    return $waves
}

proc edges {waves vector {edge rise}} {
    global level
    return [measure::crossings [dict get $waves time] [dict get $waves $vector] $level $edge]
}

# Mean of a waveform over a short window, the way to read a level
proc level_at {waves vector from to} {
    return [measure::average [dict get $waves time] [dict get $waves $vector] $from $to]
}

# Open-loop frequency from CLK_OUT, before the first S_P can act
proc frequency {waves to} {
    return [measure::frequency [measure::within [edges $waves clk_out] 0.4e-9 $to]]
}

# ----------------------------------------------------------------------------
# Settled oscillator
# ----------------------------------------------------------------------------
# Bias, regulator and ring alone, from the same kick. Returns the waveforms
# and writes the node voltages of the last time point to NAME.ic.
proc settle_run {name band vc stop} {
    global standins vdd vReset vRing log
    set folder [run::folder]
    set values [dict create VDD $vdd STANDINS $standins STOP $stop VC [format %.6f $vc] \
        V_RST $vReset VRING $vRing WAVES [file join $folder $name.txt] NODES [file join $folder $name.ic]]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set values BAND$bit [expr {($band >> $bit) & 1 ? "{vdd}" : 0}]
    }
    set before $run::cpu
    run::ngspice [run::deck loop_settle.sp $name $values]
    lassign [run::columns [file join $folder $name.txt] 2] time ring clock
    puts $log [format "%-10s band %2d  vc %.4f  stop %.2f ns  cpu %.1f s" $name $band $vc \
        [expr {$stop * 1e9}] [expr {$run::cpu - $before}]]
    return [dict create time $time vring $ring clk_out $clock]
}

# .ic lines for the core from a settled run: the oscillator, the bias and
# the nets between them. V_RST and VC are preset by the deck itself.
proc start_from {name} {
    set folder [run::folder]
    set in [open [file join $folder $name.ic]]
    set lines {}
    while {[gets $in line] >= 0} {
        if {[regexp {^\.ic v\(((?:xvco|xbias)\.[^)]+|ck|v_reg|v_mid|ib_ota)\) = (\S+)$} $line -> node value]} {
            lappend lines ".ic v(xcore.$node)=$value"
        }
    }
    close $in
    if {[llength $lines] < 10} {
        error "$name.ic holds [llength $lines] oscillator nodes"
    }
    set path [file join $folder $name.start.spice]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}

# Ring supply first: the regulator settles over tens of ns, far longer than
# any core run, and a drifting VRING moves the ring by G_s. Its final level is
# extrapolated from three equally spaced window averages (Aitken).
set waves [settle_run settle 8 $vMid $settleStop]
set levels {}
foreach end {1 2 3} {
    set to [expr {$end * $settleStop / 3.0}]
    lappend levels [level_at $waves vring [expr {$to - 1e-9}] $to]
}
lassign $levels v1 v2 v3
set vRing $v3
if {abs($v2 - $v1) > 1e-6} {
    set shrink [expr {($v3 - $v2) / ($v2 - $v1)}]
    if {$shrink > 0 && $shrink < 0.9} {
        set vRing [expr {$v3 + ($v3 - $v2) * $shrink / (1.0 - $shrink)}]
    }
}
set vRing [format %.5f $vRing]
puts $log [format "  VRING %.5f %.5f %.5f V at thirds, preset %s V" $v1 $v2 $v3 $vRing]
set kick [file join $folder kick.spice]
set out [open $kick w]
puts $out ".ic v(xcore.xvco.vring)=$vRing v(xcore.xvco.osc)=0 v(xcore.ck)=$vdd"
close $out

# ----------------------------------------------------------------------------
# Preset band
# ----------------------------------------------------------------------------
# Slowest band at V_MID that reaches the target, as the band search ends.
set measured [dict create]
set low 0
set high 15
while {$low < $high} {
    set band [expr {($low + $high) / 2}]
    set waves [core_run search$band $band $vMid $searchStop 1 $kick]
    set f [frequency $waves $searchStop]
    dict set measured $band $f
    puts $log [format "  band %d at V_MID: %.4f GHz" $band [expr {$f / 1e9}]]
    if {$f >= $fTarget} {
        set high $band
    } else {
        set low [expr {$band + 1}]
    }
}
set band $low

# ----------------------------------------------------------------------------
# Preset VC
# ----------------------------------------------------------------------------
# Secant steps on ln f. Each run also releases the divider with REF held low,
# which gives the first DIV edge and the detector slope.
if {[dict exists $measured $band]} {
    set points [list [list $vMid [dict get $measured $band]]]
    set vc [expr {$vMid + log($fTarget / [dict get $measured $band]) / $gainGuess}]
} else {
    set points {}
    set vc $vMid
}
# After the first run the counter's latency is known, and later runs stop
# just after the first DIV edge.
set stop $presetStop
for {set step 0} {1} {incr step} {
    if {$step == 4} {
        error "preset VC did not reach [expr {$fTarget / 1e9}] GHz within 4 runs: $points"
    }
    set waves [core_run preset$step $band $vc $stop 1 $kick]
    set divEdges [measure::within [edges $waves div] $release $presetStop]
    if {[llength $divEdges] == 0} {
        error "no DIV edge within [expr {$presetStop * 1e9}] ns of the release"
    }
    set firstDiv [lindex $divEdges 0]
    set stop [expr {min($presetStop, $firstDiv + 0.3e-9)}]
    set f [frequency $waves $firstDiv]
    puts $log [format "  vc %.4f: %.4f GHz, first DIV at %.1f ps" $vc [expr {$f / 1e9}] [expr {$firstDiv * 1e12}]]
    if {abs($f / $fTarget - 1.0) < $fTolerance} break
    lappend points [list $vc $f]
    if {[llength $points] == 1} {
        set vc [expr {$vc + log($fTarget / $f) / $gainGuess}]
    } else {
        lassign [lindex $points end-1] v0 f0
        lassign [lindex $points end] v1 f1
        set vc [expr {$v1 + ($v0 - $v1) * log($fTarget / $f1) / log($f0 / $f1)}]
    }
}
set latency [expr {$firstDiv - $release}]

# The ring settles over tens of ns too, so the short runs above read it a
# little slow. A longer run at the preset trims VC from the frequency of its
# last ns and gives the node voltages that every later run starts from.
if {[llength $points]} {
    lassign [lindex $points end] v1 f1
    set gain [expr {abs($v1 - $vc) > 1e-4 ? log($f / $f1) / ($vc - $v1) : $gainGuess}]
} else {
    set gain $gainGuess
}
set waves [settle_run settled $band $vc $settledStop]
set fSettled [measure::frequency [measure::within [edges $waves clk_out] \
    [expr {$settledStop - 6e-9}] $settledStop]]
set presetVc [format %.5f [expr {$vc + log($fTarget / $fSettled) / $gain}]]
puts $log [format "  settled %.4f GHz at vc %.4f, gain %.2f /V, preset vc %.4f" \
    [expr {$fSettled / 1e9}] $vc $gain $presetVc]
set start [start_from settled]

# First DIV edge from the settled start, REF held low
set stop [expr {$release + $latency + 0.3e-9}]
set waves [core_run start $band $presetVc $stop 1 $start]
set divEdges [measure::within [edges $waves div] $release $stop]
if {[llength $divEdges] == 0} {
    error "no DIV edge within [expr {$stop * 1e9}] ns"
}
set firstDiv [lindex $divEdges 0]

# ----------------------------------------------------------------------------
# Lock offset
# ----------------------------------------------------------------------------
# A run with REF at the offset that the nominal gain predicts measures the
# detector slope and the level of C_P at S_P, which place the lock offset.
set vpStart [level_at $waves vp [expr {$firstDiv - 60e-12}] [expr {$firstDiv - 20e-12}]]
set guess [expr {($vpStart - $presetVc) / $kpdGuess}]
set refDelay [expr {fmod($firstDiv + $guess, $tRef)}]
set stop [expr {$firstDiv + 2.2e-9}]
set waves [core_run offset $band $presetVc $stop $refDelay $start]
set refEdges [measure::within [edges $waves ref] $firstDiv $stop]
if {[llength $refEdges] == 0} {
    error "no REF edge after the first DIV edge"
}
set offset [expr {[lindex $refEdges 0] - $firstDiv}]
set spEdges [measure::within [edges $waves sp] $firstDiv $stop]
if {[llength $spEdges] == 0} {
    error "no S_P after the first DIV edge"
}
set spRise [lindex $spEdges 0]
set refEdge [expr {$firstDiv + $offset}]
if {$refEdge > $spRise - 100e-12} {
    error "REF at [expr {$refEdge * 1e12}] ps comes too close to S_P at [expr {$spRise * 1e12}] ps"
}
set from [expr {$firstDiv + 0.25 * $offset}]
set to [expr {$firstDiv + 0.75 * $offset}]
set kpd [expr {([level_at $waves vp [expr {$from - 5e-12}] [expr {$from + 5e-12}]] \
    - [level_at $waves vp [expr {$to - 5e-12}] [expr {$to + 5e-12}]]) / ($to - $from)}]
set vpHeld [level_at $waves vp [expr {$spRise - 40e-12}] [expr {$spRise - 10e-12}]]
set lockOffset [expr {$offset + ($vpHeld - $presetVc) / $kpd}]
puts $log [format "  offset %.1f ps leaves C_P at %.4f V, K_PD %.3f mV/ps, lock offset %.1f ps" \
    [expr {$offset * 1e12}] $vpHeld [expr {$kpd * 1e-9}] [expr {$lockOffset * 1e12}]]

# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------
# The first DIV edge leads its REF edge by stepPs more than in lock. REF moves
# from where the offset run had it, so the source's edge delay cancels.
set refDelay [expr {$refDelay + $lockOffset + $stepPs * 1e-12 - $offset}]
set refDelay [expr {$refDelay - floor($refDelay / $tRef) * $tRef}]
set stop [expr {$firstDiv + $lockOffset + $stepPs * 1e-12 + ($cycles - 1) * $tRef + 0.1e-9}]
set waves [core_run loop $band $presetVc $stop $refDelay $start]
close $log

set refEdges [edges $waves ref]
set offsets [measure::offsets $refEdges [measure::within [edges $waves div] $release $stop]]
if {[llength $offsets] < $cycles} {
    error "[llength $offsets] reference cycles compared, not $cycles"
}
set out [open [file join $folder offsets.txt] w]
puts $out "# cycle  REF-to-DIV offset (ps), positive when DIV leads"
set index 0
foreach value $offsets {
    puts $out [format "%3d  %9.3f" [incr index] [expr {$value * 1e12}]]
}
close $out

set final [lindex $offsets end]
set first [lindex $offsets 0]
set tail [lrange $offsets end-[expr {$lastCycles - 1}] end]
set toward [expr {abs([lindex $offsets 1] - $final) < abs($first - $final)}]

# Last reference cycles in lock
set windowEnd [lindex [measure::within $refEdges 0 $stop] end]
set windowStart [expr {$windowEnd - $lastCycles * $tRef}]
set clock [measure::within [edges $waves clk_out] $windowStart $windowEnd]
set clock [lrange $clock 0 [expr {$lastCycles * $ratio - 1}]]
set power {}
foreach current [dict get $waves ivdd] {
    lappend power [expr {-$vdd * $current}]
}

run::figure initial_error_ps [expr {abs($first - $final) * 1e12}] %.2f
run::figure lock_error_ps [expr {[measure::spread $tail] * 1e12}] %.3f
run::figure first_correction_ok $toward %d
run::figure power_mw [expr {[measure::average [dict get $waves time] $power $windowStart $windowEnd] * 1e3}] %.3f
run::figure spur_dbc [measure::spur_worst $clock $fRef 3] %.1f
run::figure f_lock_ghz [expr {[measure::frequency $clock] / 1e9}] %.5f
run::figure lock_offset_ps [expr {$final * 1e12}] %.2f
run::figure preset_band $band %d
run::figure preset_vc $presetVc %.4f
run::figure kpd_mv_per_ps [expr {$kpd * 1e-9}] %.4f
run::finish
