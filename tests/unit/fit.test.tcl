# ============================================================================
# fit.test.tcl   known-answer tests of the block-fit measurements
# ============================================================================

source [file join $check::root bench lib fit.tcl]

# ----------------------------------------------------------------------------
# Detector gain and zero offset
# ----------------------------------------------------------------------------
# droop = kpd * (delay - theta0)

proc droops {kpd theta0 delays} {
    lmap delay $delays {list $delay [expr {$kpd * ($delay - $theta0)}]}
}

check::near "detector with a negative zero offset" {fit::detector [droops 0.6e9 -15e-12 {150e-12 250e-12 350e-12 450e-12}]} \
    {0.6e9 -15e-12} 1e-6
check::near "detector with a positive offset, points reversed" {
    fit::detector [lreverse [droops 0.3e9 40e-12 {150e-12 250e-12 350e-12 450e-12}]]
} {0.3e9 40e-12} 1e-6
check::fails "a droop that falls with the delay" {fit::detector [droops -0.6e9 0 {150e-12 250e-12}]} "*does not grow*"
check::fails "a single point" {fit::detector {{1e-10 0.05}}} "*two points*"
check::fails "a garbled point" {fit::detector {{1e-10 0.05} {2e-10 x}}} "*non-number*"
check::fails "points at one delay" {fit::detector {{1e-10 0.05} {1e-10 0.06}}} "*one x*"

# ----------------------------------------------------------------------------
# Filter capacitors from the netlist
# ----------------------------------------------------------------------------

set netlist [file join $check::cases slf_netlist.spice]
check::near "C_P scaled by cscale, from its own subcircuit" {fit::capacitor $netlist terlok_slf CP 1.15} 1.15e-12 1e-20
check::near "C_C with a femto suffix" {fit::capacitor $netlist terlok_slf CC 0.85} 17e-15 1e-22
check::near "C_I as a plain number" {fit::capacitor $netlist terlok_slf CI 1.15} 1.2e-12 1e-20
check::fails "an unknown scale" {fit::capacitor [file join $check::cases slf_garbled.spice] terlok_slf CP 1.0} "*unknown scale*"
check::fails "a capacitor with no value" {fit::capacitor [file join $check::cases slf_garbled.spice] terlok_slf CC 1.0} "*no value*"
check::fails "a missing capacitor" {fit::capacitor $netlist terlok_slf CX 1.0} "*no CX*"
check::fails "a missing netlist" {fit::capacitor [file join $check::cases none.spice] terlok_slf CP 1.0} "*no netlist*"

# ----------------------------------------------------------------------------
# Settling of a first-order rise
# ----------------------------------------------------------------------------

proc rise {tau start stop step final} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {$t < $start ? 0.0 : $final * (1.0 - exp(-($t - $start) / $tau))}]
    }
    return [list $times $values]
}

lassign [rise 8e-9 1e-9 90e-9 0.1e-9 0.55] times values
check::near "time constant of a first-order rise" {lindex [fit::settling $times $values 1e-9 [expr {1.0 - exp(-1.0)}] 8e-9] 1} \
    8e-9 0.1e-9
check::near "settled level of the rise" {lindex [fit::settling $times $values 1e-9 0.5 8e-9] 0} 0.55 1e-3
lassign [rise 16e-9 1e-9 90e-9 0.1e-9 0.55] times slow
check::true "a rise twice as slow is told apart" {
    [lindex [fit::settling $times $slow 1e-9 [expr {1.0 - exp(-1.0)}] 8e-9] 1] > 1.8 * 8e-9
}
check::fails "a flat trace" {fit::settling {0 1 2 3} {0.5 0.5 0.5 0.5} 0 0.5 1} "*moves by only*"
check::fails "a start inside the tail" {fit::settling $times $values 85e-9 0.5 8e-9} "*tail*"
check::fails "a garbled trace" {fit::settling {0 1 2 3} {0 x 1 1} 0 0.5 1} "*non-number*"

# ----------------------------------------------------------------------------
# Repeated breakpoint samples
# ----------------------------------------------------------------------------

check::equal "a repeated time is dropped in every column" \
    {fit::distinct {{0 1e-12 1e-12 2e-12} {0.1 0.2 0.25 0.3} {5 6 7 8}}} {{0 1e-12 2e-12} {0.1 0.2 0.3} {5 6 8}}
check::equal "increasing times are kept" {fit::distinct {{0 1 2} {3 4 5}}} {{0 1 2} {3 4 5}}
check::equal "a time going back is dropped" {fit::distinct {{0 2 1 3} {a b c d}}} {{0 2 3} {a b d}}

# ----------------------------------------------------------------------------
# Rise time to a given final level
# ----------------------------------------------------------------------------

lassign [rise 14e-9 1e-9 30e-9 0.02e-9 0.55] times values
check::near "time constant against a given final level" \
    {fit::rise_time $times $values 1e-9 [expr {1.0 - exp(-1.0)}] 0.55} 14e-9 0.05e-9
check::near "half of the move against a final level 10 % high" \
    {fit::rise_time $times $values 1e-9 0.5 0.605} [expr {-14e-9 * log(1.0 - 0.5 * 0.605 / 0.55)}] 0.05e-9
check::true "a final level twice as high needs a longer time" {
    [fit::rise_time $times $values 1e-9 0.3 1.1] > 1.5 * [fit::rise_time $times $values 1e-9 0.3 0.55]
}
lassign [rise 14e-9 1e-9 30e-9 0.02e-9 -0.4] times falling
check::near "a falling trace" {fit::rise_time $times $falling 1e-9 [expr {1.0 - exp(-1.0)}] -0.4} 14e-9 0.05e-9
check::fails "a level that the run never reaches" {fit::rise_time $times $values 1e-9 0.99 0.55} "*never reaches*"
check::fails "a final level at the start level" {fit::rise_time $times $values 1e-9 0.5 0.0} "*moves by only*"
check::fails "a start after the trace" {fit::rise_time $times $values 40e-9 0.5 0.55} "*outside the trace*"
check::fails "a garbled trace" {fit::rise_time {0 1 2 3} {0 x 1 1} 0 0.5 1} "*non-number*"
check::fails "a garbled final level" {fit::rise_time $times $values 1e-9 0.5 high} "*non-number*"

# ----------------------------------------------------------------------------
# Windows of the band sweep
# ----------------------------------------------------------------------------

set probes {{0 0.25 4e9} {8 0.36 6e9} {15 0.47 9e9}}
set settings [fit::windows $probes {0.25 0.36 0.47} 3.0]
proc window_of {settings band vc} {
    foreach setting $settings {
        if {[lindex $setting 0] == $band && [lindex $setting 1] == $vc} {
            return [lindex $setting 2]
        }
    }
    error "no setting for band $band at $vc V"
}
check::equal "every band at every control" {llength $settings} 48
check::near "a slow band takes the slowest probe" {window_of $settings 5 0.47} [expr {3.0 / (0.95 * 4e9)}] 1e-15
check::near "band 9 at the middle control takes the middle probe" {window_of $settings 9 0.36} [expr {3.0 / (0.95 * 6e9)}] 1e-15
check::near "band 9 at the low control stays on the slowest probe" {window_of $settings 9 0.25} [expr {3.0 / (0.95 * 4e9)}] 1e-15
check::near "the top setting takes the fastest probe" {window_of $settings 15 0.47} [expr {3.0 / (0.95 * 9e9)}] 1e-15
check::equal "the probes in reverse order give the same windows" \
    {fit::windows [lreverse $probes] {0.25 0.36 0.47} 3.0} $settings
check::near "twice the periods, twice the window" {window_of [fit::windows $probes {0.25 0.36 0.47} 6.0] 9 0.36} \
    [expr {6.0 / (0.95 * 6e9)}] 1e-15
check::fails "no probe under band 0" {fit::windows {{8 0.36 6e9}} {0.25 0.36 0.47} 3.0} "*no probe lies*"
check::fails "a garbled probe" {fit::windows {{0 0.25 fast}} {0.25 0.36 0.47} 3.0} "*non-number*"
check::fails "a probe without its frequency" {fit::windows {{0 0.25}} {0.25 0.36 0.47} 3.0} "*not {band vc frequency}*"
check::fails "a negative probe frequency" {fit::windows {{0 0.25 -4e9}} {0.25 0.36 0.47} 3.0} "*not positive*"
check::fails "no probe at all" {fit::windows {} {0.25 0.36 0.47} 3.0} "*no probe results*"

# ----------------------------------------------------------------------------
# Load on VC from the charge of a step
# ----------------------------------------------------------------------------
# A source that gives 1 uA for 1 ns around a 0.1 V step has charged 10 fF;
# ngspice counts a current that leaves the source as negative.

set times {0 1e-9 1.2e-9 2.2e-9 3e-9}
set current {0 0 -1e-6 -1e-6 0}
check::near "10 fF from 1 fC over 0.1 V" {fit::charge_load {0 1e-9 2e-9} {-1e-6 -1e-6 -1e-6} 0 1e-9 0.1} 10e-15 1e-20
check::near "a step down takes the charge back" {fit::charge_load {0 1e-9 2e-9} {1e-6 1e-6 1e-6} 0 1e-9 -0.1} 10e-15 1e-20
check::near "charge between two edges of a pulse" {fit::charge_load $times $current 0.5e-9 2.7e-9 0.05} 28.875e-15 1e-20
check::fails "a current of the wrong sign" {fit::charge_load {0 1e-9} {1e-6 1e-6} 0 1e-9 0.1} "*not a positive load*"
check::fails "no step" {fit::charge_load {0 1e-9} {-1e-6 -1e-6} 0 1e-9 0} "*non-zero*"
check::fails "a garbled current" {fit::charge_load {0 1e-9} {-1e-6 x} 0 1e-9 0.1} "*non-number*"
check::fails "a window outside the trace" {fit::charge_load {0 1e-9} {-1e-6 -1e-6} 0 2e-9 0.1} "*outside*"

# ----------------------------------------------------------------------------
# Divider and switch timing
# ----------------------------------------------------------------------------
# Edges are linear ramps of 10 ps centred on their times, so each crossing
# of half the supply lies exactly on its edge.

proc ramps {times edges} {
    set values {}
    foreach t $times {
        set level 0.0
        foreach {up down} $edges {
            set on [expr {min(1.0, max(0.0, ($t - $up) / 10e-12 + 0.5))}]
            set off [expr {min(1.0, max(0.0, ($t - $down) / 10e-12 + 0.5))}]
            set level [expr {max($level, $on - $off)}]
        }
        lappend values [expr {0.7 * $level}]
    }
    return $values
}

proc switch_case {{divided 24}} {
    set ratio 24
    set period [expr {1.0 / 6e9}]
    set release [expr {16 * $period}]
    set div1 [expr {$release + 7.4 * $period}]
    set div2 [expr {$div1 + $ratio * $period}]
    set spRise [expr {$div1 + 1357e-12}]
    set spFall [expr {$spRise + 503e-12}]
    set siRise [expr {$spFall + 18e-12}]
    set stop [expr {$div2 + 16 * $period}]
    set times {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 1e-12}]} {
        lappend times $t
    }
    set far [expr {$stop + 1e-9}]
    set ck {}
    for {set k -20} {$k < 80} {incr k} {
        set rise [expr {$div1 - 0.38 * $period + $k * $period}]
        lappend ck $rise [expr {$rise + $period / 2}]
    }
    set next [expr {$div1 + $divided * $period}]
    set div [list $div1 [expr {$div1 + 2.06 * $period}] $next [expr {$next + 2.06 * $period}]]
    set tce [list [expr {$div1 - 5.9 * $period}] $div1 [expr {$div2 - 5.9 * $period}] $div2]
    set sp [list $spRise $spFall [expr {$spRise + $ratio * $period}] [expr {$spFall + $ratio * $period}]]
    set si [list -1e-9 [expr {$spRise - 18e-12}] $siRise [expr {$siRise + 3460e-12}] \
        [expr {$siRise + $ratio * $period}] $far]
    set sr [list -1e-9 [expr {$div1 - 5.8 * $period}] [expr {$spFall + 27e-12}] [expr {$div2 - 5.8 * $period}] \
        [expr {$spFall + 27e-12 + $ratio * $period}] $far]
    set lkw [list $div1 [expr {$div1 + 5.02 * $period}] $div2 [expr {$div2 + 5.02 * $period}]]
    set columns [list $times]
    foreach edges [list $div $tce $sp $si $sr $lkw $ck] {
        lappend columns [ramps $times $edges]
    }
    return [list $columns $release $period]
}

lassign [switch_case] columns release period
set timing [fit::switch_timing $columns $release $period 24 0.35]
check::near "divide ratio" {dict get $timing ratio} 24 1e-6
check::near "latency from the release" {dict get $timing div_latency} 7.4 1e-6
check::near "DIV high time" {dict get $timing div_high} 2.06 1e-6
check::near "TCE lead on the next DIV" {dict get $timing tce_lead} 5.9 1e-6
check::near "S_R release before the next DIV" {dict get $timing sr_lead} 5.8 1e-6
check::near "CK rise before DIV" {dict get $timing ck_lead} 0.38 1e-6
check::near "end of LKW" {dict get $timing lkw_end} 5.02 1e-6
check::near "S_P delay" {dict get $timing sp_delay} 1357e-12 1e-16
check::near "S_P width" {dict get $timing t_prop} 503e-12 1e-16
check::near "S_I width" {dict get $timing t_int} 3460e-12 1e-16
check::near "gap from S_P to S_I" {dict get $timing gap_pi} 18e-12 1e-16
check::near "gap from S_I to S_P" {dict get $timing gap_ip} 18e-12 1e-16
check::near "gap from S_P to S_R" {dict get $timing gap_rp} 27e-12 1e-16
check::fails "a divider that divides by 23" {
    lassign [switch_case 23] columns release period
    fit::switch_timing $columns $release $period 24 0.35
} "*divides by 23.000*"
lassign [switch_case] columns release period
check::true "S_P and S_I swapped give no like timing" {
    [catch {fit::switch_timing [lreplace $columns 3 4 [lindex $columns 4] [lindex $columns 3]] $release $period 24 0.35} r]
    || abs([dict get $r t_prop] - 503e-12) > 10e-12
}
check::fails "a release after the first DIV edge" {
    fit::switch_timing $columns [expr {$release + 10 * $period}] $period 24 0.35
} "*2 needed*"
check::fails "a missing column" {fit::switch_timing [lrange $columns 0 6] $release $period 24 0.35} "*8 columns*"
check::fails "a garbled column" {
    fit::switch_timing [lreplace $columns 1 1 [lreplace [lindex $columns 1] 5 5 x]] $release $period 24 0.35
} "*non-number*"
