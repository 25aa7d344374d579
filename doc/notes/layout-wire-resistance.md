# Wire resistance of the gate bus and the sense trace

The extraction of signoff/core.toml keeps capacitance only, so the resistance of the two wires that sit inside the loop was counted by hand from the drawn core and added to the extracted netlist as lumped resistors. The stab bench then shows that both leave the phase margin unchanged.

## Resistances

| Wire | From | To | Resistance |
|---|---|---|---|
| gate bus, all 100 pass units drawing equal current | gate line at the M_CN drain track | pass gates | 1.02 ohm |
| gate bus, one unit alone, nearest (bottom row, right column) | gate line at the M_CN drain track | pass gate | 0.99 ohm |
| gate bus, one unit alone, farthest (top row, fourth column) | gate line at the M_CN drain track | pass gate | 1.61 ohm |
| R_M feed, in series with R_M | top of the gate line | first C_M top plate | 2.93 ohm |
| vsense trace | vsense pin | sources of M_EA1 to M_EA4 | 1.09 ohm |

The gate figures are measured from the point where the M_CN drain track meets the gate line. The track itself is left out, because it lies in series with the drains of M_CN and M_B2, which are current sources. The R_M feed adds 0.4% to the 0.73 kohm of R_M, and most of it (2.18 ohm) is in the via stacks on the two ends of the resistor, whose size is set by the terminals of the kit's cell.

## Method

Sheet and contact resistances are the nominal values of the extraction section of the kit's Magic technology file.

| Layer | Resistance |
|---|---|
| met1, met2 | 0.125 ohm/sq |
| met3, met4 | 0.047 ohm/sq |
| via1 | 4.5 ohm per cut |
| via2, via3 | 3.41 ohm per cut |

Wire widths and lengths were taken from the layout scripts, and the via cuts of each array were counted in build/layout/core.gds with KLayout. The gate bus was solved as a resistor network: the met3 gate line, the met2 feed to the right trunk at each of the 11 bands (21 via2 cuts each), both trunks as met1 and met2 in parallel, the met2 bus under the array that feeds both trunks (35 via2 cuts), and each met1 band cut into column segments. Each pass unit draws half its current from the band under it and half from the band over it. The 1.02 ohm is the mean voltage drop over the 100 units for unit total current, which is the series resistance that a uniformly loaded distributed line presents to its driver. The single-unit figures are the transfer resistances with one unit drawing current alone.

The vsense trace is 0.21 ohm of met3 line (4.5 squares, 2.5 um wide), 0.04 ohm of via2 (90 cuts) onto the 6 um met2 track of the pair row, 0.78 ohm along the track to the four M_EA sources (mean drop, each unit drawing a quarter), and 0.06 ohm in the four via1 strips (18 cuts each). The C_M and C_C bottom plates join the line beside the pin, so their current does not pass through the trace.

## Bench

The extracted core (`signoff extract signoff/core.toml core`, build/extracted/core.spice) was edited into a copy in which the 400 pass fingers take their gate from a node gate_p, R_M takes its gate end from a node rm_feed, and M_EA1 to M_EA4 take their sources and wells from a node vsense_ea:

    Rgate_bus gate gate_p 1.015
    Rm_feed gate_p rm_feed 2.934
    Rvsense_trace vsense vsense_ea 1.09

Both netlists were listed as the schematic of the cell core in a configuration under build/f5, beside the schematics of bias and ref_filter, with a copy of benches/stab.sp and the corners of the locked limits. Each case was run as

    signoff sim build/f5/stab_wired.toml stab --corner tt --samples 0 --at iload=5m --at cload=0 --at vdd=1.62,1.98
    signoff sim build/f5/stab_wired.toml stab --corner tt --samples 0 --at iload=0 --at cload=50p --at vdd=1.62,1.98

and likewise at ss and ff, and with build/f5/stab_extracted.toml for the unedited netlist.

## Phase margin

| Corner | Load | Supply | Extracted core | With the resistors |
|---|---|---|---|---|
| tt | 5 mA, 0 pF | 1.62 V | 76.54 deg | 76.58 deg |
| tt | 5 mA, 0 pF | 1.98 V | 72.71 deg | 72.76 deg |
| tt | 0 mA, 50 pF | 1.62 V | 52.61 deg | 52.63 deg |
| tt | 0 mA, 50 pF | 1.98 V | 52.01 deg | 52.02 deg |
| ss | 5 mA, 0 pF | 1.62 V | 72.34 deg | 72.39 deg |
| ss | 5 mA, 0 pF | 1.98 V | 68.71 deg | 68.75 deg |
| ss | 0 mA, 50 pF | 1.62 V | 53.05 deg | 53.06 deg |
| ss | 0 mA, 50 pF | 1.98 V | 52.42 deg | 52.44 deg |
| ff | 5 mA, 0 pF | 1.62 V | 83.02 deg | 83.06 deg |
| ff | 5 mA, 0 pF | 1.98 V | 78.80 deg | 78.84 deg |
| ff | 0 mA, 50 pF | 1.62 V | 58.72 deg | 58.74 deg |
| ff | 0 mA, 50 pF | 1.98 V | 62.05 deg | 62.07 deg |

The resistors move the margin by less than 0.05 deg, and the worst case stays at tt, 0 mA and 50 pF with 1.98 V.

## Redrawn core

The core was redrawn with the gate drive and the supply feed-forward, and the gate line from M_CN now runs about 157 um further down the stack. The count above was not repeated by hand. Instead `make wires` extracts the drawn core with its wire resistance (Magic's RC extraction, parasitics = "rc" in benches/wires.toml, some 32,000 resistors) and runs the stab bench at the two loads of the lowest margins beside the same bench on the sign-off extraction, which keeps capacitance only. The gate line between M_CN and the pass array lies in series with the drains of M_CN, M_FF, M_UP, M_DN and M_GH, which are current sources or off at rest, so its length does not enter the loop.

| Corner | Load | Sign-off extraction | With wire resistance |
|---|---|---|---|
| tt | 0 mA, 50 pF, 1.98 V | 62.49 deg | 62.95 deg |
| tt | 5 mA, 50 pF, 1.98 V | 57.40 deg | 57.65 deg |
| ss | 0 mA, 50 pF, 1.98 V | 62.27 deg | 62.71 deg |
| ss | 5 mA, 50 pF, 1.98 V | 51.65 deg | 51.99 deg |
| ff | 0 mA, 50 pF, 1.98 V | 73.13 deg | 73.97 deg |
| ff | 5 mA, 50 pF, 1.98 V | 65.52 deg | 65.56 deg |

The wire resistance raises the margin by 0.04 deg to 0.8 deg at every point, and the worst case stays at ss, 5 mA and 50 pF with 1.98 V.
