# ============================================================================
# crossings.tcl   block benches at the corner crossings
# ============================================================================

# Usage: tclsh bench/crossings.tcl ?-config FILE? ?-out FILE? ?-jobs N? ?-saved BENCH? BENCH...
# A bench given with -saved is not run; its rows are read from what signoff
# printed in its last run, kept beside its output folders.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib jobs.tcl]
set config signoff/terlok.toml
set output doc/crossings.rst
set jobs 1
set benches {}
set saved {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -- $word {
        -config { set argv [lassign $argv config] }
        -out    { set argv [lassign $argv output] }
        -jobs   { set argv [lassign $argv jobs] }
        -saved  { set argv [lassign $argv bench]; lappend benches $bench; lappend saved $bench }
        default { lappend benches $word }
    }
}
if {![llength $benches]} {
    puts stderr "usage: tclsh bench/crossings.tcl ?-config FILE? ?-out FILE? ?-jobs N? ?-saved BENCH? BENCH..."
    exit 2
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "-jobs takes a positive count, not $jobs"
    exit 2
}

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Slow and cold, fast and hot at the low supply, and the passives against
# the transistors at both process ends.

set crossings {
    ss_cold       {--corner ss_hot --at temp=-40}
    ff_hot_low    {--corner ff_cold --at temp=125 --at vdd=0.665}
    ss_rc_low     {--corner ss_hot --at rscale=0.85 --at cscale=0.85}
    ff_rc_high    {--corner ff_cold --at rscale=1.15 --at cscale=1.15}
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Each run has its own output folder and keeps what signoff printed.

cd $root
file mkdir [file join build crossings]
set queue {}
foreach bench $benches {
    foreach {name options} $crossings {
        if {$bench ni $saved} {
            lappend queue [list $bench $name $options]
            continue
        }
        set path [file join build crossings ${bench}_$name.out]
        if {![file exists $path]} {
            error "no saved output of $bench at $name ($path)"
        }
        set in [open $path]
        set status($bench,$name) [gets $in]
        set text($bench,$name) [read $in]
        close $in
        if {![string is integer -strict $status($bench,$name)]} {
            error "$path does not begin with an exit code"
        }
    }
}

# The commit of the runs, kept for tables built from saved output
set commitFile [file join build crossings commit.txt]
if {[llength $queue]} {
    set out [open $commitFile w]
    puts $out "[exec git rev-parse --short HEAD][expr {[exec git status --porcelain --untracked-files=no] ne {} ? " with changes" : ""}],\
        [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -timezone :UTC] UTC"
    close $out
}
if {![file exists $commitFile]} {
    error "no record of the commit of the saved runs ($commitFile)"
}
set in [open $commitFile]
set commit [string trim [read $in]]
close $in

set list {}
foreach job $queue {
    lassign $job bench name options
    lappend list [list ${bench}_$name [list signoff sim $config $bench {*}$options \
        --out [file join build crossings ${bench}_$name]]]
}
if {[llength $list]} {
    jobs::run $list $jobs [file join build crossings]
}
foreach job $queue {
    lassign $job bench name
    set in [open [file join build crossings ${bench}_$name.out]]
    set status($bench,$name) [gets $in]
    set text($bench,$name) [read $in]
    close $in
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
# The bench's own summary line and the rows that signoff judged, as printed.

proc summary {bench text} {
    set parts {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "$bench *: *" $line]} {
            lappend parts [string range $line [expr {[string first ": " $line] + 2}] end]
        } elseif {[string match "row *" $line] || [string match "SIGNOFF ERROR*" $line]} {
            lappend parts $line
        }
    }
    if {![llength $parts]} {
        return "no result printed"
    }
    return [string map [list "$::root/" ""] [join $parts "; "]]
}

set failed 0
set rows {}
foreach bench $benches {
    foreach {name options} $crossings {
        set code $status($bench,$name)
        if {$code != 0} {
            incr failed
        }
        lappend rows [list $bench $name $code [summary $bench $text($bench,$name)]]
    }
}

proc rule {widths} {
    set cells {}
    foreach width $widths {
        lappend cells [string repeat = $width]
    }
    return [join $cells "  "]
}

proc line {widths cells} {
    set text {}
    foreach width [lrange $widths 0 end-1] cell [lrange $cells 0 end-1] {
        append text [format "%-*s  " $width $cell]
    }
    return "$text[lindex $cells end]"
}

set crossingWidths {12 50}
set resultWidths {10 12 4 60}
set out [open $output w]
puts $out ".. Generated by bench/crossings.tcl (make crossings); edit the script, not this file."
puts $out ""
puts $out "=========================="
puts $out "TERLOK corner crossings"
puts $out "=========================="
puts $out ""
puts $out "Each bench below was run once with ``signoff sim`` on the schematic netlists at the crossings of the"
puts $out "specification's ranges, at commit $commit. The crossings are the following."
puts $out ""
puts $out [rule $crossingWidths]
puts $out [line $crossingWidths {Crossing {signoff sim options}}]
puts $out [rule $crossingWidths]
foreach {name options} $crossings {
    puts $out [line $crossingWidths [list $name "``$options``"]]
}
puts $out [rule $crossingWidths]
puts $out ""
puts $out "The results follow as the benches printed them, with the rows that signoff judged. A run with a"
puts $out "non-zero exit missed a row or failed to run."
puts $out ""
puts $out [rule $resultWidths]
puts $out [line $resultWidths {Bench Crossing Exit {Figures and rows}}]
puts $out [rule $resultWidths]
foreach row $rows {
    puts $out [line $resultWidths $row]
}
puts $out [rule $resultWidths]
close $out

puts "[expr {[llength $rows] - $failed}] of [llength $rows] runs exited 0; results in $output"
exit [expr {$failed > 0}]
