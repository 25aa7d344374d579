# Mismatch of the operating point

## M_B2 at ff and zero load

At zero load the pass device carries only the 30 uA of M_B1 and the bleed, so its V_SG, which is also the V_SD of M_B2, is about 0.2 V at ff and 85 C whatever the supply. With eight units of 4/4 um at 2.5 uA each, M_B2 had a V_DSAT of 0.29 V there and ran in the linear region, so the gate current of the loop moved with vin and the zero-load line regulation was 31 mV/V (1.3537 V at 1.62 V, 1.3649 V at 1.98 V).

M_B2 now has 32 units at the same 20 uA, and the vbp diode M_P5 and its boost copies M_BP have four times as many units too, so every device on vbp runs at a quarter of the former density. At ff, 85 C, 1.98 V and 0 mA, M_B2 has a V_SD of 0.195 V against a V_DSAT of 0.156 V, read from the model's own values in a copy of the dc deck on the schematics at commit d1d446e, and vout is 1.3460 V at 1.62 V and 1.3493 V at 1.98 V (9 mV/V). The noise_100k row rose from 46.7 nV/rtHz to 50.7 nV/rtHz at its worst corner, against at most 60 nV/rtHz (`signoff run signoff/donreg.toml --only spec` before and after).

## 200 samples

`make mismatch` runs the dc bench with 200 fixed-seed mismatch samples at two points, outside CI, and prints the spread of vout, of the pass gate and of node a. The figures below are from that run at commit ef6b8d8, with the drawn core extracted and bias and ref_filter as schematics.

tt, 27 C, 5 mA, 1.62 V:

| Figure | Mean | Sigma | Least | Greatest | Worst sample |
|---|---|---|---|---|---|
| vout | 1.3448 V | 2.72 mV | 1.3380 V | 1.3523 V | 1.3380 V (sample 48) |
| pass gate | 0.7685 V | 0.66 mV | 0.7665 V | 0.7701 V | |
| node a | 0.3690 V | 11.3 mV | 0.3408 V | 0.4159 V | |

ff, 85 C, 0 mA, 1.98 V:

| Figure | Mean | Sigma | Least | Greatest | Worst sample |
|---|---|---|---|---|---|
| vout | 1.3506 V | 2.26 mV | 1.3455 V | 1.3574 V | 1.3574 V (sample 103) |
| pass gate | 1.7878 V | 2.87 mV | 1.7777 V | 1.7973 V | 1.7973 V (sample 112) |
| node a | 0.4667 V | 11.8 mV | 0.4374 V | 0.5165 V | |

Every sample keeps vout within the 1.32 V to 1.38 V of the specification, the worst by 18.0 mV at tt and 22.6 mV at ff. At ff the highest pass gate leaves M_B2 with 0.183 V, still above the nominal V_DSAT of 0.156 V.
