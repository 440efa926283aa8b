# ============================================================================
# xschemrc   TERLOK schematic search path
# ============================================================================
set XSCHEM_LIBRARY_PATH [file normalize [file dirname [info script]]/symbols]
append XSCHEM_LIBRARY_PATH :$XSCHEM_SHAREDIR/xschem_library/devices
set netlist_type spice
