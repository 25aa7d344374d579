# Output pulled back at power-up

## Failure

In the top bench at ss with 50 pF, vout rose to about 0.6 V at 8 us, was pulled back to 0 V by the bias precharge, was held there for about 15 us and then rose, so that startup_fall_mv read 607 mV at ss and t95 was 34.7 us.

## Cause

The precharge asserted only once its detector had enough supply, at 8 us at ss. It then pulled vbp to ground and vbn up, so M_B2 turned the pass device off and M_B3 discharged vout. Both lines then settled slowly, and until they had, I_B2 exceeded I_B1 and held the pass gate at vin.

## Fix

The bias block holds vbc at ground until the lines have settled, so M_CN cannot pull the pass gate down and M_B2 keeps the pass device off. Its release is the only event that starts the output, which then rises once. start and hold are coupled to vin, so vbn is taken to vin and vbp to ground from the first volts of the ramp, and M_B3 holds vout down as soon as its gate can. t95 is now 20.1 us at ss, 19.5 us to 19.8 us at tt and 18.5 us at ff.

## Open item

The pass gate is left floating by the core while vin lies between the threshold of the pass device (0.5 V to 0.7 V) and that of M_B2 (about 1.1 V, since it is a 4 um device). At ss and tt the gate then sits at 0.3 to 0.5 of vin through the device's own capacitance, and vout rises to 0.30 V at ss, 0.36 V at tt and 0.52 V at ff before M_B2 lifts the gate. No device of the bias block conducts early enough to stop this, and M_B3 in the linear region cannot hold vout against the pass device. startup_fall_mv therefore still reads 325 mV at ss, 358 mV to 373 mV at tt and 500 mV at ff. The one case below 0.3 V (ss, 50 pF, 0.297 V) reads 0.07 mV only because the peak stays under the level at which the fall is counted.

With 18 pF of MIM capacitance (ten units) from the pass gate to vin added in pass_array, on a copy of the netlist, the early rise fell to 0.25 V at ff, 0.05 V at tt and 0.02 V at ss, and the largest fall after 0.3 V to 0.3 mV or less at every corner with either load, with t95 unchanged. 9 pF left 0.32 V at ff. Its effect on phase margin, undershoot and rejection was not checked. A short-channel PMOS from vin to the pass gate, on while vbc is held low, would also close it, but it needs either a new port or an inverter pair on vbc inside the core.
