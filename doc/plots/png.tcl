# ============================================================================
# png.tcl   line plots drawn as PNG in plain Tcl
# ============================================================================
# The machine has neither matplotlib nor gnuplot, so plots are drawn here
# with a 5x7 pixel font and written with Tcl's own zlib.

# ----------------------------------------------------------------------------
# Canvas
# ----------------------------------------------------------------------------
proc canvas {columns rows} {
    global pixels width height
    set width $columns
    set height $rows
    set pixels [lrepeat $height [lrepeat $width {255 255 255}]]
}

proc dot {x y color} {
    global pixels width height
    set x [expr {int(round($x))}]
    set y [expr {int(round($y))}]
    if {$x >= 0 && $x < $width && $y >= 0 && $y < $height} {
        lset pixels $y $x $color
    }
}

proc line {x0 y0 x1 y1 color} {
    set steps [expr {max(1, int(ceil(max(abs($x1 - $x0), abs($y1 - $y0)))))}]
    for {set i 0} {$i <= $steps} {incr i} {
        dot [expr {$x0 + ($x1 - $x0) * $i / double($steps)}] \
            [expr {$y0 + ($y1 - $y0) * $i / double($steps)}] $color
    }
}

# ----------------------------------------------------------------------------
# 5x7 font
# ----------------------------------------------------------------------------
array set glyph {
    0 {01110 10001 10011 10101 11001 10001 01110}  1 {00100 01100 00100 00100 00100 00100 01110}
    2 {01110 10001 00001 00010 00100 01000 11111}  3 {11110 00001 00001 01110 00001 00001 11110}
    4 {00010 00110 01010 10010 11111 00010 00010}  5 {11111 10000 11110 00001 00001 10001 01110}
    6 {00110 01000 10000 11110 10001 10001 01110}  7 {11111 00001 00010 00100 01000 01000 01000}
    8 {01110 10001 10001 01110 10001 10001 01110}  9 {01110 10001 10001 01111 00001 00010 01100}
    A {01110 10001 10001 11111 10001 10001 10001}  B {11110 10001 10001 11110 10001 10001 11110}
    C {01110 10001 10000 10000 10000 10001 01110}  D {11110 10001 10001 10001 10001 10001 11110}
    E {11111 10000 10000 11110 10000 10000 11111}  F {11111 10000 10000 11110 10000 10000 10000}
    G {01110 10001 10000 10111 10001 10001 01111}  H {10001 10001 10001 11111 10001 10001 10001}
    I {01110 00100 00100 00100 00100 00100 01110}  J {00111 00010 00010 00010 00010 10010 01100}
    K {10001 10010 10100 11000 10100 10010 10001}  L {10000 10000 10000 10000 10000 10000 11111}
    M {10001 11011 10101 10101 10001 10001 10001}  N {10001 10001 11001 10101 10011 10001 10001}
    O {01110 10001 10001 10001 10001 10001 01110}  P {11110 10001 10001 11110 10000 10000 10000}
    Q {01110 10001 10001 10001 10101 10010 01101}  R {11110 10001 10001 11110 10100 10010 10001}
    S {01111 10000 10000 01110 00001 00001 11110}  T {11111 00100 00100 00100 00100 00100 00100}
    U {10001 10001 10001 10001 10001 10001 01110}  V {10001 10001 10001 10001 10001 01010 00100}
    W {10001 10001 10001 10101 10101 10101 01010}  X {10001 10001 01010 00100 01010 10001 10001}
    Y {10001 10001 01010 00100 00100 00100 00100}  Z {11111 00001 00010 00100 01000 10000 11111}
    . {00000 00000 00000 00000 00000 01100 01100}  - {00000 00000 00000 11111 00000 00000 00000}
    ( {00010 00100 01000 01000 01000 00100 00010}  ) {01000 00100 00010 00010 00010 00100 01000}
    , {00000 00000 00000 00000 01100 00100 01000}  = {00000 00000 11111 00000 11111 00000 00000}
    + {00000 00100 00100 11111 00100 00100 00000}  / {00001 00010 00010 00100 01000 01000 10000}
    _ {00000 00000 00000 00000 00000 00000 11111}  : {00000 01100 01100 00000 01100 01100 00000}
}

proc text {x y string color} {
    global glyph
    set x [expr {int(round($x))}]
    set y [expr {int(round($y))}]
    foreach char [split [string toupper $string] ""] {
        if {[info exists glyph($char)]} {
            set r 0
            foreach bits $glyph($char) {
                set c 0
                foreach bit [split $bits ""] {
                    if {$bit} {
                        dot [expr {$x + $c}] [expr {$y + $r}] $color
                    }
                    incr c
                }
                incr r
            }
        }
        incr x 6
    }
}

# ----------------------------------------------------------------------------
# Axes
# ----------------------------------------------------------------------------
# Round tick steps of 1, 2 or 5 times a power of ten
proc ticks {low high} {
    set span [expr {$high - $low}]
    set raw [expr {$span / 5.0}]
    set power [expr {pow(10, floor(log10($raw)))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $raw} break
    }
    set result {}
    for {set v [expr {ceil($low / $step) * $step}]} {$v <= $high + 1e-9 * $span} {set v [expr {$v + $step}]} {
        lappend result $v
    }
    return [list $result $step]
}

proc label {value step} {
    set digits [expr {$step >= 1 ? 0 : int(ceil(-log10($step) - 1e-9))}]
    return [format "%.${digits}f" $value]
}

# Frame from (x0, y0) to (x1, y1) with data ranges; returns a mapping
proc frame {x0 y0 x1 y1 xlow xhigh ylow yhigh xname yname} {
    set grey {200 200 200}
    set black {0 0 0}
    lassign [ticks $xlow $xhigh] xticks xstep
    lassign [ticks $ylow $yhigh] yticks ystep
    foreach v $xticks {
        set x [expr {$x0 + double($v - $xlow) / ($xhigh - $xlow) * ($x1 - $x0)}]
        line $x $y0 $x $y1 $grey
        set s [label $v $xstep]
        text [expr {$x - 3 * [string length $s]}] [expr {$y1 + 5}] $s $black
    }
    foreach v $yticks {
        set y [expr {$y1 - double($v - $ylow) / ($yhigh - $ylow) * ($y1 - $y0)}]
        line $x0 $y $x1 $y $grey
        set s [label $v $ystep]
        text [expr {$x0 - 6 * [string length $s] - 4}] [expr {$y - 3}] $s $black
    }
    line $x0 $y0 $x1 $y0 $black
    line $x0 $y1 $x1 $y1 $black
    line $x0 $y0 $x0 $y1 $black
    line $x1 $y0 $x1 $y1 $black
    text [expr {($x0 + $x1) / 2 - 3 * [string length $xname]}] [expr {$y1 + 16}] $xname $black
    text [expr {$x0 - 60}] [expr {$y0 - 12}] $yname $black
    return [list $x0 $y0 $x1 $y1 $xlow $xhigh $ylow $yhigh]
}

proc curve {map xs ys color {marks 0}} {
    lassign $map x0 y0 x1 y1 xlow xhigh ylow yhigh
    set last {}
    foreach xv $xs yv $ys {
        set x [expr {$x0 + double($xv - $xlow) / ($xhigh - $xlow) * ($x1 - $x0)}]
        set y [expr {$y1 - double($yv - $ylow) / ($yhigh - $ylow) * ($y1 - $y0)}]
        if {$last ne {}} {
            line {*}$last $x $y $color
        }
        if {$marks} {
            foreach dx {-2 -1 0 1 2} {
                foreach dy {-2 -1 0 1 2} {
                    dot [expr {$x + $dx}] [expr {$y + $dy}] $color
                }
            }
        }
        set last [list $x $y]
    }
}

proc range {values {pad 0.08}} {
    set sorted [lsort -real $values]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    set span [expr {max($high - $low, 1e-6 * max(1.0, abs($high)))}]
    return [list [expr {$low - $pad * $span}] [expr {$high + $pad * $span}]]
}

# ----------------------------------------------------------------------------
# PNG
# ----------------------------------------------------------------------------
proc chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

proc write_png {output} {
    global pixels width height
    set raw ""
    foreach pixelRow $pixels {
        append raw [binary format c 0]
        append raw [binary format c* [concat {*}$pixelRow]]
    }
    set out [open $output wb]
    puts -nonewline $out [binary format c8 {137 80 78 71 13 10 26 10}]
    puts -nonewline $out [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
    puts -nonewline $out [chunk IDAT [zlib compress $raw 9]]
    puts -nonewline $out [chunk IEND ""]
    close $out
    puts "wrote $output"
}

