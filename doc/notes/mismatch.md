# Mismatch of the operating point

## M_B2 at ff and zero load

At zero load the pass device carries only the 30 uA of M_B1 and the bleed, so its V_SG, which is also the V_SD of M_B2, is about 0.2 V at ff and 85 C whatever the supply. With eight units of 4/4 um at 2.5 uA each, M_B2 had a V_DSAT of 0.29 V there and ran in the linear region, so the gate current of the loop moved with vin and the zero-load line regulation was 31 mV/V (1.3537 V at 1.62 V, 1.3649 V at 1.98 V).

M_B2 now has 32 units at the same 20 uA, and the vbp diode M_P5 and its boost copies M_BP have four times as many units too, so every device on vbp runs at a quarter of the former density. At ff, 85 C, 1.98 V and 0 mA, M_B2 has a V_SD of 0.195 V against a V_DSAT of 0.156 V, read from the model's own values in a copy of the dc deck on the schematics at commit d1d446e, and vout is 1.3460 V at 1.62 V and 1.3493 V at 1.98 V (9 mV/V). The noise_100k row rose from 46.7 nV/rtHz to 50.7 nV/rtHz at its worst corner, against at most 60 nV/rtHz (`signoff run signoff/donreg.toml --only spec` before and after).

## 200 samples

`make mismatch` runs the dc bench with 200 fixed-seed mismatch samples at two points, outside CI, and prints the spread of vout, of the pass gate and of node a. The figures below are from that run at commit e5e7c3f (the floor M_FL at 3 um with its n-well on vin, and the bias lines that ride through a supply dip), with the drawn core extracted and bias and ref_filter as schematics.

tt, 27 C, 5 mA, 1.62 V:

| Figure | Mean | Sigma | Least | Greatest | Worst sample |
|---|---|---|---|---|---|
| vout | 1.3519 V | 3.01 mV | 1.3444 V | 1.3607 V | 1.3607 V (sample 197) |
| pass gate | 0.7672 V | 0.58 mV | 0.7659 V | 0.7691 V | |
| node a | 0.3799 V | 11.6 mV | 0.3484 V | 0.4111 V | |

ff, 85 C, 0 mA, 1.98 V:

| Figure | Mean | Sigma | Least | Greatest | Worst sample |
|---|---|---|---|---|---|
| vout | 1.3609 V | 2.08 mV | 1.3555 V | 1.3669 V | 1.3669 V (sample 13) |
| pass gate | 1.7861 V | 3.12 mV | 1.7773 V | 1.7956 V | 1.7956 V (sample 82) |
| node a | 0.4819 V | 11.2 mV | 0.4515 V | 0.5114 V | |

Every sample at both points keeps vout within the 1.32 V to 1.38 V of the specification, the worst by 19.3 mV at tt and 13.1 mV at ff. Against the same run at commit a75818b, with the floor's n-well on its source, the mean at tt is 2.2 mV higher and the sigma about the same (3.08 mV then), because the floor takes less of M_EA's current at rest at 5 mA and 1.62 V. The figures at ff, 0 mA and 1.98 V, where the floor is far from its threshold, are unchanged. The dc bench does not print M_B2's V_DSAT, so its headroom across the samples was not read in this run.
