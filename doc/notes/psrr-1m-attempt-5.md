# Rejection at 1 MHz, attempt 5: a wide cascode with a low-threshold diode

## Idea

The feed-forward of attempt 4 lost at ff and light load because the cascode had too little room under the gate. The room that vin leaves above the gate there (about 0.29 V) must hold the saturation voltages of M_B2 and M_FF, while at ss and 5 mA M_B2 must stay saturated with s2 near vin. M_FF is therefore made wide enough to run in weak inversion, where its saturation voltage is 0.06 V to 0.17 V over the corners (operating points at ss, 5 mA and at ff, 0.1 mA), and M_FD becomes a low-threshold diode, so that s2 tracks M_FF's own threshold over the corners. Every other device of attempt 4 is kept.

| Device | Attempt 4 | Attempt 5 |
|---|---|---|
| M_FF | pfet_01v8_lvt 12/0.5, two fingers | pfet_01v8_lvt 48/0.5, eight fingers |
| M_FD | pfet_01v8 4/1 | pfet_01v8_lvt 2/4 |

## Sizing runs

Each row was run with `signoff sim` on the schematic: psrr at 5 mA and 1.62 V at ss and ff, and top at ff with 0 and 50 pF, the case that failed in attempt 4.

| M_FF | M_FD | psrr_1m at ss | psrr_1m at ff | Undershoot at ff |
|---|---|---|---|---|
| 12/0.5 | lvt 1/4 | 15.3 dB | 20.3 dB | 133.7 mV |
| 12/0.5 | lvt 0.7/4 | 18.3 dB | 21.3 dB | 144.4 mV |
| 48/0.5 | lvt 0.7/4 | 22.2 dB | 22.7 dB | 235.5 mV |
| 48/0.5 | lvt 2/4 | 20.1 dB | 24.2 dB | 136.2 mV |
| 48/0.5 | lvt 4/4 | 15.7 dB | 20.0 dB | 129.6 mV |

A higher s2 (a wider diode) favours the cascode at ff and costs M_B2 its room at ss, where the rejection falls. The wide cascode with the 2/4 diode gives the best balance.

## Runs

The full set of attempt 4 was run on the chosen design (psrr at 5 mA and 1.62 V, stab at 0 and 5 mA, 0 and 50 pF, 1.62 and 1.98 V, top at 0 and 50 pF, iq, noise at 1 mA, supply at 5 mA and 50 pF, dc), at tt, ss and ff on the schematic.

| Figure | ss | tt | ff |
|---|---|---|---|
| psrr_100k (dB) | 54.5 | 37.8 | 34.8 |
| psrr_1m (dB) | 20.1 | 23.0 | 24.2 |
| psrr_10m (dB) | 2.6 | 2.7 | 3.1 |
| Worst phase margin (deg) | 51.7 | 53.8 | 62.6 |
| Worst undershoot (mV) | 144.8 | 133.7 | 136.2 |
| noise_100k (nV/rtHz) | 43.2 | 46.8 | 49.7 |
| vn_peak_nv (nV/rtHz) | 71.9 | 73.5 | 73.7 |
| line_step_mv (mV) | 111.2 | 90.7 | 67.9 |

The worst margins are at 5 mA, 50 pF and 1.98 V (ss) and at 0 mA with 50 pF (tt at 1.98 V, ff at 1.62 V). The worst undershoot at ss is the dip after the release with 50 pF. iq at tt is 70.4 uA, and vout stays within 1.346 V to 1.355 V in the dc runs.

## Result

Every binding row is met and psrr_1m holds 20.1 dB at ss. Two figures fell short. The undershoot at ss and 50 pF rose from 127.6 mV to 144.8 mV, only 5 mV under its limit, and line_step at ss is 111 mV against the stretch limit of 100 mV. psrr_10m is 2.6 dB to 3.1 dB against the stretch limit of 10 dB. M_FF's gm at ss and 5 mA is 0.22 mS (operating point), while the current that nulls the ripple, about jω·12.1 pF·v(vin) by the probe in the architecture (Rejection above the loop), needs 0.76 mS at 10 MHz, so the 10 MHz row needs three to four times the branch current.
