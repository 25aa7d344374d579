# Mismatch of the operating point

## M_B2 at ff and zero load

At zero load the pass device carries only the 30 uA of M_B1 and the bleed, so its V_SG, which is also the V_SD of M_B2, is about 0.2 V at ff and 85 C whatever the supply. With eight units of 4/4 um at 2.5 uA each, M_B2 had a V_DSAT of 0.29 V there and ran in the linear region, so the gate current of the loop moved with vin and the zero-load line regulation was 31 mV/V (1.3537 V at 1.62 V, 1.3649 V at 1.98 V).

M_B2 now has 32 units at the same 20 uA, and the vbp diode M_P5 and its boost copies M_BP have four times as many units too, so every device on vbp runs at a quarter of the former density. At ff, 85 C, 1.98 V and 0 mA, M_B2 has a V_SD of 0.195 V against a V_DSAT of 0.156 V, read from the model's own values in a copy of the dc deck, and vout is 1.3460 V at 1.62 V and 1.3493 V at 1.98 V (9 mV/V). The noise_100k row rose from 46.7 nV/rtHz to 50.7 nV/rtHz at its worst corner, against at most 60 nV/rtHz (`signoff run signoff/donreg.toml --only spec` before and after).

## 200 samples

`make mismatch` runs the dc bench with 200 fixed-seed mismatch samples at two points, outside CI, and prints the spread of vout, of the pass gate and of node a. The figures below are from that run on the schematics at commit d1d446e.

tt, 27 C, 5 mA, 1.62 V:

| Figure | Mean | Sigma | Least | Greatest | Worst sample |
|---|---|---|---|---|---|
| vout | 1.3447 V | 2.89 mV | 1.3368 V | 1.3521 V | 1.3368 V (sample 88) |
| pass gate | 0.7675 V | 0.66 mV | 0.7657 V | 0.7695 V | |
| node a | 0.3689 V | 11.3 mV | 0.3411 V | 0.4162 V | |

ff, 85 C, 0 mA, 1.98 V:

| Figure | Mean | Sigma | Least | Greatest | Worst sample |
|---|---|---|---|---|---|
| vout | 1.3492 V | 2.44 mV | 1.3421 V | 1.3550 V | 1.3421 V (sample 88) |
| pass gate | 1.7877 V | 2.89 mV | 1.7769 V | 1.7968 V | 1.7968 V (sample 112) |
| node a | 0.4659 V | 11.8 mV | 0.4369 V | 0.5162 V | |

Every sample keeps vout within the 1.32 V to 1.38 V of the specification, the worst by 16.8 mV at tt and 22.1 mV at ff. At ff the highest pass gate leaves M_B2 with 0.183 V, still above the nominal V_DSAT of 0.156 V.
