set pass_units 100
set pass_columns 10
set pass_w 5
set pass_l 0.15
set pass_nf 4

# neighbouring units share their n-tap rings
set pass_pitch_x 3.06
set pass_pitch_y 6.66

# M_UL, a tenth of the pass device, is one more row of the same units over the array,
# its drains on a track of their own that leaves on met4 for the ul line. They lie 8.8 ohm
# from the source of M_UO, 6.7 ohm of it along the 0.6 um ul line
set replica_units 10

# from a row centre: gate band (met1) over the rings between rows, vin and vout tracks (met2)
set pass_band {2.65 4.01}
set pass_vin {0.25 2.3}
set pass_vout {-2.3 -0.25}

# outer and centre strips are sources
proc pass_unit {name x y} {
    global pass_w pass_l pass_nf pass_vin pass_vout
    device $name pfet_01v8 $x $y w $pass_w l $pass_l nf $pass_nf guard 1
    lassign $pass_vin in1 in2
    lassign $pass_vout out1 out2
    for {set k 0} {$k <= $pass_nf} {incr k} {
        set strip [expr {$x + ($k - $pass_nf / 2.0) * 0.48}]
        if {$k % 2 == 0} {
            via1 $strip [expr {$y + $in1 + 0.05}] [expr {$y + $in2 - 0.05}]
        } else {
            via1 $strip [expr {$y + $out1 + 0.05}] [expr {$y + $out2 - 0.05}]
        }
    }
}

# n-tap ring side at x, up to the vin track
proc pass_tie {x y} {
    global pass_vin
    lassign $pass_vin in1 in2
    rect metal1 [expr {$x - 0.115}] [expr {$y - 2.36}] [expr {$x + 0.115}] [expr {$y + 2.36}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 2.3}] [expr {$x + 0.085}] [expr {$y + 2.3}]
    via1 $x [expr {$y + $in1 + 0.05}] [expr {$y + $in2 - 0.05}]
}

# grid with its first unit centred on x y; returns its side edges and the y ranges of its bars
proc pass_array {x y} {
    global pass_units pass_columns pass_pitch_x pass_pitch_y pass_band pass_vin pass_vout replica_units side
    set rows [expr {($pass_units + $pass_columns - 1) / $pass_columns}]
    set last [expr {$y + ($rows - 1) * $pass_pitch_y}]
    set replica [expr {$last + $pass_pitch_y}]
    set left [expr {$x - $pass_pitch_x / 2.0}]
    set right [expr {$x + ($pass_columns - 0.5) * $pass_pitch_x}]
    lassign $pass_band band1 band2
    lassign $pass_vin in1 in2
    lassign $pass_vout out1 out2

    for {set unit 0} {$unit < $pass_units} {incr unit} {
        set column [expr {$unit % $pass_columns}]
        set row [expr {$unit / $pass_columns}]
        pass_unit M_P$unit [expr {$x + $column * $pass_pitch_x}] [expr {$y + $row * $pass_pitch_y}]
    }
    for {set unit 0} {$unit < $replica_units} {incr unit} {
        pass_unit M_UL$unit [expr {$x + $unit * $pass_pitch_x}] $replica
    }

    for {set row 0} {$row <= $rows} {incr row} {
        set yrow [expr {$y + $row * $pass_pitch_y}]
        for {set edge 0} {$edge <= $pass_columns} {incr edge} {
            pass_tie [expr {$left + $edge * $pass_pitch_x}] $yrow
        }
        foreach {y1 y2} [list $in1 $in2 $out1 $out2] {
            rect metal2 [expr {$left - 0.2}] [expr {$yrow + $y1}] [expr {$right + 0.2}] [expr {$yrow + $y2}]
        }
    }

    # gate bands, one under each row and one over the last
    for {set row -1} {$row <= $rows} {incr row} {
        set yrow [expr {$y + $row * $pass_pitch_y}]
        rect metal1 [expr {$left - 0.5}] [expr {$yrow + $band1}] [expr {$right + 0.5}] [expr {$yrow + $band2}]
    }

    # vin and vout straps (met3) on every column, combed from a vin bar above and a vout bar below
    set vin_bar [list [expr {$replica + 2.7}] [expr {$replica + 6.0}]]
    set vout_bar [list [expr {$y - 8.7}] [expr {$y - 2.7}]]
    for {set column 0} {$column < $pass_columns} {incr column} {
        set xc [expr {$x + $column * $pass_pitch_x}]
        rect metal3 [expr {$xc - 1.35}] [expr {$y + $in1}] [expr {$xc - 0.15}] [lindex $vin_bar 1]
        rect metal3 [expr {$xc + 0.15}] [lindex $vout_bar 0] [expr {$xc + 1.35}] [expr {$last + $out2}]
        for {set row 0} {$row <= $rows} {incr row} {
            set yrow [expr {$y + $row * $pass_pitch_y}]
            rect via2 [expr {$xc - 1.25}] [expr {$yrow + $in1 + 0.1}] [expr {$xc - 0.25}] [expr {$yrow + $in2 - 0.1}]
            rect via2 [expr {$xc + 0.25}] [expr {$yrow + $out1 + 0.1}] [expr {$xc + 1.25}] [expr {$yrow + $out2 - 0.1}]
        }

        # replica drains up to the met4 band
        rect metal3 [expr {$xc + 0.15}] [expr {$replica + $out1}] [expr {$xc + 1.35}] [expr {$replica + $out2}]
        rect via3 [expr {$xc + 0.3}] [expr {$replica + $out1 + 0.15}] [expr {$xc + 1.2}] [expr {$replica + $out2 - 0.15}]
    }
    set ul_band [list [expr {$replica + $out1}] [expr {$replica + $out2}]]
    claim ul {*}$ul_band
    drop $side,ul [expr {$left + 0.3}] {*}$ul_band
    rect metal3 [expr {$left - 0.3}] [lindex $vin_bar 0] [expr {$right - 0.3}] [lindex $vin_bar 1]
    rect metal3 [expr {$left + 0.3}] [lindex $vout_bar 0] [expr {$right + 0.3}] [lindex $vout_bar 1]

    # gate trunks (met1 and met2) at both sides, joined by a bus under the array;
    # the right one is fed from the gate line at every band.
    # From the M_CN drain track: 4.5 ohm to the nearest unit (bottom row, right column) and 5.2 ohm
    # to the farthest (top row, middle column), 3.4 ohm of it in the gate bridge over the spine
    set foot [expr {$y - 5.5}]
    set head [expr {$replica + $band2}]
    foreach {x1 x2} [list [expr {$left - 4.0}] [expr {$left - 0.5}] [expr {$right + 0.5}] [expr {$right + 4.0}]] {
        rect metal1 $x1 $foot $x2 $head
        rect metal2 $x1 $foot $x2 $head
        rect via1 [expr {$x1 + 0.1}] [expr {$foot + 0.1}] [expr {$x2 - 0.1}] [expr {$head - 0.1}]
    }
    track gate [expr {$left - 4.0}] [expr {$right + 4.0}] $foot [expr {$y - 3.5}]
    for {set row 0} {$row <= $rows + 1} {incr row} {
        set yband [expr {$y + ($row - 0.5) * $pass_pitch_y}]
        track gate [expr {$right + 0.5}] [expr {$right + 4.0}] [expr {$yband - 0.6}] [expr {$yband + 0.6}]
    }

    return [list $left $right $vin_bar $vout_bar]
}
