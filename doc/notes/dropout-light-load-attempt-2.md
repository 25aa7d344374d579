# Dropout overshoot at light load, attempt 2: a DC pull-up with a dead zone

## Idea

The detector of attempt 1 was replaced by a pull-up that acts on the output's DC excess: one M_EA unit (M_EU) against 1.25 units of M_B1, whose difference is mirrored onto the gate. It is off until vout is some tens of millivolts above regulation and then grows with the excess, so it takes the dropout overshoot off once the output starts to rise. A rate detector on vin alone (no tap on vsense) was kept for the supply edges.

## Run

`signoff sim` of the supply bench on the schematic at tt, 0 and 5 mA, 0 and 50 pF. The netlists of this attempt were not kept.

| Load | dropout_over_mv |
|---|---|
| 5 mA | under 50 mV |
| 0 mA, worst of 0 and 50 pF | 140 mV to 208 mV over the dead-zone ratios tried |

## Result

Not met at 0 mA. The pull-up was strong enough to lift the gate past the point where the pass device turns off, so a smaller first overshoot was followed by a fall below regulation and a second rise. A weaker pull-up left the first overshoot near 200 mV.
