# pass-gate hold: C_HOLD, keeper M_HK, release M_HR, inverter M_HIN and M_HIP, and M_GH;
# x is the left edge of the block, y the centre of the lowest M_B2 row
proc hold {x y} {
    global line mirror_band

    # gnd and vbc from their lines, gate and vin run on from the M_B2 rows
    track gnd $x [expr {$x + 14.6}] [expr {$y - 4.25}] [expr {$y - 3.55}]
    track vbc $x [expr {$x + 2.3}] [expr {$y + 4.3}] [expr {$y + 5.0}]
    lassign $mirror_band(M_B2_1,drain) gate1 gate2
    rect metal2 [lindex $line(gate) 0] $gate1 [expr {$x + 10.9}] $gate2
    lassign $mirror_band(M_B2_2,source) vin1 vin2
    rect metal2 [lindex $line(vin) 0] $vin1 [expr {$x + 10.7}] $vin2

    # devices
    set hr_x [expr {$x + 2.0}]
    set inv_x [expr {$x + 5.5}]
    set n_y [expr {$y - 1.8}]
    set p_y [expr {$y + 1.8}]
    set gh_x [expr {$x + 10.0}]
    set gh_y [expr {$y + 0.3}]
    set hk_x [expr {$x + 17.0}]
    set hk_y [expr {$y + 9.2}]
    set cap_x [expr {$x + 20.9}]
    set cap_y [expr {$y + 17.5}]
    device M_HR nfet_01v8 $hr_x $n_y w 1 l 0.5 nf 1 guard 1 botc 0 viagb 100
    device M_HIN nfet_01v8 $inv_x $n_y w 1 l 0.5 nf 1 guard 1 botc 0 viagb 100
    device M_HIP pfet_01v8 $inv_x $p_y w 1 l 0.5 nf 1 guard 1 topc 0 viagt 100
    device M_GH pfet_01v8_lvt $gh_x $gh_y w 4 l 1 nf 1 guard 1 topc 0 viagt 100
    device M_HK pfet_01v8 $hk_x $hk_y w 0.5 l 20 nf 1 guard 1 topc 0 viagl 100
    device C_HOLD cap_mim_m3_1 $cap_x $cap_y w 15 l 15 nx 1 ny 1 tconnect 1 bconnect 1

    # n-side sources to their body strips, bodies down to gnd
    foreach xn [list $hr_x $inv_x] {
        rect metal1 [expr {$xn - 0.51}] [expr {$n_y - 1.2}] [expr {$xn - 0.28}] [expr {$n_y - 0.6}]
        rect metal1 [expr {$xn + 0.42}] [expr {$y - 4.25}] [expr {$xn + 0.88}] [expr {$n_y - 1.015}]
        rect via1 [expr {$xn + 0.52}] [expr {$y - 4.15}] [expr {$xn + 0.78}] [expr {$y - 3.65}]
    }

    # release: gate up to vbc, drain onto the hold bar (met2)
    rect metal1 [expr {$hr_x - 0.2}] [expr {$n_y + 0.505}] [expr {$hr_x + 0.2}] [expr {$y + 5.0}]
    rect via1 [expr {$hr_x - 0.13}] [expr {$y + 4.4}] [expr {$hr_x + 0.13}] [expr {$y + 4.9}]
    via1 [expr {$hr_x + 0.395}] [expr {$n_y - 0.55}] [expr {$n_y + 0.05}]
    rect metal2 [expr {$hr_x + 0.18}] [expr {$n_y - 0.64}] [expr {$hr_x + 0.61}] [expr {$y - 0.2}]
    set tap [expr {$x + 28.7}]
    rect metal2 [expr {$hr_x + 0.18}] [expr {$y - 0.8}] [expr {$tap + 0.25}] [expr {$y - 0.2}]

    # inverter: gates joined and tapped onto the hold bar
    rect metal1 [expr {$inv_x - 0.23}] [expr {$n_y + 0.505}] [expr {$inv_x + 0.23}] [expr {$p_y - 0.525}]
    rect via1 [expr {$inv_x - 0.13}] [expr {$y - 0.7}] [expr {$inv_x + 0.13}] [expr {$y - 0.3}]

    # holdb: both drains, then under the M_GH source to its gate pad
    rect metal1 [expr {$inv_x + 0.28}] [expr {$y - 2.0}] [expr {$gh_x + 0.48}] [expr {$y - 1.7}]
    rect metal1 [expr {$inv_x + 1.1}] [expr {$y - 2.0}] [expr {$inv_x + 1.4}] [expr {$p_y + 0.4}]
    rect metal1 [expr {$inv_x + 0.28}] [expr {$p_y + 0.1}] [expr {$inv_x + 1.4}] [expr {$p_y + 0.4}]

    # p-side sources with their body strips up to vin
    foreach {xs ys} [list [expr {$inv_x - 0.395}] [expr {$p_y - 0.32}] [expr {$gh_x - 0.645}] [expr {$gh_y - 1.82}]] {
        rect metal1 [expr {$xs - 0.16}] $ys [expr {$xs + 0.16}] [expr {$vin2 - 0.05}]
        rect via1 [expr {$xs - 0.13}] [expr {$vin1 + 0.15}] [expr {$xs + 0.13}] [expr {$vin2 - 0.15}]
    }

    # M_GH drain onto the gate track
    via1 [expr {$gh_x + 0.645}] [expr {$gate1 + 0.15}] [expr {$gate2 - 0.1}]

    # keeper: source to its left ring, ring down to vin, gate down to gnd
    rect metal1 [expr {$hk_x - 10.83}] [expr {$hk_y - 0.02}] [expr {$hk_x - 10.03}] [expr {$hk_y + 0.38}]
    rect metal1 [expr {$hk_x - 10.875}] [expr {$vin1 + 0.05}] [expr {$hk_x - 10.555}] [expr {$hk_y - 0.5}]
    rect via1 [expr {$hk_x - 10.845}] [expr {$vin1 + 0.15}] [expr {$hk_x - 10.585}] [expr {$vin2 - 0.15}]
    rect metal1 [expr {$x + 14.0}] [expr {$y - 4.31}] [expr {$x + 14.4}] [expr {$hk_y - 0.275}]
    rect via1 [expr {$x + 14.07}] [expr {$y - 4.15}] [expr {$x + 14.33}] [expr {$y - 3.65}]

    # keeper drain and the hold bar up to the bottom plate, right of the capm
    rect metal1 [expr {$hk_x + 10.03}] [expr {$hk_y - 0.02}] [expr {$tap + 0.2}] [expr {$hk_y + 0.38}]
    rect metal1 [expr {$tap - 0.2}] [expr {$y - 0.8}] [expr {$tap + 0.2}] [expr {$y + 12.0}]
    rect via1 [expr {$tap - 0.13}] [expr {$y - 0.7}] [expr {$tap + 0.13}] [expr {$y - 0.3}]
    rect via1 [expr {$tap - 0.13}] [expr {$y + 11.3}] [expr {$tap + 0.13}] [expr {$y + 11.9}]
    rect metal2 [expr {$tap - 0.3}] [expr {$y + 11.0}] [expr {$tap + 0.3}] [expr {$y + 12.0}]
    rect via2 [expr {$tap - 0.2}] [expr {$y + 11.3}] [expr {$tap + 0.2}] [expr {$y + 11.9}]

    # top plate from vin: met2 riser, via stack on a met3 pad 1.2 um clear of the
    # bottom plate (capm.2b), met4 onto the plate
    set riser [expr {$x + 10.3}]
    rect metal2 [expr {$riser - 0.4}] $vin1 [expr {$riser + 0.4}] [expr {$y + 14.0}]
    rect metal3 [expr {$riser - 0.8}] [expr {$y + 12.5}] [expr {$riser + 0.8}] [expr {$y + 14.1}]
    rect via2 [expr {$riser - 0.3}] [expr {$y + 12.9}] [expr {$riser + 0.3}] [expr {$y + 13.7}]
    rect via3 [expr {$riser - 0.3}] [expr {$y + 12.9}] [expr {$riser + 0.3}] [expr {$y + 13.7}]
    rect metal4 [expr {$riser - 0.8}] [expr {$y + 12.5}] [expr {$cap_x - 7.5}] [expr {$y + 14.1}]
}
