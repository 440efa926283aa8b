# ============================================================================
# area.test.tcl   capacitor and fin totals of cell netlists
# ============================================================================

source [file join $check::root bench lib area.tcl]

set typical $area::params

# ----------------------------------------------------------------------------
# Numbers and expressions
# ----------------------------------------------------------------------------

check::near "pico" {area::number 2p} 2e-12 1e-18
check::near "femto with the unit letter" {area::number 20fF} 20e-15 1e-21
check::near "capital F is femto in SPICE" {area::number 2F} 2e-15 1e-21
check::near "m is milli" {area::number 1m} 1e-3 1e-12
check::near "meg is mega" {area::number 1meg} 1e6 1e-6
check::near "exponent" {area::number 1.46e-15} 1.46e-15 1e-24
check::fails "unknown scale letter" {area::number 2x} "unknown scale*"
check::fails "not a number" {area::number p2} "unreadable number*"

check::near "quoted product with cscale" {area::value {'2p*cscale'} $typical} 2e-12 1e-18
check::near "cscale applied" {area::value {'2p*cscale'} [dict replace $typical cscale 1.15]} 2.3e-12 1e-18
check::near "wire load in braces" {area::value {{cwire*wire_scale*cscale}} $typical} 0.15e-15 1e-22
check::near "bare femto value" {area::value 20f $typical} 20e-15 1e-21
check::fails "unknown parameter" {area::value {'2p*cscal'} $typical} "unknown parameter*"
check::fails "dangling operator" {area::value {'2p*'} $typical} "unreadable value*"
check::fails "empty value" {area::value {''} $typical} "empty value*"

# ----------------------------------------------------------------------------
# Known netlist
# ----------------------------------------------------------------------------
# C1 2 pF, C2 20 fF, C3 1.5 pF twice; fins 4, 3 twice, 176 over a
# continuation line; two wire loads of 0.15 fF.

set block [area::read_netlist [file join $check::cases area_block.spice] $typical]
check::equal "block name" {dict get $block block} area_block
check::near "capacitor total" {dict get $block cap_f} 5.02e-12 1e-18
check::near "wire loads apart" {dict get $block wire_f} 0.3e-15 1e-22
check::equal "capacitor count" {dict get $block caps} 3
check::equal "fins, nfin times m" {dict get $block fins} 186
check::equal "device count" {dict get $block devices} 3

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

check::fails "garbled value in a netlist" {area::read_netlist [file join $check::cases area_garbled.spice] $typical} "*unknown scale*"
check::fails "missing netlist" {area::read_netlist [file join $check::cases area_missing.spice] $typical} "*not found*"
check::fails "device without nfin" {area::parse "**.subckt b A\nN1 A A 0 0 nmos_lvt l=20n\n" $typical} "*without nfin*"
check::fails "fractional fin count" {area::parse "**.subckt b A\nN1 A A 0 0 nmos_lvt nfin=2.5\n" $typical} "*whole number*"
check::fails "capacitor without a value" {area::parse "**.subckt b A\nN1 A A 0 0 nmos_lvt nfin=2\nC1 A 0\n" $typical} "*without a value*"
check::fails "unbalanced quote" {area::parse "**.subckt b A\nN1 A A 0 0 nmos_lvt nfin=2\nC1 A 0 '2p*cscale\n" $typical} "*unbalanced quote*"
check::fails "subcircuit call" {area::parse "**.subckt b A\nN1 A A 0 0 nmos_lvt nfin=2\nx1 A inv\n" $typical} "*subcircuit call*"
check::fails "no subcircuit" {area::parse "N1 A A 0 0 nmos_lvt nfin=2\n" $typical} "*no subcircuit*"
check::fails "no device" {area::parse "**.subckt b A\nC1 A 0 1p\n" $typical} "*no device*"
check::fails "continuation first" {area::parse "+ nfin=2\n" $typical} "*continuation*"

# ----------------------------------------------------------------------------
# Estimate, ordering and cell list
# ----------------------------------------------------------------------------

check::near "2 pF at the capacitor density" {lindex [area::estimate 2e-12 0] 0} [expr {2000.0 / $area::cap_density_ff_um2}] 1e-9
check::near "100 fins at the fin area" {lindex [area::estimate 0 100] 1} [expr {100 * $area::fin_area_um2}] 1e-12

set small [dict create block a capacitors {C1 1e-12 C2 50e-12}]
set large [dict create block b capacitors {C9 20e-12}]
check::equal "largest first, one order" {lmap item [area::largest [list $small $large] 10e-12] {lindex $item 1}} {C2 C9}
check::equal "largest first, other order" {lmap item [area::largest [list $large $small] 10e-12] {lindex $item 1}} {C2 C9}

check::equal "cells of a configuration" {area::cells "cells = \[\n  \"terlok_bias\", \"terlok_pd\",\n\]\n"} {terlok_bias terlok_pd}
check::fails "configuration without cells" {area::cells "name = \"terlok\"\n"} "no cells list*"
check::true "document holds the total row" {[regexp {\ntotal\s+5\.020\s} [area::document [list $block] "a test"]]}
