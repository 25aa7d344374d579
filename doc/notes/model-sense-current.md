# Model fit without the sense current

## Failure

The first fit of the model's core, on the node voltages of the three open-loop runs alone (ss, 5 mA, 1.62 V, extracted core), matched every voltage within 13%, but gave C_C = 59 pF and C_M = 52 pF against the drawn 10.9 pF and 9.1 pF, with gm_EA and gm_CN several times their design values.

## Cause

Scaling every admittance at nodes a, bc and gate by one factor leaves those node voltages unchanged, so the voltages do not fix the absolute size of the elements. The first try at measuring the current into the sense port through a 1 GF break capacitor gave numbers that jumped by four decades between points, because the capacitor's admittance swamps the solver at high frequency.

## Fix

The break capacitor is 1 mF, the sense voltage is taken as measured (v(vsense)) and not as one, and the current into the sense port (i(vdrive)) joins the fit. The same run then gives C_C = 12.9 pF, C_M = 10.7 pF and R_M = 830 Ohm at ss with high R and C, with the sense current within 3%.
