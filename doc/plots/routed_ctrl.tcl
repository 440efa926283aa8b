# ============================================================================
# routed_ctrl.tcl   routed controller drawn by the OpenROAD viewer
# ============================================================================
# Run by openroad with FLOW_RUN naming the folder of a flow bench run and
# QT_QPA_PLATFORM=offscreen. Power, ground, fill and the cell outlines are
# hidden, so that the signal routing shows and the PNG stays under 200 kB.

set here    [file dirname [file normalize [info script]]]
set run     [expr {[info exists env(FLOW_RUN)] ? $env(FLOW_RUN) : [file join $here .. .. build flow]}]
set odb     [file join $run orfs results asap7 terlok_ctrl base 6_final.odb]
set picture [file join $here routed_ctrl.png]

if {![file isfile $odb]} {
    puts stderr "routed_ctrl.tcl: no routed design at $odb; run the flow bench first"
    exit 1
}
file delete $picture
read_db $odb

# View
proc draw {picture} {
    gui::clear_highlights -1
    gui::clear_selections
    gui::fit
    gui::set_display_controls "*" visible false
    gui::set_display_controls "Layers/*" visible true
    gui::set_display_controls "Nets/*" visible true
    gui::set_display_controls "Instances/*" visible true
    gui::set_display_controls "Shape Types/*" visible true
    gui::set_display_controls "Nets/Power" visible false
    gui::set_display_controls "Nets/Ground" visible false
    gui::set_display_controls "Instances/Physical/Fill cell" visible false
    gui::set_display_controls "Instances/StdCells/*" visible false
    save_image -width 520 $picture
}

gui::show [list draw $picture] false
if {![file isfile $picture]} {
    puts stderr "routed_ctrl.tcl: the viewer wrote no picture"
    exit 1
}
