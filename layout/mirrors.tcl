# type, W, L and fingers as in the schematic, then the rows the device is split into
array set size {
    M_B1 {nfet_01v8 48 4 12}
    M_B3 {nfet_01v8 32 4 8}
    M_S  {nfet_01v8 4 4 1}
    M_CN {nfet_01v8 40 0.5 8}
    M_B2 {pfet_01v8 128 4 32 4}
    M_GH {pfet_01v8_lvt 4 1 1}
    M_FB {pfet_01v8 24 4 6}
    M_FK {nfet_01v8 6 4 1}
    M_FF {pfet_01v8_lvt 48 0.5 8}
    M_FD {pfet_01v8_lvt 2 4 1}
    M_FS {nfet_01v8 1 4 1}
    M_DA {pfet_01v8 10 1 1}
    M_TA {nfet_01v8 3 4 1}
    M_DX {pfet_01v8 1 0.15 1}
    M_TX {nfet_01v8 16 4 1}
    M_NA {nfet_01v8 1 0.5 1}
    M_NX {nfet_01v8 1 0.5 1}
    M_LL {pfet_01v8 4 4 1}
    M_UP {pfet_01v8 2 0.7 1}
    M_DB {pfet_01v8 20 1 1}
    M_TB {nfet_01v8 4 8 1}
    M_IB {pfet_01v8 1 1 1}
    M_LB {nfet_01v8 4 4 1}
    M_XB {nfet_01v8 2 0.5 1}
    M_DN {nfet_01v8 1 1 1}
}

# gate, source, drain and body
array set nets {
    M_B1 {vbn gnd a gnd}
    M_B3 {vbn gnd vout gnd}
    M_S  {vbn gnd vsh gnd}
    M_CN {vbc a gate gnd}
    M_B2 {vbp vin s2 vin}
    M_GH {holdb vin gate vin}
    M_FB {vbp vin s2 vin}
    M_FK {vbn gnd a gnd}
    M_FF {cascode s2 gate s2}
    M_FD {diode vin diode vin}
    M_FS {vbn gnd diode gnd}
    M_DA {vg vsense above vsense}
    M_TA {vbn gnd above gnd}
    M_DX {gate vin excess vin}
    M_TX {vbn gnd excess gnd}
    M_NA {above gnd liftb gnd}
    M_NX {excess gnd liftb gnd}
    M_LL {vbp vin liftb vin}
    M_UP {liftb vin gate vin}
    M_DB {vg vsense belowb vsense}
    M_TB {vbn gnd belowb gnd}
    M_IB {belowb vsense lower vsense}
    M_LB {vbn gnd lower gnd}
    M_XB {excess gnd lower gnd}
    M_DN {lower gnd gate gnd}
}

# rows bottom up: the vin mirrors, then M_FF, M_GH and M_CN, which feed the gate line from below.
# The vbn mirrors follow with the pull-down half of the gate drive under them and the pull-up half
# over them, each half next to its own sinks, so that the gate drive nodes stay small. Every ten
# femtofarads on above holds the pull-up on for tens of nanoseconds past the load release
set stack_rows {M_B2_1 M_B2_2 M_B2_3 M_B2_4 M_FB M_FD R_FF M_FF M_GH M_CN M_DB M_IB M_DN M_XB
    M_TB M_LB M_TX M_B1 M_FK M_FS M_B3 M_S M_TA M_DA M_NA M_NX M_UP M_LL M_DX}

# gate drive nodes, whose drain bands stay short
set quiet_nets {above excess liftb belowb lower}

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

# device centred on x y, with its body, source, drain and gate tracks
proc fingers {name x y} {
    global mirror_band quiet_nets
    lassign [row_device $name] type w l nf gate source drain body
    set pfet [string match pfet* $type]

    # finger pitch, guard ring and gate pads as the generator draws them
    set pitch [expr {$l + 0.29}]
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
        rect metal1 [expr {$x - 0.3}] [expr {$y - $pad - 0.3}] [expr {$x + 0.3}] [expr {$y - $pad}]
        via1 [expr {$strip + $pitch}] [expr {$y - $half + 0.15}] [expr {$y + $half - 0.15}]
        set mirror_band($name,drain) [list [expr {$y - $half + 0.1}] [expr {$y + $half - 0.1}]]
        track $drain $left $right {*}$mirror_band($name,drain)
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
        set mirror_band($name,source) [list [expr {$y - $half + 0.1}] [expr {$y - 0.15}]]
        set mirror_band($name,drain) [list [expr {$y + 0.15}] [expr {$y + $reach}]]
        track $source $left $right {*}$mirror_band($name,source)
        track $drain $left $right {*}$mirror_band($name,drain)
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

# rows upwards from the centre y of the first, centred on x; returns the top of the last gate track
proc stack {rows x y} {
    global mirror_y
    set below 0
    foreach name $rows {
        if {$name eq "R_FF"} {
            set half [expr {[finger_length] / 2.0 + 1.1}]
        } else {
            set half [expr {[lindex [row_device $name] 1] / 2.0}]
        }
        if {$below > 0} {
            set y [expr {$y + $below + $half + 4.0}]
        }
        if {$name eq "R_FF"} {
            snake R_FF $x $y cascode diode gnd
        } else {
            fingers $name $x $y
        }
        set mirror_y($name) $y
        set below $half
    }
    return [expr {$y + $below + 1.75}]
}
