# ============================================================================
# noise_budget.test.tcl   known answers of the Python noise budget
# ============================================================================

namespace eval budget {
    variable script [file join $check::root model noise_budget.py]
    variable pi     [expr {acos(-1.0)}]
    variable fref   250e6
    variable f0     6e9
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        noise_budget_test_[pid]]
    # Si(pi), for the integral of sin(u)^2 / u^2 from 0 to pi/2
    variable si_pi  1.8519370519824663
}

# ----------------------------------------------------------------------------
# Synthetic source folders
# ----------------------------------------------------------------------------
# S_i = white + flicker / f at every phase; the ISF is +isf on phases below
# the split and -isf above it (a split of 1 gives a flat ISF).

proc budget::options {args} {
    return [dict merge [dict create isf 1e3 split 1.0 kicks 24 phases 8 white 1e-23 flicker 0.0 \
        gs 0.0 supply 0.0 sigma 0.0 step deadbeat power 1e-3 drop {} garble {} psd {}] $args]
}

proc budget::write {name args} {
    variable scratch
    variable fref
    variable f0
    set o [options {*}$args]
    set folder [file join $scratch $name]
    file mkdir $folder
    set frequencies {}
    for {set i 0} {$i <= 60} {incr i} {
        lappend frequencies [expr {1e3 * 10 ** ($i / 10.0)}]
    }

    set text "# node = ring1\n# period_s = [expr {1.0 / $f0}]\n# stages = 3\n# charge_c = 1e-16\n"
    append text "phase,isf_s_per_c\n"
    for {set k 0} {$k < [dict get $o kicks]} {incr k} {
        set phase [expr {double($k) / [dict get $o kicks]}]
        set sign [expr {$phase < [dict get $o split] ? 1.0 : -1.0}]
        append text "$phase,[expr {$sign * [dict get $o isf]}]\n"
    }
    set files(isf.csv) $text

    set text "phase,freq_hz,s_i_a2_per_hz\n"
    for {set k 0} {$k < [dict get $o phases]} {incr k} {
        foreach f $frequencies {
            set s [expr {[dict get $o white] + [dict get $o flicker] / $f}]
            if {$k == 3 && [dict get $o psd] ne {}} {
                set s [dict get $o psd]
            }
            append text "[expr {double($k) / [dict get $o phases]}],$f,$s\n"
        }
    }
    set files(ring_noise.csv) $text

    set text "# gs_per_v = [dict get $o gs]\nfreq_hz,s_v_v2_per_hz\n"
    foreach f $frequencies {
        append text "$f,[dict get $o supply]\n"
    }
    set files(supply_noise.csv) $text

    set sigma [dict get $o sigma]
    set files(detector_noise.csv) "# sigma_t_s = $sigma\n# kpd_v_per_s = 1e9\n# part_ktc = [expr {0.6 * $sigma}]\n# part_ota = [expr {0.8 * $sigma}]\n"
    set files(oscillator.csv) "# f0_hz = $f0\n# ring_power_w = [dict get $o power]\n# band = 10\n# vc_v = 0.29\n# corner = synthetic\n"

    set step [dict get $o step]
    if {$step eq "deadbeat"} {
        set step [concat 0.0 [lrepeat 40 1.0]]
    } elseif {$step eq "allpass"} {
        set step [lrepeat 40 1.0]
    }
    set text "# fref_hz = $fref\n# ratio = 24\nk,step\n"
    set k 0
    foreach value $step {
        append text "$k,$value\n"
        incr k
    }
    set files(loop_step.csv) $text

    foreach file [array names files] {
        if {$file in [dict get $o drop]} continue
        set text $files($file)
        foreach {pattern replacement} [dict get $o garble] {
            if {[string match $pattern $file]} {
                set text [string map $replacement $text]
            }
        }
        set out [open [file join $folder $file] w]
        puts -nonewline $out $text
        close $out
    }
    return $folder
}

# Figures of one run as a dictionary
proc budget::run {folder} {
    variable script
    set text [exec python3 $script $folder]
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set figures $name $value
    }
    return $figures
}

# Random walk of white dx/dt noise S through the deadbeat loop, 1 - z^-1
proc budget::deadbeat_ps {s} {
    variable pi
    variable fref
    variable si_pi
    set u1 [expr {$pi * 1e4 / $fref}]
    return [expr {1e12 * sqrt($s / ($pi * $fref) * ($si_pi - 2.0 / $pi - $u1))}]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

set ring [expr {3 * 1e3 ** 2 * 1e-23}]
check::near "white ring noise through a deadbeat loop" {
    dict get [budget::run [budget::write white]] jitter_ring_white_ps
} [budget::deadbeat_ps $ring] [expr {0.01 * [budget::deadbeat_ps $ring]}]
check::near "white ring noise alone makes the whole figure" {
    dict get [budget::run [budget::write white]] jitter_rms_ps
} [budget::deadbeat_ps $ring] [expr {0.01 * [budget::deadbeat_ps $ring]}]
check::near "free-running L(1 MHz) of white ring noise" {
    dict get [budget::run [budget::write white]] l_1mhz_dbc_hz
} [expr {10 * log10(($budget::f0 / 1e6) ** 2 * $ring / 2.0)}] 0.05
check::near "FOM at 1 mW and 4 mW" {
    lmap power {1e-3 4e-3} {dict get [budget::run [budget::write fom$power power $power]] fom_dbc_hz}
} [lmap add {0.0 6.0206} {expr {10 * log10(($budget::f0 / 1e6) ** 2 * $ring / 2.0) - 20 * log10(6000) + $add}}] 0.05

set supply [expr {5.0 ** 2 * 4e-18}]
check::near "VRING noise through G_s and a deadbeat loop" {
    dict get [budget::run [budget::write supply white 0 gs 5.0 supply 4e-18]] jitter_supply_ps
} [budget::deadbeat_ps $supply] [expr {0.01 * [budget::deadbeat_ps $supply]}]

check::near "an all-pass loop passes the detector's sigma_t" {
    dict get [budget::run [budget::write allpass white 0 sigma 1e-12 step allpass]] jitter_rms_ps
} [expr {sqrt(1.0 - 2e4 / $budget::fref)}] 0.005
check::near "the detector's parts split its jitter" {
    set f [budget::run [budget::write allpass white 0 sigma 1e-12 step allpass]]
    list [dict get $f jitter_detector_ktc_ps] [dict get $f jitter_detector_ota_ps]
} {0.6 0.8} 0.005
check::near "an all-pass loop removes the ring's noise" {
    dict get [budget::run [budget::write allpass_ring sigma 1e-12 step allpass]] share_ring_white_pct
} 0.0 0.01

# Flicker: 1/f at every phase, white floor from the top of the spectrum.
# The ISF is interpolated linearly between kicks, so with 24 kicks the two
# intervals where it changes sign carry mean(ISF+) = 11.5/24 and mean(ISF^2)
# = (22 + 2/3)/24 of its full value.
set flicker [expr {3 * 1e3 ** 2 * 1e-17 / 1e6}]
check::near "flicker with a flat ISF, L(1 MHz)" {
    dict get [budget::run [budget::write flat_flicker white 0 flicker 1e-17]] l_1mhz_dbc_hz
} [expr {10 * log10(($budget::f0 / 1e6) ** 2 * $flicker / 2.0)}] 0.05
check::near "flicker with an ISF of either sign adds its halves, L(1 MHz)" {
    dict get [budget::run [budget::write split_flicker white 0 flicker 1e-17 split 0.5]] l_1mhz_dbc_hz
} [expr {10 * log10(($budget::f0 / 1e6) ** 2 * $flicker
    * (2 * (11.5 / 24) ** 2 * (1 - 1e-3) + (22 + 2 / 3.0) / 24 * 1e-3) / 2.0)}] 0.05

# Shares of two unequal sources in both orders
set ringPs [budget::deadbeat_ps $ring]
foreach {label sigma ringShare} [list "ring larger" [expr {$ringPs / sqrt(3.0) * 1e-12}] 75.0 \
                                     "detector larger" [expr {$ringPs * sqrt(3.0) * 1e-12}] 25.0] {
    check::near "shares with the $label" {
        set f [budget::run [budget::write shares sigma $sigma]]
        list [dict get $f share_ring_white_pct] [dict get $f share_detector_pct]
    } [list $ringShare [expr {100.0 - $ringShare}]] 0.5
}

check::true "budget.csv holds every source, the total and the free-running ring" {
    [budget::run [budget::write csv]] ne {} &&
    [llength [split [lindex [split [string trim [exec grep ^freq_hz [file join $budget::scratch csv budget.csv]]] \n] 0] ,]] == 7
}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

check::fails "a missing file" {budget::run [budget::write no_supply drop supply_noise.csv]} "*supply_noise.csv*"
check::fails "a missing metadata key" {
    budget::run [budget::write no_gs garble {supply* {{# gs_per_v = 0.0} {}}}]
} "*gs_per_v*"
check::fails "a garbled line" {
    budget::run [budget::write garbled garble {isf.csv {0.5, 0.5,x}}]
} "*not a number*"
check::fails "a NaN PSD" {budget::run [budget::write nan psd nan]} "*not finite*"
check::fails "a negative PSD" {budget::run [budget::write negative psd -1e-23]} "*negative PSD*"
check::fails "fewer than 20 kicks" {budget::run [budget::write few_kicks kicks 19]} "*fewer than 20*"
check::fails "fewer than 8 phases" {budget::run [budget::write few_phases phases 7]} "*fewer than 8*"
check::fails "a step response of the wrong sign" {
    budget::run [budget::write wrong_sign step [lrepeat 40 -1.0]]
} "*settles at -1.000*"
check::fails "a step response twice too large" {
    budget::run [budget::write twice step [lrepeat 40 2.0]]
} "*settles at 2.000*"

file delete -force $budget::scratch
