# donreg datasheet

donreg is a capacitor-less 1.35 V linear regulator on SKY130 (sky130A) for the VCO and CDR supply of an optical-link receiver. It runs from a 1.62 V to 1.98 V rail, delivers 0 to 5 mA into up to 50 pF, and is built for low output noise beside switching logic. The output stage is a cascoded flipped voltage follower (CAFVF). The error transistor M_EA is a common-gate PMOS with its source on the output, and a replica PMOS M_R at equal current density shifts the 1.35 V reference down by the same V_SG, so the output equals the reference to first order with no trim.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | supply | 1.62 V to 1.98 V |
| vref | input | 1.35 V reference. It supplies the current of M_R, 2.85 uA at tt, which follows the bias block's current over the corners. The rows are measured with vref behind 1 kOhm, and each kOhm of source resistance lowers vout by about 2.85 mV at tt. |
| vout | output | 1.35 V, 0 to 5 mA, 0 to 50 pF |
| gnd | ground | |

## Operating conditions

The specification table is judged at four corners of process, supply and temperature. Passives follow the corner (high R and C at ss, low at ff). Mismatch is run with fixed seeds at the typical corner. psrr_100k is also held with ff transistors and high R and C at 1.62 V, at -20 C and 85 C (signoff/crossing.toml), where `signoff run signoff/crossing.toml` at commit e5e7c3f gave 22.88 dB at worst (85 C) on the extracted core.

{{corners}}

## Specification table

{{run}}

{{spec_table}}

Each corner column gives the worst value at that corner in the row's own sense: the largest for an upper limit, the smallest for a lower limit, and both ends for a range. Worst and Where give the value with the least margin to its limit over every corner and condition. The Status column is as signoff printed it. {{netlist_note}} Stretch rows are printed and gate nothing. The project adds its own rows to the specification's. startup_monotonic holds the largest fall of vout after it first passes 0.3 V at power-up into 0.1 mA, with the reference ramping with the supply. noise_peak holds the highest output density from 100 kHz to 10 MHz, where the spot row does not look. overshoot holds the rise after the load release, dropout_overshoot the rise after 2 us of supply at 1.2 V, and restart_overshoot the rise after a 20 us brown-out to 0.5 V, each above the output settled over the 1 us before the event, with vref held at 1.35 V behind 1 kOhm because the reference comes from another domain. line_step (the largest move within 10 us of a 1.62 V to 1.98 V supply edge or its return, 100 ns edges) and psrr_10m are stretch rows. model_psrr_100k and model_lines are described under Model.

The rows, their benches and the conditions swept at each corner are listed below.

{{conditions}}

## Curves

The loop gain is measured with a Tian probe between vout and vsense, so the return ratio includes every feedback path, the compensation capacitors among them.

{{plot_loop_gain}}

{{plot_psrr}}

{{plot_noise}}

The load steps from 0.1 mA to 5 mA and back with 100 ns edges. The undershoot row takes the lowest vout after the step and after the release alike. With 50 pF the release, when the pass gate must return from near vin, can give the lower dip, as it does at the point below.

{{plot_load_step}}

The supply and the reference ramp together from 0 V, and the load is 0.1 mA. The output then rises once after the bias block releases vbc, which startup_monotonic holds from the first time vout passes 0.3 V. Below that level, early in the ramp and before the pass gate is held, vout can follow the supply part of the way and fall back, as it does in the run below. At 0 mA vout follows the supply above 0.3 V before the pass gate is held, then falls back and rises a second time. With the reference present before the supply ramps, vout overshoots at power-up and falls back. startup_monotonic fails in both cases.

{{plot_power_up}}

The supply bench powers up, steps the supply from 1.62 V to 1.98 V and back with 100 ns edges, dips it from the corner's supply to 1.2 V for 2 us with 200 ns edges, and drops it to 0.5 V for 20 us, back in 1 us. The plot below is drawn by `make datasheet` (measure/plots.py) from the supply bench of the same run at tt, 5 mA and 50 pF, with the brown-out at 0.1 mA and 50 pF.

![supply events](plots/supply_events.png)

The row settle holds the output within 5 mV of its final level from 2 us to 10 us after each supply edge and after the dip's return, and the supply bench prints the count of reversals larger than 5 mV after each edge, so that a limit cycle shows by name. The line_step row counts only the largest move. The plot below is drawn from the same run at the point and edge of the largest settle figure, with the output shown about its final level and the judged window shaded.

![settle at the worst point](plots/settle_worst.png)

## Model

model/donreg.va is a small-signal Verilog-A model of the whole regulator about one operating point, with the ports vin, vref, vout and gnd. Every internal node holds a deviation from that point, so the model is linear. It is valid for supply ripple, reference and load disturbances that leave the devices near their bias, and not for power-up or the full load step. OpenVAF compiles it and ngspice loads it with pre_osdi.

| Part | Elements | Fixed by |
|---|---|---|
| error amplifier | gm_ea (M_EA into node a), gm_cn and gds_cn (M_CN from the gate), g_a, c_a, C_C (c_c, node a to the sense line) | sense run: node a, gate, vbc, vout and the sense current |
| gate node | c_gv to vin (pass gate to source), c_g0, c_gd (pass gate to drain), R_M and C_M (r_m, c_m) to the sense line | sense and load runs: gate |
| supply feed-forward | node s2 with c_ff (C_FF from vin), c_s2 and gm_fs (M_FS on vbn), the cascode M_FF from the gate (gm_ff, gds_ff) with its gate on vbc | every run, through the gate |
| vbc, the gate of M_CN and M_FF | g_bc, c_bc, c_ca and c_cg (its coupling to node a and the gate), r_fc and c_fc (the R_FC and C_FC shunt), g_ci from the vbc chain | every run: vbc |
| pass device and output | gm_p, gds_p, g_o (M_B3 and M_EA at vout), c_o, c_ov (drain to the n-well on vin), gm_eu (the pull-up's sense unit M_EU on the sense line), gm_fl (the floor M_FL, from the sense line into node a) | load and sense runs: vout and the sense current |
| supply path | gm_b1 (vbn into node a), gm_b2 (vin less vbp into the gate) and g_gv (M_B2's drain conductance), gm_b3 (vbn into vout), and the lines vg, vbn and vbp over vin | supply run, and the closed loop for the gains of vg and vbn |
| reference path | the ref line, vg over vref (the R_F and C_F pole) | reference run |
| noise | s_ref and k_ref at vref, s_input at the gate of M_EA, s_out at vout | noise run |

The model bench (`signoff run`, bench model, and `make model CORNER=...`) simulates the transistors of bias, ref_filter and the extracted core at the run's corner, supply and load. The loop is opened at the sense port by 1 GH from vout and 1 mF to a drive source, so the operating point is the closed loop's own. Four ac runs drive the sense port, the supply, the load current and the reference in turn. Each line is fitted as k_inf + r1 / (1 + s tau1) + (r2 + r3 s tau2) / (1 + s tau2 / q2 + (s tau2)^2) of its source, a real pole and a pole pair, which also covers two real poles. The core's 34 elements are then fitted by least squares to the node voltages of node a, the gate, vbc and vout in the first three runs and to the current into the sense port, with the measured line voltages as inputs and a weak pull toward the design values for elements that the runs hardly see. The gains of the vg and vbn lines are then refined by linear least squares on the closed loop's rejection from 1 kHz to 10 MHz, with a weak pull toward each line's own measurement (on the extracted core at ss a refined line ends as far from its measurement as the response's own size, so the refined lines are fitting parameters rather than a description of the bias lines), because near the notch that the supply feed-forward makes a few percent of line error moves the model's rejection by many decibels. The three noise densities are non-negative least squares on the transistors' output noise from 1 kHz to 2 MHz, through the fitted model's closed-loop transfers. The parameters go into donreg_fit.model in the run folder.

The bench then compiles the model, runs it between the same sources as the psrr bench, and prints its rejection at 100 kHz (model.psrr_100k_db), its difference from the transistors' closed loop of the same run (model.psrr_error_db), the largest such difference from 1 kHz to 10 MHz (model.psrr_residual_db, held by the project's row model_lines at 3 dB) and the noise of its own .noise analysis from 10 kHz to 1 MHz (model.noise_int_uv). It stops with an error if the compiled model and the fitted equations part by more than 0.2 dB at 100 kHz.

In the signoff run named above the model's rejection agrees with the transistors' within 0.66 dB at 100 kHz (model_psrr) and within 0.91 dB from 1 kHz to 10 MHz (model_lines, 0.90 dB at tt, 0.62 dB at ss, 0.67 dB at ff and 0.85 dB at ff_cold, residuals.csv of each run folder), at 5 mA and 1.62 V. With two real poles a line and no feed-forward in the model, the same gap had reached 3.65 dB between 4 kHz and 9 kHz on the core before the supply-side change. Above 3 MHz the model's noise reads high, because its output node has almost no capacitance of its own.

The project's own row model_psrr_100k holds the model's rejection at 100 kHz to the specification's 20 dB, and a goal repeats it, so that a supply fault in the transistors must show in the model too. With the vbp filter capacitor returned to ground (the bias_ground_ref fault), a run at ss, 5 mA, 1.62 V gave -3.4 dB from the transistors and -3.5 dB from the model fitted to them.

{{model}}

## Supply ripple

The record is 1 ms of the regulator's supply beside switching logic, too long for the transistors. The board supply reaches the rail through 50 mOhm and 1 nH of package, the rail has 2 nF of on-chip decoupling with 0.1 Ohm in series, and the regulator takes its input from the rail through the same 0.2 Ohm as the benches. Four clock domains of logic (100 MHz, 40 MHz, 10 MHz and 1 MHz, with 20 mA, 10 mA, 5 mA and 30 mA peaks) draw a triangular current pulse at each rising clock edge, scaled by an activity that wanders at random, from a fixed seed, once a microsecond. The regulator is the model fitted at 5 mA and 1.62 V. The rail then carries ripple from 1 MHz to 100 MHz, and the output follows it where the loop has given up (the stretch row psrr_1m).

{{ripple}}

## Area

{{area}}

{{area_source}}

## Layout

{{layout}}

## Schematics

{{schematics}}

## Changes from the original CAFVF regulator

The circuit follows the CAFVF regulator as described in the thesis Design of ultra-low-power electronic circuits in nanometre technologies (J. M. Hinojo Montero, University of Seville, 2016), chapter 3, section 3.1. There the flipped voltage follower (FVF) is a common-gate error transistor M_EA whose source is the output, so V_OUT = V_REF + V_SG of M_EA (equation 3.1). The CAFVF adds the common-gate transistor M_CN inside the local loop as a second gain stage, which lowers the output resistance to about 1/(gm_pass gm_EA gm_CN ro_pass ro_CN) (equation 3.4). Both cells are biased by static current sources, which the section names as their limit, because the pass gate is then charged and discharged only by constant currents. One of the first CAFVF regulators, reviewed in the section, is built in 90 nm CMOS from 20 CAFVF stages of 5 mA each for 100 mA. It keeps a replica stage in the loop to stay stable at zero load, and needs 600 pF, about 90% of its 0.1 mm2, to be stable and to decouple outside noise. The thesis's own two CAFVF regulators (section 3.2) are built in standard 65 nm CMOS and run from 0.9 V to 1.2 V with 0.7 V out, 200 mV of dropout, up to 100 mA and 100 pF, at a worst-case quiescent current of 39.62 uA and 17.69 uA. The text gives no device sizes or bias currents for any of these designs.

### Devices and supply

donreg is built from the kit's 1.8 V devices, on a 1.62 V to 1.98 V rail with 1.35 V out, so the dropout is 0.27 V at the lowest supply. The thesis text gives no threshold voltages. The 1.8 V devices have thresholds that are large against that headroom and drift with process and temperature, which is why the level shift of the reference is taken from a replica of M_EA and not designed in. The pass device must carry 5 mA with 0.27 V across it at the lowest supply, and is an array of 100 units of 4 x 5/0.15 um.

### Replica level shifter

By equation 3.1 the output sits a V_SG above the reference, and with the figures above that V_SG moves by about 0.2 V over the corners against a limit of 30 mV. The FVF regulator reviewed in section 3.1 cancels it with a diode-connected copy of M_EA at the same current in the output stage of the unity-gain amplifier that makes V_REF, so the two V_SG cancel (equations 3.2 and 3.3). donreg has no amplifier there. The reference drives M_R directly, a diode-connected PMOS of one 20/1 um unit at 2.5 uA against the four units of M_EA at 10 uA, with each n-well tied to its own source. M_R and M_EA stand in one common-centroid row. The shifted reference vsh then passes through ref_filter (150 kOhm res_high_po and 40 pF MIM) to the gate of M_EA, which filters the noise of the reference path above about 27 kHz.

### Compensation and bleed

donreg has no large output capacitor and must be stable from 0 to 50 pF. The first stab runs gave 32 deg at 0 mA and 50 pF, where the pass device carries little more current than M_EA and the two low poles at the gate and the output are poorly damped. Two MIM capacitors compensate the loop, C_M (9.1 pF) from the pass gate and C_C (10.9 pF) from node a, the source of M_CN. Both return to the sense line vsense rather than to vout, so the stability bench's probe at vsense breaks every feedback path. In place of the replica stage of the reviewed regulator, M_EA runs at about 13 uA and a 13 uA bleed sink M_B3 on vout keeps the pass device near 30 uA at zero load, because the damping there grows with gm_pass over gm_EA. R_M (0.73 kOhm res_high_po) in series with C_M adds a zero near 24 MHz, which raised the lowest margin and lets the gate return quickly after a load release. The design note Compensation of the CAFVF loop gives the runs and pole-zero tables behind these choices.

### Filtered bias lines

Output noise is the main figure, and the mirrors M_B1 and M_B2 copy the noise of the bias diodes to the output through 1/gm_EA. The first noise runs gave 99 nV/rtHz at 100 kHz against the limit of 60 nV/rtHz. vbn and vbp therefore leave the bias block through RC filters of small res_high_po resistors (30.8 kOhm and 20.9 kOhm) and large MIM capacitors (218 pF and 109 pF), each line from its own diode, and the vbp capacitor returns to vin so that it carries no supply ripple into M_B2. M_EA was widened to four 20 um units at the same time. vbc comes from a replica of M_CN on a resistor chain of 276 kOhm, and a shunt of 89 kOhm and 0.9 pF from that line to ground takes the chain's noise off it near 3 MHz, where the closed loop used to peak. The resistor leaves vbc floating on the gate of M_CN near the loop's crossover, because a capacitor straight on vbc cost 5 deg of margin. The bias sources stay static, as in the cells of section 3.1. The design note Output noise from the bias lines gives the figures. Every PMOS on the beta multiplier's diode is a low-threshold device, so the lines keep their currents with vin at 1.2 V, and while vin is below about 1.4 V a headroom detector opens series switches that hold the vbn and vbp filter capacitors and lets vbc sag by a set amount, so that the lines are back at rest within 2 us of a supply dip's return (design note Bias lines through a supply dip).

### Power-up

With a supply ramp and no logic, the output must rise once. The bias block holds vbc, the gate of M_CN, at ground until its filtered lines have settled, so the release of vbc is the only event that starts the output. While vin lies between the threshold of the pass device and that of M_B2, nothing else drives the pass gate, so a low-threshold PMOS M_GH in cafvf_loop ties it to vin from about 0.4 V of supply. M_GH is driven by holdb from the bias block's hold timer, and the gate and vbc are released together. The timer runs only while a current comparator (M_VP against M_VN) finds vbn within about 20 mV of its settled value, and the comparator's tail is cut once the hold is released, and while the lines are boosted M_FB ties vg to vsh across R_F, so the lines and vg have both resettled when the output starts. A brown-out re-arms the hold and the same sequence runs again. The row startup_monotonic holds the power-up into 0.1 mA with the reference ramping with the supply. The design notes Output pulled back at power-up, Pass gate held at power-up and Restart overshoot after a brown-out give the failures and the attempts.

### Supply side

The section names the static bias of the FVF and CAFVF cells as their limit, and the first drawn core showed it: the pass gate was pulled up only by M_B2's 20 uA and down by the net 10 uA of M_CN, so a 100 ns supply edge moved the output by about 250 mV, a dropout recovery overshot by 355 mV at tt, and the load release by up to 181 mV. Above the loop's bandwidth C_M ties the gate to the output, so the rejection at 1 MHz was 7.9 dB at ss. donreg adds two things to the cell. A supply feed-forward couples a node s2 to vin through C_FF (10.9 pF) and passes the current s·C_FF·v_in into the gate through the NMOS cascode M_FF, whose gate is the bias line vbc, so that the gate follows the supply without more gate capacitance and M_FF conducts through both supply edges. A gate drive with no trip point acts beside it. An output pull-up mirrors the excess of one M_EA unit (M_EU) over 1.25 units of M_B1 onto the gate, in series with ten pass units (M_UL) that limit it to a tenth of the pass current, a supply-edge pull-up follows dvin/dt through a 45 ns high-pass (C_DV, R_DU), and a floor M_FL, a 3 um pass finger from the sense line to node a, conducts only once the pass device leaves saturation. Its n-well is on vin, so that the pass device's V_SD keeps it further from conducting at rest, where its current would carry the supply into node a. An earlier drive of two current comparators with inverters limit-cycled after every falling supply edge. The design notes Rejection at 1 MHz, attempts 4 to 6, Continuous gate drive, Settle budget and Dropout overshoot at light load, attempts 1 to 4 give the runs.

### Layout

The drawn core (level_shift, cafvf_loop and pass_array) is one layout cell and is simulated from its extraction with capacitance. A spine of met3 lines runs up the middle of the cell. Left of it stands the vin stack (M_B2 in four rows and the PMOS of the gate drive) with the pass array over it, and right of it the gnd stack (the NMOS mirrors, M_CN, M_FF, R_M and R_DU) with the common-centroid row of M_EA and M_R at its head (dummy, EA, EA, R, EA, EA, dummy, each unit in its own n-well inside one p-tap ring). M_UL is a row of ten pass units over the array. Each row's tracks run to the lines of its own side, and a net with rows on both sides has a line on each, joined by a met4 bridge across the spine. C_FF and C_DV stand in MIM columns over the vin stack, and C_M and C_C in two columns over the gnd stack whose bottom plates form the sense line. vout leaves the pass array's bar on met4 for the load point, and vsense is a separate short trace from that point, so the sense line does not carry the load current. The vin lines of both stacks are fed from the pin on a met4 line of their own over the vin bar, so the pass current's drop along the bar stays off M_B2, whose gate line vbp is referred to vin at the pin (design note Kelvin feed of the vin lines). The design notes Core redrawn for the continuous gate drive and Wire resistance of the core give the floorplan and the resistances.

## Open items

The items below stand in signoff/pending with their reasons. No release is cut while a binding one stands.

{{pending}}
