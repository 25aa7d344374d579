# Transients of the merged core

The merged core combines the bias block's hold port, the class-AB gate drive and the supply feed-forward. On the schematic it met every row of the specification except the project's own startup_monotonic, and it also missed dropout_overshoot at ff and the stretch row line_step at tt and ss. Three sizes in the gate drive of cafvf_loop were changed. No device was added or removed.

| Device | Before | After |
|---|---|---|
| M_IB | pfet_01v8 1/0.5 | pfet_01v8 1/1 |
| M_TA | nfet_01v8 4/4 | nfet_01v8 3/4 |
| M_UP | pfet_01v8 2/0.5 | pfet_01v8 2/0.7 |

## Results

The figures are from `signoff sim` on the schematic at every row's own conditions. "Before" is the merged core as committed in "List the supply-side rows in the configuration" (run /tmp/merge/m1), and "after" is the core with the three sizes above (run /tmp/tune/run3, repeated as /tmp/tune/run4 with the same figures).

| Row | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| startup_monotonic (mV, worst of 0 and 50 pF) | 11.7 | 4.8 | 34.8 | 5.6 | 15.3 | 0.0 |
| dropout_overshoot (mV, 5 mA, 50 pF) | 9.4 | 9.4 | 0.0 | 0.0 | 56.7 | 39.0 |
| line_step (mV, worst load) | 379.7 | 303.6 | 844.9 | 818.4 | 84.2 | 88.5 |
| overshoot (mV, worst of 0 and 50 pF) | 90.6 | 79.5 | 83.7 | 81.5 | 100.3 | 101.6 |
| undershoot (mV, worst of 0 and 50 pF) | 95.2 | 103.9 | 84.5 | 95.1 | 113.4 | 123.7 |
| restart_overshoot (mV, 0.1 mA, 50 pF) | 2.5 | 1.2 | 1.5 | 1.5 | 7.1 | 0.9 |
| startup t95 (us, 50 pF) | 15.9 | 16.1 | 19.9 | 20.2 | 12.1 | 12.5 |

iq stays at 78.7 uA at tt. The worst phase margin (50.2 deg at ss), psrr_100k, psrr_1m, psrr_10m, both noise rows, vout_accuracy and bias_startup did not move. At ff the restart figure of 0.9 mV is reported as not measured, because the sign-off tool takes a value that small for one printed in volts.

## Power-up fall

The top bench's deck at ss with 50 pF was rerun in ngspice with the internal nodes saved. During power-up vout rises at the slew rate of the gate, about 0.33 V/us, while vsense is still below vg plus the V_SG of M_DB. M_DB is off, so belowb sits at gnd and M_IB sees the whole of vsense as its V_SG. At 19.84 us, with vsense at 1.17 V, M_IB overcame M_LB and lower rose to vin. M_DN then pulled the gate from 0.846 V to 0.799 V within 80 ns, vout overshot to 1.380 V and fell back to 1.347 V once M_DB turned on and M_LB discharged lower. The drive was sized on a core in which vg still rose through R_F after the hold released, and it is likely that vout then followed vg closely enough to keep M_DB near its trip point.

M_IB is now 1 um long, so it needs about 0.1 V more of vsense to overcome M_LB and no longer fires before M_DB takes over. The largest fall left, about 5 mV at tt and ss, is not a kick of the drive. vg stands 5.5 mV above vsh at the end of the ramp (ss, 50 pF) and decays through R_F and C_F over about 20 us, and vout follows it down. A device of lower threshold for M_IB (pfet_01v8_lvt 1/1) made the fall worse, 50.0 mV at ss with 50 pF.

## Dropout overshoot

In the supply deck at ff (5 mA, 50 pF), the gate sits near gnd during the 2 us dip to 1.2 V. While vin returns, the gate rises and the current of M_DX falls, so the floor releases (excess falls and liftb returns to vin) at about 132.27 us. The pull-up then stays off until vout has risen far enough to trip M_DA, at about 132.37 us, and in that gap node a is still near 0.2 V, so M_CN pulls the gate down. vout peaked at 1.397 V.

The figure depends on how this gap falls against the edge, and small changes moved it by 10 mV in either direction. With M_TA at 4/4 and M_UP at 2/0.5, M_IB lengths of 0.75, 1, 1.25, 1.5 and 2 um gave 58.1, 49.2, 60.1, 59.2 and 58.2 mV, so the 49.2 mV of the first fix was not a margin. M_TA at 3/4 makes M_DA trip at 1.5 times its rest current, which closes the gap. At ss, 0 mA and 1.62 V the node above then rests at 78 mV instead of 43 mV, still well below the threshold of M_NA, and the stab bench at ss gave the same margins as before. Around the chosen sizes the dropout overshoot at ff stayed between 29.0 and 48.7 mV (M_TA 2.8/4 to 3.2/4, M_UP 0.65 um to 0.75 um long). M_UP at 0.6 um gave 36.5 mV, but the release at ss and 50 pF then fired the pull-up twice, and the dip after the release reached 142.7 mV (run /tmp/tune/run2), so that length was not kept.

## Line step at zero load

At 0 mA and 0 pF the rising supply edge lifts vout, and M_DA trips within 20 ns. M_UP pulls the gate toward vin, and through C_M the gate carries vout up with it, which holds the detector tripped until the gate is close to vin (1.81 V of 1.98 V at ss) and the pass device is off. Nothing then holds vout. M_B3, M_B1 and M_FK discharge vout and node a together at about 4 V/us, and the gate comes down only through C_M as vout falls. The pull-down cannot help, because M_IB needs vsense above about 1.1 V. At ss vout fell to about 0.5 V. The feed-forward adds to the lift, because at zero load the gate follows s2 until M_FF leaves saturation, and with M_UP disconnected the fall at ss was still 447.8 mV.

M_UP at 0.7 um lowers the fall to 303.6 mV at tt and 818.4 mV at ss. The other changes that were tried are listed below. The figures come from the supply and top decks that `signoff sim` wrote, rerun in ngspice with the netlist edited and a 5 ns step limit on the line decks, on the core with M_IB at 1 um and the other sizes as before. That core gave 377.2 mV (tt) and 846.1 mV (ss) in the same decks.

| Change | line step, tt | line step, ss | Cost |
|---|---|---|---|
| M_UP disconnected | 94.5 | 447.8 | no pull-up |
| M_UP 2/0.75 | 260.5 | 804.4 | dropout 53.4 mV at ff |
| M_UP 2/1 | 201.1 | 770.2 | dropout 82.3 mV at ff (M_IB at 0.5 um) |
| M_UP 2/2 | 126.4 | 692.0 | weaker still |
| M_TA 6/4 | 268.7 | 831.8 | dropout 83.9 mV, overshoot 141.7 mV at ff |
| M_TA 8/4 | 90.4 | 819.9 | dropout 83.9 mV, overshoot 150.5 mV at ff |
| M_NA 1/4, M_LL 12/4 | 320.1 | 846.4 | dropout 60.2 mV, overshoot 144.7 mV at ff |
| source of M_UP on s2 | 109.6 | 492.0 | dropout 193.5 mV at ff |
| C_FF five units (9.1 pF) | 370.9 | 833.9 | dropout 56.9 mV |
| M_FD 1/4 | 281.8 | 853.1 | undershoot 149.4 mV at ff |
| M_FF 32/0.5 | 373.6 | 834.9 | none found |
| M_B3 six units (15 uA) | 452.8 | 835.4 | worse |

The pull-up that the dropout return and the load release at 0 pF need is the one that over-corrects at zero load, and no size found serves both. The fall at zero load needs a limit on how far M_UP can lift the gate (about vin minus the threshold of M_P), or a pull-down that works with vsense below 1 V. Both need new devices.

## Clamp on the pull-up

A diode-connected PMOS was placed in series with M_UP (M_UP from vin to a node clamp, the diode from clamp to the gate, body on clamp), so that the pull-up can lift the gate only to vin minus the diode's V_SG. The figures come from the supply decks that `signoff sim` wrote at 0 mA (0 pF and 50 pF) and at ff with 5 mA and 50 pF, rerun in ngspice with the netlist edited and a 5 ns step limit. Each figure is the largest fall (line_dn) or rise (line_up) from the settled output over both supply edges, in mV. The schematic as committed is listed as "none".

| Diode | Condition | line_dn tt | line_dn ss | line_dn ff | line_up tt | line_up ss | line_up ff |
|---|---|---|---|---|---|---|---|
| none | 0 mA, 0 pF | 304.6 | 821.2 | 88.1 | 182.1 | 401.0 | 67.4 |
| none | 0 mA, 50 pF | 137.5 | 248.1 | 72.0 | 59.1 | 86.8 | 68.0 |
| pfet_01v8_lvt 1/0.5 | 0 mA, 0 pF | 90.4 | 467.0 | 88.1 | 97.2 | 255.3 | 112.1 |
| pfet_01v8_lvt 1/0.5 | 0 mA, 50 pF | 72.3 | 78.8 | 72.0 | 79.6 | 70.2 | 97.0 |
| pfet_01v8_lvt 4/0.5 | 0 mA, 0 pF | 90.4 | 471.3 | 88.1 | 97.6 | 255.4 | 110.2 |
| pfet_01v8_lvt 4/0.5 | 0 mA, 50 pF | 72.3 | 78.8 | 72.0 | 71.0 | 59.4 | 95.3 |
| pfet_01v8 1/0.5 | 0 mA, 0 pF | 90.4 | 462.1 | 88.1 | 96.6 | 255.1 | 113.9 |
| pfet_01v8 1/0.5 | 0 mA, 50 pF | 72.3 | 78.8 | 72.0 | 89.0 | 85.0 | 98.5 |

The clamp removes the collapse at tt and with 50 pF at every corner, and the three diodes behave almost alike, because the gate then stops near the clamp whatever its size. At ss with 0 pF the fall stays near 465 mV, which is about what the core gave with M_UP disconnected (447.8 mV), so the rest of that fall comes from the feed-forward and not from the pull-up. It is still above the 408 mV of the core before the gate drive and the feed-forward.

The clamp was not kept. With the pfet_01v8_lvt 1/0.5 diode the dropout overshoot at ff (5 mA, 50 pF) rose from 39.0 mV to 78.6 mV, over its limit of 50 mV, because the pull-up can no longer take the gate past the clamp while vin returns from the dip. The line_up figure at ff with 0 pF also rose from 67.4 mV to about 112 mV with every diode, so the line_step row at ff, which is met now, would be lost. The core therefore stays as committed, and the light-load falls are those of the first table row.

The zero-load fall at ss needs the feed-forward's injection to fall at light load, or a pull-down whose inverter works with vsense below 1 V, in addition to a limit on the pull-up that leaves the dropout return at full strength.

## Still short

- line_step misses its stretch limit at tt (303.6 mV) and ss (818.4 mV), both at 0 mA and 0 pF, and both are above the figures of the core before the gate drive and the feed-forward (261 mV and 408 mV). The falls at 0 mA with 50 pF also grew, from 108.9 to 136.6 mV at tt and from 172.5 to 248.8 mV at ss. On the falling supply edge M_FF still turns off for about 2 us, which was not addressed.
- The undershoot grew with the longer M_IB, which starts the pull-down later (M_IB alone gave the same 103.9, 95.1 and 123.7 mV in run /tmp/tune/run1). The worst is 123.7 mV at ff with 50 pF, against 150 mV.
- iq keeps its margin of 1.3 uA. Four units of M_FB with M_FK at 4/4 would give back 1.25 uA, but raised the line step at tt from 348.0 to 367.4 mV in the decks above (M_TA 3/4, M_UP 2/0.6), so they were left.

## Layout

M_TA is 3/4 um, three quarters of an M_B1 unit, so it no longer matches the unit width of the vbn row. M_UP is 0.7 um long and M_IB 1 um long. The gate-drive note's device table lists the sizes before this change.

## Chatter after the falling supply edge

On the extracted core (signoff run at e92b18a, supply bench, 5 mA, 50 pF) the output chatters for about 2 us after the 1.98 V to 1.62 V edge, between 1.330 V and 1.385 V at tt (56 turns) and between 1.319 V and 1.384 V at ss (64 turns), then settles. At ff it turns 16 times and settles within the same time. The falling edge turns the cascode M_FF off while C_FF pulls s2 down, and the two halves of the gate drive then trip in turn as the gate overshoots each way. The line_step row counts only the largest move, which stays under 100 mV at 5 mA, so the chatter shows in no row. It is not mended. A hysteresis on the detectors, or a slower release of the pull-down, is the next thing to try, together with the light-load fall above.
