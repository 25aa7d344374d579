# Model of the supply feed-forward

## Failure

With the supply feed-forward and the gate drive in the core, the model fitted as before read the rejection at 100 kHz 9.2 dB high at ss (44.2 dB against 35.0 dB from the transistors) and left the transistors' curve by up to 17.5 dB between 1 kHz and 10 MHz (model bench on the schematic of the merged core, 5 mA, 1.62 V). The core fit's worst node error was 74% to 193%.

## Cause

The model had no node between M_B2 and the gate. M_B2's drain now goes to s2, C_FF couples vin into s2, and the cascode M_FF passes s2's current into the gate, while its own gate follows vin only below the R_FF and C_FG pole. The detectors of the gate drive, M_DA and M_DB, draw a current from the sense line that depends on vsense less vg, and the vbc line gained the R_FC and C_FC shunt, neither of which the elements held.

## Fix

The model gains the nodes s2, cs and fc with the elements c_ff, c_s2, gm_ff, gds_ff, g_rf and c_fg, gm_d from the sense line, and r_fc with c_fc on the vbc line. gm_b2 and g_gv now act on s2. The core fit's worst node error fell to 7% to 10%, and with the line gains refined on the closed loop (see the note on the model's bias lines) the rejection at 100 kHz agreed within 0.24 dB at every corner.
