set here [file dirname [file normalize [info script]]]
source $here/util.tcl
source $here/pair.tcl
source $here/mirrors.tcl
source $here/pass_array.tcl
source $here/capacitors.tcl

# Floorplan, left to right: the vin stack with the pass array over it, the spine, and the gnd stack
# with the common-centroid row at its head. MIM columns stand over both stacks: C_FF and C_DV
# (bottom plates on vin) on the left, C_M and C_C (bottom plates on vsense) on the right.
set left_column 16.0
set right_column [expr {$left_column + $mim_pitch_x}]
set spine_left [expr {$right_column + $mim_half}]

# vin first on the left side, where the C_FF and C_DV plates abut it;
# vsense last on the right side, where the C_M plates abut it
set spine_middle [spine L $spine_left {
    vin 1.0  gate 1.5  ul 0.6  um 0.6  vm 0.6  holdb 0.6  vbp 0.6  a 0.6  vsense 0.6
}]
set spine_right [spine R [expr {$spine_middle + 1.2}] {
    gate 1.0  vin 0.6  a 1.0  s2 0.6  x 0.6  um 0.6  vm 0.6  up 0.6  ub 0.6  hold 0.6  holdb 0.6
    vbp 0.6  vbc 0.6  vbn 0.6  vref 0.6  vsh 0.6  vg 0.6  cm_top 0.6  gnd 1.0  vout 1.0  vsense 2.5
}]
set inner_column [expr {$spine_right + $mim_half}]
set outer_column [expr {$inner_column + $mim_pitch_x}]

cellname create core
load core

# vin stack: M_B2, then the hold and pull-up devices, the replicas of the pass device at its head
# it starts high enough for four MIM rows between the floor and the pass array
set side L
set rows {M_B2_1 M_B2_2 M_B2_3 M_B2_4 M_GH M_HV M_VM M_VO M_HM M_UB M_UM M_HL M_UO M_FL}
set start [expr {max(0.5, 4 * $mim_pitch_y + 4.0 - [stack_height $rows])}]
set left_top [stack $rows [expr {$spine_left - 0.4}] $start]

# gnd stack: hold inverter and edge detector at the foot, the mirrors of vbn,
# the cascodes, then the output pull-up sinks under the common-centroid row
set side R
set right_top [stack {M_HIN M_HIP M_HU R_DU M_DR M_DP M_DU M_S M_B1 M_FS M_HS M_FF M_CN M_HA M_B3 R_M \
    M_XM M_HX M_XD M_XS pair} [expr {$spine_right + 0.4}] 0.5]

# pass array over the vin stack, its right trunk against the spine
set side L
set pass_y [expr {$left_top + 6.5}]
set pass_x [expr {$spine_left - 0.5 - ($pass_columns - 0.5) * $pass_pitch_x - 4.0}]
lassign [pass_array $pass_x $pass_y] pass_left pass_right vin_bar vout_bar
set height [expr {max([lindex $vin_bar 1], $right_top) + 0.5}]
puts "floorplan: left stack $start to $left_top, right stack to $right_top, height $height, spine $spine_left to $spine_right"

# vin bar out to the pin
lassign $vin_bar y1 y2
rect metal3 0.5 $y1 [expr {$pass_right - 0.3}] $y2
pin vin metal3 0.5 $y1 2.5 $y2

# The vin lines are fed from the pin on met4 over the bar, which stops short of them. The bar
# carries the pass current, and its drop would come off the V_SG of M_B2, M_UB and M_DP, whose
# gates sit on vbp, which is made from vin at the pin.
claim vin_kelvin $y1 $y2
rect via3 0.6 [expr {$y1 + 0.1}] 2.4 [expr {$y2 - 0.1}]
drop L,vin 0.5 $y1 $y2

# vout on met4 across the spine to its line, with the load point there, 0.31 ohm from the bar
lassign $vout_bar y1 y2
claim vout $y1 $y2
rect via3 [expr {$pass_right - 5.9}] [expr {$y1 + 0.1}] [expr {$pass_right - 0.1}] [expr {$y2 - 0.1}]
drop R,vout [expr {$pass_right - 6.0}] $y1 $y2
set vout_x [line_x R,vout]
pin vout metal4 [expr {$vout_x - 0.5}] $y1 [expr {$vout_x + 0.5}] $y2
reach R,vsense $y1 $y2
set vsense_x [line_x R,vsense]
pin vsense metal3 [expr {$vsense_x - 1.25}] $y1 [expr {$vsense_x + 1.25}] $y2

# left columns under the vout bar: C_FF over both, C_DV under the right one
set mim_top [expr {[lindex $vout_bar 0] - 1.6}]
set ff_low [mim_column C_FF1 4 $left_column $mim_top]
mim_column C_FF2 2 $right_column $mim_top
set dv_top [expr {$mim_top - 2 * $mim_pitch_y - 3.0}]
set dv_low [mim_column C_DV 1 $right_column $dv_top]
rect metal3 [expr {$left_column + 15.9}] [expr {$mim_top - 4 * $mim_pitch_y + 0.6}] \
    [expr {$right_column - 15.9}] [expr {$mim_top - 0.6}]
reach L,vin [expr {$dv_top - $mim_pitch_y + 0.6}] [expr {$mim_top - 0.6}]
plate_feed R,s2 [list $left_column $right_column] [expr {$mim_top - $mim_pitch_y}]

# C_DV's landing sits on the upper edge of its plate, clear of C_FF2 above
plate_feed R,up [list $right_column] $dv_top

# right columns at the top: C_M against the sense line, C_C beside it with its bottom plates bridged
set cm_units 5
set cc_units 6
set cm_low [mim_column C_M $cm_units $inner_column $height]
set cc_low [mim_column C_C $cc_units $outer_column $height]
rect metal3 [expr {$inner_column + 15.9}] [expr {$height - $cm_units * $mim_pitch_y + 0.6}] \
    [expr {$outer_column - 15.9}] [expr {$height - 0.6}]
reach R,vsense [expr {$height - $cm_units * $mim_pitch_y + 0.6}] [expr {$height - 0.6}]

# node a on met5 over C_M into C_C, between its two lowest units
plate_feed R,a [list [expr {$outer_column - 0.73}]] [expr {$cc_low + $mim_pitch_y / 2.0}]

# C_M's top plate from the cm_top line on met4, level with R_M; the two feeds of R_M add 6.5 ohm
set rm_y [free_near $row_y(R_M) 1.0]
set x [line_x R,cm_top]
claim cm_top [expr {$rm_y - 1.0}] [expr {$rm_y + 1.0}]
rect metal4 [expr {$x - 0.3}] [expr {$rm_y - 1.0}] [expr {$inner_column - 14.5}] [expr {$rm_y + 1.0}]
rect via3 [expr {$x - 0.2}] [expr {$rm_y - 0.8}] [expr {$x + 0.2}] [expr {$rm_y + 0.8}]
reach R,cm_top [expr {$rm_y - 1.0}] [expr {$rm_y + 1.0}]

# nets on both sides of the spine; a bridge has one row of via3 on each line, so the gate
# bridge (two cuts on the right line, three on the left) is 3.4 ohm of the gate bus
foreach net {vin gate a vsense um vm holdb vbp} {
    bridge $net
}

# ports at the bottom and top edges of the spine, inner nets labelled where the benches probe them
set low_pins {vbn vbp vbc holdb gnd}
set high_pins {vref vsh vg}
lines 0.0 $height [lmap net $low_pins {set net R,$net}] [lmap net $high_pins {set net R,$net}]
foreach net $low_pins {
    set x [line_x R,$net]
    pin $net metal3 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] 1.0
}
foreach net $high_pins {
    set x [line_x R,$net]
    pin $net metal3 [expr {$x - 0.3}] [expr {$height - 1.0}] [expr {$x + 0.3}] $height
}
foreach key {L,gate R,a} {
    lassign $line($key) x width
    lassign $span($key) low high
    net_label [lindex [split $key ,] 1] metal3 [expr {$x - $width / 2.0}] [expr {$high - 1.0}] \
        [expr {$x + $width / 2.0}] $high
}

if {[info exists ::env(LAYOUT_GDS)]} {
    gds write $::env(LAYOUT_GDS)
} else {
    gds write build/layout/core.gds
}
quit -noprompt
