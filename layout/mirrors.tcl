# type, W, L and fingers as in the schematics, then the rows the device is split into
array set size {
    M_B2  {pfet_01v8 176 4 44 4}
    M_GH  {pfet_01v8_lvt 4 1 1}
    M_FL  {pfet_01v8 3 0.15 1}
    M_UO  {pfet_01v8_lvt 10 0.5 1}
    M_UB  {pfet_01v8 4 8 1}
    M_UM  {pfet_01v8_lvt 1 0.5 1}
    M_VO  {pfet_01v8_lvt 6 0.5 1}
    M_VM  {pfet_01v8_lvt 1 0.5 1}
    M_DP  {pfet_01v8 4 8 1}
    M_HIP {pfet_01v8 1 0.5 1}
    M_HM  {pfet_01v8 1 0.5 1}
    M_HV  {pfet_01v8 1 0.5 1}
    M_HL  {pfet_01v8 1 0.5 1}
    M_B1  {nfet_01v8 52 4 13}
    M_B3  {nfet_01v8 20 4 5}
    M_S   {nfet_01v8 4.4 4 1}
    M_CN  {nfet_01v8 40 0.5 8}
    M_FF  {nfet_01v8 16 0.5 4}
    M_FS  {nfet_01v8 12 4 3}
    M_XS  {nfet_01v8 5 4 1}
    M_XD  {nfet_01v8 2 1 1}
    M_XM  {nfet_01v8 2 1 1}
    M_DR  {nfet_01v8 6 2 1}
    M_DU  {nfet_01v8 1 2 1}
    M_HIN {nfet_01v8 1 0.5 1}
    M_HA  {nfet_01v8 1 0.5 1}
    M_HS  {nfet_01v8 1 0.5 1}
    M_HX  {nfet_01v8 1 0.5 1}
    M_HU  {nfet_01v8 1 0.5 1}
}

# gate, source, drain and body
array set nets {
    M_B2  {vbp vin gate vin}
    M_GH  {holdb vin gate vin}
    M_FL  {gate vsense a vin}
    M_UO  {um ul gate vin}
    M_UB  {vbp vin um vin}
    M_UM  {um vin um vin}
    M_VO  {vm vin gate vin}
    M_VM  {vm vin vm vin}
    M_DP  {vbp vin ub vin}
    M_HIP {holdb vin hold vin}
    M_HM  {holdb vin um vin}
    M_HV  {holdb vin vm vin}
    M_HL  {holdb vin ul vin}
    M_B1  {vbn gnd a gnd}
    M_B3  {vbn gnd vout gnd}
    M_S   {vbn gnd vsh gnd}
    M_CN  {vbc a gate gnd}
    M_FF  {vbc s2 gate gnd}
    M_FS  {vbn gnd s2 gnd}
    M_XS  {vbn gnd x gnd}
    M_XD  {x gnd x gnd}
    M_XM  {x gnd um gnd}
    M_DR  {ub gnd ub gnd}
    M_DU  {up gnd vm gnd}
    M_HIN {holdb gnd hold gnd}
    M_HA  {hold gnd a gnd}
    M_HS  {hold gnd s2 gnd}
    M_HX  {hold gnd x gnd}
    M_HU  {hold gnd up gnd}
}

# small nodes of the gate drive, whose drain bands stay short
set quiet_nets {um vm ul x up}

# size and nets of a row, which is a whole device or one row of a split one
proc row_device {row} {
    global size nets
    set name [regsub {_[0-9]+$} $row {}]
    if {![info exists size($name)]} {
        set name $row
    }
    lassign $size($name) type w l nf rows
    if {$rows eq ""} {
        set rows 1
    }
    return [list $type [expr {$w / double($nf)}] $l [expr {$nf / $rows}] {*}$nets($name)]
}

# finger pitch as the generator draws it, which is contact-limited below L 0.19 um
proc finger_pitch {l} {
    return [expr {max($l + 0.29, 0.48)}]
}

# device centred on x y, with its body, source, drain and gate tracks
proc fingers {name x y} {
    global quiet_nets
    lassign [row_device $name] type w l nf gate source drain body
    set pfet [string match pfet* $type]

    # guard ring and gate pads as the generator draws them
    set pitch [finger_pitch $l]
    set half [expr {$w / 2.0}]
    set ring [expr {$half + ($pfet ? 0.83 : 0.785)}]
    set pad [expr {$half + ($pfet ? 0.205 : 0.16)}]
    set left [expr {$x - $nf * $pitch / 2.0 - 1.2}]
    set right [expr {$x + $nf * $pitch / 2.0 + 1.2}]

    # a 1 um finger is too narrow for a source and a drain band, so its source is tied
    # to the ring beside it and reaches its net through the body track
    set tied [expr {$w < 1.5}]
    if {$tied} {
        if {$source ne $body || $nf != 1} {
            error "$name: a narrow device needs one finger with its source on its body"
        }
        device $name $type $x $y w $w l $l nf $nf guard 1 viagb 100 viagl 50
        set strip [expr {$x - $pitch / 2.0}]
        rect metal1 [expr {$strip - 0.65}] [expr {$y - 0.2}] [expr {$strip + 0.115}] [expr {$y + 0.2}]
        via1 [expr {$strip + $pitch}] [expr {$y - $half + 0.15}] [expr {$y + $half - 0.15}]
        track $drain $left $right [expr {$y - $half + 0.1}] [expr {$y + $half - 0.1}]
    } else {
        device $name $type $x $y w $w l $l nf $nf guard 1 viagb 100
        set reach [expr {$half - 0.1}]
        if {$drain in $quiet_nets} {
            set reach [expr {min($reach, 1.15)}]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set strip [expr {$x + ($k - $nf / 2.0) * $pitch}]
            if {$k % 2 == 0} {
                via1 $strip [expr {$y - $half + 0.15}] [expr {$y - 0.2}]
            } else {
                via1 $strip [expr {$y + 0.2}] [expr {$y + $reach - 0.05}]
            }
        }
        track $source $left $right [expr {$y - $half + 0.1}] [expr {$y - 0.15}]
        track $drain $left $right [expr {$y + 0.15}] [expr {$y + $reach}]
    }

    # the bottom gate pad alone is under the met1 minimum area on a narrow finger or below L 0.26 um
    if {$tied || $l < 0.26} {
        rect metal1 [expr {$x - 0.3}] [expr {$y - $pad - 0.3}] [expr {$x + 0.3}] [expr {$y - $pad}]
    }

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

# half width of a row and its reach below and above its centre
proc row_extent {row} {
    switch $row {
        pair  {return [pair_extent]}
        R_M   {return {1.6 4.9 4.9}}
        R_DU  {return [list 1.3 [expr {$::rdu_l / 2.0 + 4.3}] [expr {$::rdu_l / 2.0 + 3.2}]]}
    }
    lassign [row_device $row] type w l nf
    set half [expr {$w / 2.0 + 1.75}]
    return [list [expr {$nf * [finger_pitch $l] / 2.0 + 1.2}] $half $half]
}

proc stack_height {rows} {
    set height 0.0
    foreach row $rows {
        lassign [row_extent $row] width below above
        set height [expr {$height + 0.5 + $below + $above}]
    }
    return $height
}

# rows upwards from y, their edges on x: the right edges for side L, the left ones for side R,
# so that each row lies against the spine; returns the top of the last row
proc stack {rows x y} {
    global side row_y
    set top $y
    foreach row $rows {
        lassign [row_extent $row] width below above
        set y [expr {$top + 0.5 + $below}]
        set centre [expr {$side eq "L" ? $x - $width : $x + $width}]
        switch $row {
            pair    {pair_row $centre $y}
            R_M     {feed_resistor R_M $centre $y cm_top gate vin}
            R_DU    {upright_resistor R_DU $centre $y up ub gnd}
            default {fingers $row $centre $y}
        }
        set row_y($row) $y
        set top [expr {$y + $above}]
    }
    return $top
}
