# Rejection with fast transistors and high passives

## Failure

The psrr bench on the extracted core read 18.16 dB at 100 kHz with ff transistors, high R and C, 1.62 V, 5 mA and -20 C, and 18.46 dB at 85 C, against the 20 dB of psrr_100k (`signoff sim benches/crossings.toml psrr` at commit 810fae4). The same bench on the schematic read 17.92 dB at -20 C. No sign-off corner pairs fast transistors with high passives at 1.62 V, and the crossings run had no psrr bench, so the case went unseen. signoff/crossing.toml now holds psrr_100k at both points on the extracted core, and `make crossings` runs them with the other crossings.

## Cause

The floor M_FL had its n-well on its source, vsense. At 5 mA and 1.62 V the pass device at ff sits close to the edge of saturation, and the floor, which engages at that edge, carried 1.08 uA at rest in weak inversion (gm 18.7 uS, operating point of a copy of the schematic deck at -20 C). The pass gate follows vin at 100 kHz, so the floor's V_SG, vout less the gate, moved with the supply, and its current entered node a. The current of M_EA is what M_B1 leaves after M_CN and the floor, so the floor's change went into M_EA and its V_SG. The rejection was then close to gm_EA over gm_FL.

| Figure, ff, high R and C, 1.62 V, 5 mA, -20 C, schematic | Value |
|---|---|
| M_EA, four units | 7.6 uA, 148 uS |
| M_FL at rest | 1.08 uA, 18.7 uS |
| vout less vg, per volt of vin at 100 kHz | 0.126 |
| rejection at 100 kHz | 17.9 dB |
| the same with M_FL's gate on its source | 51.0 dB |

The high corner of res_high_po lengthens R_B of the beta multiplier, and the unit current in M_N1 at ff, 1.62 V and -20 C falls from 2.68 uA with low passives (ff_cold) to 1.85 uA (operating points of the schematic psrr decks). The floor's current is set by the pass device's V_SG and stays, while M_EA's current and gm fall with the unit current, so the same floor current moved vout further than at ff_cold, where the rejection was 21.2 dB.

## Fix

M_FL's n-well is tied to vin. Its V_SB is then the pass device's V_SD, 0.27 V at rest at 1.62 V and 5 mA, and the body effect raises its threshold by about 50 mV there. In dropout, where vin meets vout, V_SB falls to zero and the floor engages as before. At -20 C the floor carries 0.47 uA at rest on the schematic, and the rejection is 23.7 dB.

| psrr_100k on the extracted core | Well on vsense | Well on vin |
|---|---|---|
| ff, high R and C, -20 C | 18.16 dB | 24.00 dB |
| ff, high R and C, 85 C | 18.46 dB | 22.88 dB |
| tt | 24.49 dB | 30.46 dB |
| ss | 29.89 dB | 37.52 dB |
| ff | 21.28 dB | 25.77 dB |
| ff_cold | 21.25 dB | 27.30 dB |

The figures with the well on vsense are from the run at 810fae4 above and, at the four sign-off corners, from `signoff run signoff/donreg.toml` at commit 43386d9. Those with the well on vin are from `signoff run signoff/crossing.toml` and `signoff sim signoff/donreg.toml psrr` at commit e5e7c3f. The rejection at 1 MHz fell by 0.9 dB at ss (17.82 dB to 16.92 dB) and by up to 2.7 dB at the other corners, all above the 15 dB of psrr_1m. The floor's gm at rest had fed vsense into node a beside M_EA, which is the likely reason, though no run separated it. In `signoff run signoff/donreg.toml` on the circuit of commit e5e7c3f, the largest rise after the dip's return at 5 mA is 47.19 mV (tt, 50 pF), against 45.65 mV (ff, 50 pF) at 43386d9 and the 50 mV of dropout_overshoot, settle stays at 2.69 mV at worst (ss, 0 mA, 50 pF), and the lowest phase margin moved from 50.84 deg to 50.79 deg (ss, 5 mA, 50 pF, 1.98 V). The model's rejection still follows the transistors within 0.7 dB at 100 kHz. `make headroom` gives the floor's distance from its threshold at rest (note Settle budget). The fault floor_well returns the well to vsense and is caught by the crossing row.
