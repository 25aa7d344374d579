# Bias lines through a supply dip

The bias block keeps vbn, vbp and vsh at their rest values while vin dips below the range, and lowers vbc by a set amount so that M_CN cannot wind the pass gate to ground in dropout. Every device on pdiode is a low-Vt PMOS, so the beta multiplier and the mirrors it feeds keep their currents with vin at 1.2 V. A headroom detector compares vin with the threshold of a regular PMOS. While vin is below about 1.4 V its output opens the switch in series with the vbp filter and lets M_CL draw a limited current from vbc. The vbn filter has a switch of its own whose gate is vin. Once vin returns, both switches close and the sag stops.

| Device | Size | Role |
|---|---|---|
| M_P1, M_P2, M_P4, M_P6, M_P7, M_VP, M_BNF | as before, pfet_01v8_lvt | multiplier and the mirrors on pdiode, running at 1.2 V |
| M_RH | 0.5/8 um, gate on gnd | headroom pull-up, stronger than its sink above about 1.4 V of vin |
| M_RS | 1/4 um, gate on ndiode | headroom sink, 0.6 uA |
| M_IN | 4/0.5 um, gate on vin | between R_FN and C_FN, 1 kOhm to 4 kOhm at rest and above 0.5 MOhm with vin at 1.2 V |
| M_IP | 4/0.5 um, gate on headroom | between R_FP and C_FP, 1.3 kOhm at rest at ss |
| M_CL | 1/1 um, pfet_01v8_lvt, gate on headroom | conducts from vbc only while headroom is low |
| M_CS | 1/8 um, gate on ndiode | limits that current to a quarter of the replica's |
| M_VS | 2/0.5 um, gate on hold | opens the hold comparator once hold has fallen |
| M_SN | 2/4 um (was 4/4 um) | start-up sink, weaker so that a restart kicks at ff |
| M_BNE | nfet_01v8_lvt (was nfet_01v8) | boost switch with its source on vbn, conducting while vin is still low |

## Failure

In the supply bench the 2 us dip to 1.2 V left every line off its rest value after vin had returned. At ss, vbc fell by 340 mV and was still 148 mV low 2 us after the return, vbp was 19 mV high and vbn 10.6 mV low. The settle figure read 6.3 mV to 9.0 mV against the specification's 5 mV at every corner.

## Cause

The line errors start in the beta multiplier. Its regular PMOS need 1.2 V to 1.35 V of V_SG at 2.5 uA, so at 1.2 V the loop collapses and restarts after the return over a few microseconds. vbn and vbp carry that error in their filters, whose time constants are several microseconds, and the vbp mirror also loses its headroom, because M_P5 must stay a regular PMOS to match M_B2. M_EA's current is the difference I_B1 − I_B2 + I_FF, so a small relative error of either line shows at vout several times over, and the reference filter carries the replica's correction to vg only slowly.

## Fix

With low-Vt mirrors the multiplier keeps its current through the dip, and vbn and vbc follow it. The two series switches hold C_FN and C_FP for as long as the mirrors cannot follow. C_FP still returns to vin, so vbp keeps its V_SG across the dip. The vbp diode cannot run at 1.2 V at ss, which is why its switch needs the detector, while the vbn switch can take vin as its gate. The detector's sink comes from ndiode, so before the multiplier starts the detector reads high and does not hold power-up back.

vbc is not held at its rest value. With vbc held (the same netlist without M_CL and M_CS), M_CN winds the pass gate close to ground in dropout, the output rings after the return at ss, 0 mA and 50 pF, and the settle figure read 26.7 mV there. The dropout overshoot at 5 mA also rose to 42 mV to 45 mV at tt, ss and ff. M_CL and M_CS take a quarter of the replica current while headroom is low, so vbc settles near 0.9 V at every corner. A deeper sag lets the pass gate rise so far that the output falls well below vin in the dip. With M_CS at 1/2 um vout fell to 0.08 V at ff and to 0.90 V at ff_cold at 5 mA, as the collapsed vbc had done at ff_cold before this change (0.82 V with vin at 1.2 V). M_CS at 1/4 um lowered the dropout overshoot at 0 mA by 6 mV to 10 mV but raised it at 5 mA by 2 mV to 5 mV, so the smaller sag was kept.

Two effects of the low-Vt multiplier needed changes of their own:

- At ff and 85 C the low-Vt loop stays partly on at 0.5 V, so after a brown-out the start-up kick hardly fires and the hold can release before the loop has recovered. With M_SN at a full unit the restart overshoot at ff, 0 mA and 50 pF read 25.9 mV. With half a unit it reads under 0.01 mV.
- During power-up the low-Vt loop starts at about 1 V of vin. M_BNE, with its source on vbn, could not conduct there, so the boost's sink pulled vbn low and bias_start read 24.2 us at ff, 85 C and 1.62 V (the crossing ff_low_supply). A low-Vt M_BNE conducts there, with vin near 1.1 V.

The mirrors' drain voltages now differ more from that of the low-Vt diode, so the line currents rose by about 3.6% at tt (M_B1 from 29.7 uA to 30.8 uA in bias_start). M_VS turns the hold comparator off after the release, which saves its 1.9 uA, and iq reads 78.2 uA against 76.8 uA before.

## Results

The line figures are from `make budget`, the largest over the four loads at each corner. The move in the dip is the largest distance from the level before the dip until the end of the return edge, taken for vbp as its distance from vin. The distance after the return is the largest distance from the final level between 2 us and 10 us after the return. The final level is the mean over the microsecond before the brown-out, where vbn had not yet settled before the change, so the figures before understate vbn. vout from the lines is the largest difference between vout and that of a copy of the regulator in the same deck whose core keeps its lines from 2 us after the return on. Before that instant the copy's lines reach its core through closed switches, and the two outputs agree within 30 uV.

| Line | Corner | Move in the dip, before | after | From 2 us after the return, before | after |
|---|---|---|---|---|---|
| vbn | tt | 10.9 mV | 0.30 mV | 11.8 mV | 0.02 mV |
| vbn | ss | 9.6 mV | 0.26 mV | 10.6 mV | 0.11 mV |
| vbn | ff | 13.4 mV | 0.52 mV | 13.7 mV | 0.14 mV |
| vbn | ff_cold | 15.8 mV | 0.24 mV | 17.3 mV | 0.16 mV |
| vbp | tt | 15.2 mV | 0.51 mV | 15.6 mV | 0.15 mV |
| vbp | ss | 17.7 mV | 0.65 mV | 18.9 mV | 0.11 mV |
| vbp | ff | 15.4 mV | 0.45 mV | 14.4 mV | 0.21 mV |
| vbp | ff_cold | 26.2 mV | 0.32 mV | 24.1 mV | 0.21 mV |
| vbc | tt | 343 mV | 159 mV | 95.6 mV | 0.89 mV |
| vbc | ss | 340 mV | 116 mV | 148 mV | 1.22 mV |
| vbc | ff | 352 mV | 287 mV | 64.8 mV | 3.76 mV |
| vbc | ff_cold | 377 mV | 144 mV | 98.9 mV | 2.19 mV |
| vsh | tt | 8.2 mV | 0.39 mV | 8.6 mV | 0.08 mV |
| vsh | ss | 7.1 mV | 0.27 mV | 7.7 mV | 0.05 mV |
| vsh | ff | 9.7 mV | 0.59 mV | 9.8 mV | 0.19 mV |
| vsh | ff_cold | 11.1 mV | 0.24 mV | 12.7 mV | 0.06 mV |

vbc's move at ff includes the return edge, where C_H lifts the hold node and M_HC draws on vbc for about 1 us.

| Figure | Corner | Before | After |
|---|---|---|---|
| vout from the lines, 2 us to 10 us after the return | tt | 6.1 mV to 6.3 mV | 0.07 mV to 0.20 mV |
| | ss | 10.2 mV to 10.3 mV | 0.21 mV to 0.26 mV |
| | ff | 3.0 mV to 3.4 mV | 0.30 mV to 0.36 mV |
| | ff_cold | 11.8 mV to 12.3 mV | 0.09 mV to 0.10 mV |
| supply.settle_mv | tt | 6.29 mV to 6.46 mV | 0.99 mV to 1.13 mV |
| | ss | 8.71 mV to 9.02 mV | 1.28 mV to 3.07 mV |
| | ff | 6.52 mV to 8.33 mV | 0.92 mV to 1.26 mV |
| | ff_cold | 8.32 mV to 8.48 mV | 0.90 mV to 0.94 mV |
| supply.dropout_over_mv at 5 mA | tt | 32.1 mV to 32.3 mV | 33.7 mV to 33.8 mV |
| | ss | 8.3 mV to 8.5 mV | 30.0 mV to 30.1 mV |
| | ff | 30.5 mV to 32.1 mV | 34.8 mV to 35.3 mV |
| | ff_cold | 7.8 mV | 4.8 mV to 4.9 mV |
| supply.dropout_over_mv at 0 mA | tt | 155 mV to 175 mV | 164 mV to 184 mV |
| | ss | 68 mV to 83 mV | 142 mV to 158 mV |
| | ff | 182 mV to 203 mV | 175 mV to 198 mV |
| | ff_cold | 7.9 mV to 13.2 mV | 63 mV to 73 mV |
| vout at its lowest in the dip, 5 mA | ss | 1.036 V | 1.147 V |
| | ff_cold | 0.816 V | 1.141 V |
| supply.restart_over_mv, 0.1 mA, 50 pF | tt, ss, ff, ff_cold | 2.64, 2.49, 0.89, 4.73 mV | 2.81, 3.55, 0.07, 4.61 mV |
| iq.iq_ua | tt | 76.8 uA | 78.2 uA |
| noise.vn_100k_nv and vn_peak_nv, 1 mA | tt, ss, ff | 52.1, 49.5, 54.5 nV/rtHz | 48.3, 46.2, 49.6 nV/rtHz |
| bias_start.t_on_us | tt, ss, ff, ff_cold | 14.2, 16.9, 11.8, 13.4 us | 11.6, 14.2, 8.7, 10.3 us |
| bias_start.t_on_us at the crossings | worst | 17.8 us (ss_high_supply) | 14.9 us (ss_high_supply) |

The dropout overshoot at 5 mA stays under the specification's 50 mV at every corner, but it grew at ss, where the pass gate now goes deeper in dropout than with the collapsed vbc of before. At 0 mA the row was already out of reach at tt and ff (notes Dropout overshoot at light load, attempts 1 to 4), and ff_cold now misses it there as well. Before the change vout fell 380 mV below vin during the dip at ff_cold and 5 mA, which kept the overshoot small at that corner.

The other rows were run on the schematic at the four corners before and after. Each row that was met before is still met, and psrr_10m stays near its earlier 2 dB to 3 dB. The worst phase margin is 50.2 deg at ss in both, vout_accuracy reads 1.3528 V to 1.3598 V (1.3457 V to 1.3573 V before), the startup time at ff grew from 11.9 us to 17.7 us, and function at ff from 3.3 mV to 6.6 mV. make hold passes, and its bench does not include the bias block.

## Runs

The figures after come from commit 7ef105c and those before from f5160b9, all on the schematic. Each supply run was
`signoff sim signoff/donreg.toml supply --schematic --corner C --samples 0 --at iload=0,5m --at cload=0,50p -j 2 --out build/run_supply_C`
for C in tt, ss, ff and ff_cold, and the restart row ran with `--at iload=0.1m --at cload=50p` instead. iq ran as `signoff sim signoff/donreg.toml iq --schematic --corner tt --samples 0 -j 2 --out build/run_iq`, and bias_start at the four corners and noise at tt, ss and ff likewise. The crossings ran as `signoff sim benches/crossings.toml bias_start --schematic --samples 0 -j 2`, and dc, stab, top and psrr at their rows' conditions at each corner. The line figures after are from `make budget` at 7ef105c. Those before are from `signoff sim benches/budget.toml budget --schematic --samples 0 -j 2` at 7ef105c with build/netlist/bias.spice netlisted from cells/bias.sch of f5160b9, since the budget deck of f5160b9 has no vsh, no move in the dip and no frozen copy. Each variant named above is the netlist of 7ef105c with that one change, run through the same supply bench at the four corners, or through the crossings for M_BNE. `bash tests/faults/make_patches.sh` retyped bias_ground_ref, every patch applies with `patch --dry-run`, the patched schematic still fails psrr_100k at the four corners (−2.6 dB to −3.8 dB), and `make test` passes. The switch resistances and the detector's threshold in the first table, and the V_SG of the regular PMOS under Cause, come from DC sweeps of single devices on the corners' models, outside the project's benches. No `signoff run` was made, so the extracted core has not been run with this bias block.
