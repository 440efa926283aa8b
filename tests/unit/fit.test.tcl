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
