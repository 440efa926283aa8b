# ============================================================================
# supply.tcl   ring frequency shift per percent of DC supply
# ============================================================================

set here [file dirname [info script]]
source [file join $here .. lib run.tcl]
source [file join $here .. lib measure.tcl]
source [file join $here supply_shift.tcl]
source [file join $here .. lib design.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
# Each band is run twice from its own operating point, once at VDD and once
# at 1.01 VDD. The operating point settles the bias, its slow V_REG loop and
# the floating plates of the bank exactly, which neither a supply step nor a
# band change inside one run does: at ff_cold the plates still moved the
# ring by 1e-4 a ns, four ns after a band change. After the ring starts, two
# windows are measured. The shift from the second is the result, and the
# first must agree with it, which shows that the regulator had settled. At
# ss_hot the shift of band 15 settles with about 1.5 ns from the operating
# point, and windows from 6 ns on agreed within 0.0002 %/% at every band.
#
# The windows are 3 ns long. VRING rings at about 250 MHz when the ring
# starts, and at ff_cold with doubled wire loads two 2 ns windows fell on
# opposite half cycles of it at band 15 (10.1 GHz), where they read shifts
# 0.0027 %/% apart. Two 3 ns windows read them 0.0004 %/% apart.
#
# The ring is timed where OSC crosses half of VRING, each crossing placed on
# a cubic, because at a step of a few ps the 10 ps edges of CK and the
# straight line between OSC samples both read periods apart by more than the
# shift. The step's own error, up to 0.3 % of the frequency at band 15, is
# the same at both supplies and cancels in the shift, so the runs take the
# 5 ps that the clock buffer and prescaler allow.

set bands       {0 8 15}
set vc          [design::vc_middle]
set raise       1.01
set settle      6e-9
set window      3e-9
set periods     4
set driftLimit  0.002
set step        5e-12
set lowEnd      0.85
set vdd         $::env(SIGNOFF_VDD)
set raised      [expr {$vdd * $raise}]

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc window_frequency {rises from to} {
    global periods
    return [supply::frequency [measure::within $rises $from $to] $periods]
}

# One band at one supply, EN and the set BAND bits at that supply: returns
# {early late vring vreg}, frequencies in Hz and voltages over the late window
proc level_run {name band level shunt passives} {
    global vc settle window step
    set middle [expr {$settle + $window}]
    set end [expr {$middle + $window}]
    set waves [file join [run::folder] $name.txt]
    set scaled "* passives of the corner"
    if {[dict size $passives]} {
        set scaled [format ".param rscale=%.6g cscale=%.6g" [dict get $passives rscale] \
            [dict get $passives cscale]]
    }
    set values [dict create SUPPLY [format %.6g $level] VC $vc WAVES $waves SHUNT $shunt \
        STEP [format %.4g $step] STOP [format %.6g [expr {$end + 20e-12}]] PASSIVES $scaled]
    foreach bit {0 1 2 3} set [design::band_bits $band] {
        dict set values BAND$bit [format %.6g [expr {$set * $level}]]
    }
    run::ngspice [run::deck vco/supply.sp $name $values]
    lassign [run::columns $waves 3] times osc vring vreg

    # A breakpoint can be written twice at the printed precision
    set kept [list {} {} {} {}]
    set last {}
    foreach t $times o $osc v $vring r $vreg {
        if {$last ne {} && $t <= $last} continue
        lset kept 0 end+1 $t
        lset kept 1 end+1 $o
        lset kept 2 end+1 $v
        lset kept 3 end+1 $r
        set last $t
    }
    lassign $kept times osc vring vreg

    set supply [measure::average $times $vring $middle $end]
    set rises [supply::rises $times $osc [expr {$supply / 2.0}]]
    return [list \
        [window_frequency $rises $settle $middle] \
        [window_frequency $rises $middle $end] \
        $supply \
        [measure::average $times $vreg $middle $end]]
}

# Both supplies of one band with one shunt
# A run that stops on a time step too small with 10 Gohm is repeated with
# 1 Gohm and then 100 Mohm, as in the other ring benches, and its partner is
# repeated too: the 1 Gohm shunt alone moved V_REG by 0.11 mV at ss_hot, as
# much as the supply step does.
proc band_runs {band {passives {}} {prefix supply}} {
    global vdd raised
    foreach shunt $design::shunts suffix {{} _1g _100m} {
        set result {}
        set stopped 0
        foreach level [list $vdd $raised] tag {nominal raised} {
            set name ${prefix}_${band}_$tag$suffix
            if {[catch {level_run $name $band $level $shunt $passives} value]} {
                if {$shunt < 1e9 || ![run::stopped_on_step [file join [run::folder] $name.sp]]} {
                    error $value
                }
                set stopped 1
                break
            }
            lappend result $value
        }
        if {!$stopped} {
            return $result
        }
        puts "band $band stopped on a time step too small with a [format %g $shunt] ohm shunt; both supplies repeated with a smaller one"
    }
}

foreach band $bands {
    lassign [band_runs $band] nominalRun highRun
    dict set nominal $band $nominalRun
    dict set high $band $highRun
}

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

# Second case
set low [supply::low_passives $::env(SIGNOFF_RSCALE) $::env(SIGNOFF_CSCALE) $lowEnd]
if {[dict size $low]} {
    lassign [band_runs $worstBand $low low_rc] lowRun lowHighRun
} else {
    set lowRun [dict get $nominal $worstBand]
    set lowHighRun [dict get $high $worstBand]
}
lassign $lowRun early late vring vreg
lassign $lowHighRun earlyHigh lateHigh vringHigh vregHigh
set lowShift [supply::shift $vdd $raised $late $lateHigh]

# A second case that fails its settling check prints no shift, so that its
# row fails unmeasured, while the first case's figures still stand.
set lowSettled [expr {![catch {supply::settled [supply::shift $vdd $raised $early $earlyHigh] \
    $lowShift $driftLimit} lowDrift]}]
set levels [list $vdd $vring]
foreach band $bands {
    lappend levels $vdd [lindex [dict get $nominal $band] 2]
}
set headroom [supply::headroom $levels]
puts [format "passives at %.2f, band %d: shift %+.5f %%/%%, VRING %.5f V and %.5f V, V_REG %.5f V and %.5f V" \
    $lowEnd $worstBand $lowShift $vring $vringHigh $vreg $vregHigh]
if {$lowSettled} {
    puts [format "passives at %.2f: the windows agree within %+.5f %%/%%" $lowEnd $lowDrift]
} else {
    puts "passives at [format %.2f $lowEnd]: $lowDrift; no shift printed"
}
puts [format "least headroom VDD - VRING %.1f mV" [expr {1e3 * $headroom}]]

# The row is a one-sided maximum, so a negative shift must not meet it: the
# figure is the magnitude.
run::figure shift_pct_per_pct [expr {abs($worst)}]
run::figure vring_shift_mv [expr {1e3 * $vringMax}]
run::figure vreg_shift_mv [expr {1e3 * $vregMax}]
if {$lowSettled} {
    run::figure low_rc_shift_pct_per_pct [expr {abs($lowShift)}]
}
run::figure headroom_mv [expr {1e3 * $headroom}] %.2f
run::finish
