# Start-up held back by the bias filters

## Failure

With the first bias block, t95 of the top bench was 53.8 us at ss with 50 pF, against the 50 us limit. vout rose to about 0.5 V during the supply ramp, fell back to 0 V at 12 us and stayed there until 43 us.

## Cause

At power-up the bias block charges the vbp filter below its final value and the vbn filter from vin, so that each output diode pulls its node back from the side on which it is strong. vbp then came back through one PMOS unit into 182 pF, with a time constant C/gm near 20 us at ss and -20 C, and vbn approached its final value from below through one NMOS unit into 218 pF. Until both had settled, I_B2 exceeded I_B1, M_CN could not pull the pass gate down, and the pass device stayed off.

## Fix

Each output diode is now two units fed by two units (M_N4 and M_P4 for vbn, M_P5 with a doubled copy of M_N2 for vbp), which halves both time constants, and C_FP is 109 pF. The vbn capacitor stays at 218 pF because 109 pF raised the output noise at ff to 66 nV/rtHz. t95 is now 34.7 us at ss with 50 pF and the bias draws 2.5 uA more. The 0.5 V bump and the 15 us dead time before regulation remained. The dead time has since gone with the hold of vbc described in the note Output pulled back at power-up, and t95 is now 20.1 us at ss with 50 pF.
