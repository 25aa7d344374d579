# bias_start timed the wrong current

## Failure

bias_start read 13.4 us at ss and 15.0 us at tt, inside the 20 us limit of bias_startup, while the currents that the regulator takes from vbn, vbp and vbc were still far from their final values. Timed at the mirror devices themselves, the first-cut bias block gave 31.7 us at ss, 23.2 us at tt and 21.4 us at ff.

## Cause

The bench timed the supply current of the bias block. That current settles with the beta multiplier, whereas the delivered currents settle with the line filters, which were still charging through the output diodes after the precharge had ended.

## Fix

The bench now loads the lines with the regulator's own mirror devices at their schematic sizes and times each current through its own ammeter. t_on_us is the latest time at which any of them enters its 10% band and stays there. Each current also prints its own time and final value.

| Load | Line | Drain held at | Final current at tt |
|---|---|---|---|
| M_B1, 12 units of 4/4 um | vbn | 0.4 V (node a) | 29.7 uA |
| M_B3, 8 units | vbn | 1.35 V (vout) | 20.7 uA |
| M_S, one unit | vbn | 0.35 V (vsh) | 2.47 uA |
| M_B2, 8 units | vbp | vin − 0.7 V (pass gate) | 20.0 uA |
| M_CN, 40/0.5 um, 8 fingers | vbc | vin − 0.7 V (pass gate) | 19.7 uA |

The drains follow the supply ramp up to these levels. M_CN sits on node a, whose voltage is set by the vbc replica to that of its resistor chain, so its source returns to ground through two parallel copies of R_B, which hold the chain's voltage at 20 uA and track it over process and temperature. The final value of each current is its mean from 90 us to 100 us. The bench fails when any measurement is missing, when a current is not positive, when it moves by more than 1% between the last two 10 us windows, or when it never enters its band.
