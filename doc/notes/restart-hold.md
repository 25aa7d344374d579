# Restart overshoot after a brown-out

## Failure

In the supply bench (vin to 0.5 V for 20 us, back in 1 us, 0.1 mA, 50 pF, vref held at 1.35 V) the output restarted with an overshoot of 95.4 mV at tt, 24.2 mV at ss and 191.7 mV at ff above its settled value (supply.restart_over_mv, schematic). At tt vout peaked at 1.447 V and was still 15 mV high 15 us after vin returned.

## Cause

The supply bench's own deck was run at tt with the bias lines, vg, vsh and the hold nodes saved. When vin returns, the line preset takes vbn up to vin (1.79 V against 0.68 V settled) and vbp to ground, and the hold timer re-arms. The hold node sat at ground during the brown-out, so the 1.3 V return of vin lifted it to 1.29 V instead of to vin, and the timer released the hold 1.5 us after vin returned, and the boost had run for only 0.8 us of that. At the release vbn was still 85 mV above its value before the brown-out, vbp 59 mV below, vsh 55 mV below and vg 16 mV above. Once the boost ends, vbn settles only through R_FN and the diode M_N4, with a time constant of about 10 us. M_B1, M_B3 and M_S ran above their design currents until then, the share of M_EA rose with M_B1, and vout stood above regulation.

The pass gate had a hold node of its own in cafvf_loop, released when vbc rose, so the core repeated the bias block's timer without adding a condition to it.

## Fix

The release now follows the lines. The timer current of M_HN passes through M_HV (1/0.5 um), whose gate is the node settled of a current comparator. M_VP, a mirror unit (4/4 um) on pdiode, sources into settled, and M_VN (3/4 um, 0.75 of a unit) with its gate on vbn sinks from it. settled is therefore low while vbn is more than about 20 mV above its settled value, and the timer does not count until the boost has brought vbn back. The boost keeps working on vbn and vbp for as long as the timer waits.

vg follows the same release. M_FB (1/0.5 um) in ref_filter shorts R_F while boost is high, so vg is tied to vsh while the lines are boosted and is left to R_F and C_F only from the release on. With C_F the switch has a time constant of about 0.1 us.

The core's own hold node is removed (C_HOLD, M_HK, M_HR, M_HIP and M_HIN). holdb becomes a port of the bias block and of cafvf_loop, and M_GH takes its gate from it, so the pass gate and vbc are released by the one timer.

## Results

Figures are from `signoff sim` on the schematic, before and after the change. The figures after include the vbc shunt of the note Output noise peak near 3 MHz.

| Figure | Conditions | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| supply.restart_over_mv | 0.1 mA, 50 pF | 95.4 mV | 1.0 mV | 24.2 mV | 1.4 mV | 191.7 mV | 0.3 mV |
| supply.restart_over_mv | 5 mA, 50 pF | 102.9 mV | 0.9 mV | 22.3 mV | 1.4 mV | 179.5 mV | 0.4 mV |
| top.t95_us | 0 pF / 50 pF | 19.5 / 19.5 us | 16.1 / 16.1 us | 20.0 / 20.2 us | 20.4 / 20.4 us | 18.7 / 18.6 us | 12.4 / 12.5 us |
| top.startup_fall_mv | 0 pF / 50 pF | 0.13 / 0.10 mV | 1.98 / 2.01 mV | 0.11 / 0.08 mV | 2.91 / 2.95 mV | 0.12 / 0.09 mV | 0.10 / 0.08 mV |
| bias_start.t_on_us | | 11.7 us | 14.2 us | 13.6 us | 16.9 us | 10.0 us | 11.8 us |
| iq.iq_ua | | 69.9 uA | 71.1 uA | | | | |

The same deck run after the change at tt shows vbn 15 mV high, vbp 11 mV low and vg 23 mV below vsh at the release. vout then approaches its settled value from below (8 mV low 2.5 us after the release), so the residual errors of the lines no longer show as an overshoot.

The power-up still rises once, but its largest fall grew to about 3 mV at tt and ss. In the top bench at ss with the nodes saved, vg was within 3 mV of vsh at the release and rose to 3.9 mV above its final value while vout rose, then decayed through R_F and C_F and took vout down with it. The likely path is the gate capacitance of M_EA, which couples the rise of vsense onto vg. Before the change vg was still rising through R_F at the release, which hid the same step.

## Interaction with the dropout case

In the same bench's 2 us dip to 1.2 V at 5 mA and 50 pF, dropout_over_mv moved from 355.7 mV to 378.8 mV at tt, from 5.7 mV to 116.6 mV at ss and from 586.3 mV to 579.1 mV at ff. The deck was run at ss before and after the change with the internal nodes saved. In the dip the vbc replica runs out of headroom and vbc sags. Before the change it fell to 0.68 V within 1 us, which weakened M_CN and left the pass gate at 0.14 V to 0.20 V. The shunt R_FC and C_FC (see the note Output noise peak near 3 MHz) slows that sag to 0.78 V after 1 us, so M_CN pulls the gate down to 0.05 V and the recovery overshoots further. The hold node also ends the dip at −0.21 V instead of 0 V, because M_HV is off while the comparator reads the dipped lines, so the return of vin lifts it to 0.20 V instead of 0.40 V and M_HC no longer slows the rise of vbc. Neither effect was designed, and a floor for the gate in dropout is left to the gate drive.
