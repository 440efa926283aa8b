# ============================================================================
# run.tcl   ngspice runs for the TERLOK benches
# ============================================================================

namespace eval run {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable cpu 0.0
}

# Run folder
proc run::folder {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set: run the bench through signoff"
    }
    return $::env(SIGNOFF_DIR)
}

# Deck from a template
# The template names the corner files as @HEADER@ and @NETLIST@ and the
# project as @ROOT@; any other @KEY@ is filled from the dictionary given.
proc run::deck {template name {values {}}} {
    variable root
    set folder [folder]
    set in [open [file join $root bench $template]]
    set text [read $in]
    close $in
    set map [list @ROOT@ $root @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST)]
    dict for {key value} $values {
        lappend map "@$key@" $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_0-9]+@} $text left]} {
        error "deck $template still holds $left after substitution"
    }
    set path [file join $folder $name.sp]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# One ngspice run
# A run counts only if the deck reached its closing echo with no error line,
# because ngspice can abort a transient and still exit with code 0.
proc run::ngspice {path} {
    variable cpu
    set folder [file dirname $path]
    set log [file rootname $path].log
    set status [catch {exec ngspice -b $path > $log 2>@1} message]
    set in [open $log]
    set text [read $in]
    close $in
    if {$status && ![regexp {TERLOK_END} $text]} {
        error "ngspice failed on [file tail $path]: $message"
    }
    foreach pattern {
        {(?m)^\s*Error\y.*$}
        {(?m)^.*simulation\(s\) aborted.*$}
        {(?m)^.*Timestep too small.*$}
        {(?m)^.*doAnalyses:.*$}
        {(?m)^.*Unable to open.*$}
    } {
        if {[regexp $pattern $text line]} {
            error "ngspice on [file tail $path]: [string trim $line] (see $log)"
        }
    }
    if {![regexp {TERLOK_END} $text]} {
        error "ngspice on [file tail $path] never reached the end of its control block (see $log)"
    }
    # ngspice prints its running total, so the last line counts.
    set totals [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text]
    if {[llength $totals] == 0} {
        error "ngspice on [file tail $path] printed no analysis time (see $log)"
    }
    set cpu [expr {$cpu + [lindex $totals end]}]
    return $text
}

# Deck with a shunt on every node
# The ring, clock buffer and prescaler decks can stop on a time step too
# small with one shunt and not with another: the band sweep at ff_cold with
# 10 Gohm, the operating point at ss_hot with 1 Gohm, the clock buffer's
# operating point at ff_cold with the passives at +15 % with 10 Gohm, and the
# vco bench's supply-gain run at ff_cold with both. A run that stops so is
# repeated with 1 Gohm and then with 100 Mohm (7 nA at most from any node);
# any other failure stands.
proc run::shunted {template name values} {
    set steps {1e10 {} 1e9 _1g 1e8 _100m}
    foreach {shunt suffix} $steps {
        dict set values SHUNT $shunt
        set deck [deck $template $name$suffix $values]
        if {![catch {ngspice $deck} text]} {
            return $text
        }
        set message $text
        set log [file rootname $deck].log
        set text {}
        if {[file exists $log]} {
            set in [open $log]
            set text [read $in]
            close $in
        }
        if {![string match -nocase "*timestep too small*" $text] || $shunt == [lindex $steps end-1]} {
            error $message
        }
        puts "$name$suffix stopped on a time step too small with a [format %g $shunt] ohm shunt; repeated with a smaller one"
    }
}

# Measured value from a log
proc run::value {text name} {
    if {![regexp {^\w+$} $name]} {
        error "a value name is a plain word, not \"$name\""
    }
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
    if {[llength $found] == 0} {
        error "no value $name in the log"
    }
    if {[llength $found] > 2} {
        error "the log holds $name [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "the value of $name is not a number: $value"
    }
    return $value
}

# Figures for signoff
proc run::figure {name value {format %.6g}} {
    if {![string is double -strict $value]} {
        error "figure $name is not a number: $value"
    }
    puts "$name = [format $format $value]"
}

proc run::finish {} {
    variable cpu
    figure cpu_s $cpu %.1f
}

# Columns written by wrdata
# ngspice repeats the time column before every vector, so a file of n
# vectors has 2n columns and the values sit in the odd ones.
proc run::columns {path count} {
    if {![file exists $path]} {
        error "no waveform file [file tail $path]"
    }
    set in [open $path]
    set columns [lrepeat [expr {$count + 1}] {}]
    set rows 0
    while {[gets $in line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 2 * $count} {
            close $in
            error "[file tail $path] line [expr {$rows + 1}] has [llength $words] columns, not [expr {2 * $count}]"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                close $in
                error "[file tail $path] line [expr {$rows + 1}] holds $word"
            }
        }
        set time [lindex $words 0]
        for {set index 1} {$index < $count} {incr index} {
            if {[lindex $words [expr {2 * $index}]] != $time} {
                close $in
                error "[file tail $path] line [expr {$rows + 1}] has unequal time columns"
            }
        }
        lset columns 0 end+1 $time
        for {set index 0} {$index < $count} {incr index} {
            lset columns [expr {$index + 1}] end+1 [lindex $words [expr {2 * $index + 1}]]
        }
        incr rows
    }
    close $in
    if {$rows < 2} {
        error "[file tail $path] holds $rows rows"
    }
    return $columns
}
