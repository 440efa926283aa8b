# ============================================================================
# pd.tcl   detector transfer over lead and lag
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib run.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set tRef      4e-9
set tVco      [expr {1.0 / 6e9}]
set edge      18e-12
set tDiv      3e-9
set divHigh   0.33e-9
set gap       20e-12
set spOn      [expr {$tDiv + 8 * $tVco}]
set spOff     [expr {$spOn + 3 * $tVco}]
set srOn      [expr {$spOff + $gap}]
set srOff     [expr {$tDiv + $tRef - 1e-9}]
set siOn      [expr {$spOff + $gap}]
set tolerance 0.05

# Offsets of the REF rising edge after DIV, in ps. The negative ones bring
# REF first; from 1500 ps on S_P closes the window.
set offsets   {-300 -100 -20 10 50 100 150 200 250 300 350 400 450 500 550 600 700 800 1500 2600}
set seedLow   100
set seedHigh  400

# ----------------------------------------------------------------------------
# One run per offset
# ----------------------------------------------------------------------------
proc seconds {value} {
    return [format %.6g $value]
}

set rows {}
foreach offset $offsets {
    set tEdge [expr {$tDiv + $offset * 1e-12}]
    set delay [expr {fmod($tEdge, $tRef)}]
    if {$delay < 0} {
        set delay [expr {$delay + $tRef}]
    }
    set keys [dict create \
        TDIV     [seconds $tDiv] \
        EDGE     [seconds $edge] \
        DIVHIGH  [seconds $divHigh] \
        TREF     [seconds $tRef] \
        REFDELAY [seconds $delay] \
        REFHIGH  [seconds [expr {$tRef / 2 - $edge}]] \
        SR1OFF   [seconds [expr {$tDiv - 1e-9}]] \
        SR1OFFE  [seconds [expr {$tDiv - 1e-9 + $edge}]] \
        SR2ON    [seconds $srOn] \
        SR2ONE   [seconds [expr {$srOn + $edge}]] \
        SR2OFF   [seconds $srOff] \
        SR2OFFE  [seconds [expr {$srOff + $edge}]] \
        SPON     [seconds $spOn] \
        SPONE    [seconds [expr {$spOn + $edge}]] \
        SPOFF    [seconds $spOff] \
        SPOFFE   [seconds [expr {$spOff + $edge}]] \
        SION     [seconds $siOn] \
        SIONE    [seconds [expr {$siOn + $edge}]] \
        TWINDOW  [seconds [expr {$spOn - 15e-12}]] \
        TSTART   [seconds [expr {$tDiv - 50e-12}]] \
        TRESET   [seconds [expr {$srOff - 10e-12}]] \
        TSHARED  [seconds [expr {$spOff - 10e-12}]] \
        TSTOP    [seconds [expr {$srOff + 0.2e-9}]]]
    set name [string map {- m} "pd_$offset"]
    set log [run::ngspice [run::deck pd.sp $name $keys]]
    set row [dict create offset $offset]
    foreach key {vp_window vrst_window vp_start vrst_start vp_reset vrst_reset vc_shared vp_shared} {
        dict set row $key [run::value $log $key]
    }
    lappend rows $row
}

# ----------------------------------------------------------------------------
# REF first and window closed by S_P
# ----------------------------------------------------------------------------
set late 0.0
set kick 0.0
set residue 0.0
set closed {}
foreach row $rows {
    dict with row {
        set swing [expr {($vp_window - $vrst_window) * 1e3}]
        if {$offset < 0 && abs($swing) > abs($late)} {
            set late $swing
        }
        if {$offset > 1000} {
            lappend closed [expr {$vp_window * 1e3}]
        }
        set step [expr {($vp_start - $vrst_start) * 1e3}]
        if {abs($step) > abs($kick)} {
            set kick $step
        }
        set left [expr {($vp_reset - $vrst_reset) * 1e3}]
        if {abs($left) > abs($residue)} {
            set residue $left
        }
    }
}
if {[llength $closed] == 0} {
    error "no run with the window closed by S_P"
}

# Monotonic transfer
set violations 0
set previous {}
foreach row $rows {
    set value [dict get $row vp_window]
    if {$previous ne {} && $value > $previous + 0.5e-3} {
        incr violations
    }
    set previous $value
}

# ----------------------------------------------------------------------------
# Gain and linear range
# ----------------------------------------------------------------------------
# The gain is the slope of VP after the window against the offset. The linear
# range is the longest run of neighbouring offsets whose local slope stays
# within the tolerance of the gain fitted over that same run.
set points {}
foreach row $rows {
    set offset [dict get $row offset]
    if {$offset >= 50 && $offset <= 800} {
        lappend points [list $offset [expr {[dict get $row vp_window] * 1e3}]]
    }
}

proc fit {points} {
    set n [llength $points]
    if {$n < 2} {
        error "too few points for a fit"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    return [list [expr {-$slope}] $intercept]
}

set seed {}
foreach point $points {
    if {[lindex $point 0] >= $seedLow && [lindex $point 0] <= $seedHigh} {
        lappend seed $point
    }
}
lassign [fit $seed] gain intercept
for {set pass 0} {$pass < 3} {incr pass} {
    set best {}
    set run {}
    for {set index 0} {$index < [llength $points] - 1} {incr index} {
        lassign [lindex $points $index] x0 y0
        lassign [lindex $points [expr {$index + 1}]] x1 y1
        set local [expr {($y0 - $y1) / ($x1 - $x0)}]
        if {abs($local / $gain - 1) <= $tolerance} {
            lappend run $index
            if {[llength $run] > [llength $best]} {
                set best $run
            }
        } else {
            set run {}
        }
    }
    if {[llength $best] == 0} {
        error "no pair of offsets has a slope within [expr {$tolerance * 100}] % of the gain"
    }
    set span [lrange $points [lindex $best 0] [expr {[lindex $best end] + 1}]]
    lassign [fit $span] gain intercept
}
set top [lindex $span 0 1]
set bottom [lindex $span end 1]

# Offset at which the fitted line meets the precharged level
set vStart [expr {[dict get [lindex $rows 0] vp_start] * 1e3}]
set zero [expr {($intercept - $vStart) / $gain}]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
foreach row $rows {
    dict with row {
        puts [format "offset %6d ps  vp %7.2f mV  v_rst %7.2f mV  vc after S_P %7.2f mV" \
            $offset [expr {$vp_window * 1e3}] [expr {$vrst_window * 1e3}] [expr {$vc_shared * 1e3}]]
    }
}
run::figure kpd_mv_per_ps $gain %.4f
run::figure linear_high_mv $top %.1f
run::figure linear_low_mv $bottom %.1f
run::figure linear_range_mv [expr {$top - $bottom}] %.1f
run::figure zero_window_ps $zero %.1f
run::figure vp_late_mv $late %.3f
run::figure vp_closed_mv [tcl::mathfunc::max {*}$closed] %.1f
run::figure release_step_mv $kick %.3f
run::figure residue_mv $residue %.4f
run::figure monotonic_violations $violations %d
run::finish
