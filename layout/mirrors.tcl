# type, finger width, length, fingers, then the gate, source, drain and body nets
array set mirror {
    M_B1 {nfet_01v8 4 4 12 vbn gnd a gnd}
    M_B3 {nfet_01v8 4 4 8 vbn gnd vout gnd}
    M_S  {nfet_01v8 4 4 1 vbn gnd vsh gnd}
    M_CN {nfet_01v8 5 0.5 8 vbc a gate gnd}
    M_B2_1 {pfet_01v8 4 4 8 vbp vin gate vin}
    M_B2_2 {pfet_01v8 4 4 8 vbp vin gate vin}
    M_B2_3 {pfet_01v8 4 4 8 vbp vin gate vin}
    M_B2_4 {pfet_01v8 4 4 8 vbp vin gate vin}
}

# M_B2 is four rows of eight fingers, three of them at the bottom beside the hold circuit;
# one stays above M_CN, so the gate line from M_CN to the pass array keeps its length
set mirror_order {M_B2_1 M_B2_2 M_B2_3 M_B1 M_B3 M_S M_CN M_B2_4}

# device centred on x y, with its body, source, drain and gate tracks
proc fingers {name x y} {
    global mirror mirror_band
    lassign $mirror($name) type w l nf gate source drain body
    device $name $type $x $y w $w l $l nf $nf guard 1 viagb 100

    # finger pitch, guard ring and gate pads as the generator draws them
    set pitch [expr {$l + 0.29}]
    set half [expr {$w / 2.0}]
    set ring [expr {$half + ($type eq "pfet_01v8" ? 0.83 : 0.785)}]
    set pad [expr {$half + ($type eq "pfet_01v8" ? 0.205 : 0.16)}]
    set left [expr {$x - $nf * $pitch / 2.0 - 1.2}]
    set right [expr {$x + $nf * $pitch / 2.0 + 1.2}]

    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            via1 $strip [expr {$y - $half + 0.15}] [expr {$y - 0.2}]
        } else {
            via1 $strip [expr {$y + 0.2}] [expr {$y + $half - 0.15}]
        }
    }
    set mirror_band($name,source) [list [expr {$y - $half + 0.1}] [expr {$y - 0.15}]]
    set mirror_band($name,drain) [list [expr {$y + 0.15}] [expr {$y + $half - 0.1}]]
    track $source $left $right {*}$mirror_band($name,source)
    track $drain $left $right {*}$mirror_band($name,drain)

    # gate pads joined on met1
    set extent [expr {$nf * $pitch / 2.0 - 0.165}]
    rect metal1 [expr {$x - $extent}] [expr {$y + $pad}] [expr {$x + $extent}] [expr {$y + $half + 0.9}]
    rect metal1 [expr {$x - 0.3}] [expr {$y + $pad}] [expr {$x + 0.3}] [expr {$y + $half + 1.8}]
    rect via1 [expr {$x - 0.2}] [expr {$y + $half + 1.15}] [expr {$x + 0.2}] [expr {$y + $half + 1.65}]
    track $gate $left $right [expr {$y + $half + 1.05}] [expr {$y + $half + 1.75}]

    # body from the ring's bottom side
    rect metal1 [expr {$x - 0.3}] [expr {$y - $half - 1.8}] [expr {$x + 0.3}] [expr {$y - $ring}]
    rect via1 [expr {$x - 0.2}] [expr {$y - $half - 1.65}] [expr {$x + 0.2}] [expr {$y - $half - 1.15}]
    track $body $left $right [expr {$y - $half - 1.75}] [expr {$y - $half - 1.05}]
}

# rows upwards from y, centred on x; returns the top of the last gate track
proc mirrors {x y} {
    global mirror mirror_order mirror_y
    set below 0
    foreach name $mirror_order {
        set half [expr {[lindex $mirror($name) 1] / 2.0}]
        if {$below > 0} {
            set y [expr {$y + $below + $half + 4.0}]
        }
        fingers $name $x $y
        set mirror_y($name) $y
        set below $half
    }
    return [expr {$y + $below + 1.75}]
}
