# Core redrawn for the continuous gate drive

The core cell (level_shift, cafvf_loop and pass_array) was redrawn at commit f5160b9 for the continuous gate drive. The earlier drawing was one tall stack of rows beside a spine of met3 lines, with the common-centroid row and the pass array above the stack and the MIM columns beside them. The new one has two stacks of rows, one on each side of the spine, and the MIM columns stand over both.

## Floorplan

From left to right the cell holds the vin stack with the pass array over it, the spine, and the gnd stack with the common-centroid row at its head.

| Part | Position | Contents |
|---|---|---|
| vin stack | left of the spine, y 28.4 um to 130.4 um | M_B2 (four rows), M_GH, M_HV, M_VM, M_VO, M_HM, M_UB, M_UM, M_HL, M_UO, M_FL |
| pass array | over the vin stack, vout bar at y 128.2 um, vin bar at y 206.2 um | M_P (10 rows of 10 units), M_UL (one row of 10 units over them) |
| spine | x 64.23 um to 99.43 um | 9 met3 lines for the left side, 21 for the right side |
| gnd stack | right of the spine, y 0.5 um to 188.75 um | M_HIN, M_HIP, M_HU, R_DU, M_DR, M_DP, M_DU, M_S, M_B1, M_FS, M_HS, M_FF, M_CN, M_HA, M_B3, R_M, M_XM, M_HX, M_XD, M_XS, then the common-centroid row |
| left MIM columns | over the vin stack, under the vout bar | C_FF (four units in the outer column, two in the inner), C_DV (one unit under C_FF in the inner column) |
| right MIM columns | over the gnd stack, top-aligned with the cell | C_M (five units) against the sense line, C_C (six units) beside it |

Each row lies against the spine, and its source, drain, gate and body tracks (met2) run to the lines of its own side. A net that has rows on both sides has a line on each side, and the two lines are joined by a met4 bridge across the spine, at a height that no other met4 crossing uses. The layout script stops with an error when two met4 crossings come within 0.4 um of each other. The two stacks therefore never cross each other's tracks, which is what shorted vg to vbn and gnd in the first drawing of the supply side (note Supply side and gate drive in the core layout).

The bottom plates of C_FF and C_DV abut the vin line, the first line of the left side, and those of C_M abut the vsense line, the last line of the right side. The gate line is fed from both stacks. M_B2, M_GH, M_VO, M_UO and the gate of M_FL reach its left half, and M_CN, M_FF and the lower end of R_M its right half. The pass array keeps its gate trunks on both sides, and the right trunk lies against the spine, fed from the left gate line at every band. M_UL is a row of ten pass units over the array. Its sources sit on the array's vin track and its gates on the two top gate bands, and its drains have a met2 track of their own, lifted through a met3 stub and via3 on every column to a met4 band that runs to the ul line.

## Area

| Figure | Earlier drawing | This drawing |
|---|---|---|
| cell area (core.area_um2) | 63,266 um2 | 34,339 um2 (163.52 by 210.0 um) |
| MIM units of 30 by 30 um | 18 (C_M 5, C_C 6, C_FF 6, C_FG 1) | 18 (C_M 5, C_C 6, C_FF 6, C_DV 1) |
| MIM area (capm) | 16,200 um2 | 16,200 um2 |
| MIM share of the cell | 26% | 47% |

The area of this drawing is the bounding box of build/layout/core.gds at commit f5160b9, and the MIM area is the capm of the same file, both measured with KLayout. The earlier area is core.area_um2 of the signoff run on the earlier drawing.

## Gate contacts of M_UL

M_UL was first drawn with alternating gate contacts. The kit's generator contacts the fingers of a multi-finger device whose L is below 0.26 um alternately at the top and at the bottom (min_allc in the generator), and M_UL has the pass device's L of 0.15 um. A row of a stack joins the gate pads along its top only, so the fingers contacted at the bottom had no gate connection. The pass units meet this with a gate band under each row and one over it, so M_UL is now drawn as one more row of pass units over the array, on the bands of the last pass row and the band over it.

## Length of R_DU

R_DU (res_high_po_0p35, W 0.35 um, L 20 um) was first drawn as the kit's snake, and it extracted at L 16.23 um against the 20 um of the schematic. The turns of a snake count as fewer squares than their drawn length. The generator alone reproduces the figure in Magic 8.3.629: four fingers of 5 um extract at 16.23 um, two of 10 um at 15.97 um and eight of 2.5 um at 16.70 um, and one straight finger of 20 um at 20 um. R_DU is now drawn straight and upright in the gnd stack by the `upright_resistor` proc of layout/capacitors.tcl, with one end on the up track at its head and one on the ub track at its foot.

## met4 beside the C_M top plates

The C_M top plates (met4, wider than 3 um) start 0.395 um right of the spine's right edge, which is also the right edge of the vsense line, the last line of the right side. met4 that ends at that edge, as the bridge of vsense does, stands 0.395 um from the plates, short of the 0.4 um that met4 must keep from a plate wider than 3 um (met4.5b). Every met4 that a line takes through `drop` now stops 0.03 um short of the line's right edge, 0.425 um from the plates.

## Landing of up on C_DV

up reaches the top plate of C_DV on met5. A via4 of the core cell must not overlap the via3 array that the kit's generator draws on every top plate (note Node a onto the C_C top plates), and in a column of several units it lands between two of them. C_DV is a column of one unit, so there is no such gap. Its landing is centred on the upper edge of the plate, at y = dv_top (60.4 um). The met4 pad reaches 0.44 um down over the plate, whose met4 ends at 59.74 um, the via4 cut (60.0 um to 60.8 um) stays 0.5 um above the highest via3 of the plate (59.5 um), and the pad ends 1.9 um below the C_FF2 plate above (63.4 um).
