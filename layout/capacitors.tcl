set mim_w 30
set mim_l 30

# R_M in series with C_M, high-resistance poly over an n-well
set rm_w 1.41
set rm_l 2.0

# R_DU, high-resistance poly
set rdu_w 0.35
set rdu_l 20

# unit pitch of the kit's column; columns keep their met4 0.4 um apart (met4.5b)
set mim_pitch_y 31.6
set mim_pitch_x 32.3

# a column reaches 15.93 um either side of its centre on met3; its top plate (met4) starts
# 15.535 um left of the centre, and its bottom-plate strip (met4) runs along the right side
set mim_half 15.93
set mim_plate_left 15.535

# column of units centred on x with its top at y; returns the centre of its lowest unit
proc mim_column {name units x top} {
    global mim_w mim_l mim_pitch_y
    set y [expr {$top - $units * $mim_pitch_y / 2.0}]
    device $name cap_mim_m3_1 $x $y w $mim_w l $mim_l nx 1 ny $units tconnect 1 bconnect 1
    return [expr {$top - ($units - 0.5) * $mim_pitch_y}]
}

# via4 between two units of a column at x, on a met4 pad over both top plates; it stays
# clear of the generator's via3 arrays, which a via4 of the parent must not overlap
proc plate_landing {x y} {
    rect metal4 [expr {$x - 0.8}] [expr {$y - 1.1}] [expr {$x + 0.8}] [expr {$y + 1.1}]
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

# met5 from plate landings at xs to the line of key, on met4 and via3 there
proc plate_feed {key xs y} {
    set x [line_x $key]

    # the claim covers the met5 spacing too, so that two feeds never meet
    claim $key [expr {$y - 1.8}] [expr {$y + 1.8}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.6}] [expr {$x + 0.2}] [expr {$y + 0.6}]
    rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    set low [expr {min($x, [tcl::mathfunc::min {*}$xs])}]
    set high [expr {max($x, [tcl::mathfunc::max {*}$xs])}]
    rect metal5 [expr {$low - 1.0}] [expr {$y - 1.0}] [expr {$high + 1.0}] [expr {$y + 1.0}]
    foreach landing $xs {
        plate_landing $landing $y
    }
    reach $key [expr {$y - 0.8}] [expr {$y + 0.8}]
}

# R_M upright, centred on x y: the lower end on the track of low, the upper on that of high,
# and its n-well ring joined to body from the ring's left side
proc feed_resistor {name x y high low body} {
    global rm_w rm_l
    device $name res_high_po_1p41 $x $y w $rm_w l $rm_l n_guard 1
    set tie [expr {$x - 1.315}]
    rect metal1 [expr {$tie - 0.115}] [expr {$y - 2.56}] [expr {$tie + 0.115}] [expr {$y + 2.56}]
    rect mcon [expr {$tie - 0.085}] [expr {$y - 2.5}] [expr {$tie + 0.085}] [expr {$y + 2.5}]
    via1 $tie [expr {$y - 0.4}] [expr {$y + 0.4}]
    track $body [expr {$tie - 0.3}] [expr {$tie + 0.3}] [expr {$y - 0.6}] [expr {$y + 0.6}]
    foreach {net sign} [list $low -1 $high 1] {
        set y1 [expr {$y + $sign * 1.2}]
        set y2 [expr {$y + $sign * 2.8}]
        rect via1 [expr {$x - 0.4}] [expr {min($y1, $y2)}] [expr {$x + 0.4}] [expr {max($y1, $y2)}]
        track $net [expr {$x - 0.6}] [expr {$x + 0.6}] [expr {min($y1, $y2) - 0.1}] [expr {max($y1, $y2) + 0.1}]
    }
}

# R_DU upright and straight, centred on x y, one end on each head; a snake of the same length
# extracts shorter than drawn, because its turns count as fewer squares
proc upright_resistor {name x y high low body} {
    global rdu_w rdu_l
    device $name res_high_po_0p35 $x $y w $rdu_w l $rdu_l guard 1 viagb 100
    set half [expr {$rdu_l / 2.0}]
    foreach {net sign} [list $low -1 $high 1] {
        set y1 [expr {$y + $sign * ($half + 0.1)}]
        set y2 [expr {$y + $sign * ($half + 1.95)}]
        via1 $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
        track $net [expr {$x - 0.5}] [expr {$x + 0.5}] [expr {min($y1, $y2) - 0.1}] [expr {max($y1, $y2) + 0.1}]
    }

    # body from the ring's bottom side
    set ring [expr {$y - $half - 2.53}]
    rect metal1 [expr {$x - 0.3}] [expr {$ring - 1.6}] [expr {$x + 0.3}] $ring
    rect via1 [expr {$x - 0.2}] [expr {$ring - 1.45}] [expr {$x + 0.2}] [expr {$ring - 0.95}]
    track $body [expr {$x - 0.5}] [expr {$x + 0.5}] [expr {$ring - 1.55}] [expr {$ring - 0.85}]
}
