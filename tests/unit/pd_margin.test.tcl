# ============================================================================
# pd_margin.test.tcl   detector draws, lock margin and settling
# ============================================================================

source [file join $check::root bench pd margin.tcl]

# ----------------------------------------------------------------------------
# Detector drawn alone
# ----------------------------------------------------------------------------
set cells [check::read_case pd_cells.spice]
lassign [margin::drawn $cells terlok_pd] drawnText drawnCount

check::equal "every device of the detector drawn" {set drawnCount} 3
check::equal "no mismatch factor left in the detector" {
    regexp -all {mismatch\*} [lindex [regexp -inline {\.subckt terlok_pd.*?\.ends} $drawnText] 0]
} 0
check::equal "other cells keep their factor" {regexp -all {mismatch\*agauss} $drawnText} 2
check::true "the bias line is unchanged" {
    [string first "NB1 IB_PD IB_PD VSS VSS nmos_lvt nfin=2 l=20n delvtrand=\{mismatch*agauss(0,vt_sigma,1)\}" $drawnText] >= 0
}
check::true "a capacitor line is unchanged" {[string first "CGS IB_PD VSS '2p*cscale' m=1" $drawnText] >= 0}

check::fails "a missing subcircuit" {margin::drawn $cells terlok_nopd} "*0 subcircuits named terlok_nopd*"
check::fails "a device without a draw" {
    margin::drawn [check::read_case pd_cells_undrawn.spice] terlok_pd
} "*0 mismatch draws*"
check::fails "a subcircuit given twice" {margin::drawn "$cells\n$cells" terlok_pd} "*2 subcircuits*"
check::fails "a detector with no device" {margin::drawn ".subckt terlok_pd A B\n.ends" terlok_pd} "*no device*"

# ----------------------------------------------------------------------------
# Bias, detector and filter drawn together
# ----------------------------------------------------------------------------
lassign [margin::drawn $cells {terlok_bias terlok_pd terlok_slf}] togetherText togetherCount
check::equal "every device of the three cells drawn" {set togetherCount} 5
check::equal "no mismatch factor left anywhere" {regexp -all {mismatch\*} $togetherText} 0
lassign [margin::drawn $cells {terlok_bias terlok_pd}] pairText pairCount
check::equal "bias and detector drawn, filter kept" {list $pairCount [regexp -all {mismatch\*agauss} $pairText]} {4 1}
check::true "the filter line keeps its factor" {
    [string first "NSW VP VDD VC VSS nmos_lvt nfin=4 l=20n delvtrand=\{mismatch*agauss(0,vt_sigma,1)\}" $pairText] >= 0
}
check::equal "cell names match whatever their case" {lindex [margin::drawn $cells {TERLOK_BIAS terlok_pd}] 1} 4
check::fails "one of two cells missing" {margin::drawn $cells {terlok_bias terlok_nopd}} "*0 subcircuits named terlok_nopd*"
check::fails "a cell named twice" {margin::drawn $cells {terlok_pd terlok_bias terlok_pd}} "*named twice*"
check::fails "no cell named" {margin::drawn $cells {}} "*no subcircuit*"

# ----------------------------------------------------------------------------
# Files of one draw
# ----------------------------------------------------------------------------
set drawFolder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] terlok_draw_test_[pid]]
file delete -force $drawFolder
file mkdir $drawFolder
set cellsPath [file join $drawFolder cells.spice]
set out [open $cellsPath w]
puts -nonewline $out $cells
close $out
lassign [margin::write_drawn $drawFolder one $cellsPath {terlok_pd terlok_slf}] drawnPath drawnFileCount
check::equal "drawn netlist written under its name" {file tail $drawnPath} one_netlist.spice
check::equal "drawn count of detector and filter" {set drawnFileCount} 4
check::equal "the bias keeps its factor in the file" {
    set in [open $drawnPath]; set text [read $in]; close $in
    regexp -all {mismatch\*agauss} $text
} 1
check::fails "a cell that the netlist lacks" {margin::write_drawn $drawFolder two $cellsPath {terlok_nopd}} "*0 subcircuits*"
set headerPath [margin::seeded_header $drawFolder one /corner/header.spice 17]
check::equal "seed ahead of the corner header" {
    set in [open $headerPath]; set text [read $in]; close $in
    split [string trim $text] \n
} {{.option seed=17} {.include /corner/header.spice}}
check::fails "a seed of zero" {margin::seeded_header $drawFolder one /corner/header.spice 0} "*positive integer*"
check::fails "a garbled seed" {margin::seeded_header $drawFolder one /corner/header.spice 3x} "*positive integer*"
file delete -force $drawFolder

# ----------------------------------------------------------------------------
# Lock margin
# ----------------------------------------------------------------------------
# theta_SO = -10 ps + (0.60 - 0.25) V / 0.5 mV/ps = 690 ps, so an LKW that
# ends 900 ps after DIV leaves 210 ps. V_RST and VC swapped would give
# 1610 ps, and twice the gain 560 ps.

set fits [dict create kpd 0.5e9 theta0 -10e-12 v_rst 0.60]
check::near "margin to the end of LKW" {margin::lock 900e-12 $fits 0.25} 210e-12 1e-15
check::near "a higher VC leaves more margin" {margin::lock 900e-12 $fits 0.45} 610e-12 1e-15
check::near "a late LKW end past the offset is negative" {margin::lock 600e-12 $fits 0.25} -90e-12 1e-15
check::fails "a missing gain" {margin::lock 900e-12 [dict remove $fits kpd] 0.25} "*lack kpd*"
check::fails "a garbled end of LKW" {margin::lock 900x $fits 0.25} "*not a positive time*"
check::fails "a zero end of LKW" {margin::lock 0 $fits 0.25} "*not a positive time*"

# ----------------------------------------------------------------------------
# Lock point of a draw
# ----------------------------------------------------------------------------
# Bands 5 % apart from 5 GHz at band 0 with G_c = 0.8 /V about 0.36 V. At
# V_MID = 0.36 V band 4 is the slowest to reach 6 GHz, at VC = 0.36 +
# ln(6 / 6.0775) / 0.8 = 0.343951 V, so the offset is -10 ps + 0.256049 V /
# 0.5 mV/ps = 502.10 ps. A V_MID of 0.30 V takes band 5 at 0.282963 V and
# 624.07 ps.
set table {}
for {set band 0} {$band < 16} {incr band} {
    dict set table $band [lmap vc [design::controls] {list $vc [expr {5e9 * 1.05 ** $band * exp(0.8 * ($vc - 0.36))}]}]
}
set drawFits [dict create kpd 0.5e9 theta0 -10e-12 v_rst 0.60 v_mid 0.36 f_table $table]
set point [margin::searched $drawFits 6e9 1168e-12 1338e-12]
check::equal "band searched at V_MID" {dict get $point band} 4
check::near "VC where that band reaches the target" {dict get $point vc} 0.343951 1e-6
check::near "lock offset there" {dict get $point offset} 502.10e-12 0.02e-12
check::near "margins to the end of LKW and to S_P" {list [dict get $point lkw] [dict get $point sp]} \
    {665.90e-12 835.90e-12} 0.02e-12
set point [margin::searched [dict replace $drawFits v_mid 0.30] 6e9 1168e-12 1338e-12]
check::equal "a low V_MID takes a faster band" {dict get $point band} 5
check::near "and locks lower on it" {dict get $point vc} 0.282963 1e-6
check::near "so later after DIV" {dict get $point offset} 624.07e-12 0.02e-12
check::near "twice the gain halves the move from theta_0" {
    dict get [margin::searched [dict replace $drawFits kpd 1e9] 6e9 1168e-12 1338e-12] offset
} 246.04e-12 0.02e-12
check::fails "no band table" {margin::searched [dict remove $drawFits f_table] 6e9 1168e-12 1338e-12} "*lack f_table*"
check::fails "no V_MID" {margin::searched [dict remove $drawFits v_mid] 6e9 1168e-12 1338e-12} "*lack v_mid*"
check::fails "a garbled end of LKW" {margin::searched $drawFits 6e9 x 1338e-12} "*LKW is not a positive time*"
check::fails "no start of S_P" {margin::searched $drawFits 6e9 1168e-12 0} "*S_P is not a positive time*"

# ----------------------------------------------------------------------------
# Least over the seeds
# ----------------------------------------------------------------------------
set rows [list seed1 [dict create margin 250e-12] seed2 [dict create margin 180e-12] \
    seed3 [dict create margin 320e-12]]
check::equal "least margin, worst in the middle" {margin::least $rows margin} {seed2 180e-12}
check::equal "least margin, worst last" {
    margin::least [list seed1 [dict create margin 250e-12] seed2 [dict create margin 180e-12]] margin
} {seed2 180e-12}
check::equal "least margin, worst first" {
    margin::least [list seed2 [dict create margin 180e-12] seed1 [dict create margin 250e-12]] margin
} {seed2 180e-12}
check::equal "a negative margin is the least" {
    margin::least [list seed1 [dict create margin 5e-12] seed2 [dict create margin -5e-12]] margin
} {seed2 -5e-12}
check::fails "no rows" {margin::least {} margin} "*no rows*"
check::fails "a row without the key" {margin::least [list seed1 [dict create kpd 1]] margin} "*has no margin*"
check::fails "a garbled margin" {margin::least [list seed1 [dict create margin 1e-12x]] margin} "*not a number*"

# ----------------------------------------------------------------------------
# Settling within 1 %
# ----------------------------------------------------------------------------
# An exponential with tau = 200 ns stays within 1 % of its end from
# tau * ln(100) = 921.03 ns on, whichever way it moves. Taking 1 % of the
# move from a start level of half the end would give 783 ns.

proc exponential {tau sign {offset 0.0}} {
    set times {}
    set values {}
    for {set k 0} {$k <= 5000} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        lappend values [expr {$offset + 1e-4 * (1 + $sign * exp(-$t / $tau))}]
    }
    return [list $times $values]
}

lassign [exponential 200e-9 -1] times rising
lassign [exponential 200e-9 1] times falling
check::near "rising trace" {margin::settle $times $rising 0 0.01 200e-9} 921.03e-9 0.5e-9
check::near "falling trace" {margin::settle $times $falling 0 0.01 200e-9} 921.03e-9 0.5e-9
check::near "from a later start" {margin::settle $times $rising 100e-9 0.01 200e-9} 821.03e-9 0.5e-9
check::near "a settled trace" {margin::settle $times $rising 2e-6 0.01 200e-9} 0.0 1e-15

set late [lreplace $rising 4950 4950 0.5e-4]
check::fails "a step inside the tail" {margin::settle $times $late 0 0.01 200e-9} "*in its tail*"
check::fails "a garbled sample" {margin::settle $times [lreplace $rising 10 10 1e-4x] 0 0.01 200e-9} "*non-number*"
check::fails "a short trace" {margin::settle {0 1e-9} {0 1} 0 0.01 1e-10} "*2 times*"
check::fails "a start in the tail" {margin::settle $times $rising 4.9e-6 0.01 200e-9} "*outside the trace or in its tail*"
check::fails "a trace that ends at zero" {
    margin::settle $times [lrepeat [llength $times] 0.0] 0 0.01 200e-9
} "*final level is zero*"
check::near "mean over the tail" {margin::final {0 1 2 3 4} {5 5 1 3 3} 2} 2.5 1e-12
check::near "mean over a tail that starts between samples" {margin::final {0 2 4} {0 2 2} 3} 1.833333333333 1e-9
check::fails "a tail with no samples" {margin::final {0 1} {1 1} 0} "*no samples in its tail*"

# ----------------------------------------------------------------------------
# End of LKW after DIV
# ----------------------------------------------------------------------------
# DIV rises through 0.35 V at 1.5 ns and again at 5.5 ns, LKW falls through
# it at 2.6 ns and rises at 4 ns, so LKW ends 1.1 ns after the DIV edge that
# follows a release at 1 ns. An LKW rise taken for its fall would give 2.5 ns.

set times  {0 1e-9 1.4e-9 1.6e-9 2.5e-9 2.7e-9 3.9e-9 4.1e-9 5.4e-9 5.6e-9 6e-9}
set div    {0 0 0 0.7 0.7 0 0 0 0 0.7 0.7}
set lkw    {0.7 0.7 0.7 0.7 0.7 0 0 0.7 0.7 0.7 0.7}
check::near "LKW end after DIV" {margin::lkw_end $times $div $lkw 1e-9 0.35} 1.1e-9 1e-15
check::near "a later release takes the next DIV edge" {
    margin::lkw_end $times $div [lreplace $lkw end end 0] 5e-9 0.35
} 0.3e-9 1e-15
check::fails "no DIV edge after the release" {margin::lkw_end $times $div $lkw 5.8e-9 0.35} "*no DIV rise*"
check::fails "LKW that never falls" {
    margin::lkw_end $times $div [lrepeat [llength $times] 0.7] 1e-9 0.35
} "*never falls*"
check::fails "a garbled sample" {margin::lkw_end $times [lreplace $div 3 3 x] $lkw 1e-9 0.35} "*"
