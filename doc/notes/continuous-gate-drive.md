# Continuous gate drive

The pass gate is pulled up by M_B2 (27.6 uA at tt) and pulled down by the cascode M_CN (20.3 uA) and the feed-forward cascode M_FF (7.4 uA). Every transient path beside them is a current that grows smoothly with the output's excess above regulation or with the rate of the supply, and none has a trip point or a stage that switches from rail to rail. The drive replaced two current comparators with inverters (note Gate drive), which made the output limit-cycle after every falling supply edge.

## Paths

| Path | Devices | Acts on | At rest |
|---|---|---|---|
| supply feed-forward | C_FF (10.9 pF, vin to s2), M_FF (NMOS, gate on vbc, gate to s2), M_FS (s2 to gnd, 7.4 uA) | the rate of vin, both directions | M_FF carries M_FS's current |
| output pull-up | M_EU (one M_EA unit on vg and vsense) against M_XS (1.25 M_B1 units), M_XD and M_XM (1:1), M_UM and M_UO (1:10), M_UL (ten pass units) in series | vout above regulation | x held low, M_UO off |
| supply-edge pull-up | C_DV (one MIM unit) and R_DU (23 kOhm, 45 ns) into up, M_DU, M_VM and M_VO (1:6) | the rate of a rising vin | 0.05 uA in M_DU, 0.1 uA in M_VO |
| pull-down | M_CN from node a, with C_C from the sense line | vout below regulation | the loop's own current |
| dropout floor | M_FL, a 3 um pass finger from vsense to node a, gate on the pass gate, n-well on vin | the pass device leaving saturation | 0.13 uA (ss) to 0.67 uA (ff), 5 mA, 1.62 V |

The feed-forward cascode is an NMOS whose gate is the bias line vbc itself, so it has no filter of its own to recover from. On a falling supply C_FF pulls s2 down and M_FF's V_GS rises, so M_FF pulls the gate down with vin and is never cut off. On a rising supply C_FF lifts s2, M_FF's current falls toward zero and M_B2 lifts the gate. M_FF can lower its current only by its 7.4 uA, and the supply-edge pull-up adds the rest for the 100 ns edges of the supply bench. Its current follows dvin/dt through the 45 ns high-pass of C_DV and R_DU, so it is gone within a few hundred nanoseconds of the edge.

The output pull-up is a current mirror of the excess of one M_EA unit over 1.25 units of M_B1. It conducts once vout is some tens of millivolts above vg plus V_SG, and its current then rises with the excess. M_UL, ten pass units with their gate on the pass gate, sits in series with M_UO, so the pull-up can never carry more than about a tenth of the pass device's current. At light load it therefore cannot lift the gate past the point where the pass device turns off, which the comparator's M_UP did (M_UP lifted the gate to 1.83 V at ss, 0 mA).

The pull-down needs nothing from vsense. M_B1 and M_CN take their supply from vbn and the gate, so the gate is pulled down at any output voltage.

M_FL is the floor. Its source is the pass device's drain (through vsense) and its gate is the pass gate, so it conducts once the gate falls a threshold below vout, which is where the pass device leaves saturation. Its n-well is on vin, so the pass device's V_SD raises that threshold at rest and no longer in dropout, where vin meets vout. Its current lifts node a, M_CN then draws less, and the gate stops winding down. It is a linear clamp at the pass device's own drain voltage, unlike the earlier replica M_DX, which saw 0.96 V across it where the pass device had 0.32 V and conducted statically at ff and -20 C. The floor's distance from engaging at rest is given in the note Settle budget, and its width in the note Dropout floor width.

Every tap of the drive is on vsense, not vout, so the stab bench's probe breaks every path that acts at rest. tests/test_netlist.py fails if any transistor other than the pass device and the bleed M_B3 touches vout.

## Hold

While holdb is low, M_GH holds the gate at vin, and the inverter M_HIP and M_HIN raises hold, so that M_HA, M_HS, M_HX and M_HU hold node a, s2, x and up at gnd, and M_HM, M_HV and M_HL hold um, vm and ul at vin. vbc, the gate of both cascodes, is held at gnd by the bias block. `make hold` runs the core with holdb low and the bias lines forced to their preset values (vbn at vin, vbp and vbc at gnd) and their off values (vbn and vbc at gnd, vbp at vin). At tt, ss, ff and ff_cold every held node came within 36 mV of its rail (ff) and the gate within 1 uV of vin. With the earlier drive, liftb settled at 1.97 V against vin at 1.80 V and node a at -0.2 V to -0.38 V in the same state.

## Results

The figures are from `signoff sim` of the supply bench on the schematic at every corner, 0 and 5 mA, 0 and 50 pF (the settle figures after the supply edges), and from `make budget`.

| Figure | Earlier drive (extracted) | This drive (schematic) |
|---|---|---|
| reversals larger than 5 mV within 10 us of a falling edge | 11 to 57 | 2 |
| settle after the rising and falling edges, worst | not measured | 1.15 mV (tt, 5 mA) |
| rising line step at ss, 0 mA, 0 pF | +396 mV, then -841 mV | 139.7 mV |
| dropout_over_mv at 0 mA, worst | 400 mV | 202.9 mV (ff, 0 pF) |

The dropout overshoot at 0 mA is still over its 50 mV limit at tt and ff (notes Dropout overshoot at light load, attempts 1 to 4).
