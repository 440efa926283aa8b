# ============================================================================
# op.tcl   operating-point verdict from an ngspice log
# ============================================================================

namespace eval op {}

# Verdict on a run whose transient starts from the operating point
# Returns a dictionary: converged (0 or 1) and, when it converged, the
# levels printed as NAME0 = value for every name given. A log that never
# reached the closing echo is an error, not a failed operating point.
proc op::verdict {text names} {
    if {![regexp {TERLOK_END} $text]} {
        error "the run never reached the end of its control block"
    }
    set result [dict create converged 1]
    foreach pattern {
        {(?m)^.*Transient op failed.*$}
        {(?m)^.*operating point could not be simulated.*$}
        {(?m)^.*Timestep too small.*$}
        {(?m)^.*simulation\(s\) aborted.*$}
        {(?m)^\s*doAnalyses:.*$}
    } {
        if {[regexp $pattern $text line]} {
            dict set result converged 0
            dict set result reason [string trim $line]
            return $result
        }
    }
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*${name}0\\s*=\\s*(\\S+)" $text]
        if {[llength $found] != 2} {
            error "the log holds ${name}0 [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "${name}0 is not a number: $value"
        }
        dict set result $name $value
    }
    return $result
}

# Idle state of the switch controls while LOOP_EN is low
# S_R must sit within 10 % of VDD, S_P and S_I within 10 % of ground, and
# the precharge must hold VP within 1 mV of V_RST.
proc op::idle {levels vdd} {
    if {$vdd <= 0} {
        error "VDD of $vdd V"
    }
    foreach name {s_r s_p s_i vp v_rst} {
        if {![dict exists $levels $name]} {
            error "no level for $name"
        }
    }
    dict with levels {
        return [expr {$s_r >= 0.9 * $vdd && $s_p <= 0.1 * $vdd && $s_i <= 0.1 * $vdd
            && abs($vp - $v_rst) <= 1e-3}]
    }
}
