# Mismatch of the operating point

## M_B2 at ff and zero load

At zero load the pass device carries only the 30 uA of M_B1 and the bleed, so its V_SG, which is also the V_SD of M_B2, is about 0.2 V at ff and 85 C whatever the supply. With eight units of 4/4 um at 2.5 uA each, M_B2 had a V_DSAT of 0.29 V there and ran in the linear region, so the gate current of the loop moved with vin and the zero-load line regulation was 31 mV/V (1.3537 V at 1.62 V, 1.3649 V at 1.98 V).

M_B2 now has 32 units at the same 20 uA, and the vbp diode M_P5 and its boost copies M_BP have four times as many units too, so every device on vbp runs at a quarter of the former density. At ff, 85 C, 1.98 V and 0 mA, M_B2 has a V_SD of 0.195 V against a V_DSAT of 0.156 V, read from the model's own values in a copy of the dc deck on the schematics at commit d1d446e, and vout is 1.3460 V at 1.62 V and 1.3493 V at 1.98 V (9 mV/V). The noise_100k row rose from 46.7 nV/rtHz to 50.7 nV/rtHz at its worst corner, against at most 60 nV/rtHz (`signoff run signoff/donreg.toml --only spec` before and after).

## 200 samples

`make mismatch` runs the dc bench with 200 fixed-seed mismatch samples at two points, outside CI, and prints the spread of vout, of the pass gate and of node a. The figures below are from that run on the redrawn core with the gate drive and the supply feed-forward (the circuit and drawing of the signoff run at e92b18a), with the drawn core extracted and bias and ref_filter as schematics.

tt, 27 C, 5 mA, 1.62 V:

| Figure | Mean | Sigma | Least | Greatest | Worst sample |
|---|---|---|---|---|---|
| vout | 1.3492 V | 3.01 mV | 1.3334 V | 1.3560 V | 1.3334 V (sample 146) |
| pass gate | 0.7676 V | 0.61 mV | 0.7661 V | 0.7707 V | |
| node a | 0.3637 V | 10.6 mV | 0.3369 V | 0.4018 V | |

ff, 85 C, 0 mA, 1.98 V:

| Figure | Mean | Sigma | Least | Greatest | Worst sample |
|---|---|---|---|---|---|
| vout | 1.3595 V | 2.05 mV | 1.3536 V | 1.3643 V | 1.3643 V (sample 90) |
| pass gate | 1.7751 V | 2.53 mV | 1.7677 V | 1.7822 V | 1.7822 V (sample 59) |
| node a | 0.4618 V | 11.0 mV | 0.4355 V | 0.5028 V | |

Every sample keeps vout within the 1.32 V to 1.38 V of the specification, the worst by 13.4 mV at tt and 15.7 mV at ff. Against the run before the supply-side change (commit ef6b8d8: sigma 2.72 mV and 2.26 mV, worst 1.3380 V and 1.3574 V) the mean at ff rose by 8.9 mV and the worst sample at tt fell by 4.6 mV. M_B2's drain is now s2, the source of the cascode M_FF, which the dc bench does not print, so the headroom of M_B2 across the samples was not read in this run.
