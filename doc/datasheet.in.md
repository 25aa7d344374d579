# donreg datasheet

donreg is a capacitor-less 1.35 V linear regulator on SKY130 (sky130A) for the VCO and CDR supply of an optical-link receiver. It runs from a 1.62 V to 1.98 V rail, delivers 0 to 5 mA into up to 50 pF, and is built for low output noise beside switching logic. The output stage is a cascoded flipped voltage follower (CAFVF). The error transistor M_EA is a common-gate PMOS with its source on the output, and a replica PMOS M_R at equal current density shifts the 1.35 V reference down by the same V_SG, so the output equals the reference to first order with no trim.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | supply | 1.62 V to 1.98 V |
| vref | input | 1.35 V reference, which also carries the 2.5 uA of M_R |
| vout | output | 1.35 V, 0 to 5 mA, 0 to 50 pF |
| gnd | ground | |

## Operating conditions

The specification table is judged at three corners of process, supply and temperature. Passives follow the corner (high R and C at ss, low at ff). Mismatch is run with fixed seeds at the typical corner.

{{corners}}

## Specification table

{{run}}

{{spec_table}}

Each corner column gives the worst value at that corner in the row's own sense: the largest for an upper limit, the smallest for a lower limit, and both ends for a range. Worst and Where give the value with the least margin to its limit over every corner and condition. The Status column is as signoff printed it. {{netlist_note}} Stretch rows are printed and gate nothing. startup_monotonic is the project's own row, added to the specification's, and holds the largest fall of vout after it first passes 0.3 V at power-up.

The rows, their benches and the conditions swept at each corner are listed below.

{{conditions}}

## Curves

The loop gain is measured with a Tian probe between vout and vsense, so the return ratio includes every feedback path, the compensation capacitors among them.

{{plot_loop_gain}}

{{plot_psrr}}

{{plot_noise}}

The load steps from 0.1 mA to 5 mA and back with 100 ns edges. The undershoot row takes the lowest vout after the step and after the release alike. With 50 pF the release, when the pass gate must return from near vin, can give the lower dip, as it does at the point below.

{{plot_load_step}}

The supply and the reference ramp together from 0 V. The output rises once after the bias block releases vbc, which startup_monotonic holds from the first time vout passes 0.3 V. Below that level, early in the ramp and before the pass gate is held, vout can follow the supply part of the way and fall back, as it does in the run below.

{{plot_power_up}}

## Model

The Verilog-A model takes its loop gain, poles, output impedance, supply paths and noise from block benches at the same corner, and is checked against the transistors on the rejection at 100 kHz (row model_psrr).

{{model}}

## Supply ripple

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

donreg is built from the kit's 1.8 V devices, on a 1.62 V to 1.98 V rail with 1.35 V out, so the dropout is 0.27 V at the lowest supply. The thesis text gives no threshold voltages. An ngspice operating point of one M_EA unit (pfet_01v8, 20/1 um, 2.5 uA, n-well on its source) with the kit's models gives a V_SG of 1.02 V at tt and 27 C, 1.12 V at ss and -20 C, and 0.91 V at ff and 85 C, with a threshold of 0.93 V to 1.12 V. A pass unit (5/0.15 um) has a threshold of 0.56 V to 0.93 V over the same corners. The pass device must carry 5 mA with 0.27 V across it at the lowest supply, and is an array of 100 units of 4 x 5/0.15 um.

### Replica level shifter

By equation 3.1 the output sits a V_SG above the reference, and with the figures above that V_SG moves by about 0.2 V over the corners against a limit of 30 mV. The FVF regulator reviewed in section 3.1 cancels it with a diode-connected copy of M_EA at the same current in the output stage of the unity-gain amplifier that makes V_REF, so the two V_SG cancel (equations 3.2 and 3.3). donreg has no amplifier there. The reference drives M_R directly, a diode-connected PMOS of one 20/1 um unit at 2.5 uA against the four units of M_EA at 10 uA, with each n-well tied to its own source. M_R and M_EA stand in one common-centroid row. The shifted reference vsh then passes through ref_filter (150 kOhm res_high_po and 40 pF MIM) to the gate of M_EA, which filters the noise of the reference path above about 27 kHz.

### Compensation and bleed

donreg has no large output capacitor and must be stable from 0 to 50 pF. The first stab runs gave 32 deg at 0 mA and 50 pF, where the pass device carries little more current than M_EA and the two low poles at the gate and the output are poorly damped. Two MIM capacitors compensate the loop, C_M (9.1 pF) from the pass gate and C_C (10.9 pF) from node a, the source of M_CN. Both return to the sense line vsense rather than to vout, so the stability bench's probe at vsense breaks every feedback path. In place of the replica stage of the reviewed regulator, M_EA runs at 10 uA and a 20 uA bleed sink M_B3 on vout keeps the pass device at 30 uA at zero load, because the damping there grows with gm_pass over gm_EA. R_M (0.73 kOhm res_high_po) in series with C_M adds a zero near 24 MHz, which raised the lowest margin and lets the gate return quickly after a load release. The design note Compensation of the CAFVF loop gives the runs and pole-zero tables behind these choices.

### Filtered bias lines

Output noise is the main figure, and the mirrors M_B1 and M_B2 copy the noise of the bias diodes to the output through 1/gm_EA. The first noise runs gave 99 nV/rtHz at 100 kHz against the limit of 60 nV/rtHz. vbn and vbp therefore leave the bias block through RC filters of small res_high_po resistors (30.8 kOhm and 20.9 kOhm) and large MIM capacitors (218 pF and 109 pF), each line from its own diode, and the vbp capacitor returns to vin so that it carries no supply ripple into M_B2. M_EA was widened to four 20 um units at the same time. The bias sources stay static, as in the cells of section 3.1. The design note Output noise from the bias lines gives the figures.

### Power-up

With a supply ramp and no logic, the output must rise once. The bias block holds vbc, the gate of M_CN, at ground until its filtered lines have settled, so the release of vbc is the only event that starts the output. While vin lies between the threshold of the pass device and that of M_B2, nothing else drives the pass gate, so cafvf_loop holds it at vin from about 0.4 V of supply until vbc is released. C_HOLD lifts a hold node with vin, M_HR discharges it at the release, and a low-threshold PMOS M_GH, driven through an inverter, ties the gate to vin meanwhile. The row startup_monotonic holds the result. The design notes Output pulled back at power-up and Pass gate held at power-up give the failures and the attempts.

### Layout

The drawn core (level_shift, cafvf_loop and pass_array) is one layout cell and is simulated from its extraction with capacitance. M_EA and M_R form one common-centroid row (dummy, EA, EA, R, EA, EA, dummy), each unit in its own n-well inside one p-tap ring. vout leaves the pass array's bar on met4 for the load point, and vsense is a separate short met3 trace from that point, so the sense line does not carry the load current. The gate bus is fed from both sides, and the wire resistances that the extraction leaves out (1.02 ohm on the gate bus, 1.09 ohm on vsense) move the phase margin by less than 0.05 deg. C_M and C_C stand in two MIM columns whose bottom plates form the sense line, set 32.3 um apart for the met4 spacing, and node a reaches the C_C top plates on met5 between two units. M_B2, widened to 32 units for saturation at ff, is drawn as four rows of eight fingers. The design notes on the layout give each rule that shaped the drawing, and the note Wire resistance of the gate bus and the sense trace gives the resistances.

## Open items

The items below stand in signoff/pending with their reasons. No release is cut while a binding one stands.

{{pending}}
