# ============================================================================
# noise.test.tcl   known-answer tests of the noise-source measurements
# ============================================================================

source [file join $check::root bench lib noise.tcl]

# ----------------------------------------------------------------------------
# Edge delay per kick
# ----------------------------------------------------------------------------
# Edges every 100 ps; kicks at 305, 905 and 1505 ps delay every later edge
# by 2 ps, -1 ps and 0.5 ps.

proc shifted {edges kicks delays} {
    lmap edge $edges {
        set shift 0.0
        foreach kick $kicks delay $delays {
            if {$edge > $kick + 50e-12} {
                set shift [expr {$shift + $delay}]
            }
        }
        expr {$edge + $shift}
    }
}

set edges [lmap i [lrange [lsearch -all [lrepeat 30 x] x] 0 end] {expr {$i * 100e-12}}]
set kicks {305e-12 905e-12 1505e-12}
set moved [shifted $edges $kicks {2e-12 -1e-12 0.5e-12}]
check::near "edge delays of three kicks" {noise::edge_delays $edges $moved $kicks 100e-12} \
    {2e-12 -1e-12 0.5e-12} 1e-16
check::near "runs swapped give the opposite sign" {noise::edge_delays $moved $edges $kicks 100e-12} \
    {-2e-12 1e-12 -0.5e-12} 1e-16
check::fails "an edge missing from the kicked run" {noise::edge_delays $edges [lrange $moved 0 end-1] $kicks 100e-12} \
    "*edges*"
check::fails "a garbled edge" {noise::edge_delays $edges [lreplace $moved 3 3 x] $kicks 100e-12} "*non-number*"
check::fails "an edge moved by half a period" {
    noise::edge_delays $edges [lreplace $moved 20 20 [expr {[lindex $moved 20] + 60e-12}]] $kicks 100e-12
} "*too far*"
check::fails "kicks too close for their edges" {noise::edge_delays $edges $moved {305e-12 355e-12} 100e-12} "*edges between*"

# ----------------------------------------------------------------------------
# Kick phases
# ----------------------------------------------------------------------------

check::near "phase after the last rising edge" {noise::kick_phases {0 100e-12 200e-12 300e-12} {130e-12 275e-12} 100e-12} \
    {0.3 0.75} 1e-9
check::fails "a kick before any rising edge" {noise::kick_phases {100e-12 200e-12} {50e-12} 100e-12} "*no rising edge*"
check::fails "a kick far past its edge" {noise::kick_phases {0 100e-12} {250e-12} 100e-12} "*periods after*"
check::fails "a zero period" {noise::kick_phases {0 100e-12} {50e-12} 0} "*positive*"

# ----------------------------------------------------------------------------
# ISF shape
# ----------------------------------------------------------------------------
# 1 + 2 sin(2 pi x) at 24 even phases: mean 1, rms sqrt(3)

set pi [expr {acos(-1.0)}]
set samples [lmap k [lsearch -all [lrepeat 24 x] x] {
    set x [expr {($k + 0.5) / 24.0}]
    list $x [expr {1.0 + 2.0 * sin(2 * $pi * $x)}]
}]
check::near "ISF mean and rms" {
    set figures [noise::isf_figures $samples]
    list [dict get $figures mean] [dict get $figures rms]
} [list 1.0 [expr {sqrt(3.0)}]] 1e-9
check::near "ISF peak keeps its sign" {
    dict get [noise::isf_figures [lmap s $samples {list [lindex $s 0] [expr {-[lindex $s 1]}]}]] peak
} [expr {-1.0 - 2.0 * sin(2 * $pi * 6.5 / 24)}] 1e-9
check::near "ISF between samples, across the wrap" {noise::isf_at {{0.25 4.0} {0.75 -4.0}} 0.0} 0.0 1e-12
check::fails "too few ISF samples" {noise::isf_figures {{0.1 1} {0.5 2}}} "*at least four*"
check::fails "a phase outside the cycle" {noise::isf_figures {{0.1 1} {0.3 1} {0.5 2} {1.2 1}}} "*outside*"

# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

proc flicker {white corner} {
    set result {}
    for {set i 0} {$i <= 70} {incr i} {
        set f [expr {1e3 * pow(10.0, $i / 10.0)}]
        lappend result [list $f [expr {$white * (1.0 + $corner / $f)}]]
    }
    return $result
}

check::near "white level and flicker corner" {noise::corner [flicker 1e-22 2e6]} {1e-22 2e6} 4e4
check::near "corner of a lower flicker" {lindex [noise::corner [flicker 1e-22 5e5]] 1} 5e5 1e4
check::fails "a spectrum that stops short of the white decade" {noise::corner [lrange [flicker 1e-22 5e5] 0 40]} "*too few points*"
check::near "log interpolation of a power law" {noise::level {{1e3 1e-12} {1e5 1e-16}} 1e4} 1e-14 1e-20
check::fails "a frequency above the spectrum" {noise::level {{1e3 1e-12} {1e5 1e-16}} 1e6} "*above*"
check::near "a wrdata noise file" {concat {*}[noise::spectrum [file join $check::cases noise_spectrum.txt]]} \
    {1e3 2e-9 1e4 1e-9 1e5 5e-10} 1e-20
check::fails "a negative noise density" {noise::spectrum [file join $check::cases noise_spectrum_negative.txt]} "*negative*"
check::fails "a garbled noise file" {noise::spectrum [file join $check::cases wrdata_garbled.txt]} "*"
check::fails "a missing noise file" {noise::spectrum [file join $check::cases none.txt]} "*no waveform*"

# ----------------------------------------------------------------------------
# Detector noise referred to time
# ----------------------------------------------------------------------------
# 300 K, C_P = C_I = 1 pF, C_C = 20 fF, 0.6 mA sink (6e8 V/s), V_RST 0.6 V
# and VC 0.36 V (a 400 ps ramp). A white sink of 1e-20 A^2/Hz gives a charge
# variance of S T / 2; a white V_RST of 1e-16 V^2/Hz to 1 GHz gives 1e-7 V^2.

proc white {level from to perDecade} {
    set result {}
    set decades [expr {log10($to / $from)}]
    for {set i 0} {$i <= round($decades * $perDecade)} {incr i} {
        lappend result [list [expr {$from * pow(10.0, $i / double($perDecade))}] $level]
    }
    return $result
}

set sink [white 1e-20 1e3 1e13 200]
set reset [white 1e-16 1e3 1e9 20]
set parts [noise::detector 300 1e-12 20e-15 1e-12 6e8 0.6e-3 $sink 0.6 $reset 0.36]
set kt [expr {1.380649e-23 * 300}]
check::near "detector gain" {dict get $parts kpd_v_per_s} 6e8 1
check::near "kT/C of C_P" {dict get $parts ktc_cp} [expr {sqrt($kt / 1e-12) / 6e8}] 1e-17
check::near "kT/C of the proportional share" {dict get $parts ktc_prop} \
    [expr {sqrt($kt * (1e-12 + 20e-15) / (1e-12 * 20e-15)) / 6e8}] 1e-17
check::near "kT/C of the integral share" {dict get $parts ktc_int} \
    [expr {sqrt($kt * (1e-12 + 20e-15) / (1e-12 * 20e-15)) * 1.02 / 6e8}] 1e-17
check::near "sink noise over the ramp" {dict get $parts ipd} [expr {sqrt(1e-20 * 400e-12 / 2) / 0.6e-3}] 5e-14
check::near "V_RST noise" {dict get $parts v_rst} [expr {sqrt(1e-16 * (1e9 - 1e3)) / 6e8}] 1e-16
check::near "parts add in squares" {
    set sum 0.0
    foreach name {ktc_cp ktc_prop ktc_int ipd v_rst} {
        set sum [expr {$sum + [dict get $parts $name] ** 2}]
    }
    expr {sqrt($sum) - [dict get $parts sigma_t_s]}
} 0.0 1e-18
check::fails "VC above V_RST" {noise::detector 300 1e-12 20e-15 1e-12 6e8 0.6e-3 $sink 0.3 $reset 0.36} "*below VC*"
check::fails "a sink that draws nothing" {noise::detector 300 1e-12 20e-15 1e-12 6e8 0 $sink 0.6 $reset 0.36} "*positive*"
check::near "sink noise holds with a larger capacitance at VP" {
    dict get [noise::detector 300 1e-12 20e-15 1e-12 5e8 0.6e-3 $sink 0.6 $reset 0.36] ipd
} [expr {sqrt(1e-20 * 480e-12 / 2) / 0.6e-3}] 5e-14

# ----------------------------------------------------------------------------
# CSV files
# ----------------------------------------------------------------------------

check::equal "metadata of an ISF file" {
    set table [noise::read_csv [file join $check::cases noise_isf.csv]]
    list [noise::meta $table node] [noise::meta $table stages] [dict get $table rows]
} {xring.N1 3 {{0.25 1200} {0.75 -800}}}
check::fails "missing metadata" {noise::meta [noise::read_csv [file join $check::cases noise_isf.csv]] gs_per_v} "*no metadata*"
check::fails "a garbled row" {noise::read_csv [file join $check::cases noise_garbled.csv]} "*x800*"
check::fails "a short row" {noise::read_csv [file join $check::cases noise_short.csv]} "*2 fields*"
check::fails "a missing file" {noise::read_csv [file join $check::cases none.csv]} "*no file*"
check::equal "written and read back" {
    set path [file join [file dirname [info script]] .. .. build noise_roundtrip.csv]
    file mkdir [file dirname $path]
    noise::write_csv $path {comment} {f0_hz 6e9} {phase isf_s_per_c} {{0.5 -250}}
    set table [noise::read_csv $path]
    file delete $path
    list [noise::meta $table f0_hz] [dict get $table rows]
} {6e9 {{0.5 -250}}}
