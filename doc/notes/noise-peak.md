# Output noise peak near 3 MHz

## Failure

The noise bench (1 mA, 0 pF) found the highest density between 100 kHz and 10 MHz well above 60 nV/rtHz at every corner: 73.6 nV/rtHz at 3.55 MHz at tt, 71.9 nV/rtHz at 3.16 MHz at ss and 74.3 nV/rtHz at 4.47 MHz at ff on the schematic. The extracted core gave 66 to 68 nV/rtHz between 2 MHz and 3 MHz.

## Cause

The device listing at the peak (noise_devices_peak.txt, tt, schematic) puts 95% of the output noise power in the vbc replica chain of the bias block, and none of the other suspects comes close.

| Device | nV/rtHz at 3.55 MHz | Share |
|---|---|---|
| M_P6 | 46.2 | 39.4% |
| M_P7 | 37.2 | 25.6% |
| M_C | 17.4 | 5.6% |
| R_C1 to R_C8, each | 13.0 | 3.1% |
| M_B1 | 8.9 | 1.4% |
| M_CN | 6.4 | 0.8% |

ss and ff give the same order within 1%. vbc is the only bias line without a filter. It is a node of about 300 kOhm (the diode M_C on eight copies of R_B, 276 kOhm in all) fed by the 1.25 uA of M_P6 and M_P7, so their current noise and the resistors' own noise stand on it at full strength up to several megahertz. M_CN follows vbc with node a, and C_C couples node a onto the sense line. Above the loop's bandwidth the loop no longer corrects that, so the density peaks where the loop gain has fallen off. M_B1 takes 1.4% at the peak and the vbn line (M_N4, R_FN, M_P4) under 0.1%, and the loop's own devices (M_CN, M_B2, M_EA, M_P, R_M) about 1%, so the peak is neither the vbn line nor a noise source of the loop.

## Fix

A shunt from vbc to ground is placed in the bias block: R_FC (res_high_po, 0.35/97 um, 89 kOhm) in series with C_FC (MIM, 30 by 15 um, 0.9 pF). Near 3 MHz the shunt is well below the 300 kOhm of the node and takes its noise off vbc. The resistor is there because a capacitor straight on vbc also grounds the gate of M_CN near the loop's crossover (about 120 MHz at 5 mA and 50 pF), and that cost 5 deg of margin at ss. With 89 kOhm in series, vbc still floats on the gate capacitance of M_CN there, as it did before. The capacitor is the smaller of the two that were tried, because M_P7 must charge it after the hold releases vbc, which lengthens the bias start.

The attempts below all include the hold changes of the note Restart overshoot after a brown-out. The margin is the worst of the eight stab points at ss, and the density is at 2.51 MHz at tt, 1 mA.

| vbc shunt | Margin at ss | Density at 2.51 MHz | bias_start at ss |
|---|---|---|---|
| none (before) | 51.3 deg | 71.2 nV/rtHz | 13.6 us |
| 3.6 pF | 45.7 deg | 13.8 nV/rtHz | 21.8 us |
| 1.8 pF | not run | 14.7 nV/rtHz | 18.4 us |
| 0.9 pF | 46.1 deg | 17.5 nV/rtHz | 16.7 us |
| 44 kOhm (0.35/48 um) and 1.8 pF | 49.1 deg (5 mA, 50 pF, 1.98 V only) | 19.1 nV/rtHz | not run |
| 133 kOhm (0.35/145 um) and 1.8 pF | 50.6 deg (same point) | 27.2 nV/rtHz | not run |
| 266 kOhm (0.35/290 um) and 1.8 pF | 50.8 deg (same point) | 36.0 nV/rtHz | not run |
| 89 kOhm (0.35/97 um) and 1.8 pF | 50.3 deg | 23.4 nV/rtHz | 18.7 us |
| 89 kOhm and 0.9 pF (chosen) | 50.3 deg | 24.4 nV/rtHz | 16.9 us |

## Results

Figures are from `signoff sim` on the schematic. With the shunt, the highest density from 100 kHz to 10 MHz is the one at 100 kHz at every corner, so vn_peak_nv equals vn_100k_nv.

| Figure | Conditions | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| noise.vn_peak_nv | 1 mA | 73.6 | 47.9 | 71.9 | 44.8 | 74.3 | 50.4 |
| density at 2.51 MHz (nV/rtHz) | 1 mA | 71.2 | 24.4 | 71.2 | 22.6 | 68.5 | 26.1 |
| noise.vn_100k_nv | 1 mA | 48.4 | 47.9 | 45.5 | 44.8 | 50.7 | 50.4 |
| noise.vn_int10m_uv | 1 mA | 191.7 | 78.4 | 175.9 | 72.3 | 203.1 | 82.8 |
| noise.vn_10k_nv | 1 mA | 173.1 | 173.1 | 165.7 | 165.8 | 173.0 | 173.0 |
| psrr.psrr_100k_db | 5 mA, 1.62 V | 26.8 | 26.8 | 25.4 | 25.5 | 28.6 | 28.6 |
| worst stab.pm_deg (deg) | 24 points | 52.4 | 56.6 | 51.3 | 50.3 | 53.4 | 58.6 |
| iq.iq_ua | 0 mA | 69.9 | 71.1 | | | | |

The worst margin now lies at 5 mA, 50 pF and 1.98 V at tt and ss, where it lost 1 deg at ss, while the points at 0 mA and 50 pF gained 5 deg to 6 deg at every corner. The iq figure includes the comparator of the hold.

## Flicker floor

The density at 10 kHz is flicker noise and does not change with the shunt: 173.1 nV/rtHz at tt, 165.8 nV/rtHz at ss and 173.0 nV/rtHz at ff. The listing at 10 kHz (noise_devices_10k.txt, tt) is led by the vbn diode and the mirrors that copy it.

| Device | nV/rtHz at 10 kHz | Share |
|---|---|---|
| M_N4 | 99.5 | 33.0% |
| M_S | 67.5 | 15.2% |
| M_B1 | 64.6 | 13.9% |
| R_F | 45.3 | 6.9% |
| M_P2 | 42.7 | 6.1% |
| R_FN | 33.8 | 3.8% |

At ss and ff M_N4 leads with 33.8% and 31.4%, followed by M_S and M_B1 at 13% to 16% each. Lowering the floor needs larger gate areas in M_N4, M_S and M_B1 or a lower corner in the vbn filter.
