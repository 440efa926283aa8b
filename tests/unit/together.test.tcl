# ============================================================================
# together.test.tcl   side-by-side tasks of the bench library
# ============================================================================

source [file join $check::root bench lib run.tcl]

# ----------------------------------------------------------------------------
# Stand-in ngspice
# ----------------------------------------------------------------------------
# A shell script named ngspice, first on the path, that notes when it starts
# and ends, waits 0.3 s (0.9 s for a deck named long), prints the deck and a
# fixed analysis time of 0.5 s and exits with the code named in the deck's
# first line.

set folder [file join $check::root build tests together]
file delete -force $folder
file mkdir [file join $folder bin]
set trace [file join $folder trace.txt]
set fake [file join $folder bin ngspice]
set out [open $fake w]
puts $out [join [list \
    "#!/bin/sh" \
    "echo \"begin \$(date +%s%N) \$(basename \"\$2\" .sp)\" >> '$trace'" \
    "case \"\$2\" in */long*) sleep 0.9 ;; *) sleep 0.3 ;; esac" \
    "cat \"\$2\"" \
    "echo 'Total analysis time (seconds) = 0.5'" \
    "echo \"end \$(date +%s%N)\" >> '$trace'" \
    "exit \$(head -n 1 \"\$2\" | tr -dc 0-9)"] \n]
close $out
file attributes $fake -permissions 0755

proc deck {name lines} {
    global folder
    set path [file join $folder $name.sp]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}

set good    [deck good    {0 "value = 2" TERLOK_END}]
set other   [deck other   {0 "value = 3" TERLOK_END}]
set long    [deck long    {0 "value = 4" TERLOK_END}]
set broken  [deck broken  {0 "Error: no such vector" TERLOK_END}]
set crashed [deck crashed {3 "partial"}]

# Most runs found at once in the trace
proc overlap {path} {
    set in [open $path]
    set events {}
    foreach line [split [read $in] \n] {
        if {[regexp {^(begin|end) (\d+)} $line -> kind time]} {
            lappend events [list $time [expr {$kind eq "begin" ? 1 : -1}]]
        }
    }
    close $in
    set now 0
    set most 0
    foreach event [lsort -integer -index 0 $events] {
        incr now [lindex $event 1]
        set most [expr {max($most, $now)}]
    }
    return $most
}

# Decks in the order in which they started
proc started {path} {
    set in [open $path]
    set events {}
    foreach line [split [read $in] \n] {
        if {[regexp {^begin (\d+) (\S+)$} $line -> time name]} {
            lappend events [list $time [regsub {_\d+$} $name {}]]
        }
    }
    close $in
    return [lmap event [lsort -integer -index 0 $events] {lindex $event 1}]
}

# Value printed by a run of a copy of a deck, since two runs of one deck at
# once would write one log
proc value_of {path} {
    global copies
    set copy [file rootname $path]_[incr copies].sp
    if {[file exists $path]} {
        file copy -force $path $copy
    }
    run::value [run::ngspice $copy] value
}

set savedPath $::env(PATH)
set ::env(PATH) [file join $folder bin]:$::env(PATH)

# ----------------------------------------------------------------------------
# Side by side
# ----------------------------------------------------------------------------

set run::cpu 0.0
file delete $trace
set tasks [list \
    first  [list apply {{a b} {puts "first begins"; set x [value_of $a]; puts -nonewline "first "; puts stdout ends; expr {$x + [value_of $b]}}} $good $other] \
    second [list value_of $other] \
    third  [list value_of $good] \
    fourth [list value_of $other]]
set results [run::together 2 $tasks]
check::equal "together: results in the order given" {dict keys $results} {first second third fourth}
check::near "together: a task of two runs" {lindex [dict get $results first] 0} 5 1e-12
check::near "together: a task of one run" {run::take $results fourth} 3 1e-12
check::equal "together: output held with its task" {lindex [dict get $results first] 1} "first begins\nfirst ends\n"
check::equal "together: no output, none held" {lindex [dict get $results second] 1} {}
check::near "together: every run's analysis time counted" {set run::cpu} 2.5 1e-9
check::equal "together: two runs at once, never more" {overlap $trace} 2
check::true "together: each run keeps its own log" {[llength [glob -directory $folder other_*.log]] == 3}
check::equal "together: puts is put back" {info commands ::run::write} {}

file delete $trace
run::together 4 [list a [list value_of $good] b [list value_of $other] c [list value_of $good]]
check::equal "together: three tasks in four slots all start" {overlap $trace} 3

# The chain's second run is queued after the last task's only run, but the
# chain comes first in the list, so it gets the slot that its first run frees.
file delete $trace
run::together 2 [list \
    chain [list apply {{a b} {value_of $a; value_of $b}} $good $other] \
    slow  [list value_of $long] \
    last  [list value_of $good]]
# The first two runs start together, so their order in the trace is a race.
set order [started $trace]
check::equal "together: two runs start at once" {lsort [lrange $order 0 1]} {good long}
check::equal "together: a free slot goes to the earliest task" {lrange $order 2 end} {other good}

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

unset -nocomplain finished
set tasks [list \
    slow   [list apply {{a b} {value_of $a; value_of $b; set ::finished 1}} $good $other] \
    failed [list value_of $broken]]
check::fails "together: an error line fails the bench" {run::together 2 $tasks} "1 of 2 side-by-side tasks failed: failed: ngspice on broken_*.sp: Error: no such vector*"
check::true "together: the other task still ran to its end" {[info exists finished]}
check::equal "together: puts is put back after a failure" {info commands ::run::write} {}
check::fails "together: a non-zero exit fails" {run::together 2 [list crash [list value_of $crashed]]} "*crash: ngspice failed on crashed_*.sp: exit code 3*"
check::fails "together: a script error fails" {run::together 2 [list bad {error "no fit"}]} "*bad: no fit"
check::fails "together: two failures both named" \
    {run::together 3 [list one [list value_of $broken] two [list value_of $crashed] three [list value_of $good]]} \
    "2 of 3 side-by-side tasks failed: one: *; two: *"
check::fails "together: a missing deck fails" \
    {run::together 2 [list gone [list value_of [file join $folder none.sp]]]} "*gone: *"
check::fails "together: a task cannot start more tasks" \
    {run::together 2 [list outer [list run::together 2 [list inner [list value_of $good]]]]} "*cannot start further tasks*"
check::fails "together: a count of zero" {run::together 0 [list a {set x 1}]} "*positive integer*"
check::fails "together: a name without a script" {run::together 2 {a}} "*pairs*"
check::fails "together: a name twice" {run::together 2 {a {set x 1} a {set y 2}}} "*each name once*"
check::fails "take: a task not run" {run::take [dict create a {1 {}}] b} "no side-by-side task b"

# ----------------------------------------------------------------------------
# One slot
# ----------------------------------------------------------------------------

set order {}
file delete $trace
set results [run::together 1 [list \
    b [list apply {{path} {lappend ::order b; value_of $path}} $good] \
    a [list apply {{path} {lappend ::order a; value_of $path}} $other]]]
check::equal "one slot: tasks in the order given" {set order} {b a}
check::equal "one slot: results" {list [run::take $results b] [run::take $results a]} {2 3}
check::equal "one slot: one run at a time" {overlap $trace} 1
check::fails "one slot: a failure stops at once" {run::together 1 [list a [list value_of $broken] b {set ::order late}]} "*Error*"

set ::env(PATH) $savedPath
