# Kelvin feed of the vin lines

The vin lines of the spine are fed from the vin pin on their own met4 line, which carries no pass current. The pin lies at the left end of the vin bar over the pass array. The met4 line runs over the bar from a via3 array on the pin (28 cuts) to the top of the left vin line, where it lands on 14 via3 cuts. The met3 bar stops at the pass array's right edge, 4.8 um short of the line, so the two paths meet only at the pin. The left and right vin lines are joined by their bridge as before, so every device of both stacks with its source or body on vin is fed through the met4 line. The pass units and M_UL keep their sources on the bar.

| Figure | Before (commit 01da251) | After (commit 3ca03c7) |
|---|---|---|
| vin pin to the M_B2 sources, 24 source strips drawing equal currents | shared with the pass current along the bar | 5.99 ohm |
| op_vout_v with wire resistance, ss, 5 mA, 50 pF, 1.98 V | 1.35692 V | 1.35247 V |
| the same on the sign-off extraction | not run | 1.35282 V |
| phase margin with wire resistance, ss, 5 mA | refused by the stab post | 51.52 deg |

The resistance is from `make resistance` at commit 3ca03c7. M_B2 carries about 28 uA, so its sources sit about 0.2 mV below the pin. The ss figures after the change are from `make wires` at commit 3ca03c7. Those before it are from `signoff sim benches/wires.toml stab --corner ss --samples 0 --at iload=0,5m --at cload=50p --at vdd=1.98 -j 2` on the drawing of commit 01da251, whose op_vout_v was read from the run's log because the post stopped. The sign-off extraction was not rerun on the drawing of 01da251. The change adds no device and moves no row, only 3 fF of wiring capacitance (4,512 fF to 4,515 fF), and its phase margins at a75818b match those at 3ca03c7 within 0.01 deg, so the rise before the change is taken against 1.35282 V.

## Failure

With wire resistance extracted, `make wires` failed at ss, 5 mA, 50 pF and 1.98 V. The stab post stopped with the loop gain phase at -155.9 deg at 1 kHz, which it reads as positive feedback. The output at 5 mA was higher than on the sign-off extraction at every corner (3.9 mV at tt, 3.2 mV at ff and 3.8 mV at ff_cold from `make wires` at commit a75818b, whose drawing and circuit are those of 01da251, and 4.1 mV at ss from the run in the table), while at 0 mA it was within 0.5 mV.

## Cause

The 5 mA of the pass array enters at the pin and flows along the vin bar. The left vin line left the far end of the bar, so every device on the spine's vin lines had its source at the bar's far end, and the 44 fingers of M_B2 sat 2.85 mV below the pin at ss and 5 mA. vbp is made in the bias block from vin at the pin, so the V_SG of M_B2 fell with the load current and its pull-up current into the gate fell with it. That path from the load current to the gate raised vout with load and, at ss, was large enough to turn the sign of the loop gain below about 2 kHz. The note Wire resistance of the core gives the deck copies that traced the rise to the vin net.

## Fix

The met4 line feeds the spine's vin lines from the pin, and the bar no longer touches them, so only the small currents of the two stacks flow in the line. No device, size or circuit changed. DRC, LVS and extraction pass (`signoff run signoff/core.toml -j 2 --out build/signoff-core`, SIGNOFF PASS at commit 3ca03c7, area unchanged at 34,339 um2).

With wire resistance the output at 5 mA is now 0.35 mV to 0.46 mV below the sign-off extraction at the four corners (`make wires`, commit 3ca03c7), against 3.2 mV to 4.1 mV above it before. The remaining offset is the same at 0 mA (0.28 mV to 0.38 mV), so it no longer depends on the load. The ss, 5 mA run is accepted with 51.52 deg, 0.67 deg above the sign-off extraction, and `make wires` passes. The load step on the same netlist (`signoff sim benches/wires.toml top --corner ss --samples 0 --at cload=50p --at vdd=1.98 -j 2`) gives an undershoot of 100.5 mV and an overshoot of 96.3 mV at commit 3ca03c7, against 98.2 mV and 92.0 mV at a75818b, both within the specification's 150 mV.
