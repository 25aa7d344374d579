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

# vertical met3 lines, one to a net: line(net) is {x width}, span(net) the y range joined so far
array set line {}
array set span {}

proc reach {net y1 y2} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
    } else {
        set span($net) [list $y1 $y2]
    }
}

# met2 track run on to the line of its net and dropped onto it
proc track {net x1 x2 y1 y2} {
    global line
    lassign $line($net) x width
    set half [expr {$width / 2.0}]
    rect metal2 [expr {min($x1, $x - $half)}] $y1 [expr {max($x2, $x + $half)}] $y2
    rect via2 [expr {$x - $half + 0.1}] [expr {$y1 + 0.06}] [expr {$x + $half - 0.1}] [expr {$y2 - 0.06}]
    reach $net $y1 $y2
}

# lines over their spans, the pinned ones down to floor
proc lines {floor pinned} {
    global line span
    foreach net [array names span] {
        lassign $line($net) x width
        lassign $span($net) low high
        if {$net in $pinned} {
            set low [expr {min($low, $floor)}]
        }
        set half [expr {$width / 2.0}]
        rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high
    }
}
