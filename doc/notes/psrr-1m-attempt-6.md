# Rejection at 1 MHz, attempt 6: more current through the cascode

## Idea

Above the pole of s2 (gm_FF/C_FF, near 3 MHz) the injected current is bounded by gm of M_FF times v(vin), so the rejection at 10 MHz follows the current in the branch. A load-tracking current was tried first and dropped. Two replicas of one pass unit (pfet_01v8 4/0.15, gate on the pass gate, source on vin) fed s2 and an NMOS mirror whose output sank the same current from node a. At 5 mA, vout moved to 1.395 V to 1.406 V (psrr runs at tt, ss and ff), and the stab bench at ss stopped at every condition with a loop phase of -179 deg to -180 deg at 1 kHz, so the loop was no longer negative feedback. The path through node a and M_CN appears to outweigh the path through the cascode, because the replica that drives the mirror works at a much larger V_SD.

The branch therefore gets a fixed current instead. M_FB, a copy of M_B2's own units on vbp, adds current into s2, and M_FK, a copy of M_B1's units on vbn, takes the same current out of node a, so I_EA and the output voltage hold. The current is paid for at zero load, so the iq and noise rows bound it.

| Device | Type and size | Nets |
|---|---|---|
| M_FB | pfet_01v8 24/4, six fingers (six units of M_B2), 3.75 uA at tt | s2 (drain), vbp, vin |
| M_FK | nfet_01v8 6/4, one finger, 3.75 uA at tt | a (drain), vbn, gnd |

## Runs

The set of attempts 4 and 5 was run at tt, ss and ff on the schematic for two sizes: M_FB 24/4 with M_FK 6/4 (the design kept), and M_FB 40/4 with M_FK 10/4 (6.25 uA). Conditions are those of each row: psrr at 5 mA and 1.62 V, stab at 0 and 5 mA, 0 and 50 pF, 1.62 and 1.98 V, top at 0 and 50 pF, noise at 1 mA, supply at 5 mA and 50 pF.

| Figure | 3.75 uA, ss | 3.75 uA, tt | 3.75 uA, ff | 6.25 uA, ss | 6.25 uA, tt | 6.25 uA, ff |
|---|---|---|---|---|---|---|
| psrr_100k (dB) | 34.9 | 49.4 | 38.2 | 29.6 | 43.0 | 42.5 |
| psrr_1m (dB) | 20.0 | 23.1 | 24.4 | 19.4 | 22.7 | 24.3 |
| psrr_10m (dB) | 3.2 | 3.4 | 3.8 | 3.6 | 3.9 | 4.3 |
| Worst phase margin (deg) | 51.2 | 55.1 | 64.3 | 51.0 | 56.0 | 65.5 |
| Worst undershoot (mV) | 111.7 | 112.8 | 133.0 | 98.4 | 111.2 | 131.3 |
| noise_100k (nV/rtHz) | 45.0 | 49.3 | 52.8 | 46.7 | 51.3 | 55.1 |
| vn_peak_nv (nV/rtHz) | 70.8 | 72.4 | 72.4 | 70.1 | 71.8 | 71.7 |
| line_step_mv (mV) | 100.1 | 78.5 | 64.6 | 93.4 | 76.8 | 71.7 |

The worst margins are at 5 mA, 50 pF and 1.98 V (ss) and at 0 mA with 50 pF (tt at 1.98 V, ff at 1.62 V). Every worst undershoot is at 50 pF. iq at tt is 74.3 uA with 3.75 uA and 76.8 uA with 6.25 uA. In the dc runs of the kept design vout stays within 1.347 V to 1.359 V. Its 30 mismatch samples of dc at tt (0 and 5 mA, 1.62 and 1.98 V) gave 1.344 V to 1.355 V.

The pull-up that M_FB adds also helps the transients. The undershoot at ss falls from 144.8 mV (attempt 5) to 111.7 mV, and the dropout overshoot of the supply bench (5 mA, 50 pF) falls from 355.7 mV to 113.3 mV at tt and from 586.3 mV to 241.1 mV at ff.

## Supply edge

The supply bench was rerun at ss and ff (5 mA, 50 pF) with s2, gate and cascode saved. On the rising edge s2 is held by the filtered cascode gate while the gate rises, and M_FF's V_SD falls from 0.86 V to 0.51 V at ss and from 0.41 V to 0.085 V at ff, so at ff the cascode touches triode for a moment. M_B2 keeps at least 0.15 V. On the falling edge C_FF pulls s2 down with vin faster than the cascode gate can follow through R_FF. M_FF's V_SG drops to 0.37 V at ss and 0.13 V at ff, so it turns off, and M_B2's V_SD stays under 50 mV from 80.1 us to 82.2 us at ss (the edge starts at 80 us). For about 2 us the gate has no pull-up, which is why the fall (line_dn_mv 100.1 mV at ss) is the larger half of line_step.

The line_step row also covers zero load. The supply bench at 0 and 5 mA with 0 and 50 pF gave the figures below for the kept design, with the design before attempt 4 run the same way at ss and 0 mA.

| Condition | ss | tt | ff | ss, before |
|---|---|---|---|---|
| 0 mA, 0 pF | 534.7 mV | 119.2 mV | 121.3 mV | 403.4 mV |
| 0 mA, 50 pF | 85.3 mV | 90.3 mV | 105.4 mV | 359.5 mV |
| 5 mA, 0 pF | 100.4 mV | 78.7 mV | 64.6 mV | |
| 5 mA, 50 pF | 100.1 mV | 78.5 mV | 64.6 mV | |

At ss, zero load and no output capacitor the fall grows by 131 mV, and attempt 5 gave 501.4 mV there, so the collapse on the falling edge appears to cost most where nothing holds vout. The dropout dip at ss and zero load, which no row covers, overshoots by 254 mV against 6 mV before.

## Result

The kept design meets every binding row, and psrr_1m is 20.0 dB at ss and more at tt and ff. Three figures are still short.

- psrr_10m is 3.2 dB at ss against the stretch limit of 10 dB. 2.5 uA more current bought 0.4 dB, and 0.76 mS of gm at 10 MHz would need about three times the branch current, beyond the iq row.
- line_step at ss is 534.7 mV at zero load without output capacitance and 100.1 mV at 5 mA with 50 pF, against the stretch limit of 100 mV. The 6.25 uA design holds 93.4 mV at 5 mA with 50 pF but leaves 3.2 uA of iq and 4.9 nV/rtHz of noise_100k, and the kept design leaves 5.7 uA and 7.2 nV/rtHz for the other changes to the core.
- noise_peak is 70.8 to 72.4 nV/rtHz, about what it was before these attempts (71.9 to 74.3 on the schematic), so the feed-forward neither causes nor cures it.

The bias_ground_ref fault still fails psrr_100k with the feed-forward in place, at -3.3 dB (ss), -3.2 dB (tt) and -2.7 dB (ff) in the psrr runs at 5 mA and 1.62 V.

## Layout of the core

The redrawn core will need the devices below, all new except for M_B2, whose drain moves from the gate to s2.

| Device | Type and size | Drain or top plate | Gate | Source or bottom plate | Body |
|---|---|---|---|---|---|
| M_B2 | pfet_01v8 128/4, 32 fingers | s2 | vbp | vin | vin |
| M_FB | pfet_01v8 24/4, 6 fingers | s2 | vbp | vin | vin |
| M_FF | pfet_01v8_lvt 48/0.5, 8 fingers | gate | cascode | s2 | s2 |
| M_FD | pfet_01v8_lvt 2/4 | diode | diode | vin | vin |
| M_FS | nfet_01v8 1/4 | diode | vbn | gnd | gnd |
| M_FK | nfet_01v8 6/4 | a | vbn | gnd | gnd |
| R_FF | res_high_po 0.35 x 592 um | cascode | | diode | gnd |
| C_FF | cap_mim_m3_1, 6 units of 30 x 30 um | s2 | | vin | |
| C_FG | cap_mim_m3_1, 1 unit of 30 x 30 um | cascode | | gnd | |

M_FF needs an n-well of its own on s2. M_FB is best drawn as six more units in M_B2's row and M_FK beside M_B1, because a mismatch between them moves I_EA and the output. The seven new MIM units add 6300 um2 of MIM, and the bottom plate (met3) of C_FF goes on vin so that its larger parasitic does not load s2. Capacitance from s2 or cascode to gnd or to the gate takes away part of the injected current, and capacitance from vin to the cascode net cancels it, so s2 should be short and the cascode net kept off the vin strap.
