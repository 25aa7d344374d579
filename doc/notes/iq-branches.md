# Quiescent current by branch

The iq row allows 80 uA at tt, 1.8 V, 27 C and zero load, counted as the supply current plus the current into vref. The table gives each branch of the regulator before and after the continuous gate drive replaced the comparators.

The figures before are those of finding H6 of the design review, read from operating points of the regulator with the comparator drive (commit dc8fd1f). The figures after are from `make branches` (benches/branches.sp, an operating point on the schematic at tt and zero load), which prints the drain current of each listed device and the bias block's share as the supply current less the core's branches from vin, at commit 5783f67.

| Branch | Before (uA) | After (uA) |
|---|---|---|
| pass device M_P | 33.8 | 29.5 |
| of it, bleed M_B3 | 20.7 | 13.4 |
| of it, M_EA (four units) | 10.3 | 12.8 |
| of it, detectors (M_DA, M_DX) or the pull-up's sense unit M_EU | 2.8 | 3.2 |
| of it, floor M_FL | none | 0.0001 |
| M_B2 into the gate, then M_CN and M_FF to gnd | 23.3 (with M_FB) | 28.1 |
| supply-edge pull-up (M_DP, M_VM, M_VO) | none | 0.45 |
| bias block | 18.2 | 17.4 |
| of it, hold comparator | 1.85 | off after the release |
| level shifter M_R, from vref | 2.5 | 2.85 |
| iq | 78.8 | 78.2 |

The bleed was cut from 20.7 uA to 13.4 uA because the loop no longer needs it to keep the pass device's current up at zero load, and its place in the budget went to M_B2, which now feeds both M_CN (20.5 uA) and the feed-forward cascode M_FF (7.7 uA). M_B1 (33.3 uA) and M_FS (7.7 uA) carry the same currents to gnd from node a and s2, so they are not added again. The output pull-up (M_UB, M_UM, M_UO) and the floor carry less than 1 nA at rest.

The hold comparator of the bias block serves only power-up and restart, and M_VS now cuts its tail once the hold is released, which saves 1.9 uA. The low-Vt multiplier that keeps the bias lines through a supply dip (note Bias lines through a supply dip) raised every line's current by about 3.6%, which takes back most of that saving and leaves 1.8 uA of margin to the 80 uA limit.
