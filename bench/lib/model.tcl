# ============================================================================
# model.tcl   runs of the behavioural loop
# ============================================================================
# Times are in seconds and frequencies in hertz. A reader raises an error on
# an input that it cannot read, never returns a default.

namespace eval model {
    variable root  [file normalize [file join [file dirname [info script]] .. ..]]
    variable osdi  [file join $root build osdi]
    variable cosim [file join $root build cosim terlok_ctrl_cosim.so]
    variable edge  20e-12
}
source [file join [file dirname [info script]] design.tcl]

# ----------------------------------------------------------------------------
# Run outputs
# ----------------------------------------------------------------------------

# Rising crossings of a level in a two-column file written by wrdata
proc model::rises {path level} {
    if {![file exists $path]} {
        error "no waveform file [file tail $path]"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set result {}
    set t0 {}
    set rows 0
    foreach line [split $text \n] {
        if {[scan $line {%g %g %s} t1 v1 extra] != 2} {
            if {[string trim $line] eq {}} continue
            error "[file tail $path] holds an unreadable line: \"[string range $line 0 60]\""
        }
        incr rows
        if {$t0 ne {}} {
            if {$t1 < $t0} {
                error "[file tail $path] goes back in time at $t1"
            }
            if {$v0 < $level && $v1 >= $level} {
                lappend result [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            }
        }
        set t0 $t1
        set v0 $v1
    }
    if {$rows < 2} {
        error "[file tail $path] holds $rows rows"
    }
    return $result
}

# Edge times printed by ngspice as "tdiv = time" lines; the times must rise
proc model::listed {path} {
    if {![file exists $path]} {
        error "no edge file [file tail $path]"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set result {}
    foreach line [split $text \n] {
        if {[string trim $line] eq {}} continue
        if {![regexp {^\s*tdiv\s*=\s*(\S+)\s*$} $line -> t] || ![string is double -strict $t]} {
            error "[file tail $path] holds an unreadable line: \"[string range $line 0 60]\""
        }
        if {[llength $result] && $t <= [lindex $result end]} {
            error "[file tail $path] holds edges out of order at $t"
        }
        lappend result $t
    }
    if {[llength $result] == 0} {
        error "[file tail $path] holds no edge"
    }
    return $result
}

# Control lines that print the rising DIV edges from one time to another
# as "tdiv = time" lines, at most size of them. meas keeps seven digits,
# whole picoseconds at microseconds, so each edge is measured as its delay
# from the search start and added to it. The start goes through one string,
# since a vector expands to six digits, and a failed meas leaves the delay
# at -1.
proc model::edge_script {from to size level path} {
    return [join [list \
        "let tnext = [seconds $from]" \
        "let count = 0" \
        "while tnext < [seconds $to]" \
        "  set start = \"\$&tnext\"" \
        "  let delay = -1" \
        "  meas tran delay trig at=\$start targ v(DIV) val=$level rise=1 td=\$start" \
        "  if delay <= 0" \
        "    break" \
        "  end" \
        "  let tdiv = \$start + delay" \
        "  if count >= $size" \
        "    break" \
        "  end" \
        "  print tdiv >> $path" \
        "  let tnext = tdiv + 1e-10" \
        "  let count = count + 1" \
        "end"] \n]
}

# ----------------------------------------------------------------------------
# Oscillator parameters
# ----------------------------------------------------------------------------
# Words of terlok_osc's .model line from the fits at a divide ratio: the
# divider and switch timing in VCO cycles at the target frequency, the gaps
# in seconds, and the frequency table of every band at its fitted points.

proc model::osc_parameters {fits ratio tau} {
    foreach key {f_table div_latency div_high tce_lead sr_lead lkw_end sp_delay t_prop gap_pi gap_ip
                 gap_rp ck_lead} {
        if {![dict exists $fits $key]} {
            error "the fits lack $key"
        }
    }
    set cycle [expr {1.0 / [design::vco_frequency $ratio]}]
    set words [list vdd=$::env(SIGNOFF_VDD) ratio=$ratio tau=[format %.6g $tau]]
    foreach key {div_latency div_high tce_lead sr_lead lkw_end ck_lead} name {latency div_high tce_lead
                 sr_lead lkw_end ck_lead} {
        lappend words $name=[format %.6g [dict get $fits $key]]
    }
    lappend words sp_delay=[format %.6g [expr {[dict get $fits sp_delay] / $cycle}]] \
        sp_width=[format %.6g [expr {[dict get $fits t_prop] / $cycle}]]
    foreach key {gap_pi gap_ip gap_rp} {
        lappend words $key=[format %.6g [dict get $fits $key]]
    }

    # The module takes the points in rising order, at the same control
    # voltages for every band.
    set table [dict get $fits f_table]
    if {![dict exists $table 0]} {
        error "the frequency table lacks band 0"
    }
    set controls [lmap point [dict get $table 0] {lindex $point 0}]
    if {[llength $controls] != $design::points || [lsort -real $controls] ne $controls} {
        error "band 0 is not fitted at $design::points rising control voltages: $controls"
    }
    foreach vc $controls name {vc1 vc2 vc3 vc4} {
        lappend words $name=$vc
    }
    for {set band 0} {$band < $design::bands} {incr band} {
        if {![dict exists $table $band] || [llength [dict get $table $band]] != $design::points} {
            error "the frequency table lacks $design::points points of band $band"
        }
        foreach point [dict get $table $band] letter {a b c d} vc $controls {
            if {[lindex $point 0] != $vc} {
                error "band $band is fitted at other control voltages than band 0"
            }
            lappend words f$letter$band=[format %.8g [lindex $point 1]]
        }
    }
    return [join $words " "]
}

# ----------------------------------------------------------------------------
# One run of the behavioural loop
# ----------------------------------------------------------------------------
# params holds fits (the fit dictionary), name, ratio, stop and ref (REF
# rising times), and either band and release (fixed controls: the loop
# closed from the start, RST released at release) or cosim 1 (the
# controller drives every control from a reset released at reset). Optional:
# vc0, vi0, vp0, tmax, grid; edges {from to} to keep only the DIV edges in a
# window; freeze {time offset} to hold VC and add an offset from a time;
# address and rdata 1 to read a register on reg_rdata (cosim only). Returns
# div (DIV rising times), ref, period and a trace dictionary (time, vc, vi
# and the controller's lines).

proc model::seconds {value} {
    return [format %.9g $value]
}

proc model::pwl_clock {times high vdd} {
    variable edge
    set points [list 0 0]
    foreach t $times {
        set rise [expr {$t - $edge / 2.0}]
        set fall [expr {$t + $high - $edge / 2.0}]
        lappend points [seconds $rise] 0 [seconds [expr {$rise + $edge}]] $vdd \
            [seconds $fall] $vdd [seconds [expr {$fall + $edge}]] 0
    }
    return [join $points " "]
}

proc model::run {params} {
    variable osdi
    variable cosim
    variable edge

    foreach key {fits name ratio stop ref} {
        if {![dict exists $params $key]} {
            error "model::run needs $key"
        }
    }
    set fits [dict get $params fits]
    foreach key {f_table v_rst v_mid kpd theta0 t_prop sp_delay div_latency div_high tce_lead
                 sr_lead ck_lead lkw_end gap_pi gap_ip gap_rp c_p c_c c_vc c_i ldo_tau} {
        if {![dict exists $fits $key]} {
            error "the fits hold no $key"
        }
    }
    set name [dict get $params name]
    set ratio [dict get $params ratio]
    set vdd $::env(SIGNOFF_VDD)
    set ref [dict get $params ref]
    if {[llength $ref] < 2} {
        error "a run needs at least two REF edges"
    }
    set period [expr {([lindex $ref end] - [lindex $ref 0]) / ([llength $ref] - 1)}]
    set theta0 [dict get $fits theta0]
    set refPd {}
    foreach t $ref {
        lappend refPd [expr {$t - $theta0}]
    }
    if {[lindex $refPd 0] < $edge} {
        error "the first REF edge comes too early for the detector's offset of $theta0 s"
    }

    # Controls
    set status {}
    set cosimulated [expr {[dict exists $params cosim] && [dict get $params cosim]}]
    if {$cosimulated} {
        if {![file exists $cosim]} {
            error "the controller library [file tail $cosim] is not built (make cosim)"
        }
        set reset [dict get $params reset]
        set tau [dict get $fits ldo_tau]
        set lines [list \
            "vrstn   RSTN    0  pwl(0 0 [seconds $reset] 0 [seconds [expr {$reset + $edge}]] $vdd)" \
            ".model adc adc_bridge(in_low=[expr {$vdd / 2 - 1e-3}] in_high=[expr {$vdd / 2}] rise_delay=1e-13 fall_delay=1e-13)" \
            ".model dac dac_bridge(out_low=0 out_high=$vdd out_undef=0 t_rise=20e-12 t_fall=20e-12 input_load=1e-15)" \
            ".model ctrl d_cosim(simulation=\"$cosim\" delay=1e-12)" \
            ".model low d_pulldown" \
            ".model high d_pullup"]
        # The shim takes each vector most significant bit first. The bridges
        # start UNKNOWN and a two-state output that never changes would stay
        # so, hence out_undef at 0.
        # reg_wdata and reg_we stay low; reg_addr is held at the address given.
        # The constant bits come from digital pull-downs and pull-ups, since
        # every ADC bridge is evaluated at each Newton iteration.
        set address [expr {[dict exists $params address] ? [dict get $params address] : 0}]
        set levels [lrepeat 16 low]
        for {set i 3} {$i >= 0} {incr i -1} {
            lappend levels [expr {($address >> $i) & 1 ? "high" : "low"}]
        }
        lappend levels low
        set bits {}
        for {set i 20} {$i >= 0} {incr i -1} {
            lappend bits d_z$i
        }
        foreach bit $bits level $levels {
            lappend lines "a$bit $bit $level"
        }
        lappend lines "ain \[LKW DIV RSTN REF\] \[d_lkw d_div d_rstn d_ref\] adc"
        set outs {}
        for {set i 15} {$i >= 0} {incr i -1} {
            lappend outs d_rd$i
        }
        lappend outs d_calfail d_caldone d_lol d_lock d_divrst d_bias d_loop d_hold d_nsel2 d_nsel1 d_nsel0 \
            d_band3 d_band2 d_band1 d_band0
        lappend lines "actrl \[$bits d_lkw d_div d_rstn d_ref\] \[$outs\] ctrl"
        lappend lines "aout \[d_band0 d_band1 d_band2 d_band3 d_hold d_loop d_bias d_divrst d_lock d_lol d_caldone d_calfail d_nsel0 d_nsel1 d_nsel2\] \[BAND0 BAND1 BAND2 BAND3 HOLD LOOP_EN EN RST LOCK LOL CAL_DONE CAL_FAIL NSEL0 NSEL1 NSEL2\] dac"
        set status {lock lol cal_done cal_fail hold loop_en rst en band0 band1 band2 band3 nsel0 nsel1 nsel2}
        if {[dict exists $params rdata] && [dict get $params rdata]} {
            set digital {}
            set analog {}
            for {set i 0} {$i < 12} {incr i} {
                lappend digital d_rd$i
                lappend analog RD$i
                lappend status rd$i
            }
            lappend lines "ard \[$digital\] \[$analog\] dac"
        }
    } else {
        set band [dict get $params band]
        set release [dict get $params release]
        set tau 1e-12
        set lines {}
        foreach bit {0 1 2 3} level [design::band_bits $band] {
            lappend lines "vband$bit BAND$bit 0 [expr {$level * $vdd}]"
        }
        lappend lines "ven     EN      0  $vdd" "vhold   HOLD    0  0" "vloop   LOOP_EN 0  $vdd" \
            "vreset  RST     0  pwl(0 $vdd [seconds $release] $vdd [seconds [expr {$release + $edge}]] 0)"
    }

    # A frozen run samples VC at a time and adds a step to the sample, so
    # the oscillator runs off frequency with its control voltage held.
    set vcoIn VC
    if {[dict exists $params freeze]} {
        lassign [dict get $params freeze] at offset
        set vcoIn VCO_IN
        lappend lines \
            ".model switch_f terlok_switch vdd=$vdd ron=1" \
            "ebuffer VC_COPY 0  VC 0 1" \
            "vfreeze FREEZE  0  pwl(0 $vdd [seconds $at] $vdd [seconds [expr {$at + $edge}]] 0)" \
            "nfreeze VC_COPY VC_HELD FREEZE switch_f" \
            "cheld   VC_HELD 0  1p" \
            "voffset OFFSET  0  pwl(0 0 [seconds $at] 0 [seconds [expr {$at + $edge}]] [format %.6g $offset])" \
            "eoffset VCO_IN  VC_HELD OFFSET 0 1"
    }

    set folder [run::folder]
    set edges [file join $folder $name.div.txt]

    # DIV edges: the whole waveform, or for a long run the rising edges
    # inside a window found by meas, which keeps the file small. A meas that
    # finds no edge prints an error, so DIV must run through the window.
    set half [expr {$vdd / 2.0}]
    if {[dict exists $params edges]} {
        lassign [dict get $params edges] from to
        set size [expr {int(($to - $from) * 4.0 / $period) + 20}]
        set script [edge_script $from $to $size $half $edges]
        file delete $edges
    } else {
        set script "wrdata $edges v(DIV)"
    }
    set traces [file join $folder $name.traces.txt]
    set statusVectors {}
    foreach line $status {
        lappend statusVectors v([string toupper $line])
    }
    set vmid [dict get $fits v_mid]
    set values [dict create \
        VDD $vdd OSC [osc_parameters $fits $ratio $tau] \
        IPD [format %.6g [expr {[dict get $fits kpd] * [dict get $fits c_p]}]] \
        REF [expr {$cosimulated ? [pwl_clock $ref [expr {$period / 2.0}] $vdd] : "0 0"}] \
        REF_PD [pwl_clock $refPd [expr {$period / 2.0}] $vdd] \
        V_RST [dict get $fits v_rst] V_MID $vmid \
        CONTROLS [join $lines \n] \
        C_P [dict get $fits c_p] C_C [format %.6g [expr {[dict get $fits c_c] + [dict get $fits c_vc]}]] \
        C_I [dict get $fits c_i] \
        VP0 [expr {[dict exists $params vp0] ? [dict get $params vp0] : [dict get $fits v_rst]}] \
        VC0 [expr {[dict exists $params vc0] ? [dict get $params vc0] : $vmid}] \
        VI0 [expr {[dict exists $params vi0] ? [dict get $params vi0] : $vmid}] \
        IC {} \
        GRID [seconds [expr {[dict exists $params grid] ? [dict get $params grid] : 100e-12}]] \
        TMAX [seconds [expr {[dict exists $params tmax] ? [dict get $params tmax] : 100e-12}]] \
        STOP [seconds [dict get $params stop]] \
        VCO_IN $vcoIn OSDI $osdi EDGE_SCRIPT $script TRACES $traces STATUS [join $statusVectors " "]]
    foreach file {terlok_osc.osdi terlok_pdm.osdi} {
        if {![file exists [file join $osdi $file]]} {
            error "$file is not built (make osdi)"
        }
    }
    run::ngspice [run::deck ../model/terlok_loop.sp $name $values]

    if {[dict exists $params edges]} {
        set div [listed $edges]
    } else {
        set div [rises $edges $half]
    }
    set columns [run::columns $traces [expr {2 + [llength $status]}]]
    set trace [dict create time [lindex $columns 0] vc [lindex $columns 1] vi [lindex $columns 2]]
    foreach line $status column [lrange $columns 3 end] {
        dict set trace $line $column
    }
    file delete $edges
    return [dict create div $div ref $ref period $period trace $trace]
}

