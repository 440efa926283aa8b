# ============================================================================
# supply.tcl   ring frequency shift per percent of DC supply
# ============================================================================

set here [file dirname [info script]]
source [file join $here lib run.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib supply.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
# Two runs with the same band schedule, one at VDD and one at 1.01 VDD, each
# from its own operating point. The operating point settles the bias and its
# slow V_REG loop exactly, which a supply step inside one run would leave
# moving for tens of ns. Each band is measured in two windows after its
# settling time. The shift from the second window is the result, and the
# first must agree with it, which shows the ring and regulator had settled.

set bands       {0 5 8 10 15}
set vc          0.36
set raise       1.01
set settleFirst 8e-9
set settleBand  3e-9
set window      2e-9
set periods     4
set driftLimit  0.002
set vdd         $::env(SIGNOFF_VDD)
set raised      [expr {$vdd * $raise}]

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
# A segment is {band start from middle end}, the windows being from middle
# and middle to end.

proc schedule {} {
    global bands settleFirst settleBand window
    set segments {}
    set time 0.0
    set settle $settleFirst
    foreach band $bands {
        set from [expr {$time + $settle}]
        set middle [expr {$from + $window}]
        set end [expr {$middle + $window}]
        lappend segments [list $band $time $from $middle $end]
        set time $end
        set settle $settleBand
    }
    return $segments
}

# BAND drivers at the run's supply, with 20 ps edges
proc band_wave {segments bit level} {
    set points {}
    set last {}
    foreach segment $segments {
        lassign $segment band start
        set value [expr {(($band >> $bit) & 1) * $level}]
        if {$last eq {}} {
            lappend points 0 $value
        } elseif {$value != $last} {
            lappend points [format %.6g $start] $last [format %.6g [expr {$start + 20e-12}]] $value
        }
        set last $value
    }
    lappend points [format %.6g [lindex $segments end 4]] $last
    return [join $points " "]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc window_frequency {rises from to} {
    global periods
    return [supply::frequency [measure::within $rises $from $to] $periods]
}

# One run at one supply: returns a dictionary by band of
# {early late vring vreg}, frequencies in Hz and voltages over the late window
proc level_run {name level segments} {
    global vc
    set waves [file join [run::folder] $name.txt]
    set values [dict create SUPPLY [format %.6g $level] VC $vc WAVES $waves \
        STOP [format %.6g [expr {[lindex $segments end 4] + 20e-12}]]]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set values BAND$bit [band_wave $segments $bit [format %.6g $level]]
    }
    run::shunted supply.sp $name $values
    lassign [run::columns $waves 3] times ck vring vreg

    # A breakpoint can be written twice at the printed precision
    set kept [list {} {} {} {}]
    set last {}
    foreach t $times c $ck v $vring r $vreg {
        if {$last ne {} && $t <= $last} continue
        lset kept 0 end+1 $t
        lset kept 1 end+1 $c
        lset kept 2 end+1 $v
        lset kept 3 end+1 $r
        set last $t
    }
    lassign $kept times ck vring vreg

    set rises [measure::crossings $times $ck [expr {$level / 2.0}] rise]
    set result {}
    foreach segment $segments {
        lassign $segment band start from middle end
        dict set result $band [list \
            [window_frequency $rises $from $middle] \
            [window_frequency $rises $middle $end] \
            [measure::average $times $vring $middle $end] \
            [measure::average $times $vreg $middle $end]]
    }
    return $result
}

set segments [schedule]
set nominal [level_run supply_nominal $vdd $segments]
set high [level_run supply_raised $raised $segments]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# The drift column is the shift of the second window less that of the first.

puts [format "VDD %.5f V and %.5f V, VC %.3f V" $vdd $raised $vc]
puts [format "%-5s %11s %11s %9s %9s %8s %8s %8s %8s %9s" band "f (GHz)" "f raised" \
    "shift" "drift" "VRING" "raised" "V_REG" "raised" "VRING dB"]
set shifts {}
set vringMax 0.0
set vregMax 0.0
foreach band $bands {
    lassign [dict get $nominal $band] early late vring vreg
    lassign [dict get $high $band] earlyHigh lateHigh vringHigh vregHigh
    set shift [supply::shift $vdd $raised $late $lateHigh]
    set drift [supply::settled [supply::shift $vdd $raised $early $earlyHigh] $shift $driftLimit]
    lappend shifts $band $shift
    set moved [expr {$vringHigh - $vring}]
    set vringMax [expr {max($vringMax, abs($moved))}]
    set vregMax [expr {max($vregMax, abs($vregHigh - $vreg))}]
    puts [format "%-5d %11.6f %11.6f %+9.5f %+9.5f %8.5f %8.5f %8.5f %8.5f %9.2f" $band \
        [expr {$late / 1e9}] [expr {$lateHigh / 1e9}] $shift $drift $vring $vringHigh \
        $vreg $vregHigh [expr {20.0 * log10(max(abs($moved), 1e-9) / ($raised - $vdd))}]]
}
lassign [supply::worst $shifts] worstBand worst
puts [format "largest shift %+.5f %%/%% at band %d" $worst $worstBand]

# The row is a one-sided maximum, so a negative shift must not meet it: the
# figure is the magnitude.
run::figure shift_pct_per_pct [expr {abs($worst)}]
run::figure vring_shift_mv [expr {1e3 * $vringMax}]
run::figure vreg_shift_mv [expr {1e3 * $vregMax}]
run::finish
