# Pass gate held at power-up

## Failure

With the bias lines preset and vbc held at ground until they settle, vout still rose to 0.30 V at ss, 0.36 V at tt and 0.52 V at ff while vin ramped through 0.5 V to 1.1 V, and was then pulled back to 0 V before the release. startup_fall_mv read 325 mV at ss, 358 mV to 373 mV at tt and 478 mV to 500 mV at ff.

## Cause

In that part of the ramp nothing drives the pass gate. M_CN is off because vbc is held, and M_B2, a 4 um device, does not conduct until vin passes about 1.1 V even with vbp at ground. The gate then sits at 0.3 to 0.5 of vin through the pass device's own capacitances and C_M, so the pass device conducts as soon as vin exceeds its threshold by that margin. Once M_B2 conducts it pulls the gate to vin and M_B3 discharges vout.

## Attempts

The figures are from the top bench at tt, ss and ff with 0 and 50 pF, run by `signoff sim` on copies of the project.

| Attempt | Largest fall | Cost |
|---|---|---|
| 18 pF MIM from the pass gate to vin (C_GV), no R_M | 0.2 mV | undershoot 400 mV after the release at ss, 50 pF |
| 5.4 pF from the pass gate to vin, with R_M | 349 mV | undershoot 417 mV |
| a 0.42/0.5 um PMOS from vin to the gate, gated by vbp, which is at ground during the preset | 476 mV at ff, 0.4 mV at ss | vout_error of 16 mV to 22 mV, from its share of the gate current |
| a 2/0.15 um PMOS from vin to the gate, gated by an inverter pair from vbc with a weak pull-up | 478 mV at ff | none, but the pull-up cannot lift its node below 0.9 V of supply |

## Fix

cafvf_loop holds the gate itself. C_HOLD (0.45 pF to vin) lifts the node hold with vin from 0 V, a weak keeper holds it on a slow ramp, and M_HR discharges it when vbc rises at the release. An inverter makes holdb, which stays at ground while hold follows vin, and a low-threshold PMOS M_GH (4/1 um, pfet_01v8_lvt) from vin to the gate then holds the pass device off from about 0.4 V of supply. A standard-threshold M_GH of 10/0.35 um left 331 mV to 414 mV of fall at tt and ff, and a low-threshold one of 10/0.35 um leaked enough at ff to lower vout by 4 mV, so the low-threshold device is 1 um long.

`signoff run signoff/donreg.toml` gives the largest fall as the project's own row startup_monotonic (at most 10 mV), 0.08 mV to 0.13 mV at every corner with either load, and t95 of 18.6 us to 20.2 us. The other rows moved by at most 0.7 uA of iq and 0.3 deg of margin.

## Later change

The hold node of cafvf_loop (C_HOLD, M_HK, M_HR and the inverter) was removed when the bias block's timer gained its release condition. M_GH keeps its size and now takes its gate from holdb of the bias block, as the note Restart overshoot after a brown-out describes.
