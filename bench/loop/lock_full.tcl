# ============================================================================
# lock_full.tcl   forty-cycle transistor lock at every corner and crossing
# ============================================================================
# Under signoff (SIGNOFF_DIR set) one case runs: the block fits, then forty
# reference cycles with every cell on transistors from the fitted preset.
# Started by hand or by make, it runs every case through signoff sim and
# writes the figures, failures included, to doc/lock_full.rst.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

# ----------------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------------
# TERLOK_DRAW_SEED draws bias, detector and filter with that seed, as the
# pdmismatch and draws benches do, for a one-off run of a chosen draw.
if {[info exists ::env(SIGNOFF_DIR)]} {
    foreach library {run measure fit} {
        source [file join $here .. lib $library.tcl]
    }
    source [file join $here core.tcl]
    if {[info exists ::env(TERLOK_DRAW_SEED)]} {
        source [file join $here .. pd margin.tcl]
        set seed $::env(TERLOK_DRAW_SEED)
        lassign [margin::write_drawn [run::folder] lock_draw $::env(SIGNOFF_NETLIST) \
            {terlok_bias terlok_pd terlok_slf}] ::env(SIGNOFF_NETLIST) count
        set ::env(SIGNOFF_HEADER) [margin::seeded_header [run::folder] lock_draw $::env(SIGNOFF_HEADER) $seed]
        puts "bias, detector and filter drawn with seed $seed ($count devices)"
    }
    core::full [fit::all]
    run::finish
    return
}

# ----------------------------------------------------------------------------
# Every case through signoff sim
# ----------------------------------------------------------------------------
set config  signoff/terlok.toml
set bench   lock_full
set cases {
    {tt      {}                   "typical"}
    {ss_hot  {}                   "slow, hot"}
    {ff_cold {}                   "fast, cold"}
    {ss_hot  {temp=-40}           "slow process at -40 C"}
    {ff_cold {temp=125 vdd=0.665} "fast process at 125 C and 0.665 V"}
}
set figures {initial_error_ps lock_error_ps count_ok first_correction_ok power_mw spur_dbc
    f_lock_ghz lock_offset_ps fitted_lock_offset_ps preset_band preset_vc preset_error_pct cpu_s}

# The cases run at once, each with its own output folder, since one takes
# about 40 minutes of CPU. Names given on the command line (tt, ss_hot,
# ss_hot_temp_-40, ...) run those cases alone, and the table takes the others
# from the folders of their last run; -report runs none.
cd $root
file mkdir [file join build lock_full]
set names {}
foreach case $cases {
    lassign $case corner at
    lappend names [join [concat $corner [string map {= _} $at]] _]
}
set report [expr {$argv eq "-report"}]
if {$report} {
    set argv {}
}
foreach name $argv {
    if {$name ni $names} {
        error "no lock case $name; the cases are [join $names {, }]"
    }
}
set runs {}
foreach case $cases name $names {
    lassign $case corner at label
    set folder [file join build lock_full $name]
    if {$report || ([llength $argv] && $name ni $argv)} {
        lappend runs [list $case $folder {}]
        continue
    }
    file delete -force $folder
    set out [open $folder.commit w]
    puts $out "[exec git rev-parse --short HEAD][expr {[exec git status --porcelain --untracked-files=no] ne {} ? " with changes" : ""}],\
        [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -timezone :UTC] UTC"
    close $out
    set command [list signoff sim $config $bench --corner $corner --out $folder]
    foreach setting $at {
        lappend command --at $setting
    }
    puts "running: $command"
    lappend runs [list $case $folder [open |[concat $command [list 2>@1]] r]]
}

set rows {}
foreach run $runs {
    lassign $run case folder pipe
    lassign $case corner at label
    set status 0
    if {$pipe ne {}} {
        set output [read $pipe]
        set status [catch {close $pipe}]
    }

    # The bench's own log holds its figures; signoff keeps it per case.
    set logs [glob -nocomplain -directory [file join $folder spec $bench] */command.log]
    set values [dict create]
    set failure {}
    if {[llength $logs] != 1} {
        set failure "found [llength $logs] bench logs for this case"
    } else {
        set in [open [lindex $logs 0]]
        set text [read $in]
        close $in
        foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
            dict set values $name $value
        }
        if {[regexp -line {^.*(?:error|Error).*$} $text line] && [dict size $values] == 0} {
            set failure [string trim $line]
        }
    }
    foreach name $figures {
        if {![dict exists $values $name] && $failure eq {}} {
            set failure "no figure $name (signoff sim exit [expr {$status ? "non-zero" : 0}])"
        }
    }
    set commit unknown
    if {[file exists $folder.commit]} {
        set in [open $folder.commit]
        set commit [string trim [read $in]]
        close $in
    }
    lappend rows [list $label $corner $at $values [string map [list "$root/" ""] $failure] $commit]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
proc cell {values name} {
    return [expr {[dict exists $values $name] ? [dict get $values $name] : "--"}]
}

set path [file join $root doc lock_full.rst]
set out [open $path w]
puts $out ".. Generated by bench/lock_full.tcl (make lock-full); do not edit."
puts $out ""
puts $out "Forty-cycle lock on transistors"
puts $out "==============================="
puts $out ""
puts $out "Each case below is one run of the loop at N = 24 with all ten cells on transistors (schematic),"
puts $out "from the band and control voltage that the block fits and settled ring runs of the same run"
puts $out "predict, with an initial phase error of about 40 ps, over forty reference cycles at a 3 ps step."
puts $out "The lock error is the spread of the reference-to-divider offset over the last eight cycles, and"
puts $out "power and spur are taken over those cycles. A case that failed is listed with its failure."
puts $out ""
puts $out "The results of the last run of each case are given in the following table, with the commit that it"
puts $out "ran on. The lock offset is the REF-to-DIV offset in lock, DIV leading. The CPU time is that of the"
puts $out "bench and its simulators, fits included, and grows with the load of the machine. The table does not"
puts $out "judge the figures, and the specification's limits apply at the three corners."
puts $out ""
puts $out ".. list-table::"
puts $out "   :header-rows: 1"
puts $out ""
puts $out "   * - case"
foreach heading {"initial error (ps)" "lock error (ps)" "CK count" "first correction"
    "power (mW)" "spur (dBc)" "lock offset (ps)" "band" "VC (V)" "preset error (%)" "CPU (s)" "failure"
    "run"} {
    puts $out "     - $heading"
}
foreach row $rows {
    lassign $row label corner at values failure commit
    puts $out "   * - $label ($corner[expr {$at ne {} ? ", [join $at {, }]" : ""}])"
    foreach name {initial_error_ps lock_error_ps count_ok first_correction_ok power_mw spur_dbc
        lock_offset_ps preset_band preset_vc preset_error_pct cpu_s} {
        puts $out "     - [cell $values $name]"
    }
    puts $out "     - [expr {$failure eq {} ? "none" : $failure}]"
    puts $out "     - $commit"
}
close $out
puts "wrote $path"
