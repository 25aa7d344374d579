# Mismatch of the operating point

## M_B2 at ff and zero load

At zero load the pass device carries only the 30 uA of M_B1 and the bleed, so its V_SG, which is also the V_SD of M_B2, is about 0.2 V at ff and 85 C whatever the supply. With eight units of 4/4 um at 2.5 uA each, M_B2 had a V_DSAT of 0.29 V there and ran in the linear region, so the gate current of the loop moved with vin and the zero-load line regulation was 31 mV/V (1.3537 V at 1.62 V, 1.3649 V at 1.98 V).

M_B2 now has 32 units at the same 20 uA, and the vbp diode M_P5 and its boost copies M_BP have four times as many units too, so every device on vbp runs at a quarter of the former density. At ff, 85 C, 1.98 V and 0 mA, M_B2 has a V_SD of 0.195 V against a V_DSAT of 0.156 V, read from the model's own values in a copy of the dc deck on the schematics at commit d1d446e, and vout is 1.3460 V at 1.62 V and 1.3493 V at 1.98 V (9 mV/V). The noise_100k row rose from 46.7 nV/rtHz to 50.7 nV/rtHz at its worst corner, against at most 60 nV/rtHz (`signoff run signoff/donreg.toml --only spec` before and after).

## 200 samples

`make mismatch` runs the dc bench with 200 fixed-seed mismatch samples at two points, outside CI, and prints the spread of vout, of the pass gate and of node a. The figures below are from that run at commit 89f3256, on the core redrawn for the continuous gate drive (the drawing of commit f5160b9), with the drawn core extracted and bias and ref_filter as schematics.

tt, 27 C, 5 mA, 1.62 V:

| Figure | Mean | Sigma | Least | Greatest | Worst sample |
|---|---|---|---|---|---|
| vout | 1.3485 V | 3.02 mV | 1.3411 V | 1.3563 V | 1.3411 V (sample 182) |
| pass gate | 0.7678 V | 0.65 mV | 0.7663 V | 0.7698 V | |
| node a | 0.3692 V | 10.7 mV | 0.3420 V | 0.4095 V | |

ff, 85 C, 0 mA, 1.98 V:

| Figure | Mean | Sigma | Least | Greatest | Worst sample |
|---|---|---|---|---|---|
| vout | 1.3585 V | 2.39 mV | 1.3517 V | 1.3641 V | 1.3641 V (sample 178) |
| pass gate | 1.7911 V | 2.96 mV | 1.7834 V | 1.7979 V | 1.7979 V (sample 59) |
| node a | 0.4677 V | 11.2 mV | 0.4410 V | 0.5107 V | |

Every sample at both points keeps vout within the 1.32 V to 1.38 V of the specification, the worst by 21.1 mV at tt and 15.9 mV at ff. Against the previous run (the comparator gate drive and its drawing, at e92b18a) the sigma is the same at tt (3.01 mV then) and 0.34 mV larger at ff (2.05 mV then), the mean is 0.7 mV lower at tt and 1.0 mV lower at ff, and the worst samples moved inward at tt (1.3334 V then) and by 0.2 mV at ff (1.3643 V then). M_B2 now drives the gate directly, and the pass gate at ff sits 16 mV higher on average than in the previous run (1.7751 V then), which takes as much from M_B2's source-drain voltage. The dc bench does not print M_B2's V_DSAT, so its headroom across the samples was not read in this run.
