# ============================================================================
# area.tcl   capacitor total and area estimate into doc/area.rst
# ============================================================================
# Usage: tclsh bench/area.tcl ?OUTPUT?
# Reads build/netlists/CELL.spice for every cell of signoff/terlok.toml, so
# make netlists must run first.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib area.tcl]
cd $root

set output [expr {[llength $argv] ? [lindex $argv 0] : "doc/area.rst"}]

# Cells and netlists
set in [open signoff/terlok.toml]
set config [read $in]
close $in

set totals {}
foreach cell [area::cells $config] {
    set total [area::read_netlist [file join build netlists $cell.spice] $area::params]
    if {[dict get $total block] ne $cell} {
        error "build/netlists/$cell.spice holds subcircuit [dict get $total block]"
    }
    lappend totals $total
}

# Source commit
# A schematic changed since the commit is named as such, since the netlists
# come from the working tree.
if {[catch {exec git rev-parse --short HEAD} commit]} {
    error "no git commit to name the netlists by: $commit"
}
set source "netlisted at commit $commit"
if {[catch {exec git status --porcelain -- design} changes]} {
    error "git status failed: $changes"
}
if {[string trim $changes] ne {}} {
    append source " with changed schematics"
}

set out [open $output w]
puts -nonewline $out [area::document $totals $source]
close $out
puts "wrote $output"
