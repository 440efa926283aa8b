# ============================================================================
# vmid.tcl   V_MID and regulator disturbance when HOLD closes
# ============================================================================

set here [file dirname [info script]]
source [file join $here lib run.tcl]
source [file join $here lib settle.tcl]

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# The blocks settle from their operating point with the ring running, then
# HOLD puts C_I and C_C, both at 50 mV, onto V_MID for 150 ns. Levels before
# HOLD are the mean of the 10 ns ahead of it. V_REG, VRING and V_RST are
# smoothed over 1 ns to remove the ring's ripple before their excursion is
# taken. V_MID settles when it stays within 1 mV of its mean over the last
# 10 ns.

set hold   30e-9
set length 150e-9
set stop   [expr {$hold + $length}]
set start  0.05
set base   10e-9
set tail   10e-9
set window 1e-9
set band   1e-3

set waves [file join [run::folder] vmid.txt]
set values [dict create THOLD $hold STOP $stop VSTART $start WAVES $waves]
run::ngspice [run::deck vmid.sp vmid $values]
lassign [run::columns $waves 5] times vReg vRing vRst vMid vI

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

foreach {name wave} [list reg $vReg ring $vRing rst $vRst] {
    set smooth [settle::smooth $times $wave $window]
    set level($name) [settle::mean $times $smooth [expr {$hold - $base}] $hold]
    set shift($name) [settle::excursion $times $smooth $level($name) $hold $stop]
}
set level(mid) [settle::mean $times $vMid [expr {$hold - $base}] $hold]
set shift(mid) [settle::excursion $times $vMid $level(mid) $hold $stop]
set final [settle::mean $times $vMid [expr {$stop - $tail}] $stop]
set settled [settle::time $times $vMid $final $band $hold $stop]
set vIEnd [settle::mean $times $vI [expr {$stop - $tail}] $stop]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Excursions are printed as sizes, with their signs in the log line above.
puts [format "excursions with sign (mV)  V_MID %+.2f  V_REG %+.3f  VRING %+.3f  V_RST %+.3f" \
    [expr {1e3 * $shift(mid)}] [expr {1e3 * $shift(reg)}] [expr {1e3 * $shift(ring)}] [expr {1e3 * $shift(rst)}]]
run::figure v_mid_v      $final %.4f
run::figure vi_v         $vIEnd %.4f
run::figure v_mid_dev_mv [expr {1e3 * abs($shift(mid))}] %.2f
run::figure t_mid_ns     [expr {1e9 * ($settled - $hold)}] %.2f
run::figure v_reg_dev_mv [expr {1e3 * abs($shift(reg))}] %.3f
run::figure vring_dev_mv [expr {1e3 * abs($shift(ring))}] %.3f
run::figure v_rst_dev_mv [expr {1e3 * abs($shift(rst))}] %.3f
run::finish
