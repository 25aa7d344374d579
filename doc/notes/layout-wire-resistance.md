# Wire resistance of the core

The extraction of signoff/core.toml keeps capacitance only. The resistance of the wires in and beside the loop is therefore solved on the drawn shapes by `make resistance`, and `make wires` runs the stab bench on the core extracted with its wire resistance, beside the same bench on the sign-off extraction. The figures below are for the drawing of the note Core redrawn for the continuous gate drive, with M_FL at 3 um and the Kelvin feed of the vin lines (note Kelvin feed of the vin lines), from `make resistance` at commit 3ca03c7.

## Resistances

| Wire | From | To | Resistance |
|---|---|---|---|
| gate bus, the 100 pass units drawing equal currents | right gate line at the M_CN drain track | pass gates | 4.57 ohm |
| gate bus, nearest unit alone (bottom row, right column) | right gate line at the M_CN drain track | pass gate | 4.51 ohm |
| gate bus, farthest unit alone (top row, fifth column from the left) | right gate line at the M_CN drain track | pass gate | 5.20 ohm |
| gate bridge over the spine, in the gate bus | right gate line | left gate line | 3.41 ohm |
| R_M feed, both ends, in series with R_M | right gate line at the M_CN drain track, and R_M's upper terminal | R_M's lower terminal, and the edge of the first C_M top plate | 6.54 ohm (3.51 ohm and 3.03 ohm) |
| vsense trace | vsense pin | sources of M_EA1 to M_EA4, a quarter each | 0.55 ohm |
| M_FL source | vsense pin | source via1 of M_FL | 9.49 ohm |
| M_FL drain | via1 of M_FL's drain | right a line at the M_CN source track | 10.08 ohm |
| M_UL drains, the ten units drawing equal currents | source via1 of M_UO | drain via1 of M_UL | 8.98 ohm |
| M_UL drains, one unit alone | source via1 of M_UO | drain via1 of the unit | 9.35 ohm to 9.76 ohm |
| vout | met3 bar under the pass array | load point (vout pin, met4) | 0.31 ohm |
| vin, the 24 source strips of M_B2 drawing equal currents | vin pin | source via1 of M_B2 | 5.99 ohm |

Most of the gate bus is now the bridge that joins the gate lines of the two sides of the spine. Like every bridge it is 0.8 um tall with one row of via3 on each line, two cuts on the 1.0 um right line and three on the 1.5 um left line, which make 2.84 ohm of its 3.41 ohm. The gate figures start where the M_CN drain track meets the right gate line. The track itself lies in series with the drain of M_CN, a current source, and is left out. The R_M feed adds 0.9% to the 0.73 kOhm of R_M. Its lower end takes 1.8 ohm on the 1.8 um met2 track that crosses the right half of the spine to the gate line. The vsense trace is short because the C_M bottom plates abut the vsense line over its whole height, so the line and the plates form one met3 sheet about 35 um wide from the pin to the track of the common-centroid row.

M_FL carries well under 1 uA at rest and its single finger is some kilohms, so its feeds do not matter, although each has only a few cuts of every via and runs on the 0.6 um lines of the left side. At 1 um its source was tied to its ring and was measured at the body tie (15.66 ohm, drain 12.03 ohm, at f5160b9). M_UL carries at most a tenth of the pass current, and 6.7 ohm of its 9.0 ohm is the 0.6 um ul line between its met4 band and the track of M_UO. The vin stack starts 2 um lower since M_FL was widened, which lengthened that stretch of line. The vin figure covers the met4 line over the bar, the left vin line down to M_B2 at the foot of the stack and the bridge to the right line, which carry only the currents of the two stacks (about 28 uA in M_B2).

## Method

Sheet and contact resistances are the nominal values of the extraction section of the kit's Magic technology file.

| Layer | Resistance |
|---|---|
| met1, met2 | 0.125 ohm/sq |
| met3, met4 | 0.047 ohm/sq |
| met5 | 0.029 ohm/sq |
| via1 | 4.5 ohm per cut |
| via2, via3 | 3.41 ohm per cut |
| via4 | 0.38 ohm per cut |

`make resistance` (measure/resistance.py) reads build/layout/core.gds with KLayout, flattens it, and takes the shapes and via cuts of the nets gate, vsense, a, ul, cm_top, vout and vin from KLayout's net extraction. A via3 on capm is a top-plate contact and is kept apart from the bottom plate's met3. Each net's metal is cut into square cells of 0.05 um, neighbouring cells of one layer are joined by one square of that layer, and each via cut joins the cells above and below it. The network is solved with SciPy's sparse LU on one thread. A terminal is the met3 under a via2 array where a track meets a line, the met3 of the vin pin, or the met1 under a device's via1 cuts, so the via1 of a terminal is counted and the device's own strips and contacts are not. Each finger of a pass unit takes its gate current from the band under the unit (even fingers) or over it (odd fingers), as the kit's generator contacts the fingers alternately at L 0.15 um. The mean over a group of loads is the mean drop for unit total current with the loads drawing equal currents, which is the series resistance that a uniformly loaded distributed wire presents to its driver. A single-unit figure is the drop with that unit alone drawing current.

The via cuts of each terminal and bridge are counted in the same file, and the solve stops when a count differs from the drawing's (10 via2 on the M_CN drain track, 5 via3 in the gate bridge, 10 via1 at each end of R_M, 19 via1 on each M_EA source, 3 via1 on each of M_FL's source and drain, 12 drain via1 on each M_UL unit, 14 source via1 on M_UO, 5 source via1 on each strip of M_B2, 28 via3 on the vin pin and 14 where the met4 line lands on the vin line). A solve on cells of 0.1 um gave figures up to 1.4% lower.

## Bench

`make wires` extracts the drawn core with its wire resistance (Magic's RC extraction, parasitics = "rc" in benches/wires.toml, 37,252 lines starting with R in the run's cells.spice at commit 3ca03c7) and runs the stab bench on it at the two loads of the lowest margins, 0 mA and 5 mA with 50 pF at 1.98 V, at the corners tt, ss, ff and ff_cold. Beside each it runs the same bench on the sign-off extraction, which keeps capacitance only (`signoff sim signoff/donreg.toml stab`). bias and ref_filter are schematics in both.

## Phase margin

The figures are from `make wires` at commit 3ca03c7, with the floor M_FL at 3 um, the bias lines that ride through a supply dip and the Kelvin feed of the vin lines. Every point is at 50 pF and 1.98 V.

| Corner | Load | Sign-off extraction | With wire resistance | Change |
|---|---|---|---|---|
| tt | 0 mA | 52.91 deg | 53.42 deg | +0.52 deg |
| tt | 5 mA | 57.15 deg | 57.65 deg | +0.50 deg |
| ss | 0 mA | 54.52 deg | 54.89 deg | +0.36 deg |
| ss | 5 mA | 50.84 deg | 51.52 deg | +0.67 deg |
| ff | 0 mA | 51.14 deg | 52.04 deg | +0.89 deg |
| ff | 5 mA | 65.93 deg | 66.15 deg | +0.22 deg |
| ff_cold | 0 mA | 51.89 deg | 52.48 deg | +0.59 deg |
| ff_cold | 5 mA | 63.58 deg | 64.17 deg | +0.59 deg |

The wire resistance raises every margin by 0.22 deg to 0.89 deg, and the lowest margin stays at ss and 5 mA (50.84 deg on the sign-off extraction), against the specification's 45 deg. `make wires` passes. Before the Kelvin feed, at commit a75818b, the stab post refused the wire-resistance run at ss and 5 mA, and the other runs with wire resistance gave 53.39 deg, 57.47 deg, 54.85 deg (ss, 0 mA), 52.00 deg, 66.00 deg, 52.43 deg and 64.00 deg in the order of the table. The sign-off extraction gave the same figures as now, within 0.01 deg.

## Output at 5 mA and the vin wiring

The load current enters at the vin pin and flows along the vin bar over the pass array. The spine's vin lines, which feed every device of the two stacks on vin, are fed from the pin on a met4 line of their own over the bar, and the bar stops short of them (note Kelvin feed of the vin lines). With that feed the output with wire resistance is within 0.5 mV of the sign-off extraction at both loads, and the offset does not depend on the load. The table is from `make wires` at commit 3ca03c7.

| Corner | 0 mA, sign-off extraction | 0 mA, wire resistance | 5 mA, sign-off extraction | 5 mA, wire resistance |
|---|---|---|---|---|
| tt | 1.35505 V | 1.35467 V | 1.35424 V | 1.35383 V |
| ss | 1.35329 V | 1.35297 V | 1.35282 V | 1.35247 V |
| ff | 1.36086 V | 1.36058 V | 1.35613 V | 1.35567 V |
| ff_cold | 1.35408 V | 1.35370 V | 1.35352 V | 1.35312 V |

When the left vin line left the far end of the bar, the output at 5 mA with wire resistance was 3.2 mV to 4.1 mV higher than on the sign-off extraction (3.9 mV at tt, 3.2 mV at ff and 3.8 mV at ff_cold in `make wires` at commit a75818b, and 1.35692 V against 1.35282 V at ss from `signoff sim benches/wires.toml stab --corner ss --samples 0 --at iload=0,5m --at cload=50p --at vdd=1.98 -j 2` on the drawing of commit 01da251). In copies of the ss, 5 mA deck at commit 72ddb14 (operating point only), scaling the resistors of one net by 1e-4 gave vout 1.3494 V for vin, against 1.3545 V with every resistor and 1.3502 V on the sign-off extraction, while gnd, vout, gate and vsense moved it by 0.7 mV at most. The 44 fingers of M_B2 had their sources 2.85 mV below the vin pin, and the fingers of the pass units and M_UL theirs 2.3 mV to 5.5 mV below it. vbp is made in the bias block from vin at the pin, so M_B2's V_SG fell with the load current. Since the Kelvin feed removed the rise, it came from the devices on the spine's vin lines, and the drop under the pass units themselves, which they still have, is corrected by the loop.

At ss and 5 mA the same effect turned the sign of the loop gain at low frequency. In a copy of the deck at commit 72ddb14 swept from 1 Hz the return ratio was 81.4 dB, within 3 deg of -180 deg up to 100 Hz, and its phase rose through -135 deg near 2 kHz toward -90 deg, which is a single pole in the right half-plane. On the sign-off extraction it is 77.8 dB at 0 deg, with its dominant pole near 2.8 kHz. The post of the stab bench stops on any phase beyond 90 deg at its lowest frequency (-155.9 deg at 1 kHz on the drawing of 01da251). The closed loop was stable nonetheless. `signoff sim benches/wires.toml top --corner ss --samples 0 --at cload=50p --at vdd=1.98` at commit a75818b held vout at 1.35692 V to 1.35693 V over the last 10 us at 5 mA, with an undershoot of 98.2 mV and an overshoot of 92.0 mV, and at 1.62 V gave 100.6 mV and 88.8 mV. The same command at commit 3ca03c7, on the Kelvin feed, holds vout at 1.3525 V at 5 mA and 1.3528 V at light load, with an undershoot of 100.5 mV and an overshoot of 96.3 mV, against the specification's 150 mV for each. It was not run at 1.62 V.

## Earlier drawings

On the drawing before the supply-side change, with one gate line, the gate bus was 1.02 ohm (0.99 ohm to the nearest unit, 1.61 ohm to the farthest), and lumped resistors for it, the R_M feed and the vsense trace moved the margin by less than 0.05 deg. On the single-stack drawing with the comparator gate drive and the supply feed-forward, `make wires` raised the margin by 0.04 deg to 0.8 deg at tt, ss and ff.
