# ============================================================================
# model.test.tcl   known-answer tests of the loop-model measurements
# ============================================================================

source [file join $check::root bench lib model.tcl]
source [file join $check::root bench model bench.tcl]

set pi [expr {acos(-1.0)}]

# Step response of a first-order loop, H = (1 - a) z^-1 / (1 - a z^-1)
proc first_order {a count {scale 1.0}} {
    set response {}
    for {set k 0} {$k < $count} {incr k} {
        lappend response [expr {$scale * (1.0 - pow($a, $k))}]
    }
    return $response
}

proc first_order_f3 {a fref} {
    set pi [expr {acos(-1.0)}]
    set c [expr {(1.0 + $a * $a - 2.0 * (1.0 - $a) ** 2) / (2.0 * $a)}]
    return [expr {acos($c) / (2.0 * $pi) * $fref}]
}

# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------

foreach a {0.89 0.75} {
    set expected [first_order_f3 $a 250e6]
    check::true "bandwidth of a first-order loop, a = $a" {
        abs([model::bandwidth [first_order $a 200] 250e6] / $expected - 1.0) < 0.02
    }
}
check::true "bandwidth scales with the reference" {
    abs([model::bandwidth [first_order 0.89 200] 125e6] / [first_order_f3 0.89 125e6] - 1.0) < 0.02
}
check::true "a loop twice as slow is told apart" {
    [model::bandwidth [first_order [expr {0.89 ** 0.5}] 300] 250e6] < 0.6 * [first_order_f3 0.89 250e6]
}
check::fails "a response twice too large" {model::bandwidth [first_order 0.89 200 2.0] 250e6} "*settles at 2.000*"
check::fails "a response of the wrong sign" {model::bandwidth [first_order 0.89 200 -1.0] 250e6} "*settles at -1.000*"
check::fails "a response too short" {model::bandwidth {0 0.5 0.8} 250e6} "*fewer than 8*"
check::fails "a garbled response" {model::bandwidth {0 0.5 x 1 1 1 1 1 1} 250e6} "*non-number*"
check::fails "no reference frequency" {model::bandwidth [first_order 0.89 50] 0} "*positive*"

# ----------------------------------------------------------------------------
# REF-to-DIV offsets and settling
# ----------------------------------------------------------------------------

check::near "offsets with DIV leading and lagging" {
    lmap pair [model::offsets {10e-9 14e-9 18e-9} {9.5e-9 13.6e-9 18.2e-9} 4e-9] {lindex $pair 1}
} {0.5e-9 0.4e-9 -0.2e-9} 1e-15
check::near "offsets with DIV lagging, then leading" {
    lmap pair [model::offsets {10e-9 14e-9 18e-9} {10.3e-9 13.9e-9 17.2e-9} 4e-9] {lindex $pair 1}
} {-0.3e-9 0.1e-9 0.8e-9} 1e-15
check::near "offsets from a start time" {
    lmap pair [model::offsets {10e-9 14e-9 18e-9} {9.5e-9 13.6e-9 18.2e-9} 4e-9 12e-9] {lindex $pair 1}
} {0.4e-9 -0.2e-9} 1e-15
check::fails "a REF edge without a DIV edge" {model::offsets {10e-9 14e-9} {10e-9} 4e-9} "*within half a period*"
check::fails "an empty DIV list" {model::offsets {10e-9 14e-9} {} 4e-9} "*empty*"
check::fails "a garbled REF list" {model::offsets {10e-9 x} {10e-9} 4e-9} "*non-number*"
check::fails "edges out of order" {model::offsets {14e-9 10e-9} {10e-9} 4e-9} "*not increasing*"

proc pairs {values} {
    set result {}
    set k 0
    foreach value $values {
        lappend result [list [expr {$k * 4e-9}] [expr {$value * 1e-12}]]
        incr k
    }
    return $result
}
set ringing {30 -20 10 -5 2 0.9 -0.5 0.2 0 0 0 0 0 0 0 0}
check::near "settling of a ringing offset" {lindex [model::settle_time [pairs $ringing] 1e-12] 0} 20e-9 1e-15
check::near "settling of the same offset mirrored" {
    lindex [model::settle_time [pairs [lmap v $ringing {expr {-$v}}]] 1e-12] 0
} 20e-9 1e-15
check::near "settling about a static offset" {
    lindex [model::settle_time [pairs [lmap v $ringing {expr {$v + 400}}]] 1e-12] 1
} 400e-12 1e-15
check::near "a late excursion restarts the count" {
    lindex [model::settle_time [pairs {30 0 0 0 0 0 0 0 0 -3 0 0 0 0 0 0 0 0}] 1e-12] 0
} 40e-9 1e-15
check::fails "an offset still moving" {model::settle_time [pairs {9 8 7 6 5 4 3 2 1 0 -1 -2 -3 -4 -5 -6}] 1e-12} "*not settled*"
check::fails "too few offsets" {model::settle_time [pairs {0 0 0}] 1e-12} "*fewer than*"
check::fails "a garbled offset" {model::settle_time [concat [pairs $ringing] {{1e-9 x}}] 1e-12} "*non-number*"

# Lock error: spread of the eight offsets before a time
set late {4 -3 0 0 0 0 0 0 0 0.5 0.5}
check::near "lock error over the eight cycles before 36 ns" {model::lock_error [pairs $late] 36e-9 8} 3e-12 1e-18
check::near "lock error over the eight cycles before 44 ns" {model::lock_error [pairs $late] 44e-9 8} 0.5e-12 1e-18
check::near "lock error of the mirrored offsets" {
    model::lock_error [pairs [lmap v $late {expr {-$v}}]] 36e-9 8
} 3e-12 1e-18
check::near "lock error of a ramp" {model::lock_error [pairs {0 1 2 3 4 5 6 7 8 9 10}] 40e-9 8} 7e-12 1e-18
check::fails "lock error with too few offsets" {model::lock_error [pairs $late] 20e-9 8} "*fewer than 8*"
check::fails "lock error of a garbled offset" {
    model::lock_error [lreplace [pairs $late] 5 5 {20e-9 x}] 44e-9 8
} "*non-number*"

# ----------------------------------------------------------------------------
# Waveform edges and traces
# ----------------------------------------------------------------------------

check::near "DIV rising edges from a file" {model::rises [file join $check::cases div_wave.txt] 0.35} \
    {1.05e-10 4.1e-10} 1e-16
check::fails "a garbled waveform file" {model::rises [file join $check::cases div_garbled.txt] 0.35} "*unreadable*"
check::fails "a missing waveform file" {model::rises [file join $check::cases none.txt] 0.35} "*no waveform file*"
check::near "first rise of a trace after a time" {model::first_rise {0 1 2 3 4 5} {0 1 0 0 1 1} 0.5 1.5} 3.5 1e-12
check::fails "a trace that never rises" {model::first_rise {0 1 2} {1 0 0} 0.5} "*never rises*"

# ----------------------------------------------------------------------------
# Lock point
# ----------------------------------------------------------------------------
# A table that is exactly exponential in VC, 6 % a band

set table {}
for {set band 0} {$band < 16} {incr band} {
    set points {}
    foreach vc [design::controls] {
        lappend points [list $vc [expr {4e9 * 1.06 ** $band * exp(0.7 * ($vc - 0.36))}]]
    }
    dict set table $band $points
}

# Lock point at N = 24 from the table's search, and at a band given by the
# caller: VC for 6 GHz in the band, and DIV's lead (V_RST - VC)/K_PD + theta0
set lockFits [dict create f_table $table v_mid 0.36 v_rst 0.60 kpd 0.6e9 theta0 -7e-12]
proc lead_at {band} {
    set vc [expr {0.36 + log(6e9 / (4e9 * 1.06 ** $band)) / 0.7}]
    return [list $band $vc [expr {(0.60 - $vc) / 0.6e9 - 7e-12}]]
}
proc same_point {got expected} {
    lassign $got band vc lead
    lassign $expected b v l
    return [expr {$band == $b && abs($vc - $v) < 1e-9 && abs($lead - $l) < 1e-15}]
}
check::true "lock point at the table's band" {[same_point [model::lock_point $lockFits 24] [lead_at 7]]}
check::true "lock point at a band one step slower" {[same_point [model::lock_point $lockFits 24 6] [lead_at 6]]}
check::true "lock point at a band one step faster" {[same_point [model::lock_point $lockFits 24 8] [lead_at 8]]}
check::true "a faster band locks at a lower VC and a longer lead" {
    [lindex [model::lock_point $lockFits 24 8] 1] < [lindex [model::lock_point $lockFits 24 6] 1] &&
    [lindex [model::lock_point $lockFits 24 8] 2] > [lindex [model::lock_point $lockFits 24 6] 2]
}
check::fails "a band above 15" {model::lock_point $lockFits 24 16} "*0 to 15*"
check::fails "a garbled band" {model::lock_point $lockFits 24 nine} "*0 to 15*"

# ----------------------------------------------------------------------------
# Phase-domain oscillator parameters
# ----------------------------------------------------------------------------
set saved [array get ::env SIGNOFF_VDD]
set ::env(SIGNOFF_VDD) 0.7
set osc [dict create f_table $table div_latency 7.4 div_high 2.0 tce_lead 6.0 sr_lead 6.0 lkw_end 5.1 \
    ck_lead 0.3 sp_delay [expr {8.0 / 6e9}] t_prop [expr {3.0 / 6e9}] gap_pi 18e-12 gap_ip 20e-12 gap_rp 25e-12]
set words [model::osc_parameters $osc 24 1e-12]
check::equal "S_P delay in VCO cycles at 6 GHz" {lsearch -inline $words sp_delay=*} sp_delay=8
check::equal "S_P width in VCO cycles at 6 GHz" {lsearch -inline $words sp_width=*} sp_width=3
check::equal "S_P delay in VCO cycles at 6.5 GHz" {lsearch -inline [model::osc_parameters $osc 26 1e-12] sp_delay=*} \
    sp_delay=[format %.6g [expr {8.0 * 6.5 / 6.0}]]
check::equal "latency passed in VCO cycles" {lsearch -inline $words latency=*} latency=7.4
check::equal "gap passed in seconds" {lsearch -inline $words gap_pi=*} gap_pi=1.8e-11
check::equal "divide ratio and supply time constant" {lsearch -all -inline $words {[rt][a]*=*}} {ratio=24 tau=1e-12}
check::equal "control voltages of the table" {lsearch -all -inline $words vc?=*} \
    {vc1=0.25 vc2=0.323333 vc3=0.396667 vc4=0.47}
check::equal "band 4 at the highest control voltage" {lsearch -inline $words fd4=*} \
    fd4=[format %.8g [expr {4e9 * 1.06 ** 4 * exp(0.7 * 0.11)}]]
check::equal "band 4 at the lowest control voltage" {lsearch -inline $words fa4=*} \
    fa4=[format %.8g [expr {4e9 * 1.06 ** 4 * exp(0.7 * -0.11)}]]
check::fails "oscillator: a band missing" {model::osc_parameters [dict set osc f_table [dict remove $table 9]] 24 1e-12} \
    "*band 9*"
check::fails "oscillator: bands at other voltages" \
    {model::osc_parameters [dict set osc f_table 3 {{0.2 5e9} {0.3 5.2e9} {0.4 5.5e9} {0.47 6e9}}] 24 1e-12} \
    "*other control voltages*"
check::fails "oscillator: a band with three points" \
    {model::osc_parameters [dict set osc f_table 3 {{0.25 5e9} {0.36 5.5e9} {0.47 6e9}}] 24 1e-12} "*4 points of band 3*"
check::fails "oscillator: no switch timing" {model::osc_parameters [dict remove $osc sp_delay] 24 1e-12} "*lack sp_delay*"
check::fails "oscillator: a divide ratio out of range" {model::osc_parameters $osc 30 1e-12} "*20 to 26*"
unset ::env(SIGNOFF_VDD)
array set ::env $saved

# ----------------------------------------------------------------------------
# Edge lists printed by ngspice and register readings from traces
# ----------------------------------------------------------------------------

check::near "DIV edges printed by meas" {model::listed [file join $check::cases div_listed.txt]} \
    {2.267848e-08 2.667848e-08 3.067848e-08} 1e-20
check::fails "an error line among the edges" {model::listed [file join $check::cases div_listed_garbled.txt]} "*unreadable*"
check::fails "edges out of order" {model::listed [file join $check::cases div_listed_order.txt]} "*out of order*"
check::fails "a missing edge file" {model::listed [file join $check::cases none.txt]} "*no edge file*"

# Edges found by the control lines of a long run, on a pulse whose rising
# edges cross 0.35 V at 2.000006234500 us and every 4 ns after. Whole
# picoseconds would miss them by 0.5 ps.
set folder [file join $check::root build tests model]
file delete -force $folder
file mkdir $folder
proc edge_run {from to} {
    global folder
    set path [file join $folder edges_[expr {int($from * 1e9)}].txt]
    file delete $path
    set out [open [file join $folder edges.sp] w]
    puts $out [join [list "* DIV edges" \
        "vdiv DIV 0 pulse(0 0.7 2.0000012345e-6 10p 10p 1.99n 4n)" "rdiv DIV 0 1k" \
        ".control" "set numdgt=12" "tran 10p 2.03u 1.99u" \
        [model::edge_script $from $to 20 0.35 $path] "rusage" "echo TERLOK_END" ".endc" ".end"] \n]
    close $out
    run::ngspice [file join $folder edges.sp]
    return [model::listed $path]
}
set expected {}
for {set k 0} {$k < 8} {incr k} {
    lappend expected [expr {2.0000062345e-6 + $k * 4e-9}]
}
check::near "DIV edges of a long run, to the femtosecond" {edge_run 1.995e-6 2.025e-6} $expected 2e-15
check::fails "DIV edges: a window with no edge" {edge_run 2.0295e-6 2.0299e-6} "*out of interval*"

# Bits rd0 to rd3 of a trace: 0 until 2 ns, then 5 (0101), then 10 (1010)
set saved [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) : {}}]
set ::env(SIGNOFF_VDD) 0.7
set trace [dict create time {0 1e-9 2e-9 3e-9 4e-9 5e-9} \
    rd0 {0 0 0.7 0.7 0 0} rd1 {0 0 0 0 0.7 0.7} rd2 {0 0 0.7 0.7 0 0} rd3 {0 0 0 0 0.7 0.7}]
check::equal "register value before any change" {model::value_at $trace rd 4 0.5e-9} 0
check::equal "register value 5" {model::value_at $trace rd 4 2.5e-9} 5
check::equal "register value 10, bits in the other order" {model::value_at $trace rd 4 4.5e-9} 10
check::fails "a time beyond the trace" {model::value_at $trace rd 4 9e-9} "*no trace sample*"
check::fails "a missing bit" {model::value_at $trace rd 5 2.5e-9} "*rd4*"
if {$saved eq {}} {
    unset ::env(SIGNOFF_VDD)
} else {
    set ::env(SIGNOFF_VDD) $saved
}
