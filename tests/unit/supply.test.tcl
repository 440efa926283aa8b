# ============================================================================
# supply.test.tcl   known-answer tests of the supply shift
# ============================================================================

source [file join $check::root bench lib supply.tcl]

# ----------------------------------------------------------------------------
# Frequency over whole period pairs
# ----------------------------------------------------------------------------

# 5 GHz edges with alternate periods 0.202 and 0.198 ns
set edges {}
set t 1e-9
for {set k 0} {$k < 12} {incr k} {
    lappend edges $t
    set t [expr {$t + ($k % 2 ? 0.198e-9 : 0.202e-9)}]
}
check::near "frequency of 11 edges over 10 periods" {supply::frequency [lrange $edges 0 10] 4} 5e9 1.0
check::near "frequency drops the odd last period" {supply::frequency $edges 4} 5e9 1.0
check::near "frequency at 4 GHz" {supply::frequency {0 0.25e-9 0.5e-9 0.75e-9 1e-9} 4} 4e9 1.0
check::fails "frequency: too few periods" {supply::frequency {0 0.25e-9 0.5e-9 0.75e-9} 4} "*fewer than 4*"
check::fails "frequency: no edges" {supply::frequency {} 2} "*fewer than 2*"
check::fails "frequency: garbled edge" {supply::frequency {0 0.25e-9 x 0.75e-9 1e-9} 2} "*not a number*"
check::fails "frequency: edge out of order inside" {supply::frequency {0 0.5e-9 0.25e-9 0.75e-9 1e-9} 2} "*do not increase*"
check::fails "frequency: edges not increasing" {supply::frequency {1e-9 0.75e-9 0.5e-9} 2} "*do not increase*"

# ----------------------------------------------------------------------------
# Shift per percent of supply
# ----------------------------------------------------------------------------

# 1 % more supply, 0.1 % more frequency
check::near "shift of 0.1 %/%" {supply::shift 0.665 0.67165 5e9 5.005e9} 0.1 1e-9
check::near "shift of a slowing ring" {supply::shift 0.7 0.707 4e9 3.996e9} -0.1 1e-9
check::near "shift over a 2 % step" {supply::shift 0.7 0.714 4e9 4.008e9} 0.1 1e-9
check::near "supplies swapped reverse the sign" {supply::shift 0.67165 0.665 5e9 5.005e9} -0.1 1e-3
check::near "frequencies swapped reverse the sign" {supply::shift 0.665 0.67165 5.005e9 5e9} -0.0999 1e-4
check::fails "shift: equal supplies" {supply::shift 0.665 0.665 5e9 5.005e9} "*equal*"
check::fails "shift: garbled frequency" {supply::shift 0.665 0.67165 5e9 5.0e9x} "*not a number*"
check::fails "shift: frequency not a number" {supply::shift 0.665 0.67165 5e9 NaN} "*not a number*"
check::fails "shift: missing frequency" {supply::shift 0.665 0.67165 5e9 {}} "*not a number*"
check::fails "shift: zero frequency" {supply::shift 0.665 0.67165 0 5e9} "*positive*"
check::fails "shift: negative supply" {supply::shift -0.665 0.67165 5e9 5.005e9} "*positive*"

# ----------------------------------------------------------------------------
# Worst band
# ----------------------------------------------------------------------------

check::equal "worst: larger positive last" {supply::worst {0 0.05 8 0.12}} {8 0.12}
check::equal "worst: larger positive first" {supply::worst {8 0.12 0 0.05}} {8 0.12}
check::equal "worst: negative of larger magnitude" {supply::worst {0 0.05 15 -0.15 8 0.12}} {15 -0.15}
check::equal "worst: negative first" {supply::worst {15 -0.15 0 0.05 8 0.12}} {15 -0.15}
check::equal "worst: one band" {supply::worst {5 -0.02}} {5 -0.02}
check::fails "worst: nothing measured" {supply::worst {}} "*pairs*"
check::fails "worst: band without a value" {supply::worst {0 0.05 8}} "*pairs*"
check::fails "worst: garbled value" {supply::worst {0 0.05 8 fast}} "*not a number*"
check::fails "worst: NaN value" {supply::worst {0 0.05 8 NaN}} "*not a number*"

# ----------------------------------------------------------------------------
# Settling between windows
# ----------------------------------------------------------------------------

check::near "settled within the limit" {supply::settled 0.100 0.102 0.005} 0.002 1e-12
check::near "settled: drift keeps its sign" {supply::settled 0.102 0.100 0.005} -0.002 1e-12
check::fails "settled: drift beyond the limit" {supply::settled 0.100 0.110 0.005} "*moved*"
check::fails "settled: falling drift beyond the limit" {supply::settled 0.110 0.100 0.005} "*moved*"
check::fails "settled: missing window" {supply::settled 0.100 {} 0.005} "*not a number*"
check::fails "settled: NaN window" {supply::settled NaN 0.100 0.005} "*not a number*"
