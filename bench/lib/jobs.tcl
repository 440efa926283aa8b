# ============================================================================
# jobs.tcl   command runs side by side, each output kept
# ============================================================================

namespace eval jobs {
    variable queue   {}
    variable running 0
    variable done    0
    variable folder  {}
    variable text
}

# Runs every {name command} of a list, at most count at once, and writes
# what each printed to FOLDER/NAME.out under a first line holding its exit
# code. Returns the names with their exit codes.
proc jobs::run {list count where} {
    variable queue
    variable running
    variable done
    variable folder
    variable status
    if {![string is integer -strict $count] || $count < 1} {
        error "a run count is a positive integer, not \"$count\""
    }
    set queue $list
    set running 0
    set done 0
    set folder $where
    array unset status
    for {set i 0} {$i < $count} {incr i} {
        start
    }
    while {$running > 0} {
        vwait [namespace current]::done
    }
    set result {}
    foreach job $list {
        lappend result [lindex $job 0] $status([lindex $job 0])
    }
    return $result
}

proc jobs::start {} {
    variable queue
    variable running
    variable text
    if {![llength $queue]} return
    set queue [lassign $queue job]
    lassign $job name command
    set pipe [open "|$command 2>@1" r]
    fconfigure $pipe -blocking 0
    set text($name) {}
    fileevent $pipe readable [list [namespace current]::collect $pipe $name]
    incr running
    puts "started $name"
}

proc jobs::collect {pipe name} {
    variable running
    variable done
    variable folder
    variable text
    variable status
    append text($name) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set code 0
    if {[catch {close $pipe} message options]} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : 1}]
    }
    set status($name) $code
    set out [open [file join $folder $name.out] w]
    puts $out $code
    puts -nonewline $out $text($name)
    close $out
    incr running -1
    incr done
    puts "finished $name (exit $code)"
    start
}
