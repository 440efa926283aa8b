# ============================================================================
# sta.tcl   timing of the routed controller at one corner
# ============================================================================
# Run by openroad with TERLOK_CORNER, TERLOK_LIBS, TERLOK_ODB, TERLOK_SPEF
# and TERLOK_SDC set. One corner is loaded a session, so a propagated clock
# never mixes the latency of two corners.

foreach name {TERLOK_CORNER TERLOK_LIBS TERLOK_ODB TERLOK_SPEF TERLOK_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}

# Design at the corner
foreach library $::env(TERLOK_LIBS) {
    read_liberty $library
}
read_db $::env(TERLOK_ODB)
read_sdc $::env(TERLOK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TERLOK_SPEF)

# Reports
puts "corner $::env(TERLOK_CORNER)"
report_units
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
check_setup -verbose
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "end of corner $::env(TERLOK_CORNER)"
