# Boost switches that moved the lines

## Failure

The first boost units were switched at their sources. During the boost vbp sat 6 mV below its final value at ss, which raised the M_B2 current by 5%, and when the boost ended vbn stepped up by 2 mV, raising the vbn currents by 5% for the next 10 us. A 0.15 um PMOS preset on vbn and 0.15 um source switches raised the settled vbn currents by 5.5% at ff, 85 C. Moving the boost behind the filter resistors, with NMOS switches across R_FN and R_FP, made vbn take 6 us to come down from vin at ss.

## Cause

A source switch drops a few millivolts at 20 uA, which moves the boost units off the unit density, and opening it removes the whole channel charge of the diode units, which lands on the line capacitor. A 0.15 um PMOS that is off leaks 80 nA per 10 um of width at ff and 85 C. An NMOS switch that brings a line down from vin has its source on the diode side, near 0.7 V, and it passed only about 40 uA at ss and 1.62 V, so vbn came down at 0.17 V/us.

## Fix

The switches are NMOS devices in the drains of the boost units, where their drop leaves the currents alone and their opening moves each unit only from saturation into the linear region. The diode units sit directly on the lines. The preset device and the switches use 0.18 um, which leaks 0.5 nA per 10 um at ff and 85 C and still passes 60 uA at 50 mV across it at ss. The settled currents now match the first cut within 0.5% at every corner.
