# ============================================================================
# bench.tcl   model bench: bandwidth, cold start, monitor, noise budget
# ============================================================================

source [file join [file dirname [info script]] .. lib model.tcl]
source [file join [file dirname [info script]] response.tcl]

namespace eval model {
    variable fref      $design::fRef
    variable ratio     $design::ratio
    variable tolerance 1e-12
}

# REF rising edges from a first edge, with a step added from one edge on
proc model::reference {first count {stepAt -1} {step 0.0}} {
    variable fref
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$first + $k / $fref}]
        if {$stepAt >= 0 && $k >= $stepAt} {
            set t [expr {$t + $step}]
        }
        lappend edges $t
    }
    return $edges
}

# Locked start at a divide ratio: the searched band, VC where it runs at the
# target, and the static offset by which DIV then leads REF. A band given
# by the caller, the one that the co-simulated search chose, replaces the
# table's choice.
proc model::lock_point {fits ratio {band {}}} {
    set target [design::vco_frequency $ratio]
    set table [dict get $fits f_table]
    if {$band eq {}} {
        # The search ends on the top band when no band reaches the target at
        # V_MID, and the loop can still pull it in higher up the control range.
        set band [design::searched_band $table [dict get $fits v_mid] $target]
        if {[design::frequency $table $band [dict get $fits v_mid]] < $target} {
            puts "N = $ratio: no band reaches [format %.4g $target] Hz at V_MID, band $band taken"
        }
    } else {
        design::band_bits $band
    }
    set vc [design::control_for [dict get $table $band] $target]
    return [list $band $vc [design::lock_offset $fits $vc]]
}

# RST release that puts the first DIV edge at a time
proc model::release_for {fits ratio firstDiv} {
    return [expr {$firstDiv - [dict get $fits div_latency] / [design::vco_frequency $ratio]}]
}

# ----------------------------------------------------------------------------
# Bandwidth from a reference phase step
# ----------------------------------------------------------------------------
# Two runs from the locked start, one with REF moved late by the step from
# edge 24 on. Their difference removes what is left of the start, and the
# DIV edges' share of the step is the step response.

proc model::bandwidth_at {fits ratio {band {}}} {
    variable fref
    set step 5e-12
    set stepAt 24
    set count 120
    lassign [lock_point $fits $ratio $band] band vc lead
    set first 10e-9
    set release [release_for $fits $ratio [expr {$first - $lead}]]
    set stop [expr {$first + ($count - 0.5) / $fref}]
    set common [dict create fits $fits ratio $ratio stop $stop band $band release $release \
        vc0 $vc vi0 $vc]
    set quiet [run [dict merge $common [dict create name bw_n${ratio}_quiet ref [reference $first $count]]]]
    set moved [run [dict merge $common [dict create name bw_n${ratio}_step \
        ref [reference $first $count $stepAt $step]]]]
    set period [expr {1.0 / $fref}]
    set before [offsets [dict get $quiet ref] [dict get $quiet div] $period]
    set after [offsets [dict get $moved ref] [dict get $moved div] $period]
    if {[llength $before] != [llength $after]} {
        error "N = $ratio: the two runs give [llength $before] and [llength $after] offsets"
    }
    set response {}
    set k 0
    foreach a $before b $after {
        if {$k >= $stepAt} {
            lappend response [expr {1.0 - ([lindex $b 1] - [lindex $a 1]) / $step}]
        }
        incr k
    }
    set bandwidth [bandwidth $response $fref]
    set gain [design::gain [dict get $fits f_table $band] $vc]
    puts [format "bandwidth N = %d  band %2d  VC %.4f V  G_c %.3f /V  DIV lead %.1f ps  -3 dB at %.2f MHz" \
        $ratio $band $vc $gain [expr {$lead * 1e12}] [expr {$bandwidth / 1e6}]]
    puts "step response N = $ratio: [join [lmap value [lrange $response 0 15] {format %.3f $value}] { }]"
    return [list $bandwidth $response]
}

# ----------------------------------------------------------------------------
# Cold start with the controller, monitor windows and a forced offset
# ----------------------------------------------------------------------------
# At N = 24 one run holds the reset, band search, lock, two monitor windows
# of 1,024 REF cycles, then VC is held and the oscillator moved 1 % fast.
# The force comes 3.2 us plus two windows after the reset, so two whole
# windows pass in lock for any lock inside the 3 us of the specification,
# and the run ends 0.25 us later (the flag comes within 0.1 us). The
# monitor reading (register LAST_COUNT) is read on reg_rdata. At N = 20 and
# 26 the run ends 3.4 us after the reset, past the 3 us of the
# specification, and has no monitor or force. The divide ratio is the
# oscillator model's own: NSEL leaves the controller but acts only on the
# divider. DIV edges are kept from 2 us, before the loop closes, to 4.5 us
# or 20 ns before the end of the run.

namespace eval model {
    variable coldReset  20e-9
    variable shortStop  3.4e-6
    variable errorAt    3.36e-6
    variable errorCycles 8
}

proc model::value_at {trace prefix count time} {
    set times [dict get $trace time]
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "no trace sample at [format %.6g $time] s"
    }
    set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set value 0
    for {set bit 0} {$bit < $count} {incr bit} {
        if {[lindex [dict get $trace $prefix$bit] $index] > $level} {
            incr value [expr {1 << $bit}]
        }
    }
    return $value
}

# Spread of the REF-to-DIV offset over the last cycles before a time, from
# offset pairs {time offset}
proc model::lock_error {pairs at cycles} {
    set values {}
    foreach pair $pairs {
        if {[lindex $pair 0] < $at} {
            lappend values [lindex $pair 1]
        }
    }
    if {[llength $values] < $cycles} {
        error "[llength $values] offsets before [format %.4g $at] s, fewer than $cycles"
    }
    return [measure::spread [lrange $values end-[expr {$cycles - 1}] end]]
}

# Returns a dictionary: lock, settle and lock_error (s), band, and at N = 24
# the monitor error, flags in lock and windows to the flag
proc model::cold_start {fits ratio} {
    variable fref
    variable tolerance
    variable coldReset
    variable shortStop
    variable errorAt
    variable errorCycles
    set full [expr {$ratio == $design::ratio}]
    set tag "cold start N = $ratio"
    set period [expr {1.0 / $fref}]
    set window [expr {1024 * $period}]
    set reset $coldReset
    set force [expr {$reset + 3.2e-6 + 2 * $window}]
    set stop [expr {$full ? $force + 0.25e-6 : $reset + $shortStop}]
    # The edge list needs a DIV rise after its window, so it ends before the run
    set keep [expr {min(4.5e-6, $stop - 20e-9)}]
    set first 2e-9
    set count [expr {int(($stop - $first) * $fref)}]

    # Offset that moves the oscillator 1 % at the lock point of the band the
    # search will choose, from the gain of its curve there
    lassign [lock_point $fits $ratio] band vc
    set params [dict create fits $fits name cold_start_n$ratio ratio $ratio stop $stop \
        ref [reference $first $count] cosim 1 reset $reset vc0 0 vi0 0 vp0 0 \
        grid 1e-9 edges [list 2.0e-6 $keep]]
    if {$full} {
        set offset [expr {log(1.01) / [design::gain [dict get $fits f_table $band] $vc]}]
        dict set params address 9
        dict set params rdata 1
        dict set params freeze [list $force $offset]
    }
    set result [run $params]
    set trace [dict get $result trace]
    set times [dict get $trace time]
    set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
    foreach line {en cal_done loop_en lock} {
        if {[catch {first_rise $times [dict get $trace $line] $level $reset} at]} {
            set at {}
            puts "$tag: [string toupper $line] never rises"
        } else {
            puts [format "%s: %-8s rises at %.4f us" $tag [string toupper $line] [expr {$at * 1e6}]]
        }
        set rise($line) $at
    }
    if {![catch {first_rise $times [dict get $trace cal_fail] $level $reset} at]} {
        puts [format "%s: CAL_FAIL rises at %.4f us" $tag [expr {$at * 1e6}]]
    }
    if {$rise(loop_en) eq {}} {
        error "the cold start at N = $ratio never closed the loop"
    }

    # A flag at the force or a lock timeout opens the loop for a new search,
    # so the band is read before LOOP_EN first falls, and the offsets end there
    set readAt [expr {($full ? $force : $stop) - 10e-9}]
    set negated [lmap value [dict get $trace loop_en] {expr {-$value}}]
    if {![catch {first_rise $times $negated [expr {-$level}] $rise(loop_en)} opened]} {
        puts [format "%s: LOOP_EN falls at %.4f us" $tag [expr {$opened * 1e6}]]
        set keep [expr {min($keep, $opened)}]
        set readAt [expr {min($readAt, $opened - 10e-9)}]
    }
    set searched [value_at $trace band 4 $readAt]
    puts "$tag: band $searched at [format %.3f [expr {$readAt * 1e6}]] us, band $band expected from the table"

    # Lock and settling
    set kept {}
    foreach t [dict get $result ref] {
        if {$t < $keep - $period} {
            lappend kept $t
        }
    }
    set pairs [offsets $kept [dict get $result div] $period [expr {$rise(loop_en) + 2.0 * $period}]]
    if {[catch {settle_time $pairs $tolerance} settled]} {
        puts [format "%s: not settled within 1 ps by %.2f us (%s)" $tag [expr {$keep * 1e6}] $settled]
        set settle [expr {$keep - $reset}]
    } else {
        lassign $settled at final
        set settle [expr {$at - $reset}]
        puts [format "%s: settled at %.4f us with DIV leading by %.2f ps" $tag \
            [expr {$at * 1e6}] [expr {$final * 1e12}]]
    }
    set spread [lock_error $pairs [expr {$reset + $errorAt}] $errorCycles]
    puts [format "%s: offset spread %.3f ps over the %d cycles before %.2f us" $tag \
        [expr {$spread * 1e12}] $errorCycles [expr {($reset + $errorAt) * 1e6}]]
    set outcome [dict create lock [expr {$stop - $reset}] settle $settle lock_error $spread band $searched]
    if {$rise(lock) eq {} || $rise(lock) > ($full ? $force : $stop)} {
        puts "$tag: no lock flag before [format %.3f [expr {($full ? $force : $stop) * 1e6}]] us"
        return [dict merge $outcome [dict create error 1024 flags 1 windows 3]]
    }
    dict set outcome lock [expr {$rise(lock) - $reset}]
    if {!$full} {
        return $outcome
    }

    # Monitor windows in lock
    set error 0
    foreach k {1 2} {
        set reading [value_at $trace rd 12 [expr {$rise(lock) + $k * $window + 8 * $period}]]
        puts "monitor window $k: $reading counts"
        set error [expr {max($error, abs($reading - 1024))}]
    }
    set flags 0
    if {![catch {first_rise $times [dict get $trace lol] $level $rise(lock)} at] && $at < $force} {
        set flags 1
        puts [format "monitor: LOL raised in lock at %.4f us" [expr {$at * 1e6}]]
    }

    # Forced offset
    if {[catch {first_rise $times [dict get $trace lol] $level $force} at]} {
        puts [format "forced 1 %% offset: no LOL within %.2f us" [expr {($stop - $force) * 1e6}]]
        set windows 3
    } else {
        set windows [expr {int(ceil(($at - $force) / $window))}]
        puts [format "forced 1 %% offset (VC held, %+.2f mV): LOL after %.1f ns" \
            [expr {$offset * 1e3}] [expr {($at - $force) * 1e9}]]
    }
    return [dict merge $outcome [dict create error $error flags $flags windows $windows]]
}

# ----------------------------------------------------------------------------
# Slow start: band one step slow, first DIV 0.3 ns after REF
# ----------------------------------------------------------------------------
# One band below the band that the co-simulated search chose. The controls
# are fixed, so the run shows the analog loop's own pull-in from the case
# that the band search's fast-side choice must survive.

proc model::slow_start {fits searched} {
    variable fref
    variable ratio
    variable tolerance
    if {$searched == 0} {
        error "the search ended on band 0, so no band lies one step slow"
    }
    set band [expr {$searched - 1}]
    set vmid [dict get $fits v_mid]
    set first 10e-9
    set stop 1.5e-6
    set count [expr {int(($stop - $first) * $fref)}]
    set release [release_for $fits $ratio [expr {$first + 0.3e-9}]]
    set result [run [dict create fits $fits name slow_start ratio $ratio stop $stop band $band \
        release $release ref [reference $first $count] vc0 $vmid vi0 $vmid]]
    set pairs [offsets [dict get $result ref] [dict get $result div] [expr {1.0 / $fref}] $first]
    puts [format "slow start: band %d, first offset %.1f ps" $band [expr {[lindex $pairs 0 1] * 1e12}]]
    if {[catch {settle_time $pairs $tolerance} settled]} {
        puts "slow start: not settled within 1 ps by the end of the run ($settled)"
        return [list 0 [expr {$stop - $first}]]
    }
    lassign $settled at final
    set vc [design::control_for [dict get $fits f_table $band] [design::vco_frequency $ratio]]
    set expected [design::lock_offset $fits $vc]
    puts [format "slow start: settled at %.4f us, DIV leading by %.2f ps against %.2f ps expected" \
        [expr {$at * 1e6}] [expr {$final * 1e12}] [expr {$expected * 1e12}]]
    set ok [expr {abs($final - $expected) < 20e-12}]
    return [list $ok [expr {$at - $first}]]
}

# ----------------------------------------------------------------------------
# Noise budget at N = 24
# ----------------------------------------------------------------------------
# The sources are measured on transistors at the model's lock point, with
# the detector gain of the fits; the Python budget shapes them with the step
# response of the same point and prints the jitter estimate, each source's
# share and the ring's FOM.

proc model::write_step {folder response ratio} {
    variable fref
    set out [open [file join $folder loop_step.csv] w]
    puts $out "# loop_step.csv   REF-to-DIV step response of the loop model"
    puts $out "# fref_hz = $fref"
    puts $out "# ratio = $ratio"
    puts $out "k,step"
    set k 0
    foreach value $response {
        puts $out "$k,$value"
        incr k
    }
    close $out
}

proc model::noise_sources {fits band} {
    variable ratio
    lassign [lock_point $fits $ratio $band] band vc
    return [noise::sources $band $vc [dict get $fits kpd]]
}

proc model::noise_budget {folder response} {
    variable root
    variable ratio
    write_step $folder $response $ratio
    set script [file join $root model noise_budget.py]
    if {[catch {exec python3 $script $folder 2>@1} text]} {
        error "the noise budget failed: $text"
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            run::figure $name $value %s
            dict set figures $name $value
        } else {
            puts $line
        }
    }
    foreach name {jitter_rms_ps fom_dbc_hz l_1mhz_dbc_hz} {
        if {![dict exists $figures $name]} {
            error "the noise budget printed no $name"
        }
    }
    puts "noise budget written to [file join $folder budget.csv]"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# The cold starts and the bandwidth runs at N = 20 and 26 need nothing but
# the fits, so they run side by side in up to count slots, the cold start at
# N = 24 first as the longest. The noise sources and the step response at
# N = 24 are taken at the band that the cold start's search chose, because a
# band within 0.1 % of the target at V_MID is told apart by the count
# window, not by the table. The slow start needs the same band, and the
# budget the step response, so both follow.
proc model::bench {fits count} {
    variable ratio
    set tasks {}
    foreach other [concat $ratio [lsearch -all -inline -not $design::ratios $ratio]] {
        lappend tasks cold_start_n$other [list model::cold_start $fits $other]
    }
    foreach other $design::ratios {
        if {$other != $ratio} {
            lappend tasks bandwidth_n$other [list model::bandwidth_at $fits $other]
        }
    }
    set first [run::together $count $tasks]
    foreach other $design::ratios {
        set cold($other) [run::take $first cold_start_n$other]
    }
    set band [dict get $cold($ratio) band]
    set second [run::together $count [list \
        noise             [list model::noise_sources $fits $band] \
        bandwidth_n$ratio [list model::bandwidth_at $fits $ratio $band]]]

    set widest {}
    foreach other $design::ratios {
        set runs [expr {$other == $ratio ? $second : $first}]
        lassign [run::take $runs bandwidth_n$other] bandwidth response
        if {$other == $ratio} {
            set stepResponse $response
        }
        run::figure bandwidth_mhz_n$other [expr {$bandwidth / 1e6}] %.3f
        if {$widest eq {} || $bandwidth > $widest} {
            set widest $bandwidth
        }
    }
    run::figure bandwidth_mhz [expr {$widest / 1e6}] %.3f

    # Cold starts: the locked rows take the largest over N
    foreach name {lock settle lock_error} {
        set largest($name) {}
    }
    foreach other $design::ratios {
        foreach name {lock settle lock_error} {
            set value [dict get $cold($other) $name]
            if {$largest($name) eq {} || $value > $largest($name)} {
                set largest($name) $value
            }
        }
        run::figure lock_time_us_n$other [expr {[dict get $cold($other) lock] * 1e6}] %.4f
        run::figure settle_time_us_n$other [expr {[dict get $cold($other) settle] * 1e6}] %.4f
        run::figure lock_error_ps_n$other [expr {[dict get $cold($other) lock_error] * 1e12}] %.3f
        run::figure cold_start_band_n$other [dict get $cold($other) band] %d
    }
    run::figure lock_time_us [expr {$largest(lock) * 1e6}] %.4f
    run::figure settle_time_us [expr {$largest(settle) * 1e6}] %.4f
    run::figure lock_error_ps [expr {$largest(lock_error) * 1e12}] %.3f
    run::figure cold_start_band $band %d
    run::figure monitor_error [dict get $cold($ratio) error] %d
    run::figure monitor_flags [dict get $cold($ratio) flags] %d
    run::figure lol_windows [dict get $cold($ratio) windows] %d

    # LKW margin, band one step fast of the table's search at each N. A band
    # that cannot reach the target has no lock point, so the figure is left
    # out and its row fails as not measured.
    if {[catch {design::lkw_margin_min $fits} found]} {
        puts "LKW margin: no lock point one band fast of the search: [lindex [split $found \n] 0]"
    } else {
        lassign $found least each
        foreach entry $each {
            lassign $entry other fast margin
            puts [format "LKW margin N = %d: band %2d, LKW ends %.1f ps after DIV, %.1f ps over the lock offset" \
                $other $fast [expr {[dict get $fits lkw_end] / [design::vco_frequency $other] * 1e12}] \
                [expr {$margin * 1e12}]]
            run::figure lkw_margin_ps_n$other [expr {$margin * 1e12}] %.1f
        }
        run::figure lkw_margin_min_ps [expr {$least * 1e12}] %.1f
    }

    lassign [slow_start $fits $band] ok settle
    run::figure slow_start_ok $ok %d
    run::figure slow_start_settle_us [expr {$settle * 1e6}] %.4f

    noise_budget [run::take $second noise] $stepResponse
}
