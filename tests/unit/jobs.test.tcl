# ============================================================================
# jobs.test.tcl   side-by-side command runs
# ============================================================================

source [file join $check::root bench lib jobs.tcl]

set folder [file join $check::root build tests jobs]
file delete -force $folder
file mkdir $folder

set list [list \
    [list good [list sh -c "echo line one; echo line two"]] \
    [list bad [list sh -c "echo partial; exit 3"]] \
    [list third [list sh -c "echo three"]]]
set codes [jobs::run $list 2 $folder]

proc saved {folder name} {
    set in [open [file join $folder $name.out]]
    set text [read $in]
    close $in
    return $text
}

check::equal "exit codes in the order given" {set codes} {good 0 bad 3 third 0}
check::equal "output kept under its exit code" {saved $folder good} "0\nline one\nline two\n"
check::equal "a failed run keeps its output" {saved $folder bad} "3\npartial\n"
check::equal "more runs than slots all run" {saved $folder third} "0\nthree\n"
check::fails "a run count of zero" {jobs::run $list 0 $folder} "*positive integer*"

# ----------------------------------------------------------------------------
# Queue with callbacks
# ----------------------------------------------------------------------------

proc heard {args} {
    lappend ::heard $args
}

set heard {}
set before [jobs::slots 1]
jobs::submit [list sh -c "sleep 0.2; echo slow"] heard [list heard started slow]
jobs::submit [list sh -c "echo quick; exit 2"] heard [list heard started quick]
while {[llength $heard] < 4} {
    vwait heard
}
check::equal "queue: one slot runs the commands in turn" {set heard} \
    [list {started slow} [list 0 "slow\n"] {started quick} [list 2 "quick\n"]]
check::equal "queue: slots returns the count before" {jobs::slots $before} 1

set heard {}
jobs::submit [list [file join $folder no_such_command]] heard
vwait heard
check::equal "queue: a command that cannot start ends with 127" {lindex $heard 0 0} 127
check::fails "queue: zero slots" {jobs::slots 0} "*positive integer*"
check::fails "queue: slots that are not a number" {jobs::slots many} "*positive integer*"

set heard {}
jobs::slots 1
jobs::submit [list sh -c "sleep 0.2"] heard [list heard started first] 5
jobs::submit [list sh -c "true"] heard [list heard started late] 5
jobs::submit [list sh -c "true"] heard [list heard started urgent] 1
while {[llength $heard] < 6} {
    vwait heard
}
check::equal "queue: a free slot goes to the lowest rank, then to the first queued" \
    {lmap entry $heard {if {[lindex $entry 0] eq "started"} {lindex $entry 1} else continue}} {first urgent late}
check::fails "queue: a rank that is not a number" {jobs::submit true heard {} soon} "*rank is an integer*"
