set mim_w 30
set mim_l 30
set cm_units 5
set cc_units 6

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
