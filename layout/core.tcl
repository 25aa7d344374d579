set here [file dirname [file normalize [info script]]]
source $here/util.tcl
source $here/pair.tcl
source $here/mirrors.tcl
source $here/pass_array.tcl
source $here/capacitors.tcl

# met3 lines: vin along the left edge, the gate drive nodes on narrow lines beside their rows,
# the others in a spine right of the devices
array set line {
    vin     {1.5 2.0}
    above   {35.0 0.6}
    excess  {36.8 0.6}
    liftb   {38.6 0.6}
    belowb  {40.4 0.6}
    lower   {42.2 0.6}
    vout    {44.5 1.0}
    gate    {47.0 3.0}
    a       {49.6 1.0}
    s2      {51.2 1.0}
    cascode {52.8 1.0}
    diode   {54.4 1.0}
    holdb   {56.0 1.0}
    vsh     {57.6 1.0}
    vg      {59.2 1.0}
    vref    {60.8 1.0}
    vbc     {62.4 1.0}
    vbp     {64.0 1.0}
    vbn     {65.6 1.0}
    gnd     {67.2 1.0}
    vsense  {69.55 2.5}
}

# vout and vsense pins side by side, the level above joins them there
set load_x 67.7

cellname create core
load core

# devices bottom up: the stack of mirror and gate drive rows, the common-centroid row, the pass array
set stack_top [stack $stack_rows 31.0 5.0]
set pair_y [expr {$stack_top + 14.0}]
pair_row 22.0 $pair_y
lassign [pass_array 8.6 [expr {$pair_y + 22.0}]] pass_left pass_right vin_bar vout_bar

# vin from its bar along the left edge
lassign $vin_bar y1 y2
rect metal3 0.5 $y1 $pass_left $y2
reach vin $y1 $y2
pin vin metal3 0.5 $y1 2.5 $y2

# vout on met4 over the spine to the load point: 0.25 ohm, 5.4 squares at 0.047 ohm/sq
lassign $vout_bar y1 y2
set vout_x [lindex $line(vout) 0]
rect metal4 [expr {$pass_right - 6.0}] $y1 $load_x $y2
rect via3 [expr {$pass_right - 5.9}] [expr {$y1 + 0.1}] [expr {$pass_right - 0.1}] [expr {$y2 - 0.1}]
rect via3 [expr {$vout_x - 0.4}] [expr {$y1 + 0.1}] [expr {$vout_x + 0.4}] [expr {$y2 - 0.1}]
reach vout $y1 $y2
pin vout metal4 [expr {$load_x - 2.0}] $y1 $load_x $y2

# vsense from the load point down to the M_EA track: 0.21 ohm, 4.5 squares of met3
# at 0.047 ohm/sq, with the C_M bottom plates alongside
reach vsense $y1 $y2
pin vsense metal3 [expr {$load_x + 0.6}] $y1 [expr {$load_x + 3.1}] $y2

# capacitors top-aligned: C_M against the sense line, C_C beside it with its bottom plates bridged
set top [expr {max([lindex $vin_bar 1] + 15.0, ($cc_units + $cfg_units) * $mim_pitch_y + 4.0)}]
set cm_x [expr {[lindex $line(vsense) 0] + 1.25 + 15.93}]
set cc_x [expr {$cm_x + $mim_pitch_x}]
set cm_low [mim_column C_M $cm_units $cm_x $top]
set cc_low [mim_column C_C $cc_units $cc_x $top]
rect metal3 [expr {$cm_x + 15.9}] [expr {$top - $cm_units * $mim_pitch_y + 0.6}] [expr {$cc_x - 15.9}] [expr {$top - 0.6}]

# top plates: node a on met5 over C_M into C_C; the via4 lands between the two lowest
# C_C units, clear of the via3 array under each plate
set a_x [lindex $line(a) 0]
set a_y [expr {$cc_low + $mim_pitch_y / 2.0}]
set plate_x [expr {$cc_x - 0.73}]
rect via3 [expr {$a_x - 0.4}] [expr {$a_y - 0.6}] [expr {$a_x + 0.4}] [expr {$a_y + 0.6}]
rect metal4 [expr {$a_x - 0.8}] [expr {$a_y - 0.8}] [expr {$a_x + 0.8}] [expr {$a_y + 0.8}]
rect via4 [expr {$a_x - 0.6}] [expr {$a_y - 0.6}] [expr {$a_x + 0.6}] [expr {$a_y + 0.6}]
rect metal5 [expr {$a_x - 1.0}] [expr {$a_y - 1.0}] [expr {$plate_x + 1.0}] [expr {$a_y + 1.0}]
plate_landing $plate_x $a_y
reach a [expr {$a_y - 0.6}] [expr {$a_y + 0.6}]

# C_FF left of the vin line, its bottom plates on it; s2 leaves on met5 between the two lowest
# units, because the column's own bottom-plate strip (met4) runs along its right side
set ff_x [expr {[lindex $line(vin) 0] - 1.0 - 15.93}]
set ff_low [mim_column C_FF $cff_units $ff_x [expr {0.4 + $cff_units * $mim_pitch_y}]]
plate_feed s2 [expr {$ff_x - 0.73}] [lindex $line(s2) 0] [expr {$ff_low + $mim_pitch_y / 2.0}]

# C_FG under C_C: top plate to the cascode line on met4, bottom plate strip round its foot to gnd
set fg_y [expr {$cc_low - $mim_pitch_y - 3.0}]
device C_FG cap_mim_m3_1 $cc_x $fg_y w $mim_w l $mim_l nx 1 ny $cfg_units tconnect 1 bconnect 1
set cascode_x [lindex $line(cascode) 0]
rect metal4 [expr {$cascode_x - 0.8}] [expr {$fg_y - 1.0}] [expr {$cc_x - 15.0}] [expr {$fg_y + 1.0}]
rect via3 [expr {$cascode_x - 0.4}] [expr {$fg_y - 0.8}] [expr {$cascode_x + 0.4}] [expr {$fg_y + 0.8}]
reach cascode [expr {$fg_y - 1.0}] [expr {$fg_y + 1.0}]
set gnd_x [lindex $line(gnd) 0]
set foot [expr {$fg_y - 15.2 * $cfg_units - 1.2}]
rect metal4 [expr {$cc_x + 15.41}] [expr {$foot - 1.0}] [expr {$cc_x + 15.93}] [expr {$fg_y}]
rect metal4 [expr {$gnd_x - 0.8}] [expr {$foot - 1.0}] [expr {$cc_x + 15.93}] $foot
rect via3 [expr {$gnd_x - 0.4}] [expr {$foot - 0.9}] [expr {$gnd_x + 0.4}] [expr {$foot - 0.1}]
reach gnd [expr {$foot - 1.0}] $foot

# R_M above the pass array, left of C_M: its lower end is fed from the gate line on met3,
# its upper end reaches the first C_M top plate on met4
set rm_x [expr {[lindex $line(gate) 0] + 7.0}]
set rm_y [expr {[lindex $vin_bar 1] + 7.0}]
device R_M res_high_po_1p41 $rm_x $rm_y w $rm_w l $rm_l n_guard 1
set gate_y [expr {$rm_y - 2.0}]
rect metal3 [lindex $line(gate) 0] [expr {$gate_y - 1.0}] [expr {$rm_x + 0.6}] [expr {$gate_y + 1.0}]
reach gate [expr {$gate_y - 1.0}] [expr {$gate_y + 1.0}]
set cm_top_y [expr {$rm_y + 2.0}]
rect metal4 [expr {$rm_x - 0.6}] [expr {$cm_top_y - 1.0}] [expr {$cm_x - 14.5}] [expr {$cm_top_y + 1.0}]
foreach y [list $gate_y $cm_top_y] {
    rect metal2 [expr {$rm_x - 0.6}] [expr {$y - 1.0}] [expr {$rm_x + 0.6}] [expr {$y + 1.0}]
    rect via1 [expr {$rm_x - 0.4}] [expr {$y - 0.8}] [expr {$rm_x + 0.4}] [expr {$y + 0.8}]
    rect via2 [expr {$rm_x - 0.4}] [expr {$y - 0.8}] [expr {$rm_x + 0.4}] [expr {$y + 0.8}]
}
rect metal3 [expr {$rm_x - 0.6}] [expr {$cm_top_y - 1.0}] [expr {$rm_x + 0.6}] [expr {$cm_top_y + 1.0}]
rect via3 [expr {$rm_x - 0.4}] [expr {$cm_top_y - 0.8}] [expr {$rm_x + 0.4}] [expr {$cm_top_y + 0.8}]

# well ring of R_M tied to vin, on met1 under the gate line to a met3 stub off the vin bar
set tie_x [expr {$rm_x - 1.315}]
rect metal1 [expr {$tie_x - 0.115}] [expr {$rm_y - 2.56}] [expr {$tie_x + 0.115}] [expr {$rm_y + 2.56}]
rect mcon [expr {$tie_x - 0.085}] [expr {$rm_y - 2.5}] [expr {$tie_x + 0.085}] [expr {$rm_y + 2.5}]
set stub_x [expr {$pass_right - 1.2}]
rect metal1 [expr {$stub_x - 0.6}] [expr {$rm_y - 0.4}] $tie_x [expr {$rm_y + 0.4}]
rect metal2 [expr {$stub_x - 0.6}] [expr {$rm_y - 0.4}] [expr {$stub_x + 0.6}] [expr {$rm_y + 0.4}]
rect via1 [expr {$stub_x - 0.4}] [expr {$rm_y - 0.25}] [expr {$stub_x + 0.4}] [expr {$rm_y + 0.25}]
rect via2 [expr {$stub_x - 0.4}] [expr {$rm_y - 0.25}] [expr {$stub_x + 0.4}] [expr {$rm_y + 0.25}]
rect metal3 [expr {$stub_x - 0.7}] [lindex $vin_bar 0] [expr {$stub_x + 0.7}] [expr {$rm_y + 0.4}]

# other ports at the bottom edge, inner nets labelled where the benches probe them
set bottom_pins {vref vsh vg vbn vbp vbc holdb gnd}
lines 0.0 $bottom_pins
foreach net $bottom_pins {
    set x [lindex $line($net) 0]
    pin $net metal3 [expr {$x - 0.5}] 0.0 [expr {$x + 0.5}] 1.0
}
foreach net {gate a} {
    lassign $line($net) x width
    lassign $span($net) low high
    net_label $net metal3 [expr {$x - $width / 2.0}] [expr {$high - 1.0}] [expr {$x + $width / 2.0}] $high
}

if {[info exists ::env(LAYOUT_GDS)]} {
    gds write $::env(LAYOUT_GDS)
} else {
    gds write build/layout/core.gds
}
quit -noprompt
