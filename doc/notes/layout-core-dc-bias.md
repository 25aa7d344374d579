# Bias of the core_dc bench after the M_B2 widening

## Failure

Once M_B2 was drawn with 32 fingers, the row core_vout of signoff/core.toml read 0.2 uV to 0.91 V at the twelve points of the row instead of 1.32 V to 1.38 V. At tt, 1.8 V and 0 mA the gate settled at 1.747 V and vout at 1.9 mV, and the schematic of the core gave the same figures, so the drawing was not the cause.

## Cause

benches/core_dc.sp makes vbp with its own PMOS diode of two 4/4 um units at 5 uA, which matched the bias block while M_B2 had eight units. With 32 units on the same vbp, M_B2 mirrors sixteen times the diode's 5 uA, 80 uA, into the gate against the 20 uA of M_CN, so the pass device stayed off. The bias block now has four diode units for each 2.5 uA of M_B2.

## Fix

The bench's diode has eight units at 5 uA, so M_B2 is back at 20 uA. In the failing run hold settled at 3 mV and holdb at vin, so the hold circuit had released the gate.
