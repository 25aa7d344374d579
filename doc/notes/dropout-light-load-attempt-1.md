# Dropout overshoot at light load, attempt 1: a floor at the drain voltage and a rate detector

## Idea

In the 2 us dip to 1.2 V the pass device is in dropout and the loop winds its gate down. When the supply returns in 200 ns, a gate that has gone too low lets the pass device carry far more than the load, and at 0 mA nothing but the 12 uA bleed and M_EA take the excess off the output. The first drive without comparators held the gate with the floor M_FL (one pass finger from vsense to node a, gate on the pass gate), which conducts once the gate is a threshold below vout, and it added a capacitively coupled detector on vsense and vin that raised the gate's pull-up for the length of the return.

## Run

`signoff sim` of the supply bench on the schematic at tt, 0 and 5 mA, 0 and 50 pF. The netlists of this attempt were not kept.

| Load | dropout_over_mv |
|---|---|
| 5 mA | under 50 mV |
| 0 mA, worst of 0 and 50 pF | 175 mV to 439 mV over the detector sizes tried |

## Result

Not met at 0 mA. The floor holds the gate a threshold below vout whatever the load, which at 0 mA is about 0.27 V lower than the gate voltage that the pass device needs there. The detector on vsense also sees the feed-through of C_M, so at 0 mA and 0 pF it fired on the output's own ringing and lifted the gate in steps.
