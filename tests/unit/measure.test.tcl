# ============================================================================
# measure.test.tcl   known-answer tests of the edge measurements
# ============================================================================

source [file join $check::root bench lib measure.tcl]

set pi [expr {acos(-1.0)}]

# Sampled waveforms
proc sine {frequency step stop {offset 0.0}} {
    set times {}
    set values {}
    set pi [expr {acos(-1.0)}]
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$offset + sin(2 * $pi * $frequency * $t)}]
    }
    return [list $times $values]
}

# Square wave from 0 to 1 with linear edges, the level 0.5 crossed at
# k*period (rise) and k*period + high (fall)
proc square {period high edge step count} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $count * $period} {incr i} {
        set t [expr {$i * $step}]
        set phase [expr {fmod($t + $edge / 2.0, $period)}]
        if {$phase < $edge} {
            set v [expr {$phase / $edge}]
        } elseif {$phase < $high} {
            set v 1.0
        } elseif {$phase < $high + $edge} {
            set v [expr {1.0 - ($phase - $high) / $edge}]
        } else {
            set v 0.0
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# Output edges with sinusoidal time modulation at given harmonics of fref
proc modulated {fout fref amplitudes {start 0.0} {count 192}} {
    set pi [expr {acos(-1.0)}]
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k / double($fout)}]
        set shift 0.0
        set h 1
        foreach amplitude $amplitudes {
            set shift [expr {$shift + $amplitude * sin(2 * $pi * $h * $fref * $t + 0.3 * $h)}]
            incr h
        }
        lappend edges [expr {$t + $shift}]
    }
    return $edges
}

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

lassign [sine 1e9 1e-12 3e-9] times values
check::near "sine rises at 1/12 of a period" {measure::crossings $times $values 0.5 rise} \
    {0.0833333333e-9 1.0833333333e-9 2.0833333333e-9} 1e-14
check::near "sine falls at 5/12 of a period" {measure::crossings $times $values 0.5 fall} \
    {0.4166666667e-9 1.4166666667e-9 2.4166666667e-9} 1e-14
check::near "sine falls through a negative level" {measure::crossings $times $values -0.5 fall} \
    {0.5833333333e-9 1.5833333333e-9 2.5833333333e-9} 1e-14

check::near "ramp interpolated between samples" {measure::crossings {0 1 2 3} {0 0.2 0.6 1.0} 0.5 rise} 1.75 1e-12
check::equal "ramp has no falling crossing" {measure::crossings {0 1 2 3} {0 0.2 0.6 1.0} 0.5 fall} {}
check::near "falling ramp" {measure::crossings {0 1 2} {1.0 0.8 0.0} 0.4 fall} 1.5 1e-12
check::near "sample on the level counts once (rise)" {measure::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 rise} 1 1e-12
check::near "sample on the level counts once (fall)" {measure::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 fall} 3 1e-12

check::fails "crossings: empty lists" {measure::crossings {} {} 0.5 rise}
check::fails "crossings: one sample" {measure::crossings {0} {1} 0.5 rise}
check::fails "crossings: unequal lengths" {measure::crossings {0 1 2} {0 1} 0.5 rise}
check::fails "crossings: non-number value" {measure::crossings {0 1 2} {0 x 1} 0.5 rise}
check::fails "crossings: non-number time" {measure::crossings {0 1e-9 nan?} {0 1 1} 0.5 rise}
check::fails "crossings: decreasing time" {measure::crossings {0 2 1} {0 1 0} 0.5 rise}
check::fails "crossings: repeated time" {measure::crossings {0 1 1} {0 1 0} 0.5 rise}
check::fails "crossings: bad edge word" {measure::crossings {0 1} {0 1} 0.5 up}
check::equal "edges inside a window, ends included" {measure::within {1 2 3 4 5} 2 4} {2 3 4}
check::equal "no edge inside a window" {measure::within {1 2 3} 3.5 9} {}
check::fails "within: garbled window" {measure::within {1 2 3} a 4}
check::fails "within: edges out of order" {measure::within {1 3 2} 0 4}
check::fails "crossings: non-number level" {measure::crossings {0 1} {0 1} half rise}

# ----------------------------------------------------------------------------
# Period, frequency, duty
# ----------------------------------------------------------------------------

check::near "period from first to last edge" {measure::period {1e-9 2e-9 4e-9}} 1.5e-9 1e-21
check::near "frequency of 6 GHz edges" {measure::frequency {0 166.6666667e-12 333.3333333e-12 500e-12}} 6e9 1e3
check::fails "period: one edge" {measure::period {1e-9}}
check::fails "period: no edge" {measure::period {}}
check::fails "frequency: one edge" {measure::frequency {1e-9}}
check::fails "period: garbled edge" {measure::period {1e-9 abc}}
check::fails "period: decreasing edges" {measure::period {2e-9 1e-9}}

lassign [square 1e-9 0.3e-9 20e-12 1e-12 5.5] times values
set rises [measure::crossings $times $values 0.5 rise]
set falls [measure::crossings $times $values 0.5 fall]
check::near "square wave rises on the period" {measure::crossings $times $values 0.5 rise} {1e-9 2e-9 3e-9 4e-9 5e-9} 1e-15
check::near "square wave duty 30 %" {measure::duty $rises [lrange $falls 1 end-1]} 0.30 1e-5
check::true "square wave starts with a fall" {[lindex $falls 0] < [lindex $rises 0]}
check::near "duty with falls outside the rising span" {measure::duty $rises $falls} 0.30 1e-5
check::near "duty of whole periods only" {measure::duty [lrange $rises 1 3] [lrange $falls 1 4]} 0.30 1e-5
check::near "duty of the inverted wave 70 %" {measure::duty $falls $rises} 0.70 1e-5
check::near "duty with unequal periods" {measure::duty {0 1 3} {0.5 2.5}} [expr {2.0 / 3.0}] 1e-12
check::fails "duty: falls missing" {measure::duty $rises {}}
check::fails "duty: one rise" {measure::duty {1e-9} {1.3e-9}}
check::fails "duty: two falls in one period" {measure::duty {0 1 2} {0.3 0.4 1.3}}
check::fails "duty: a period without a fall" {measure::duty {0 1 2} {1.3}}
check::fails "duty: garbled edge" {measure::duty {0 1 x} {0.3 1.3}}

# ----------------------------------------------------------------------------
# REF-to-DIV offsets and spread
# ----------------------------------------------------------------------------

set ref {}
set lead {}
set lag {}
for {set k 0} {$k < 10} {incr k} {
    lappend ref [expr {1e-9 + $k * 4e-9}]
    lappend lead [expr {1e-9 + $k * 4e-9 - 40e-12}]
    lappend lag [expr {1e-9 + $k * 4e-9 + 25e-12}]
}
check::near "DIV leading by 40 ps is positive" {measure::offsets $ref $lead} [lrepeat 10 40e-12] 1e-16
check::near "DIV lagging by 25 ps is negative" {measure::offsets $ref $lag} [lrepeat 10 -25e-12] 1e-16
check::near "REF edges before the first DIV edge are skipped" \
    {measure::offsets $ref [lrange $lead 3 end]} [lrepeat 7 40e-12] 1e-16
check::near "offsets follow a moving DIV edge" \
    {measure::offsets {0 4e-9 8e-9} {-1e-10 3.95e-9 8.02e-9}} {1e-10 5e-11 -2e-11} 1e-16
check::fails "offsets: a DIV edge missing" {measure::offsets $ref [lreplace $lead 5 5]}
check::fails "offsets: DIV beyond half a period" {measure::offsets {0 4e-9 8e-9} {-1e-10 1.9e-9 6.1e-9}}
check::fails "offsets: no DIV edges" {measure::offsets $ref {}}
check::fails "offsets: one REF edge" {measure::offsets {1e-9} {1e-9}}
check::fails "offsets: garbled DIV edge" {measure::offsets $ref {1e-9 oops}}

check::near "spread of 1 5 3" {measure::spread {1 5 3}} 4 1e-12
check::near "spread of 5 1 3" {measure::spread {5 1 3}} 4 1e-12
check::near "spread of negative offsets" {measure::spread {-2e-12 -7e-12 -3e-12}} 5e-12 1e-20
check::near "spread of one value" {measure::spread {3}} 0 0
check::fails "spread: empty" {measure::spread {}}
check::fails "spread: garbled" {measure::spread {1 two 3}}

# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------
# A time modulation of amplitude A at fref on 6 GHz edges gives
# 20 log10(pi * fout * A) dBc, -34.49 dBc for 1 ps.

set fout 6e9
set fref 250e6
set expected [expr {20 * log10($pi * $fout * 1e-12)}]
set edges [modulated $fout $fref {1e-12}]
check::near "spur of a 1 ps modulation" {measure::spur $edges $fref} $expected 0.2
check::near "spur of a 2 ps modulation is 6.02 dB higher" \
    {expr {[measure::spur [modulated $fout $fref {2e-12}] $fref] - [measure::spur $edges $fref]}} 6.02 0.02
check::near "spur with an offset start time" \
    {measure::spur [modulated $fout $fref {1e-12} 1.2345e-9] $fref} $expected 0.2
check::near "spur over 16 reference periods" \
    {measure::spur [modulated $fout $fref {1e-12} 0.0 384] $fref} $expected 0.2
check::true "clean grid floors the spur" {[measure::spur [modulated $fout $fref {0}] $fref] < -200}

set both [measure::spurs [modulated $fout $fref {0 0.5e-12 0.25e-12}] $fref 3]
check::true "no spur at fref for 2 and 3 fref tones" {[lindex $both 0] < -60}
check::near "spur at 2 fref" {lindex $both 1} [expr {20 * log10($pi * $fout * 0.5e-12)}] 0.2
check::near "spur at 3 fref" {lindex $both 2} [expr {20 * log10($pi * $fout * 0.25e-12)}] 0.2
check::near "worst spur at fref" {measure::spur_worst [modulated $fout $fref {1e-12 0.5e-12}] $fref 3} \
    $expected 0.2
check::near "worst spur at 2 fref" {measure::spur_worst [modulated $fout $fref {0.5e-12 1e-12}] $fref 3} \
    $expected 0.2
check::near "worst spur defaults to three harmonics" \
    {measure::spur_worst [modulated $fout $fref {0 0 1e-12}] $fref} $expected 0.2
# A settling loop adds a slow drift, here 20 ps of bow over four periods,
# which the quadratic grid takes out of the tones.
proc drifted {edges bow} {
    set count [llength $edges]
    set result {}
    set k 0
    foreach t $edges {
        set u [expr {2.0 * $k / ($count - 1) - 1.0}]
        lappend result [expr {$t + $bow * $u * $u}]
        incr k
    }
    return $result
}
check::near "spur of a 1 ps modulation under a 20 ps drift" \
    {measure::spur [drifted $edges 20e-12] $fref} $expected 0.2
check::true "a 20 ps drift alone gives no spur" \
    {[measure::spur [drifted [modulated $fout $fref {0}] 20e-12] $fref] < -80}
check::fails "spur: too few edges for the tones" {measure::spurs [lrange $edges 0 7] 1e9 3}
check::fails "spur: under two reference periods" {measure::spur [lrange $edges 0 40] $fref}
check::fails "spur: empty" {measure::spur {} $fref}
check::fails "spur: garbled edge" {measure::spur [lreplace $edges 7 7 x] $fref}
check::fails "spur: edges out of order" {measure::spur [lreplace $edges 7 8 [lindex $edges 8] [lindex $edges 7]] $fref}
check::fails "spur: zero fref" {measure::spur $edges 0}
check::fails "spur: harmonics zero" {measure::spur_worst $edges $fref 0}

# ----------------------------------------------------------------------------
# Reference spur from the spectrum
# ----------------------------------------------------------------------------
# A clock phase-modulated by beta at h * fref has sidebands of
# 20 log10(J1(beta) / J0(beta)) dBc about its fundamental, -40.00 dBc for
# beta = 0.02. The samples are spaced unevenly, as a solver spaces them.

# Clock from 0 to 1 at carrier, with phase amplitudes betas at 1, 2, ...
# times fref; square (steep tanh edges) or sine
proc pmclock {carrier fref betas step periods {shape square}} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    set stop [expr {$periods / $fref}]
    set t 0.0
    set i 0
    while {$t <= $stop + 2 * $step} {
        set phase [expr {2 * $pi * $carrier * $t}]
        set h 1
        foreach beta $betas {
            set phase [expr {$phase + $beta * sin(2 * $pi * $h * $fref * $t + 0.3 * $h)}]
            incr h
        }
        if {$shape eq "square"} {
            lappend values [expr {0.5 * (1.0 + tanh(sin($phase) / 0.2))}]
        } else {
            lappend values [expr {0.5 * (1.0 + sin($phase))}]
        }
        lappend times $t
        set t [expr {$t + $step * (($i % 2) ? 1.3 : 0.7)}]
        incr i
    }
    return [list $times $values]
}

# Clock with one added tone of amplitude a at carrier + offset
proc toned {carrier offset a step periods fref} {
    set pi [expr {acos(-1.0)}]
    lassign [pmclock $carrier $fref {} $step $periods sine] times values
    set result {}
    foreach t $times v $values {
        lappend result [expr {$v + $a * sin(2 * $pi * ($carrier + $offset) * $t)}]
    }
    return [list $times $result]
}

set fc 3e9
set fr 250e6
set window [expr {4 / $fr}]
set sidebandExpected [expr {20 * log10(0.01 * (1 + 0.0001 / 8) / (1 - 0.0001 / 4))}]

lassign [pmclock $fc $fr {0.02} 3e-12 4] times values
set pair [lindex [measure::sidebands $times $values 0 $window $fc $fr 3] 0]
check::near "fft: lower sideband of beta 0.02" {lindex $pair 0} $sidebandExpected 0.1
check::near "fft: upper sideband of beta 0.02" {lindex $pair 1} $sidebandExpected 0.1
check::near "fft: spur of beta 0.02" {measure::spur_fft $times $values 0 $window $fc $fr} $sidebandExpected 0.1
check::true "fft: no tone at 2 and 3 fref" \
    {[tcl::mathfunc::max {*}[concat {*}[lrange [measure::sidebands $times $values 0 $window $fc $fr 3] 1 end]]] < -70}
check::near "fft: a later window of the same clock" \
    {measure::spur_fft $times $values 1e-9 [expr {1e-9 + 3 / $fr}] $fc $fr} $sidebandExpected 0.1

lassign [pmclock $fc $fr {0.04} 3e-12 4] times2 values2
check::near "fft: beta 0.04 is 6.02 dB higher" \
    {expr {[measure::spur_fft $times2 $values2 0 $window $fc $fr] - [measure::spur_fft $times $values 0 $window $fc $fr]}} \
    6.02 0.05

# The edge method on the same clock agrees with the spectrum
set edges [measure::within [measure::crossings $times $values 0.5 rise] 0 [expr {$window - 1e-12}]]
check::near "fft: agrees with the edge method" \
    {expr {[measure::spur_fft $times $values 0 $window $fc $fr] - [measure::spur_worst $edges $fr 3]}} 0 0.2

# One tone on one side tells the sidebands apart
lassign [toned $fc $fr 0.005 3e-12 4 $fr] times3 values3
set pair [lindex [measure::sidebands $times3 $values3 0 $window $fc $fr 1] 0]
check::near "fft: a tone at carrier + fref is the upper sideband" {lindex $pair 1} -40.0 0.1
check::true "fft: no lower sideband for a tone above the carrier" {[lindex $pair 0] < -80}
lassign [toned $fc -$fr 0.005 3e-12 4 $fr] times4 values4
set pair [lindex [measure::sidebands $times4 $values4 0 $window $fc $fr 1] 0]
check::near "fft: a tone at carrier - fref is the lower sideband" {lindex $pair 0} -40.0 0.1
check::true "fft: no upper sideband for a tone below the carrier" {[lindex $pair 1] < -80}
check::near "fft: one sideband is the mean power of the two, 3 dB down" \
    {measure::spur_fft $times4 $values4 0 $window $fc $fr 1} -43.01 0.1

# Worst tone in both orders
lassign [pmclock $fc $fr {0.02 0.01} 3e-12 4] times5 values5
check::near "fft: worst tone at fref" {measure::spur_fft $times5 $values5 0 $window $fc $fr} $sidebandExpected 0.15
lassign [pmclock $fc $fr {0.01 0.02} 3e-12 4] times6 values6
check::near "fft: worst tone at 2 fref" {measure::spur_fft $times6 $values6 0 $window $fc $fr} $sidebandExpected 0.15

check::fails "fft: garbled value" {measure::spur_fft $times [lreplace $values 9 9 x] 0 $window $fc $fr}
check::fails "fft: times and values differ in length" {measure::spur_fft $times [lrange $values 1 end] 0 $window $fc $fr}
check::fails "fft: times out of order" \
    {measure::spur_fft [lreplace $times 5 6 [lindex $times 6] [lindex $times 5]] $values 0 $window $fc $fr}
check::fails "fft: window beyond the data" {measure::spur_fft $times $values 0 [expr {5 / $fr}] $fc $fr}
check::fails "fft: window of 3.5 periods" {measure::spur_fft $times $values 0 [expr {3.5 / $fr}] $fc $fr}
check::fails "fft: window of one period" {measure::spur_fft $times $values 0 [expr {1 / $fr}] $fc $fr}
check::fails "fft: carrier not a multiple of fref" {measure::spur_fft $times $values 0 $window 3.1e9 $fr}
check::fails "fft: no carrier" {measure::spur_fft $times [lrepeat [llength $times] 0.5] 0 $window $fc $fr}
check::fails "fft: empty" {measure::spur_fft {} {} 0 $window $fc $fr}
check::fails "fft: harmonics zero" {measure::sidebands $times $values 0 $window $fc $fr 0}

# ----------------------------------------------------------------------------
# Time average
# ----------------------------------------------------------------------------

set times {0 1 2 4}
set values {0 2 2 0}
check::near "average over the whole record" {measure::average $times $values 0 4} 1.25 1e-12
check::near "average with interpolated ends" {measure::average $times $values 0.5 3} 1.7 1e-12
check::near "average inside one interval" {measure::average $times $values 2.5 3.5} 1.0 1e-12
check::near "average of a sampled sine over whole periods" \
    {lassign [sine 1e9 1e-12 3e-9 0.25] t v; measure::average $t $v 0.2e-9 2.2e-9} 0.25 1e-6
check::fails "average: window before the data" {measure::average $times $values -1 2}
check::fails "average: window after the data" {measure::average $times $values 1 5}
check::fails "average: reversed window" {measure::average $times $values 3 1}
check::fails "average: unequal lengths" {measure::average $times {0 2 2} 0 4}
check::fails "average: garbled value" {measure::average $times {0 2 - 0} 0 4}
check::fails "average: decreasing time" {measure::average {0 2 1 4} $values 0 4}
check::fails "average: empty" {measure::average {} {} 0 1}
