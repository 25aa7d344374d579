# donreg

donreg is a capacitor-less 1.35 V linear regulator on SKY130 (sky130A) for the VCO and CDR supply of an optical-link receiver. It runs from a 1.62 V to 1.98 V rail, delivers 0 to 5 mA into up to 50 pF, and is built for low output noise beside switching logic. The output stage is a cascoded flipped voltage follower (CAFVF): the common-gate error transistor M_EA has its source on the output, and a replica PMOS M_R at equal current density shifts the 1.35 V reference down by the same V_SG, so the output equals the reference to first order with no trim.

## Block diagram

```
            vin ───────────┬───────────────────────────┬──────────────┐
                           │                           │              │
 vref ── level_shift ── vsh ── ref_filter ── vg ──┐    │         pass_array
         (M_R, M_S)           (R_F, C_F)          │    │   (M_P, C_M, C_C)
                                                  ▼    ▼              │
                                              cafvf_loop ── gate ─────┤
                               (M_EA, M_CN, M_B1, M_B2, M_B3) ── a ───┤
             (pull-ups M_UO, M_VO; floor M_FL; feed-forward C_FF, M_FF) │
                                                  ▲                   │
                                         vsense ──┴──────── vout ─────┴── vout
 bias (beta multiplier, start-up, filtered vbn and vbp, vbc) ── vbn, vbp, vbc
```

## Results

<!-- results: written by make datasheet from the last signoff run -->

Written by `make datasheet` from `signoff run signoff/donreg.toml` at commit 6031805 (SIGNOFF OPEN). The datasheet, doc/datasheet.md, gives every row at every corner.

| Row | Limit | Worst | Where | Status | Netlist |
|---|---|---|---|---|---|
| iq | at most 80 uA | 78.235 uA | tt | met on the schematic | extracted core, bias and ref_filter schematic |
| vout_accuracy | 1.32 V to 1.38 V | 1.3608 V | ff, 0 mA, 1.98 V | met on the schematic | extracted core, bias and ref_filter schematic |
| vout_mismatch | 1.32 V to 1.38 V | 1.3629 V | tt, 0 mA, 1.98 V, sample 13 | met on the schematic | extracted core, bias and ref_filter schematic |
| phase_margin | at least 45 deg | 50.788 deg | ss, 50 pF, 5 mA, 1.98 V | met on the schematic | extracted core, bias and ref_filter schematic |
| undershoot | at most 150 mV | 115.15 mV | ff, 50 pF | met on the schematic | extracted core, bias and ref_filter schematic |
| psrr_100k | at least 20 dB | 25.770 dB | ff, 5 mA, 1.62 V | met on the schematic | extracted core, bias and ref_filter schematic |
| noise_100k | at most 60 nV/rtHz | 48.768 nV/rtHz | tt, 1 mA | met on the schematic | extracted core, bias and ref_filter schematic |
| startup | at most 50 us | 17.628 us | ff, 0 pF | met on the schematic | extracted core, bias and ref_filter schematic |
| function_tt | at most 30 mV | 4.3165 mV | tt, 50 pF | met on the schematic | extracted core, bias and ref_filter schematic |
| function | at most 30 mV | 7.7897 mV | ff, 50 pF | met on the schematic | extracted core, bias and ref_filter schematic |
| bias_startup | at most 20 us | 14.155 us | ss | met on the schematic | extracted core, bias and ref_filter schematic |
| model_psrr | at most 3 dB | 0.65290 dB | tt, 5 mA, 1.62 V | met on the schematic | model |
| noise_integrated (stretch) | at most 70 uVrms | 46.601 uVrms | tt, 1 mA | met on the schematic (stretch) | model |
| psrr_1m (stretch) | at least 15 dB | 16.923 dB | ss, 5 mA, 1.62 V | met on the schematic (stretch) | extracted core, bias and ref_filter schematic |
| startup_monotonic (own row) | at most 10 mV | 1.5231 mV | ff, 0 pF | met on the schematic | extracted core, bias and ref_filter schematic |
| noise_peak (own row) | at most 60 nV/rtHz | 48.768 nV/rtHz | tt, 1 mA | met on the schematic | extracted core, bias and ref_filter schematic |
| overshoot (own row) | at most 150 mV | 139.70 mV | ff, 0 pF | met on the schematic | extracted core, bias and ref_filter schematic |
| dropout_overshoot (own row) | at most 50 mV | 175.82 mV | ff, 0 pF, 0 mA | missed on the schematic | extracted core, bias and ref_filter schematic |
| settle (own row) | at most 5 mV | 2.6869 mV | ss, 50 pF, 0 mA | met on the schematic | extracted core, bias and ref_filter schematic |
| restart_overshoot (own row) | at most 30 mV | 4.9456 mV | ff_cold, 50 pF, 0.1 mA | met on the schematic | extracted core, bias and ref_filter schematic |
| line_step (stretch) | at most 100 mV | 201.62 mV | ss, 50 pF, 0 mA | missed on the schematic (stretch) | extracted core, bias and ref_filter schematic |
| psrr_10m (stretch) | at least 10 dB | 1.7128 dB | ss, 5 mA, 1.62 V | missed on the schematic (stretch) | extracted core, bias and ref_filter schematic |
| model_psrr_100k (own row) | at least 20 dB | 26.056 dB | ff, 5 mA, 1.62 V | met on the schematic | model |
| model_lines (own row) | at most 3 dB | 0.90220 dB | tt, 5 mA, 1.62 V | met on the schematic | model |

![load step](doc/plots/load_step.png)

Load step of the top bench at ff, 50 pF, the point of the largest undershoot (115.2 mV), at the step (60 us) and at the release (80 us).

![loop gain](doc/plots/loop_gain.png)

Loop gain of the stab bench at ss, 50 pF, 5 mA, 1.98 V, the point of the lowest phase margin (50.79 deg, crossover at 108 MHz).

<!-- end of results -->

signoff labels every row "on the schematic" because bias and ref_filter have no layout, and the Netlist column says what was simulated. The project's own rows are startup_monotonic (the largest fall of vout after it first passes 0.3 V at power-up into 0.1 mA, with the reference ramping with the supply), noise_peak (the highest density from 100 kHz to 10 MHz), overshoot (after the load release), dropout_overshoot and restart_overshoot (after a 2 us dip to 1.2 V and a 20 us brown-out to 0.5 V), settle (the largest distance of vout from its final level from 2 us to 10 us after each supply edge and after the dip's return), model_psrr_100k and model_lines, with the stretch rows line_step and psrr_10m. The supply bench also prints the count of reversals larger than 5 mV after each edge. The rejection at 1 MHz meets its stretch limit since the supply feed-forward (the notes Rejection at 1 MHz, attempts 1 to 6). dropout_overshoot is missed at ff on the extracted core and stands in signoff/pending with its attempts, as do the stretch rows line_step, missed at light load, and psrr_10m. The crossings of the ranges and 200 mismatch samples at two corners were run outside CI, and are given in the notes Crossings of the ranges and Mismatch of the operating point. One crossing is kept as a row in CI. signoff/crossing.toml holds psrr_100k on the extracted core with ff transistors, high R and C and 1.62 V, at -20 C and 85 C, and reads 22.88 dB at worst (85 C) in `signoff run signoff/crossing.toml` at commit e5e7c3f. Its planted fault floor_well ties the floor's n-well back to its source. The open items, with their reasons, are listed in signoff/pending, which `make check` prints.

## Use

```
make sim CORNER=tt
make check
make model datasheet
```

`make sim` runs the top bench (power-up from a 10 us ramp, then a 0.1 to 5 mA step with 100 ns edges) and prints its figures. `make psrr CORNER=ss VIN=1.62 ILOAD=5m` prints the rejection at 100 kHz, `make noise CORNER=ff TEMP=85` the density at 100 kHz and the noise integrated from 10 kHz to 1 MHz from .noise with the band's peak from 100 kHz to 10 MHz, the 10 kHz density and the integral to 10 MHz, and `make pz CORNER=tt` the pole-zero table of the loop gain. `make layout` draws the core and `make pex` signs it off alone. Outside CI, `make crossings` runs the shortest bench of each block and the psrr bench at the crossings of the ranges (doc/notes/crossings.md), `make mismatch` runs 200 mismatch samples of dc at two corners (doc/notes/mismatch.md), `make wires` runs the stab bench on the core extracted with its wire resistance and `make resistance` solves the resistance of the wires in the loop on the drawn shapes (doc/notes/layout-wire-resistance.md), `make headroom` prints a table of V_DS above V_DSAT for the loop's listed devices at the operating point, at 0 and 5 mA, for tt, ss and ff at -20 C and 85 C and at both supply ends (benches/headroom.toml, on the schematic, doc/notes/headroom.md), `make budget` gives how far each slow source at the pass gate and each bias line is from its final value from 2 us to 10 us after the supply events, how far each line moves in the dip, and how far the lines' recovery moves vout (benches/budget.toml, doc/notes/settle-budget.md and doc/notes/bias-dip.md), `make branches` prints the quiescent current by branch at tt (doc/notes/iq-branches.md), and `make hold` checks the core's drive nodes with holdb low and the bias lines forced off (benches/hold.toml). `make check` installs the Python packages, netlists the cells, draws the core, runs the pytest suite and `signoff run` on every configuration in signoff/, and prints signoff/pending. .ci/run calls it. `make model` fits and checks the model, and `make datasheet` then writes doc/datasheet.md and the Results table above from the last `signoff run` in build/signoff, with its plots in doc/plots. It fails if a source file has changed since that run.

## Cells

The leaf cells are drawn xschem schematics in cells/, each beside its symbol, and `make schematic-png` exports every one of them with xschem in batch to doc/plots/sch_CELL.png. The levels above are hand-written SPICE: spice/core.spice holds level_shift, cafvf_loop and pass_array, and spice/donreg.spice adds bias and ref_filter and joins vsense to vout.

| Cell | Ports | Contents |
|---|---|---|
| bias | vin vbn vbp vbc holdb boost gnd | beta multiplier (I_U = 2.5 uA, low-Vt mirrors that keep running with vin at 1.2 V) with start-up, vbn from a two-unit and vbp from an eight-unit diode, each through an RC filter whose capacitor a series switch holds while vin is below about 1.4 V (the vbp capacitor returns to vin), vbc from a replica of M_CN on a res_high_po chain with an 89 kOhm and 0.9 pF shunt on the line, lowered to about 0.9 V while vin is low, line preset, boost, and a hold whose timer waits for vbn to settle (holdb low while held, boost high while the lines are boosted) |
| ref_filter | vsh vg boost gnd | R_F = 150 kOhm res_high_po in series, C_F = 40 pF cap_mim_m3_1 to gnd, and M_FB across R_F while boost is high |
| level_shift | vref vsh vbn gnd | M_R (one 20/1 um unit, well on vref) and its 2.75 uA sink |
| cafvf_loop | vin vsense vout vg gate a vbn vbp vbc holdb gnd | M_EA (four 20/1 um units, 12 uA, well on vsense), M_CN, M_B1 (32 uA), M_B2 (27 uA in 44 units) into the gate, M_B3 (12 uA bleed on vout), the supply feed-forward (C_FF = 10.9 pF from vin to s2, the NMOS cascode M_FF from the gate to s2 with its gate on vbc, M_FS under s2), the output pull-up (M_EU against M_XS, mirrored by M_XD, M_XM, M_UM and M_UO, and limited by M_UL, ten pass units), the supply-edge pull-up (C_DV, R_DU, M_DP, M_DR, M_DU, M_VM, M_VO), the dropout floor M_FL (well on vin), and the hold (M_GH holds the pass gate at vin, and M_HIP, M_HIN, M_HA, M_HS, M_HX, M_HU, M_HM, M_HV and M_HL every drive node, while holdb is low) |
| pass_array | vin gate a vout vsense | M_P (100 units of 4 x 5/0.15 um), C_M = 9.1 pF from gate to vsense through R_M = 0.73 kOhm res_high_po, C_C = 10.9 pF from node a to vsense |
| core | vin vref vsh vg vsense vout vbn vbp vbc holdb gnd | level_shift, cafvf_loop and pass_array, drawn as one layout cell |
| donreg | vin vref vout gnd | bias, ref_filter and core, with vsense on vout |

Two choices differ from the usual CAFVF arrangement. Both compensation capacitors return to the sense line, so that the stability bench's probe at vsense breaks every feedback path. M_EA runs at 12 uA and a 12 uA bleed (M_B3) keeps the pass device at about 28 uA at zero load with the pull-up's sense unit, because the damping at 0 mA and 50 pF grows with gm_pass over gm_EA. R_M in series with C_M adds a zero near 24 MHz, which raises the lowest margin and lets the gate return quickly after a load release. doc/notes/compensation.md gives the runs and the pole-zero tables behind these choices.

Above the loop's bandwidth C_M ties the pass gate to the output, so the rejection at 1 MHz followed C_M alone, and a fast supply edge or a load release moved the gate only at the bias currents. Two additions act there. The supply feed-forward couples s2 to vin through C_FF and passes the current s·C_FF·v_in into the gate through the NMOS cascode M_FF, so that the gate follows the supply without more gate capacitance (doc/notes/psrr-1m-attempt-6.md). M_FF's gate is the bias line vbc, so it conducts through both supply edges and has no filter of its own to recover. The gate drive beside it has no trip point. An output pull-up mirrors the excess of one M_EA unit over 1.25 units of M_B1 onto the gate, limited to a tenth of the pass current by ten pass units in series. A supply-edge pull-up follows dvin/dt through a 45 ns high-pass. The floor M_FL, one pass finger from the sense line to node a with its n-well on vin, conducts only once the pass device leaves saturation (doc/notes/continuous-gate-drive.md).

The MIM capacitors come to 227 units of 30 by 30 um, one of 30 by 15 um (C_FC on vbc) and one of 15 by 15 um (C_S), about 0.21 mm2 counted from the netlists. 180 of the large units are in the bias line filters and 22 in ref_filter. The drawn core holds 18 large units, 16,200 um2 of MIM, and covers 34,339 um2 (core.area_um2 from lvs in `signoff run signoff/core.toml`).

## Layout

`core` is drawn by layout/core.tcl, a Magic script that places the kit's own device generators and joins them with explicit boxes and vias (`make layout` writes build/layout/core.gds). The size, fingers and nets of every transistor are listed once at the top of layout/mirrors.tcl, and those of the pass units, the common-centroid row, the MIM columns, R_M and R_DU at the top of their own scripts. A spine of met3 lines runs up the middle of the cell, and every transistor outside the pass array and the common-centroid row is a row of one of two stacks against it, with its source, drain, gate and body on met2 tracks that run to the lines of its own side. A net with rows on both sides has a line on each side, and the two are joined by a met4 bridge across the spine. The vin stack on the left holds, from the bottom up, M_B2 (four rows of eleven fingers, which LVS merges into the schematic's 44-finger device), M_GH, the hold devices and the pull-ups of the gate drive, and M_FL at its head, with the pass array over it. The gnd stack on the right holds the hold inverter and the supply-edge detector with R_DU at its foot, then the vbn mirrors, the cascodes M_FF and M_CN, M_B3, R_M and the output pull-up's sinks, with the common-centroid row at its head (dummy, EA, EA, R, EU, EA, EA, dummy, each unit in its own n-well tied to its source, inside one p-tap ring). M_UL is one more row of ten pass units over the array, with its drains on a met4 band to the ul line.

The MIM columns stand over both stacks. C_FF (six units in two columns) and C_DV (one unit) stand over the vin stack under the pass array, with their bottom plates on the vin line and their top plates led on met5 to the s2 and up lines. C_M and C_C stand over the gnd stack, and their bottom plates abut the vsense line and form the sense line with it. Node a reaches the C_C top plates on met5 over C_M, and the C_M top plate is fed from R_M's upper end on met4. vout leaves the bar under the pass array on met4 across the spine to its line, where the load point is, and vsense starts at the pin beside it. The vin lines of the spine are fed from the vin pin on a met4 line over the vin bar, which stops short of them, so that the load current's drop along the bar stays off the devices of the two stacks. The nodes of the gate drive keep short drain bands, because their capacitance delays the pull-up after a load release (note Supply side and gate drive in the core layout). The note Core redrawn for the continuous gate drive gives the floorplan and the defects met while drawing it.

signoff/core.toml (`make pex`) signs the core off alone: DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction, and the row core_vout, which powers up the extracted core with ideal bias currents (benches/core_dc.sp) and holds vout within 1.32 V to 1.38 V at 0 and 5 mA and at 1.62 and 1.98 V. Its planted fault, merged_wells, draws one n-well under M_EA and M_R, and LVS then finds vsense and vref shorted.

| Figure | Value |
|---|---|
| area (core.area_um2) | 34,339 um2 (163.52 by 210.0 um), from 63,266 um2 before the redraw |
| MIM | 18 units of 30 by 30 um (C_M 5, C_C 6, C_FF 6, C_DV 1), 16,200 um2 |
| gate, from the M_CN drain track to all pass units, the nearest and the farthest | 4.57 ohm, 4.51 ohm, 5.20 ohm |
| of which the gate bridge over the spine | 3.41 ohm |
| R_M feeds, from the M_CN drain track and to the C_M top plate, in series with R_M | 6.54 ohm |
| vout, from the pass array's bar to the load point | 0.31 ohm |
| vsense, from the pin to the four M_EA sources | 0.55 ohm |
| M_UL drains to the source of M_UO | 8.98 ohm |
| M_FL, source from the vsense pin, drain to node a | 9.49 ohm, 10.08 ohm |
| vin, from the pin to the M_B2 sources on the Kelvin feed | 5.99 ohm |
| wiring capacitance (core.wiring_fF) | 4,514 fF |
| core_vout on the extracted core, tt, ss, ff and ff_cold | 1.3465 V to 1.3581 V |
| phase margin with wire resistance, 0 and 5 mA, 50 pF, 1.98 V | 51.52 deg to 66.15 deg, 0.22 deg to 0.89 deg above the sign-off extraction |

The area, the wiring capacitance and core_vout are from `signoff run signoff/core.toml -j 2` at commit e5e7c3f (SIGNOFF PASS). The resistances are from `make resistance` and the margins with wire resistance from `make wires`, both at commit 3ca03c7, before the floor's n-well moved to vin. `make resistance` solves each net on its drawn shapes at the kit's sheet resistances (met1 and met2 0.125 ohm/sq, met3 and met4 0.047 ohm/sq) with the via cuts counted in the GDS. Most of the gate bus is the bridge between the two gate lines, which has one row of five via3 cuts. `make wires` runs the stab bench on the core extracted with its wire resistance (Magic's RC extraction) beside the sign-off extraction at tt, ss, ff and ff_cold. The wire resistance raised every margin, and the lowest stays at ss and 5 mA (50.84 deg on the sign-off extraction). The vin lines of the spine are fed from the pin on a met4 line of their own over the vin bar, because the drop of the load current along the bar once lowered the V_SG of M_B2, whose gate is referred to vin at the pin. That raised the output at 5 mA by 3.2 mV to 4.1 mV with wire resistance and turned the sign of the loop gain below 2 kHz at ss, so the stab post refused the run. With the Kelvin feed the output with wire resistance is within 0.5 mV of the sign-off extraction at both loads (note Kelvin feed of the vin lines). The note Wire resistance of the core gives the method, the tables and those runs. `make layout-plot` draws the plot below from the GDS.

![core layout](doc/plots/core_layout.png)

## Tools

The project needs `signoff`, the sign-off command of this machine, which runs the benches at each corner and holds every figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are xschem, ngspice, Magic, the sky130A PDK under $PDK_ROOT, and Python 3 with NumPy and pytest (matplotlib for the plots, ImageMagick for the schematic plots, KLayout's Python module for the layout plot and `make resistance`).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf schematics and their symbols |
| spice | core and donreg |
| layout | the Magic script of the drawn core and of its blocks |
| benches | one ngspice deck for each bench: top, dc, iq, stab, psrr, noise, supply, bias_start, model_blocks, core_dc, and the decks run outside CI (headroom, budget, hold, ripple, model_check), with the configurations of those runs |
| measure | Tian loop gain, PSRR, noise, transient figures, pole-zero fit and the benches' post scripts |
| signoff | the configurations donreg, core and crossing, the copied limits and the pending list |
| tests | pytest suite, its inputs (tests/cases) and the planted faults (tests/faults) |
| doc | design review table, design notes and plots |
