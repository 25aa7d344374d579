# Rejection at 1 MHz, attempt 4: feed-forward through a cascode

## Idea

Above the loop's crossover the gate follows vin only if something supplies the current that C_M and the gate's own capacitance draw. Here that current comes from the supply itself. M_B2's drain is moved from the gate to a new node s2, a low-threshold cascode M_FF carries M_B2's current from s2 into the gate, and C_FF joins vin to s2. The gate of M_FF (net cascode) is held still above about 160 kHz by an RC filter, so s2 is a low-impedance node and s·C_FF·v(vin) flows through M_FF into the gate. Below the filter corner the cascode gate follows vin through its own diode, so s2 follows vin and nothing is injected at DC.

| Device | Type and size | Nets |
|---|---|---|
| C_FF | cap_mim_m3_1, six 30 x 30 um units, 10.9 pF | s2, vin |
| M_FF | pfet_01v8_lvt 12/0.5, two fingers, n-well on s2 | gate (drain), cascode (gate), s2 (source) |
| M_FD | pfet_01v8 4/1, diode | diode, vin |
| M_FS | nfet_01v8 1/4, about 0.5 uA | diode, vbn, gnd |
| R_FF | res_high_po 0.35 x 592 um, 540 kOhm at tt | diode, cascode |
| C_FG | cap_mim_m3_1, one 30 x 30 um unit, 1.8 pF | cascode, gnd |

## Runs

`signoff sim` on the schematic at tt, ss and ff: psrr (5 mA, 1.62 V), stab (0 and 5 mA, 0 and 50 pF, 1.62 and 1.98 V), top (0 and 50 pF), iq (tt), noise (1 mA), supply (5 mA, 50 pF) and dc. The design before the change was run the same way.

| Figure | Before, ss | Before, tt | Before, ff | Attempt 4, ss | Attempt 4, tt | Attempt 4, ff |
|---|---|---|---|---|---|---|
| psrr_100k (dB) | 25.4 | 26.8 | 28.6 | 29.4 | 29.7 | 29.9 |
| psrr_1m (dB) | 8.4 | 9.1 | 10.1 | 20.2 | 22.0 | 17.2 |
| psrr_10m (dB) | 0.6 | 0.7 | 0.8 | 2.1 | 2.1 | 2.0 |
| Worst phase margin (deg) | 51.3 | 52.4 | 53.4 | 51.6 | 58.2 | 63.5 |
| Worst undershoot (mV) | 127.6 | 120.0 | 125.2 | 134.9 | 128.0 | 253.6 |
| noise_100k (nV/rtHz) | 45.5 | 48.4 | 50.7 | 45.1 | 48.2 | 50.3 |
| vn_peak_nv (nV/rtHz) | 71.9 | 73.6 | 74.3 | 71.8 | 73.4 | 71.0 |
| line_step_mv (mV) | 392.0 | 226.2 | 159.1 | 113.1 | 95.6 | 106.3 |

The worst margins of attempt 4 are at 5 mA, 50 pF and 1.98 V (ss and tt) and at 0 mA, 50 pF and 1.62 V (ff). Every worst undershoot is at 50 pF, and the one at ff is the dip after the release. iq at tt was 69.9 uA before and 70.4 uA after. vout stayed within 1.344 V to 1.355 V in the dc runs.

## Result

The stretch row psrr_1m is met at every corner, with a worst of 17.2 dB at ff, but the undershoot row fails at ff by 104 mV (224.7 mV at 0 pF as well), so the design is not kept. At ff and light load the gate sits only 0.29 V under vin (operating point at 0.1 mA, 1.98 V), and the diode of M_FD holds s2 at 1.75 V, 60 mV above the gate, against a saturation voltage of 0.44 V for the 12 um cascode. M_FF is then in triode at rest, s2 moves with the gate, and C_FF loads the gate as the passive capacitance of attempt 1 did, so the gate is too slow after the load steps. psrr_10m stays near 2 dB because the injected current is limited to gm of M_FF times v(vin) above the pole of s2, gm_FF/C_FF, near 3 MHz.
