# ============================================================================
# startup.tcl   bias and regulator settling from EN rising
# ============================================================================

set here [file dirname [info script]]
source [file join $here .. lib run.tcl]
source [file join $here .. lib op.tcl]
source [file join $here settle.tcl]

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# A node counts as settled from the last sample outside 1 % of its final
# value, the mean of the last 10 ns. It must then stay inside for the last
# 40 ns of the run, or the bench fails. The run ends 104 ns after EN, so that
# any VRING settling time that meets its 64 ns limit has those 40 ns behind
# it.
#
# A second run starts from the operating point with EN high, where both
# start-up timers are charged as after a long run. EN falls for 50 ns, and
# VRING's error is its 1 ns mean 50 ns after EN rises again, against its
# level at the end of the first run. A timer that keeps its charge through
# the short low leaves its reference filter without the bypass. The first
# run cannot stand in, because 105 ns leave the timers only about two thirds
# charged, and a low of 50 ns then empties them through their own resistors.
#
# The ring only loads VRING here, but the clock buffer and prescaler set the
# step. At 6 and 8 ps runs at ff_cold stopped on a time step too small, with
# every node voltage NaN from then on, so the step is 5 ps, as in the band
# sweeps, and a run that still stops so is repeated at 2.5 ps.

set enable 1e-9
set stop   105e-9
set tail   10e-9
set hold   40e-9
set steps  {5e-12 2.5e-12}
set vdd    $::env(SIGNOFF_VDD)
set fall   1e-9
set low    50e-9
set after  50e-9
set span   1e-9

set waves [file join [run::folder] startup.txt]
set values [dict create TEN $enable STOP $stop FROM [expr {$stop - $tail}] WAVES $waves]
set log [op::stepped bias/startup.sp startup $values $steps STEP]

lassign [run::columns $waves 8] times vReg vRst vMid vRing en iBias iLdo iClk

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

proc final {times values from} {
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $from} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no samples after [expr {$from * 1e9}] ns"
    }
    return [expr {$sum / $count}]
}

proc settled {times values level band} {
    set last -1
    set index 0
    foreach value $values {
        if {abs($value - $level) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        error "the node never left its final band"
    }
    if {$last + 1 >= [llength $times]} {
        error "the node is outside its final band at the end of the run"
    }
    return [lindex $times [expr {$last + 1}]]
}

# EN is taken where it crosses half the supply behind its 200 ohm.
set start {}
foreach time $times value $en {
    if {$value >= $vdd / 2} {
        set start $time
        break
    }
}
if {$start eq {}} {
    error "EN never rose"
}

foreach {name wave} [list reg $vReg rst $vRst mid $vMid ring $vRing] {
    set level($name) [final $times $wave [expr {$stop - $tail}]]
    set time [settled $times $wave $level($name) [expr {0.01 * abs($level($name))}]]
    if {$time > $stop - $hold} {
        error "$name settles only at [format %.1f [expr {$time * 1e9}]] ns, less than [expr {$hold * 1e9}] ns before the end"
    }
    set settle($name) [expr {($time - $start) * 1e9}]
}

# ----------------------------------------------------------------------------
# Restart
# ----------------------------------------------------------------------------

set again [expr {$fall + $low}]
set restartWaves [file join [run::folder] restart.txt]
set restartValues [dict create TOFF $fall TON $again WAVES $restartWaves STEP [lindex $steps 0] \
    STOP [expr {$again + $after + $span}]]
run::shunted bias/restart.sp restart $restartValues
lassign [run::columns $restartWaves 2] restartTimes restartRing restartEn

set rise [settle::rise $restartTimes $restartEn [expr {$vdd / 2}] $fall]
set probe [expr {$rise + $after}]
set ringAgain [settle::mean $restartTimes $restartRing [expr {$probe - 0.5 * $span}] \
    [expr {$probe + 0.5 * $span}]]
set ringError [expr {$ringAgain - $level(ring)}]
puts [format "restart: EN low %.1f ns, VRING %.5f V %.0f ns after EN rises again, %+.3f mV from the first run" \
    [expr {($rise - $fall) * 1e9}] $ringAgain [expr {$after * 1e9}] [expr {1e3 * $ringError}]]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Source currents are negative when they deliver power.

run::figure v_reg_v  $level(reg)
run::figure v_rst_v  $level(rst)
run::figure v_mid_v  $level(mid)
run::figure vring_v  $level(ring)
run::figure t_reg_ns $settle(reg)  %.2f
run::figure t_ring_ns $settle(ring) %.2f
run::figure t_rst_ns $settle(rst)  %.2f
run::figure t_mid_ns $settle(mid)  %.2f
run::figure ib_ota_ua [expr {1e6 * [run::value $log i_ota]}] %.3f
run::figure ib_pd_ua  [expr {1e6 * [run::value $log i_pd]}] %.3f
run::figure p_bias_uw [expr {-1e6 * $vdd * [run::value $log i_bias]}] %.2f
run::figure p_ldo_uw  [expr {-1e6 * $vdd * [run::value $log i_ldo]}] %.2f
run::figure p_clk_uw  [expr {-1e6 * $vdd * [run::value $log i_clk]}] %.2f
run::figure vring_restart_mv [expr {1e3 * abs($ringError)}] %.3f
run::finish
