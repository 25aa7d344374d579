proc um {value} {
    format %.3fum [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# kit device with its origin at x y; the generator puts the cell's boundary corner at the box
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    set cell [instance list celldef $name]
    lassign [cellname list property $cell FIXED_BBOX] llx lly
    select cell $name
    move e [expr {round($x * 200) + $llx}]i
    move n [expr {round($y * 200) + $lly}]i
    select clear
    return $cell
}

# via1 on a met1 strip at x, widened for its enclosure
proc via1 {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc net_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# The spine holds vertical met3 lines, one to a net on each side: line(SIDE,NET) is {x width} and
# span(SIDE,NET) the y range joined so far. Rows of the left stack reach the lines of side L, those
# of the right stack the lines of side R, so that no two tracks meet; side names the current one.
array set line {}
array set span {}
set side L

# lines of one side from x rightwards, each {net width}; returns the right edge of the last
proc spine {which x nets} {
    global line
    foreach {net width} $nets {
        set line($which,$net) [list [expr {$x + $width / 2.0}] $width]
        set x [expr {$x + $width + 0.4}]
    }
    return [expr {$x - 0.4}]
}

proc line_x {key} {
    global line
    return [lindex $line($key) 0]
}

proc reach {key y1 y2} {
    global span
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
    } else {
        set span($key) [list $y1 $y2]
    }
}

# met2 track run on to the line of its net and dropped onto it
proc track {net x1 x2 y1 y2} {
    global line side
    lassign $line($side,$net) x width
    set half [expr {$width / 2.0}]
    rect metal2 [expr {min($x1, $x - $half)}] $y1 [expr {max($x2, $x + $half)}] $y2
    rect via2 [expr {$x - $half + 0.1}] [expr {$y1 + 0.06}] [expr {$x + $half - 0.1}] [expr {$y2 - 0.06}]
    reach $side,$net $y1 $y2
}

# met4 crosses the spine on bands of its own; a band that meets another is a drawing error
set spine_bands {}

proc band_free {y1 y2} {
    global spine_bands
    foreach band $spine_bands {
        lassign $band other low high
        if {$y1 < $high + 0.4 && $y2 > $low - 0.4} {
            return 0
        }
    }
    return 1
}

# the free height nearest y for a band reaching half either side
proc free_near {y half} {
    for {set step 0} {$step < 2000} {incr step} {
        set at [expr {$y + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.2}]
        if {[band_free [expr {$at - $half}] [expr {$at + $half}]]} {
            return $at
        }
    }
    error "no free band near $y"
}

proc claim {what y1 y2} {
    global spine_bands
    if {![band_free $y1 $y2]} {
        error "met4 of $what at $y1 to $y2 meets another band: $spine_bands"
    }
    lappend spine_bands [list $what $y1 $y2]
}

# via3 onto the line of key, under met4 from x to the line
proc drop {key x y1 y2} {
    lassign [set ::line($key)] xl width
    set half [expr {$width / 2.0}]

    # met4 stops 0.03 um short of the line's right edge, because the C_M top plates
    # start 0.395 um right of the spine
    rect metal4 [expr {min($x, $xl - $half)}] $y1 [expr {max($x, $xl + $half - 0.03)}] $y2
    rect via3 [expr {$xl - $half + 0.1}] [expr {$y1 + 0.1}] [expr {$xl + $half - 0.1}] [expr {$y2 - 0.1}]
    reach $key $y1 $y2
}

# the two lines of a net joined on met4, at the free height nearest the middle of the range
# where both lines already run, or of the gap between them
proc bridge {net} {
    global span
    lassign $span(L,$net) low_left high_left
    lassign $span(R,$net) low_right high_right
    set low [expr {min(max($low_left, $low_right), min($high_left, $high_right))}]
    set high [expr {max(max($low_left, $low_right), min($high_left, $high_right))}]
    set y [free_near [expr {($low + $high) / 2.0}] 0.4]
    set y1 [expr {$y - 0.4}]
    set y2 [expr {$y + 0.4}]
    claim $net $y1 $y2
    drop L,$net [line_x R,$net] $y1 $y2
    drop R,$net [line_x L,$net] $y1 $y2
}

# lines over their spans, the pinned ones (keys) down to floor or up to ceiling
proc lines {floor ceiling low_pins high_pins} {
    global line span
    foreach key [array names span] {
        lassign $line($key) x width
        lassign $span($key) low high
        if {$key in $low_pins} {
            set low [expr {min($low, $floor)}]
        }
        if {$key in $high_pins} {
            set high [expr {max($high, $ceiling)}]
        }
        set half [expr {$width / 2.0}]
        rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high
    }
}
