set mim_w 30
set mim_l 30

# units of 30 x 30 um, as in the schematic of pass_array
set cm_units 5
set cc_units 6

# R_M in series with C_M, high-resistance poly over an n-well
set rm_w 1.41
set rm_l 2.0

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
