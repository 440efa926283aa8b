# ============================================================================
# wire_report.tcl   margins at one and two times the wire loads
# ============================================================================
# Usage: tclsh bench/wire_report.tcl ?-jobs N? ?-report? ?-baseline DIR? ?RUN...?
# A run is BENCH_CORNER_xSCALE (vco_tt_x2, loop_ss_hot_x1, ...). Without
# names every run starts; with names only those, and the table takes the
# others from their last saved output. -report starts none. -baseline takes
# the runs at one times the wire loads from the folder of a whole sign-off
# run (build/signoff/terlok of a clone), whose commit is the clone's.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib wire.tcl]
source [file join $root bench lib jobs.tcl]

set config  signoff/terlok.toml
set output  doc/wire_report.rst
set jobs    3
set report  0
set chosen  {}
set baseline {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -- $word {
        -jobs   { set argv [lassign $argv jobs] }
        -report { set report 1 }
        -baseline { set argv [lassign $argv baseline] }
        default { lappend chosen $word }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "-jobs takes a positive count, not $jobs"
    exit 2
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set benches {vco loop supply}
set corners {tt ss_hot ff_cold}
set scales  {1 2}

set names {}
foreach bench $benches {
    foreach corner $corners {
        foreach scale $scales {
            lappend names [wire::run_name $bench $corner $scale]
        }
    }
}
foreach name $chosen {
    if {$name ni $names} {
        error "no run $name; the runs are [join $names {, }]"
    }
}

cd $root
set folder [file join build wire]
file mkdir $folder
set queue {}
if {!$report} {
    foreach name $names {
        if {![llength $chosen] || $name in $chosen} {
            lappend queue $name
        }
    }
}

set list {}
foreach name $queue {
    lassign [wire::split_name $name] bench corner scale
    set out [file join $folder $name]
    file delete -force $out
    set commit [open $out.commit w]
    puts $commit "[exec git rev-parse --short HEAD][expr {[exec git status --porcelain --untracked-files=no] ne {} ? " with changes" : ""}],\
        [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -timezone :UTC] UTC"
    close $commit
    lappend list [list $name [list signoff sim $config $bench --corner $corner --at wire_scale=$scale --out $out]]
}
if {[llength $list]} {
    jobs::run $list $jobs $folder
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
# A run never made, or one that printed no figures, stands in the table as
# such and makes the script exit 1.

set missing 0
if {$baseline ne {}} {
    set clone [file normalize [file join $baseline .. .. ..]]
    set baseCommit "[exec git -C $clone rev-parse --short HEAD], sign-off run in [file tail $clone]"
}
foreach name $names {
    lassign [wire::split_name $name] bench corner scale
    if {$baseline ne {} && $scale == 1} {
        set log [file join $baseline spec $bench $corner command.log]
        if {![file exists $log]} {
            set result($name) [dict create status none figures {} commit $baseCommit]
            incr missing
            continue
        }
        set in [open $log]
        set logged [read $in]
        close $in
        if {[catch {wire::logged_figures $logged} figures]} {
            puts "$name: $figures"
            set figures {}
            incr missing
        }
        set result($name) [dict create status 0 figures $figures commit $baseCommit]
        continue
    }
    set saved [file join $folder $name.out]
    set commitFile [file join $folder $name.commit]
    if {![file exists $saved] || ![file exists $commitFile]} {
        set result($name) [dict create status none figures {} commit {}]
        incr missing
        continue
    }
    set in [open $saved]
    set status [gets $in]
    set printed [read $in]
    close $in
    set in [open $commitFile]
    set commit [string trim [read $in]]
    close $in
    # signoff shortens its summary line, so the figures come from the bench's
    # own log in the run folder.
    # A run whose bench failed shows as failed, whatever it printed before.
    # One that only missed a row keeps its figures, and the margin is negative.
    set logs [glob -nocomplain -directory [file join $folder $name spec $bench] */command.log]
    if {[wire::bench_failed $status $printed]} {
        set figures {}
    } elseif {[llength $logs] != 1} {
        set figures {}
        puts "$name: [llength $logs] bench logs in its run folder"
        incr missing
    } elseif {[catch {
        set in [open [lindex $logs 0]]
        set logged [read $in]
        close $in
        wire::logged_figures $logged
    } figures]} {
        puts "$name: $figures"
        set figures {}
        incr missing
    }
    set result($name) [dict create status $status figures $figures commit $commit]
}

set out [open $output w]
puts -nonewline $out [wire::document [array get result] $corners]
close $out

set failed 0
foreach name $names {
    if {[dict get $result($name) status] ni {0 none}} {
        incr failed
    }
}
puts "[llength $names] runs, $failed exited non-zero, $missing without figures; table in $output"
exit [expr {$failed + $missing > 0}]
