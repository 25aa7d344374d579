# Delivered bias currents settle late

## Failure

Timed at the regulator's mirror devices, the bias lines came within 10% of their final currents at 31.7 us at ss, 23.2 us at tt and 21.4 us at ff, against the 20 us limit of bias_startup. At ss the currents were still 2.3% low at 40 us.

## Cause

The precharge ended when vbn gave a mirror unit tens of nanoamperes, about 80 mV below its final value, and pulled vbp to ground. Both lines then approached their final values through the two-unit output diodes and the filter resistors, with time constants of 7 us to 8 us on 218 pF and 109 pF. The beta multiplier itself needed until 13 us to 14 us at ss, because its 36 pF and 18 pF loop capacitors were charged by a single mirror unit.

## Fix

Power-up now runs in three phases, each set by the bias block alone.

| Phase | Ends when | vbn | vbp | vbc |
|---|---|---|---|---|
| preset | the loop conducts (start falls) | pulled to vin by M_UN | pulled to gnd by M_DV | held at gnd by M_HC |
| boost | hold falls below the inverter threshold | twelve extra diode units and their feed | twelve extra diode units and their feed | held at gnd |
| run | | two-unit diode through R_FN | two-unit diode through R_FP | released |

During the boost the extra units sit directly on the lines at the unit density, so each line follows the loop within a few millivolts. The boost ends by opening switches in the drains of the extra units (see the note Boost switches that moved the lines), which leaves the delivered currents within 5% of their final values. The hold starts counting when the loop starts, discharging C_H through 0.3 of a mirror unit, so it tracks the settling of the loop and of the boost over corners. It ends about 4 us after the loop starts at ss. start and hold are coupled to vin by MIM capacitors, so both are asserted from the first volts of the ramp.

The beta multiplier starts sooner with a follower, M_K, that lifts ndiode to vin − V_T while start is high, and with C_NI and C_PI cut to four and two units (see the note Slow settling of the bias loop).

| Corner | Before | After | Slowest current |
|---|---|---|---|
| ss | 31.7 us | 13.6 us | M_CN |
| tt | 23.2 us | 11.7 us | M_CN |
| ff | 21.4 us | 10.0 us | M_CN |
| ss, 1.98 V | | 13.9 us | M_CN |
| ff, 1.62 V | | 10.8 us | M_CN |

M_CN is last because vbc is released only at the end of the hold. The other currents are inside their bands 1 us to 3 us earlier. The settled currents are within 0.5% of those of the first cut at every corner.
