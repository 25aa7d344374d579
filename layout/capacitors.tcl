set mim_w 30
set mim_l 30

# units of 30 x 30 um, as in the schematics of pass_array and cafvf_loop
set cm_units 5
set cc_units 6
set cff_units 6
set cfg_units 1

# R_M in series with C_M, high-resistance poly over an n-well
set rm_w 1.41
set rm_l 2.0

# R_FF as one snake of equal fingers
set rff_w 0.35
set rff_l 592
set rff_fingers 32

# unit pitch of the kit's column; columns keep their met4 0.4 um apart (met4.5b)
set mim_pitch_y 31.6
set mim_pitch_x 32.3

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

# met5 from a plate landing at x1 to the met3 line of its net at x2
proc plate_feed {net x1 x2 y} {
    rect via3 [expr {$x2 - 0.4}] [expr {$y - 0.6}] [expr {$x2 + 0.4}] [expr {$y + 0.6}]
    rect metal4 [expr {$x2 - 0.8}] [expr {$y - 0.8}] [expr {$x2 + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x2 - 0.6}] [expr {$y - 0.6}] [expr {$x2 + 0.6}] [expr {$y + 0.6}]
    rect metal5 [expr {min($x1, $x2) - 1.0}] [expr {$y - 1.0}] [expr {max($x1, $x2) + 1.0}] [expr {$y + 1.0}]
    plate_landing $x1 $y
    reach $net [expr {$y - 0.6}] [expr {$y + 0.6}]
}

proc finger_length {} {
    global rff_l rff_fingers
    return [expr {$rff_l / double($rff_fingers)}]
}

# snake centred on x y with both ends at its foot; the ends rise on met2 over the fingers to their
# tracks above, and the far end takes the upper track, so that neither track crosses the other riser
proc snake {name x y low high body} {
    global rff_w rff_fingers
    set length [finger_length]
    device $name res_high_po_0p35 $x $y w $rff_w l $length nx $rff_fingers snake 1 guard 1 viagb 100
    set half [expr {$length / 2.0}]
    set first [expr {$x - ($rff_fingers - 1) * 0.83 / 2.0}]
    set last [expr {$x + ($rff_fingers - 1) * 0.83 / 2.0}]
    set foot [expr {$y - $half}]
    set level [expr {$y + $half + 1.0}]

    # ends of the kit's snake carry local interconnect only
    foreach {net end} [list $high $last $low $first] {
        rect mcon [expr {$end - 0.085}] [expr {$foot + 0.1}] [expr {$end + 0.085}] [expr {$foot + 2.06}]
        rect metal1 [expr {$end - 0.16}] $foot [expr {$end + 0.16}] [expr {$foot + 2.16}]
        rect via1 [expr {$end - 0.13}] [expr {$foot + 0.3}] [expr {$end + 0.13}] [expr {$foot + 1.86}]
        rect metal2 [expr {$end - 0.16}] [expr {$foot + 0.2}] [expr {$end + 0.16}] [expr {$level + 0.7}]
        track $net $end $end $level [expr {$level + 0.7}]
        set level [expr {$level + 1.1}]
    }

    rect metal1 [expr {$x - 0.3}] [expr {$foot - 2.4}] [expr {$x + 0.3}] [expr {$foot - 0.565}]
    rect via1 [expr {$x - 0.2}] [expr {$foot - 2.25}] [expr {$x + 0.2}] [expr {$foot - 1.75}]
    track $body [expr {$x - 0.5}] [expr {$x + 0.5}] [expr {$foot - 2.35}] [expr {$foot - 1.65}]
}
