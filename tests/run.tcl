# ============================================================================
# run.tcl   unit-test runner for the Tcl libraries
# ============================================================================
# Every tests/unit/*.test.tcl is sourced in turn. The closing line is read by
# CI, so it must stay "N passed, N failed" and come last.

namespace eval check {
    variable passed 0
    variable failed 0
    variable file {}
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases]
}

# Results
proc check::pass {name} {
    variable passed
    incr passed
}

proc check::fail {name message} {
    variable failed
    variable file
    incr failed
    set message [regsub -all {\s+} $message " "]
    if {[string length $message] > 200} {
        set message "[string range $message 0 196]..."
    }
    puts "FAIL [file tail $file]: $name: $message"
}

# Assertions
# Each takes a script run in the caller's frame, so an error inside one
# check fails that check alone.
proc check::true {name script} {
    if {[catch {uplevel 1 [list expr $script]} result]} {
        fail $name "raised: $result"
    } elseif {![string is boolean -strict $result] || !$result} {
        fail $name "condition $script is false"
    } else {
        pass $name
    }
}

proc check::equal {name script expected} {
    if {[catch {uplevel 1 $script} result]} {
        fail $name "raised: $result"
    } elseif {$result ne $expected} {
        fail $name "got {$result}, expected {$expected}"
    } else {
        pass $name
    }
}

proc check::near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} result]} {
        fail $name "raised: $result"
        return
    }
    if {[llength $result] != [llength $expected]} {
        fail $name "got [llength $result] values {$result}, expected [llength $expected] {$expected}"
        return
    }
    foreach value $result target $expected {
        if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
            fail $name "got {$result}, expected {$expected} within $tolerance"
            return
        }
    }
    pass $name
}

proc check::fails {name script {pattern *}} {
    if {![catch {uplevel 1 $script} result]} {
        fail $name "returned {$result} instead of an error"
    } elseif {![string match $pattern $result]} {
        fail $name "error \"$result\" does not match \"$pattern\""
    } else {
        pass $name
    }
}

# Text of an input under tests/cases
proc check::read_case {name} {
    variable cases
    set in [open [file join $cases $name]]
    set text [read $in]
    close $in
    return $text
}

# Test files
set files [lsort [glob -nocomplain -directory [file join $check::root tests unit] *.test.tcl]]
foreach path $files {
    set check::file $path
    if {[catch {uplevel #0 [list source $path]} message]} {
        check::fail "source" $message
    }
}

puts "[llength $files] files"
puts "$check::passed passed, $check::failed failed"
exit [expr {$check::failed > 0 || $check::passed == 0}]
