set pair_w 20
set pair_l 1
set pair_pitch 4.4

# common centroid, dummies at both ends; M_EA's centroid lies between M_R and M_EU
set pair_order {dummy ea ea r eu ea ea dummy}
set pair_names {dummy_left M_EA1 M_EA2 M_R M_EU M_EA3 M_EA4 dummy_right}

# met2 tracks, y range from the row centre
array set pair_track {
    vin    {-9.9 -8.5}
    vref   {-8.0 -6.6}
    vsh    {-6.1 -4.7}
    x      {-4.2 -2.8}
    a      {-2.3 1.0}
    vsense {1.6 8.0}
    vg     {11.0 12.2}
}

# half width, and the reach below and above the centre: the gnd track under the ring, the ring's top
proc pair_extent {} {
    global pair_order pair_pitch pair_w
    set half [expr {([llength $pair_order] - 1) * $pair_pitch / 2.0 + 2.4}]
    return [list $half [expr {$pair_w / 2.0 + 3.35}] [expr {$pair_w / 2.0 + 2.7}]]
}

# unit in its own n-well; the gate is contacted at the top only, so that the
# well ring can be joined to the source strip at the bottom
proc pair_unit {name role x y} {
    global pair_w pair_l pair_track
    device $name pfet_01v8 $x $y w $pair_w l $pair_l nf 1 guard 1 botc 0 viagl 100
    set top [expr {$y + $pair_w / 2.0 - 0.18}]
    set bottom [expr {$y - $pair_w / 2.0 - 0.18}]
    rect metal1 [expr {$x - 1.33}] $bottom [expr {$x - 0.53}] [expr {$bottom + 1.0}]

    switch $role {
        ea    {set source vsense; set drain a}
        eu    {set source vsense; set drain x}
        r     {set source vref;   set drain vsh}
        dummy {set source vin;    set drain vin}
    }
    foreach {net strip} [list $source [expr {$x - 0.645}] $drain [expr {$x + 0.645}]] {
        lassign $pair_track($net) y1 y2
        via1 $strip [expr {$y + $y1 + 0.05}] [expr {$y + $y2 - 0.05}]
    }

    # gate
    switch $role {
        ea - eu {
            lassign $pair_track(vg) y1 y2
            rect metal1 [expr {$x - 0.2}] [expr {$top + 0.3}] [expr {$x + 0.2}] [expr {$y + $y2}]
            rect via1 [expr {$x - 0.15}] [expr {$y + $y1 + 0.1}] [expr {$x + 0.15}] [expr {$y + $y2 - 0.1}]
        }
        r     {rect metal1 [expr {$x + 0.4}] $top [expr {$x + 0.76}] [expr {$top + 0.435}]}
        dummy {rect metal1 [expr {$x - 0.76}] $top [expr {$x + 0.76}] [expr {$top + 0.435}]}
    }
}

# row centred on x y
proc pair_row {x y} {
    global pair_pitch pair_order pair_names pair_track pair_w
    set count [llength $pair_order]
    set first [expr {$x - ($count - 1) * $pair_pitch / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        pair_unit [lindex $pair_names $i] [lindex $pair_order $i] [expr {$first + $i * $pair_pitch}] $y
    }

    # substrate ring, tied to gnd along its bottom side
    set left [expr {$first - 2.4}]
    set right [expr {$first + ($count - 1) * $pair_pitch + 2.4}]
    set bottom [expr {$y - $pair_w / 2.0 - 1.8}]
    set top [expr {$y + $pair_w / 2.0 + 2.7}]
    box values [um $left] [um $bottom] [um $right] [um $top]
    sky130::subconn_guard_draw
    rect metal1 [expr {$left + 0.3}] [expr {$bottom - 0.145}] [expr {$right - 0.3}] [expr {$bottom + 0.145}]
    rect mcon [expr {$left + 0.4}] [expr {$bottom - 0.085}] [expr {$right - 0.4}] [expr {$bottom + 0.085}]
    rect metal1 [expr {$x - 0.3}] [expr {$bottom - 1.6}] [expr {$x + 0.3}] $bottom
    rect via1 [expr {$x - 0.2}] [expr {$bottom - 1.45}] [expr {$x + 0.2}] [expr {$bottom - 0.75}]
    track gnd $left $right [expr {$bottom - 1.55}] [expr {$bottom - 0.65}]

    # the x track starts at M_EU, the only unit on it
    foreach net [array names pair_track] {
        lassign $pair_track($net) y1 y2
        if {$net eq "x"} {
            set unit [expr {$first + [lsearch $pair_order eu] * $pair_pitch + 0.645}]
            track x $unit [expr {$unit + 0.3}] [expr {$y + $y1}] [expr {$y + $y2}]
        } else {
            track $net $left $right [expr {$y + $y1}] [expr {$y + $y2}]
        }
    }
}
