# ============================================================================
# jobs.tcl   command runs side by side, each output kept
# ============================================================================

namespace eval jobs {
    variable slots   1
    variable waiting {}
    variable running 0
    variable text
    variable status
    variable left    0
}

# ----------------------------------------------------------------------------
# Queue
# ----------------------------------------------------------------------------

proc jobs::check_count {count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "a run count is a positive integer, not \"$count\""
    }
}

# Sets how many commands may run at once; returns the count before
proc jobs::slots {count} {
    variable slots
    check_count $count
    set before $slots
    set slots $count
    fill
    return $before
}

# Queues a command. When it ends, the callback is called from the event loop
# with the exit code and everything the command printed; started, if given,
# is called when the command is started. A free slot goes to the waiting
# command of lowest rank, and among equal ranks to the first queued.
proc jobs::submit {command callback {started {}} {rank 0}} {
    variable waiting
    if {![string is integer -strict $rank]} {
        error "a rank is an integer, not \"$rank\""
    }
    set index 0
    foreach job $waiting {
        if {[lindex $job 3] > $rank} {
            break
        }
        incr index
    }
    set waiting [linsert $waiting $index [list $command $callback $started $rank]]
    fill
}

proc jobs::fill {} {
    variable slots
    variable waiting
    variable running
    variable text
    while {$running < $slots && [llength $waiting]} {
        set waiting [lassign $waiting job]
        lassign $job command callback started

        # A command that cannot start is reported as exit code 127, so that
        # its caller hears of it like any other failed run.
        if {[catch {open "|$command 2>@1" r} pipe]} {
            after 0 [list {*}$callback 127 "cannot start: $pipe\n"]
            continue
        }
        fconfigure $pipe -blocking 0
        set text($pipe) {}
        fileevent $pipe readable [list [namespace current]::collect $pipe $callback]
        incr running
        if {$started ne {}} {
            {*}$started
        }
    }
}

proc jobs::collect {pipe callback} {
    variable running
    variable text
    append text($pipe) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set code 0
    if {[catch {close $pipe} message options]} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : 1}]
    }
    set output $text($pipe)
    unset text($pipe)
    incr running -1
    try {
        {*}$callback $code $output
    } finally {
        fill
    }
}

# ----------------------------------------------------------------------------
# Whole lists
# ----------------------------------------------------------------------------

# Runs every {name command} of a list, at most count at once, and writes
# what each printed to FOLDER/NAME.out under a first line holding its exit
# code. Returns the names with their exit codes.
proc jobs::run {list count where} {
    variable status
    variable left
    check_count $count
    set before [slots $count]
    array unset status
    set left [llength $list]
    foreach job $list {
        lassign $job name command
        submit $command [list [namespace current]::saved $name $where] [list puts "started $name"]
    }
    while {$left > 0} {
        vwait [namespace current]::left
    }
    slots $before
    set result {}
    foreach job $list {
        lappend result [lindex $job 0] $status([lindex $job 0])
    }
    return $result
}

proc jobs::saved {name folder code output} {
    variable status
    variable left
    set status($name) $code
    set out [open [file join $folder $name.out] w]
    puts $out $code
    puts -nonewline $out $output
    close $out
    puts "finished $name (exit $code)"
    incr left -1
}
