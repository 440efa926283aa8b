# ============================================================================
# area.tcl   capacitor and fin totals of cell netlists
# ============================================================================

namespace eval area {
    # Parameters at the typical corner with the stated wire load
    variable params [dict create cscale 1.0 rscale 1.0 cwire 0.15e-15 wire_scale 1.0]

    # Assumed densities of the estimate
    variable cap_density_ff_um2 2.0
    variable fin_area_um2       0.015
}

# SPICE number with its scale letter
# A unit letter F may follow the scale (2pF). Any other letter is refused,
# because SPICE would read 2x as 2 and a slip would pass unseen.
proc area::number {token} {
    if {![regexp -nocase {^([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?([a-z]*)$} $token -> mantissa exponent suffix]} {
        error "unreadable number \"$token\""
    }
    set value [expr {double("$mantissa$exponent")}]
    if {![regexp -nocase {^(meg|[tgkmunpf])?(f)?$} $suffix -> scale]} {
        error "unknown scale \"$suffix\" in \"$token\""
    }
    set factors {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 {} 1.0}
    return [expr {$value * [dict get $factors [string tolower $scale]]}]
}

# Value of a SPICE expression ('2p*cscale', {cwire*wire_scale}, 20f)
proc area::value {text params} {
    set text [string trim $text]
    if {[regexp {^'(.*)'$} $text -> inner] || [regexp {^\{(.*)\}$} $text -> inner]} {
        set text $inner
    }
    set expression {}
    set rest [string trim $text]
    if {$rest eq {}} {
        error "empty value"
    }
    while {$rest ne {}} {
        if {[regexp -nocase {^([0-9.][0-9.]*(e[-+]?[0-9]+)?[a-z]*)(.*)$} $rest -> token -> rest]} {
            append expression "([number $token])"
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> name rest]} {
            if {![dict exists $params $name]} {
                error "unknown parameter \"$name\" in \"$text\""
            }
            append expression "([dict get $params $name])"
        } elseif {[regexp {^([-+*/() ])(.*)$} $rest -> operator rest]} {
            append expression $operator
        } else {
            error "unreadable value \"$text\""
        }
    }
    if {[catch {expr $expression} result] || ![string is double -strict $result]} {
        error "unreadable value \"$text\""
    }
    return $result
}

# Fields of an instance line, a quoted value kept whole
proc area::fields {line} {
    set fields {}
    set rest [string trim $line]
    while {$rest ne {}} {
        if {[regexp {^([^\s'\{]*'[^']*'[^\s]*)(.*)$} $rest -> field rest]
            || [regexp {^([^\s'\{]*\{[^\}]*\}[^\s]*)(.*)$} $rest -> field rest]
            || [regexp {^([^\s'\{]+)(.*)$} $rest -> field rest]} {
            lappend fields $field
            set rest [string trim $rest]
        } else {
            error "unbalanced quote in: $line"
        }
    }
    return $fields
}

# Instance parameters key=value after the positional fields
proc area::options {fields line} {
    set options [dict create]
    foreach field $fields {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $field -> key value]} {
            error "field \"$field\" is not key=value in: $line"
        }
        dict set options [string tolower $key] $value
    }
    return $options
}

# Logical lines, continuations joined and comments dropped
proc area::lines {text} {
    set lines {}
    foreach raw [split $text \n] {
        set raw [string trimright $raw]
        if {[string match {+*} $raw]} {
            if {![llength $lines]} {
                error "continuation line with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $raw 1 end]"
        } else {
            lappend lines $raw
        }
    }
    return $lines
}

# Totals of one netlist: block, cap_f, wire_f, caps, fins, devices and
# capacitors (instance and farads of each drawn capacitor)
# Capacitors whose value names cwire are wire loads and are kept apart. A
# device's fins are nfin times m. A subcircuit call hides devices that this
# count would miss, so it fails.
proc area::parse {text params} {
    set block {}
    set cap 0.0
    set wire 0.0
    set caps 0
    set fins 0
    set devices 0
    set list {}
    foreach line [lines $text] {
        if {[regexp {^\*+\.subckt\s+(\S+)} $line -> name] || [regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            if {$block ne {}} {
                error "second subcircuit $name after $block"
            }
            set block $name
            continue
        }
        if {[regexp {^\s*(\*|$)} $line] || [regexp {^\s*\.} $line]} continue
        set fields [fields $line]
        set instance [lindex $fields 0]
        switch -regexp -- [string tolower [string index $instance 0]] {
            c {
                if {[llength $fields] < 4} {
                    error "capacitor without a value: $line"
                }
                set options [options [lrange $fields 4 end] $line]
                set multiplier [expr {[dict exists $options m] ? [value [dict get $options m] $params] : 1}]
                set farads [expr {[value [lindex $fields 3] $params] * $multiplier}]
                if {$farads < 0} {
                    error "negative capacitance: $line"
                }
                if {[string match -nocase *cwire* [lindex $fields 3]]} {
                    set wire [expr {$wire + $farads}]
                } else {
                    set cap [expr {$cap + $farads}]
                    lappend list $instance $farads
                    incr caps
                }
            }
            [mn] {
                if {[llength $fields] < 6} {
                    error "device with fewer than four nodes and a model: $line"
                }
                set options [options [lrange $fields 6 end] $line]
                if {![dict exists $options nfin]} {
                    error "device without nfin: $line"
                }
                set count [value [dict get $options nfin] $params]
                set multiplier [expr {[dict exists $options m] ? [value [dict get $options m] $params] : 1}]
                foreach number [list $count $multiplier] {
                    if {$number < 1 || $number != round($number)} {
                        error "fin count or multiplier $number is not a whole number: $line"
                    }
                }
                incr fins [expr {round($count * $multiplier)}]
                incr devices
            }
            [rv] { }
            x {
                error "subcircuit call, whose devices would not be counted: $line"
            }
            default {
                error "unknown instance $instance: $line"
            }
        }
    }
    if {$block eq {}} {
        error "no subcircuit in the netlist"
    }
    if {!$devices} {
        error "no device in $block"
    }
    return [dict create block $block cap_f $cap wire_f $wire caps $caps fins $fins devices $devices \
        capacitors $list]
}

proc area::read_netlist {path params} {
    if {![file readable $path]} {
        error "netlist $path not found; run make netlists"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {[catch {parse $text $params} result]} {
        error "$path: $result"
    }
    return $result
}

# Estimated area in um^2: capacitors and fins apart
proc area::estimate {cap_f fins} {
    variable cap_density_ff_um2
    variable fin_area_um2
    return [list [expr {$cap_f * 1e15 / $cap_density_ff_um2}] [expr {$fins * $fin_area_um2}]]
}

# Capacitors of at least a threshold, largest first: {cell instance farads}
proc area::largest {totals threshold} {
    set found {}
    foreach total $totals {
        foreach {instance farads} [dict get $total capacitors] {
            if {$farads >= $threshold} {
                lappend found [list [dict get $total block] $instance $farads]
            }
        }
    }
    return [lsort -real -decreasing -index 2 $found]
}

# Cell list of the sign-off configuration's library
proc area::cells {text} {
    if {![regexp {cells\s*=\s*\[([^\]]*)\]} $text -> inner]} {
        error "no cells list in the configuration"
    }
    set cells [regexp -all -inline {"[^"]+"} $inner]
    if {![llength $cells]} {
        error "empty cells list in the configuration"
    }
    return [lmap cell $cells {string trim $cell \"}]
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

proc area::row {cells {widths {18 12 12 7 11 11 11}}} {
    set line {}
    foreach cell $cells width $widths {
        append line [format "%-${width}s" $cell] "  "
    }
    return [string trimright $line]
}

proc area::document {totals source} {
    variable cap_density_ff_um2
    variable fin_area_um2
    set rule [row [lmap width {18 12 12 7 11 11 11} {string repeat = $width}]]
    set text ".. Generated by bench/area.tcl (make area); edit the script, not this file.\n\n"
    append text "Capacitor total and area estimate\n"
    append text "=================================\n\n"
    append text "Every capacitor and device of the ten cell netlists ($source) is summed at\n"
    append text "``cscale`` = 1. Capacitors whose value carries ``cwire`` are the estimated wire loads at\n"
    append text "``wire_scale`` = 1 and take no area. A device's fins are ``nfin`` times ``m``.\n\n"
    append text "The area is an estimate, since nothing is drawn. It assumes the densities below.\n\n"
    append text "* Capacitors: [format %g $cap_density_ff_um2] fF/um^2. A finger (MOM) capacitor over M2 to M5 at the\n"
    append text "  kit's minimum pitches of 36 and 48 nm gives about 5 fF/um^2 of lateral field at an assumed aspect\n"
    append text "  ratio of 2 and dielectric constant of 3, and the rest is left for vias, ends and spacing.\n"
    append text "* Devices: [format %g $fin_area_um2] um^2 per fin, twice the kit's INVx1 cell (0.162 um by 0.27 um for six\n"
    append text "  fins, diffusion breaks included), for dummies, guard rings and analog wiring.\n\n"
    append text "Resistors are left out, and so are the controller's standard cells, whose area comes from the flow.\n"
    append text "The totals by cell are listed below.\n\n"
    set heading [row {cell "C (pF)" "wires (fF)" fins "C (um^2)" "MOS (um^2)" "sum (um^2)"}]
    append text "$rule\n$heading\n$rule\n"
    set sum_cap 0.0
    set sum_wire 0.0
    set sum_fins 0
    foreach total $totals {
        lassign [estimate [dict get $total cap_f] [dict get $total fins]] cap_area fin_area
        append text [row [list [dict get $total block] \
            [format %.3f [expr {[dict get $total cap_f] * 1e12}]] \
            [format %.2f [expr {[dict get $total wire_f] * 1e15}]] \
            [dict get $total fins] [format %.0f $cap_area] [format %.1f $fin_area] \
            [format %.0f [expr {$cap_area + $fin_area}]]]]\n
        set sum_cap [expr {$sum_cap + [dict get $total cap_f]}]
        set sum_wire [expr {$sum_wire + [dict get $total wire_f]}]
        incr sum_fins [dict get $total fins]
    }
    lassign [estimate $sum_cap $sum_fins] cap_area fin_area
    append text [row [list total [format %.3f [expr {$sum_cap * 1e12}]] [format %.2f [expr {$sum_wire * 1e15}]] \
        $sum_fins [format %.0f $cap_area] [format %.1f $fin_area] [format %.0f [expr {$cap_area + $fin_area}]]]]\n
    append text "$rule\n\n"
    append text "The analog cells come to [format %.3f [expr {($cap_area + $fin_area) * 1e-6}]] mm^2, of which the\n"
    append text "capacitors take [format %.1f [expr {100 * $cap_area / ($cap_area + $fin_area)}]] %. The capacitors of 10 pF or more\n"
    append text "are listed below with their share of the capacitor total.\n\n"
    set widths {18 12 12 12}
    set rule [row [lmap width $widths {string repeat = $width}] $widths]
    append text "$rule\n[row {cell instance "C (pF)" "share (%)"} $widths]\n$rule\n"
    foreach found [largest $totals 10e-12] {
        lassign $found cell instance farads
        append text [row [list $cell $instance [format %.1f [expr {$farads * 1e12}]] \
            [format %.1f [expr {100 * $farads / $sum_cap}]]] $widths]\n
    }
    append text "$rule\n"
    return $text
}
