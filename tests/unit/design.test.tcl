# ============================================================================
# design.test.tcl   known answers of the shared design facts
# ============================================================================

source [file join $check::root bench lib design.tcl]

# ----------------------------------------------------------------------------
# Reference, divide ratio and band code
# ----------------------------------------------------------------------------
check::near "nominal VCO frequency" {design::vco_frequency} 6e9 1.0
check::near "VCO frequency at N = 26" {design::vco_frequency 26} 6.5e9 1.0
check::near "VCO frequency at N = 20" {design::vco_frequency 20} 5e9 1.0
check::near "reference period" {design::ref_period} 4e-9 1e-21
check::fails "a divide ratio above the range" {design::vco_frequency 27} "*20 to 26*"
check::fails "a garbled divide ratio" {design::vco_frequency 2x} "*20 to 26*"

check::equal "band 9 sets bits 0 and 3" {design::band_bits 9} {1 0 0 1}
check::equal "band 6 sets bits 1 and 2" {design::band_bits 6} {0 1 1 0}
check::equal "band 0 sets none" {design::band_bits 0} {0 0 0 0}
check::equal "band 15 sets all" {design::band_bits 15} {1 1 1 1}
check::fails "band 16" {design::band_bits 16} "*0 to 15*"
check::fails "a negative band" {design::band_bits -1} "*0 to 15*"
check::fails "a garbled band" {design::band_bits nine} "*0 to 15*"

check::equal "N = 20 selects 0" {design::select_bits 20} {0 0 0}
check::equal "N = 23 selects 3" {design::select_bits 23} {1 1 0}
check::equal "N = 26 selects 6" {design::select_bits 26} {0 1 1}
check::fails "N = 19" {design::select_bits 19} "*20 to 26*"

check::equal "four evenly spaced control voltages" {design::controls} {0.25 0.323333 0.396667 0.47}
check::near "middle of the control range" {design::vc_middle} 0.36 1e-12

# ----------------------------------------------------------------------------
# Tuning curve
# ----------------------------------------------------------------------------
# A band whose ln f is a cubic with a falling gain, and its known slope

proc cubic {vc} {
    set u [expr {$vc - 0.36}]
    return [expr {log(5e9) + 0.95 * $u - 0.5 * $u ** 2 - 15.0 * $u ** 3}]
}
proc cubic_gain {vc} {
    set u [expr {$vc - 0.36}]
    return [expr {0.95 - 1.0 * $u - 45.0 * $u ** 2}]
}
set points [lmap vc [design::controls] {list $vc [expr {exp([cubic $vc])}]}]

check::near "ln f passes through its points" {lmap point $points {design::ln_f $points [lindex $point 0]}} \
    [lmap point $points {expr {log([lindex $point 1])}}] 1e-12
check::near "ln f of a cubic between its points" {lmap vc {0.27 0.30 0.36 0.44} {design::ln_f $points $vc}} \
    [lmap vc {0.27 0.30 0.36 0.44} {cubic $vc}] 1e-12
check::near "gain of a cubic between its points" {lmap vc {0.27 0.36 0.44} {design::gain $points $vc}} \
    [lmap vc {0.27 0.36 0.44} {cubic_gain $vc}] 1e-9
check::near "points in any order" {design::ln_f [lreverse $points] 0.30} [cubic 0.30] 1e-12
check::near "below the span on the tangent at the lowest point" {design::ln_f $points 0.20} \
    [expr {[cubic 0.25] - 0.05 * [cubic_gain 0.25]}] 1e-12
check::near "above the span on the tangent at the highest point" {design::ln_f $points 0.60} \
    [expr {[cubic 0.47] + 0.13 * [cubic_gain 0.47]}] 1e-12
check::near "gain beyond the span is the end slope" {list [design::gain $points 0.1] [design::gain $points 0.7]} \
    [list [cubic_gain 0.25] [cubic_gain 0.47]] 1e-9
check::true "value and slope continuous at the highest point" {
    abs([design::ln_f $points 0.470001] - [design::ln_f $points 0.469999]) < 3e-6 &&
    abs([design::gain $points 0.470001] - [design::gain $points 0.469999]) < 1e-4
}

# A curve that is exactly exponential in VC stays so inside and beyond
set straight [lmap vc [design::controls] {list $vc [expr {4e9 * exp(0.7 * ($vc - 0.36))}]}]
check::near "exponential curve beyond the span" {design::ln_f $straight 0.60} [expr {log(4e9) + 0.7 * 0.24}] 1e-12

check::fails "a band with three points" {design::ln_f [lrange $points 0 2] 0.3} "*4 fitted points*"
check::fails "a garbled frequency" {design::ln_f [lreplace $points 1 1 {0.32 x}] 0.3} "*not a control voltage*"
check::fails "a negative frequency" {design::ln_f [lreplace $points 1 1 {0.32 -5e9}] 0.3} "*not a control voltage*"
check::fails "a repeated control voltage" {design::ln_f [lreplace $points 1 1 [list 0.25 5e9]] 0.3} "*share*"
check::fails "a garbled control voltage" {design::ln_f $points low} "*not a number*"

check::near "control voltage for a target" {design::control_for $points [expr {exp([cubic 0.31])}]} 0.31 1e-9
check::near "control voltage beyond the span" {design::control_for $straight [expr {4e9 * exp(0.7 * 0.2)}]} 0.56 1e-9
check::fails "a target out of reach" {design::control_for $points 20e9} "*does not reach*"
check::fails "a target that is not a frequency" {design::control_for $points 0} "*positive*"

# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------
# Bands 5 % apart from 5 GHz at band 0, G_c = 0.8 /V about V_MID

set table {}
for {set band 0} {$band < 16} {incr band} {
    dict set table $band [lmap vc [design::controls] {list $vc [expr {5e9 * 1.05 ** $band * exp(0.8 * ($vc - 0.36))}]}]
}
proc at_vmid {band {scale 1.0}} {
    return [expr {5e9 * 1.05 ** $band * $scale}]
}
check::near "table frequency at V_MID" {design::frequency $table 7 0.36} [at_vmid 7] 1.0
foreach band {1 4 7 9 15} {
    check::equal "search ends on band $band for a target just under it" \
        {design::searched_band $table 0.36 [at_vmid $band 0.9999]} $band
}
foreach band {3 8 14} {
    check::equal "search passes band $band for a target just over it" \
        {design::searched_band $table 0.36 [at_vmid $band 1.0001]} [expr {$band + 1}]
}
check::equal "band 7 taken between a slow band 6 and a fast band 8" \
    {design::searched_band $table 0.36 [at_vmid 8 0.9999]} 7
check::equal "band 7 taken when band 7 reads just slow" \
    {design::searched_band $table 0.36 [at_vmid 7 1.0001]} 7

# Every outcome in four windows, with the answer's own band counted
# except at 7
for {set k 0} {$k <= 16} {incr k} {
    set target [expr {$k < 16 ? [at_vmid $k 0.9999] : [at_vmid 15 1.0001]}]
    set steps [design::search_steps $table 0.36 $target]
    set answer [expr {$k == 8 ? 7 : min($k, 15)}]
    check::equal "four windows with the slowest fast band $k" {llength $steps} 4
    check::equal "answer with the slowest fast band $k" {design::searched_band $table 0.36 $target} $answer
    if {$answer != 7} {
        check::true "band $answer counted when it is the answer" {
            [lsearch -index 0 $steps $answer] >= 0
        }
    }
}
check::equal "trials when every band reads fast" {design::search_steps $table 0.36 4.9e9} \
    {{8 1} {3 1} {1 1} {0 1}}
check::equal "trials when no band reads fast" {design::search_steps $table 0.36 20e9} \
    {{8 0} {12 0} {14 0} {15 0}}
check::equal "search ends on band 0 when it reaches the target" {design::searched_band $table 0.36 4.9e9} 0
check::equal "search ends on band 15 when no band reaches" {design::searched_band $table 0.36 20e9} 15
check::fails "search on a table without band 7" {design::searched_band [dict remove $table 7] 0.36 6e9} \
    "*lacks band 7*"
check::fails "frequency of a band not in the table" {design::frequency $table 16 0.36} "*no band 16*"

# ----------------------------------------------------------------------------
# Lock offset
# ----------------------------------------------------------------------------
set fits {kpd 0.6e9 theta0 50e-12 v_rst 0.60}
check::near "lock offset from the detector fit" {design::lock_offset $fits 0.36} [expr {50e-12 + 0.24 / 0.6e9}] 1e-15
check::true "a higher VC locks with a shorter lead" {
    [design::lock_offset $fits 0.40] < [design::lock_offset $fits 0.30]
}
check::fails "lock offset: negative slope" {design::lock_offset [dict set fits kpd -0.6e9] 0.36} "*not positive*"
check::fails "lock offset: missing theta0" {design::lock_offset [dict remove $fits theta0] 0.36} "*lack theta0*"

# ----------------------------------------------------------------------------
# Lock window margin
# ----------------------------------------------------------------------------
# The table above with G_c = 0.8 /V, K_PD 0.6 mV/ps, theta0 50 ps, V_RST
# 0.60 V and LKW ending 5 VCO cycles after DIV

set fits [dict create f_table $table v_mid 0.36 kpd 0.6e9 theta0 50e-12 v_rst 0.60 lkw_end 5.0]
proc expected_margin {ratio band} {
    set f [expr {$ratio * 250e6}]
    set vc [expr {0.36 + log($f / [at_vmid $band]) / 0.8}]
    return [expr {5.0 / $f - (50e-12 + (0.60 - $vc) / 0.6e9)}]
}
check::near "LKW margin, N = 24, band 4" {design::lkw_margin $fits 24 4} [expected_margin 24 4] 1e-14
check::near "LKW margin, N = 20, band 1" {design::lkw_margin $fits 20 1} [expected_margin 20 1] 1e-14
check::true "a faster band leaves less margin" {
    [design::lkw_margin $fits 24 5] < [design::lkw_margin $fits 24 4]
}
check::true "margin in the hundreds of ps, not a factor off" {
    abs([design::lkw_margin $fits 24 4] - [expected_margin 24 4]) < 1e-12 &&
    [design::lkw_margin $fits 24 4] > 200e-12 && [design::lkw_margin $fits 24 4] < 600e-12
}

# Searched bands 0, 4 and 6 at N = 20, 24 and 26, so one step fast gives
# bands 1, 5 and 7, and N = 26 leaves the least margin
set expected {}
foreach ratio {20 24 26} {
    set band [expr {[design::searched_band $table 0.36 [expr {$ratio * 250e6}]] + 1}]
    lappend expected [list $ratio $band [expected_margin $ratio $band]]
}
set least [tcl::mathfunc::min {*}[lmap entry $expected {lindex $entry 2}]]
check::near "least margin over N" {lindex [design::lkw_margin_min $fits] 0} $least 1e-14
check::near "least margin over N, ratios in the other order" \
    {lindex [design::lkw_margin_min $fits {26 24 20}] 0} $least 1e-14
check::equal "bands one step fast of the search" \
    {lmap entry [lindex [design::lkw_margin_min $fits] 1] {lrange $entry 0 1}} \
    [lmap entry $expected {lrange $entry 0 1}]
set early [dict replace $fits lkw_end 3.0]
check::true "an earlier LKW end picks the smallest margin in either order" {
    [lindex [design::lkw_margin_min $early {20 26}] 0] == [lindex [design::lkw_margin_min $early {26 20}] 0] &&
    [lindex [design::lkw_margin_min $early {20 26}] 0] ==
        min([design::lkw_margin $early 20 [lindex [lindex [design::lkw_margin_min $early {20}] 1] 0 1]],
            [design::lkw_margin $early 26 [lindex [lindex [design::lkw_margin_min $early {26}] 1] 0 1]])
}
check::equal "band 15 stays when the search ends there" \
    {lindex [design::lkw_margin_min [dict replace $fits f_table [dict map {band points} $table {
        lmap point $points {list [lindex $point 0] [expr {[lindex $point 1] / 2.0}]}}]] {26}] 1 0 1} 15
check::fails "LKW margin without lkw_end" {design::lkw_margin [dict remove $fits lkw_end] 24 4} "*lack lkw_end*"
check::fails "LKW margin with a garbled lkw_end" {design::lkw_margin [dict replace $fits lkw_end five] 24 4} \
    "*positive number*"
check::fails "LKW margin of a band not in the table" {design::lkw_margin $fits 24 16} "*no band 16*"
check::fails "least margin without the table" {design::lkw_margin_min [dict remove $fits f_table]} "*lack f_table*"
