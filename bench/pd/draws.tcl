# ============================================================================
# draws.tcl   lock margin over a hundred mismatch draws
# ============================================================================
# Under signoff (SIGNOFF_DIR set) one case runs the seeds that
# TERLOK_DRAW_SEEDS names (first and count). Started by hand or by make, it
# runs every case through signoff sim and writes doc/mismatch_draws.rst.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

# ----------------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------------
# Bias, detector and filter are drawn together. Each draw gets its own bias
# levels, its own band table (the ring is undrawn, but its supply follows the
# drawn V_REG) and its own detector fit. The band is the one that the search
# ends on at the draw's V_MID, and the lock offset is taken at the VC where
# that band reaches N x f_REF. The end of LKW and the start of S_P come from
# the undrawn switch timing, which no draw here moves.
if {[info exists ::env(SIGNOFF_DIR)]} {
    source [file join $here .. lib fit.tcl]
    source [file join $here margin.tcl]

    set cells {terlok_bias terlok_pd terlok_slf}
    set seeds {1 100}
    if {[info exists ::env(TERLOK_DRAW_SEEDS)]} {
        set seeds $::env(TERLOK_DRAW_SEEDS)
    }
    lassign $seeds first count
    if {[llength $seeds] != 2 || ![string is integer -strict $first] || ![string is integer -strict $count] ||
            $first < 1 || $count < 1} {
        error "TERLOK_DRAW_SEEDS holds a first seed and a count, not \"$seeds\""
    }
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set target [design::vco_frequency]

    set switching [fit::swctl]
    set lkwEnd [expr {[dict get $switching lkw_end] / $target}]
    set spStart [dict get $switching sp_delay]
    puts [format "undrawn switch timing at N = %d: LKW ends %.1f ps and S_P starts %.1f ps after DIV" \
        $design::ratio [expr {$lkwEnd * 1e12}] [expr {$spStart * 1e12}]]

    lassign [margin::write_drawn [run::folder] draws $netlist $cells] drawnNetlist drawnCount
    puts "drawn devices $drawnCount ([join $cells {, }])"

    set rows {}
    for {set seed $first} {$seed < $first + $count} {incr seed} {
        set ::env(SIGNOFF_HEADER) [margin::seeded_header [run::folder] draws $header $seed]
        set ::env(SIGNOFF_NETLIST) $drawnNetlist
        set failed [catch {
            lassign [fit::bias] levels
            set oscillator [fit::vco]
            lassign [fit::pd] kpd theta0
        } message]
        set ::env(SIGNOFF_HEADER) $header
        set ::env(SIGNOFF_NETLIST) $netlist
        if {$failed} {
            puts "draw $seed failed: [lindex [split $message \n] 0]"
            lappend rows $seed {}
            continue
        }
        set fits [dict merge $levels [dict create kpd $kpd theta0 $theta0 f_table [dict get $oscillator f_table]]]
        set row [dict merge [margin::searched $fits $target $lkwEnd $spStart] [dict create kpd $kpd theta0 $theta0 \
            v_rst [dict get $fits v_rst] v_mid [dict get $fits v_mid] low [margin::lock $lkwEnd $fits $design::vcLow]]]
        set band [dict get $row band]
        set vc [dict get $row vc]
        set offset [dict get $row offset]
        puts [format "draw %3d  K_PD %.4f mV/ps  theta0 %6.1f ps  V_RST %.4f V  V_MID %.4f V  band %2d  VC %.4f V\
            offset %7.1f ps  to LKW end %7.1f ps  to S_P %7.1f ps  at %.2f V %7.1f ps" $seed [expr {$kpd * 1e-9}] \
            [expr {$theta0 * 1e12}] [dict get $row v_rst] [dict get $row v_mid] $band $vc [expr {$offset * 1e12}] \
            [expr {[dict get $row lkw] * 1e12}] [expr {[dict get $row sp] * 1e12}] $design::vcLow \
            [expr {[dict get $row low] * 1e12}]]
        lappend rows $seed $row
    }

    set measured {}
    set locked 0
    set wide 0
    foreach {seed row} $rows {
        if {$row eq {}} continue
        lappend measured $seed $row
        if {[dict get $row lkw] > 0} {
            incr locked
        }
        if {[dict get $row lkw] >= 100e-12} {
            incr wide
        }
    }
    run::figure draws $count %d
    run::figure draws_measured [expr {[llength $measured] / 2}] %d
    run::figure draws_locked $locked %d
    run::figure draws_margin_100ps $wide %d
    if {[llength $measured]} {
        lassign [margin::least $measured lkw] worstSeed worstMargin
        set kpds [lmap {seed row} $measured {dict get $row kpd}]
        run::figure lkw_margin_min_ps [expr {$worstMargin * 1e12}] %.1f
        run::figure worst_seed $worstSeed %d
        run::figure kpd_min_mv_per_ps [expr {[tcl::mathfunc::min {*}$kpds] * 1e-9}] %.4f
        run::figure kpd_max_mv_per_ps [expr {[tcl::mathfunc::max {*}$kpds] * 1e-9}] %.4f
    }
    run::finish
    return
}

# ----------------------------------------------------------------------------
# Every case through signoff sim
# ----------------------------------------------------------------------------
set config  signoff/terlok.toml
set bench   draws
set corners {
    {tt      {}        "typical"}
    {ss_hot  {temp=-40} "slow process at -40 C"}
}
set draws 100
set jobs 2
if {[lindex $argv 0] eq "-jobs"} {
    set jobs [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {![string is integer -strict $jobs] || $jobs < 2} {
    error "-jobs takes a count of at least 2, not \"$jobs\""
}
set report [expr {$argv eq "-report"}]

# Each corner's seeds are split into as many parts as half the jobs, all
# started at once, each with its own output folder.
set parts [expr {max(1, $jobs / 2)}]
set size [expr {($draws + $parts - 1) / $parts}]
cd $root
file mkdir [file join build draws]
set runs {}
foreach corner $corners {
    lassign $corner name at label
    set case [join [concat $name [string map {= _} $at]] _]
    for {set first 1} {$first <= $draws} {incr first $size} {
        set count [expr {min($size, $draws - $first + 1)}]
        set folder [file join build draws ${case}_$first]
        if {$report} {
            lappend runs [list $corner $folder {}]
            continue
        }
        file delete -force $folder
        set out [open $folder.commit w]
        puts $out "[exec git rev-parse --short HEAD][expr {[exec git status --porcelain --untracked-files=no] ne {} ? " with changes" : ""}],\
            [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -timezone :UTC] UTC"
        close $out
        set command [list env TERLOK_DRAW_SEEDS=[list $first $count] signoff sim $config $bench --corner $name --out $folder]
        foreach setting $at {
            lappend command --at $setting
        }
        puts "running: $command"
        lappend runs [list $corner $folder [open |[concat $command [list 2>@1]] r]]
    }
}

# The per-draw lines of each part's bench log make the corner's table.
set results [dict create]
foreach run $runs {
    lassign $run corner folder pipe
    if {$pipe ne {}} {
        read $pipe
        catch {close $pipe}
    }
    set logs [glob -nocomplain -directory [file join $folder spec $bench] */command.log]
    set commit unknown
    if {[file exists $folder.commit]} {
        set in [open $folder.commit]
        set commit [string trim [read $in]]
        close $in
    }
    dict lappend results [lindex $corner 2] [list $folder $logs $commit]
}

set path [file join $root doc mismatch_draws.rst]
set out [open $path w]
puts $out ".. Generated by bench/pd/draws.tcl (make mismatch-draws); edit the script, not this file."
puts $out ""
puts $out "========================================="
puts $out "TERLOK lock margin over mismatch draws"
puts $out "========================================="
puts $out ""
puts $out "Each draw below gives every device of terlok_bias, terlok_pd and terlok_slf its own threshold offset"
puts $out "(20 mV sigma, seeds 1 to $draws). Its block fits are run on the schematic at the corner: the settled"
puts $out "bias levels, the band table of the undrawn ring on the drawn regulator reference, and the detector gain"
puts $out "and zero offset. The band is the one that the search ends on at the draw's V_MID, and the lock offset"
puts $out "is taken where that band reaches 6 GHz (N = 24). A draw locks when the offset lies before the end of"
puts $out "LKW, which the undrawn switch timing gives. The margin at 0.25 V is that of the lowest fitted VC."
puts $out ""
foreach {label parts} $results {
    set lines {}
    set commits {}
    set problems {}
    foreach part $parts {
        lassign $part folder logs commit
        lappend commits $commit
        if {[llength $logs] != 1} {
            lappend problems "[file tail $folder]: [llength $logs] bench logs"
            continue
        }
        set in [open [lindex $logs 0]]
        set text [read $in]
        close $in
        set found [regexp -all -inline -line {^draw +\d+ .*$} $text]
        if {[llength $found] == 0} {
            lappend problems "[file tail $folder]: no draw line in its log"
        }
        lappend lines {*}$found
    }
    set values {}
    set failed {}
    foreach line $lines {
        if {[regexp {^draw +(\d+) failed: (.*)$} $line -> seed why]} {
            lappend failed "$seed ($why)"
        } elseif {[regexp {^draw +(\d+) +K_PD (\S+) mV/ps +theta0 +(\S+) ps +V_RST (\S+) V +V_MID (\S+) V +band +(\d+) +VC (\S+) V +offset +(\S+) ps +to LKW end +(\S+) ps +to S_P +(\S+) ps +at \S+ V +(\S+) ps$} \
                $line -> seed kpd theta0 vRst vMid band vc offset lkw sp low]} {
            lappend values [list $seed $kpd $vRst $vMid $band $offset $lkw $sp $low]
        } else {
            lappend problems "unread line: $line"
        }
    }
    set title "$label ([join [lsort -unique $commits] {, }])"
    puts $out $title
    puts $out [string repeat - [string length $title]]
    puts $out ""
    if {[llength $values] == 0} {
        puts $out "No draw was measured. [join $problems {; }]"
        puts $out ""
        continue
    }
    set sorted [lsort -real -index 6 $values]
    set locked 0
    set wide 0
    foreach v $values {
        if {[lindex $v 6] > 0} {
            incr locked
        }
        if {[lindex $v 6] >= 100} {
            incr wide
        }
    }
    set kpds [lmap v $values {lindex $v 1}]
    set resets [lmap v $values {lindex $v 2}]
    set mids [lmap v $values {lindex $v 3}]
    puts $out "The figures of the corner are listed below."
    puts $out ""
    puts $out "=======================================  ======================"
    puts $out "figure                                   value"
    puts $out "=======================================  ======================"
    puts $out [format "%-39s  %d of %d" "draws measured" [llength $values] $draws]
    puts $out [format "%-39s  %d" "draws that lock (offset before LKW end)" $locked]
    puts $out [format "%-39s  %d" "draws with 100 ps or more to LKW end" $wide]
    puts $out [format "%-39s  %s ps (seed %s)" "least margin to LKW end" [lindex $sorted 0 6] [lindex $sorted 0 0]]
    puts $out [format "%-39s  %s ps" "least margin to S_P" [tcl::mathfunc::min {*}[lmap v $values {lindex $v 7}]]]
    puts $out [format "%-39s  %s ps" "least margin at 0.25 V" [tcl::mathfunc::min {*}[lmap v $values {lindex $v 8}]]]
    puts $out [format "%-39s  %s to %s mV/ps" "K_PD" [tcl::mathfunc::min {*}$kpds] [tcl::mathfunc::max {*}$kpds]]
    puts $out [format "%-39s  %s to %s V" "V_RST" [tcl::mathfunc::min {*}$resets] [tcl::mathfunc::max {*}$resets]]
    puts $out [format "%-39s  %s to %s V" "V_MID" [tcl::mathfunc::min {*}$mids] [tcl::mathfunc::max {*}$mids]]
    puts $out "=======================================  ======================"
    puts $out ""
    puts $out "The five draws of least margin are listed below (offsets and margins in ps)."
    puts $out ""
    puts $out "======  ==========  ========  ========  ====  ========  ========  ========"
    puts $out "seed    K_PD        V_RST     V_MID     band  offset    to LKW    to S_P"
    puts $out "======  ==========  ========  ========  ====  ========  ========  ========"
    foreach v [lrange $sorted 0 4] {
        lassign $v seed kpd vRst vMid band offset lkw sp
        puts $out [string trimright [format "%-6s  %-10s  %-8s  %-8s  %-4s  %-8s  %-8s  %-8s" \
            $seed $kpd $vRst $vMid $band $offset $lkw $sp]]
    }
    puts $out "======  ==========  ========  ========  ====  ========  ========  ========"
    puts $out ""
    if {[llength $failed]} {
        puts $out "Draws whose fits failed: [join $failed {; }]."
        puts $out ""
    }
    if {[llength $problems]} {
        puts $out "Runs that could not be read: [join $problems {; }]."
        puts $out ""
    }
}
close $out
puts "wrote $path"
