# Supply side and gate drive in the core layout

The core now carries the gate drive and the supply feed-forward of cafvf_loop. Every transistor is a row of the one device stack left of the spine, with its source, drain, gate and body on met2 tracks that run right to the met3 line of their net. From the bottom up the stack holds the four M_B2 rows, M_FB and M_FD, R_FF, then M_FF, M_GH and M_CN, which feed the gate line from below. The pull-down half of the gate drive (M_DB, M_IB, M_DN and M_XB) comes next, then the vbn rows with the drive sinks M_TB, M_LB and M_TX at their foot and M_TA at their head, and last the pull-up half (M_DA, M_NA, M_NX, M_UP, M_LL and M_DX) under the common-centroid row. The nodes above, excess, liftb, belowb and lower have lines of their own, 0.6 um wide, between the stack and the vout line.

C_FF stands left of the vin line as a column of six units whose bottom plates abut the line. Its top plates reach the s2 line on met5 from a landing between the two lowest units, because the kit's column runs its bottom-plate strip (met4) along its right side. C_FG stands under C_C with its top plate on a met4 bar to the cascode line and its bottom-plate strip led round its foot to the gnd line on met4. R_FF is the kit's snake of 32 fingers of 18.5 um, which extracts as one resistor of 591.87 um.

## Tracks from both sides of the spine

The first drawing put R_FF, M_NA, M_NX, M_XB, M_IB, M_DA and M_DB in a second stack right of the spine, under C_M. LVS reported `the ports vg and vbn are shorted` and `the ports vg and gnd are shorted`. The tracks of that stack ran left to their lines while those of the main stack ran right to theirs, so both crossed the spine at the same heights on met2. Every transistor is now in the one stack, and only the MIM units stand right of the spine.

## Narrow devices

The 1 um devices (M_DX, M_NA, M_NX, M_DN, M_IB and M_FS) have no room for a source band and a drain band inside the finger. Their source strip is joined on met1 to the left side of the guard ring and reaches its net through the body track. With vias on the left and bottom ring sides at full coverage, the kit's DRC deck reported ct.2 and m1.1 and Magic mcon.2 and met1.1 at the lower left corner of each ring, where the two rows of contacts meet. At M_DX the lower gate contact (L 0.15 um) also failed m1.6 and met1.6 (met1 area under 0.083 um2). The left side is now covered at 50%, and a met1 patch of 0.6 by 0.3 um widens the lower gate pad.

## R_M feed above C_M

The taller stack raised the vin bar, and the MIM columns were still aligned to it at their top. The met4 feed from R_M, 9 um above the vin bar, then passed over C_M, and LVS found cm_top and one end of R_M unmatched. The columns now end 15 um above the vin bar.

## Ends of R_FF

Both ends of R_FF lie at its foot and rise on met2 over the fingers to their tracks. In the first version the lower track started at the end away from the spine and ran over the riser of the other end, and LVS found cascode and diode as one net, and R_M as the only res_high_po of the layout. The far end now takes the upper track.

## Capacitance on the gate drive nodes

With DRC and LVS clean, the top bench on the extracted core (`signoff sim signoff/donreg.toml top --corner tt --samples 0`) showed a dip of 266.2 mV after the load release at 50 pF, against 34.9 mV for the schematic. The drive nodes then had lines in the spine that ran the height of the stack. Copies of that run were rerun in ngspice with the wiring capacitors of some drive nodes removed from the extracted netlist, on that drawing and on the next one (narrow lines, drive rows in one block). The table gives the dip at tt and 50 pF.

| Removed | Lines in the spine | Narrow lines, drive rows in one block |
|---|---|---|
| nothing | 266.2 mV | 164.7 mV |
| above | 140.3 mV | 42.4 mV |
| liftb | 174.9 mV | 143.2 mV |
| belowb | 221.9 mV | |
| lower | 265.2 mV | |
| belowb and lower | | 150.7 mV |
| excess | | 162.1 mV |
| above and liftb | | 0.6 mV |
| all five | 1.3 mV | 0.6 mV |

above is driven by the difference of the M_DA and M_TA currents, about 1 uA, and each extra 10 fF keeps M_UP on for tens of nanoseconds after vout has returned, so the gate overshoots and vout dips. The pull-up half therefore sits next to M_TA and the pull-down half next to M_TB and M_LB, on narrow lines beside the rows, and the drain bands of the drive nodes are cut to 1 um.

| Drawing | above | liftb | belowb | lower | excess | Dip at tt, 50 pF |
|---|---|---|---|---|---|---|
| lines in the spine | 52.6 fF | 51.2 fF | 70.7 fF | 49.4 fF | 54.0 fF | 266.2 mV |
| narrow lines, drive rows in one block | 17.2 fF | 12.1 fF | 27.0 fF | 21.4 fF | 18.7 fF | 164.7 mV |
| halves beside their sinks | 11.8 fF | 10.9 fF | 18.5 fF | 15.7 fF | 31.9 fF | 133.2 mV |

The capacitances are the wiring capacitances of the extraction of signoff/core.toml.
