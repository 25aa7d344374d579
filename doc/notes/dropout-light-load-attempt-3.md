# Dropout overshoot at light load, attempt 3: a replica pull-down with its own floor

## Idea

Instead of lifting the gate after the return, the gate was kept from winding down in the dip. A replica of the pass device drove an NMOS pull-down path whose current fell as the replica's current rose, with a second floor device (M_FY) that limited the replica's swing, so the gate would sit at a voltage that depends on the load current rather than a threshold below vout.

## Run

`signoff sim` of the supply bench on the schematic at tt, 0 and 5 mA, 0 and 50 pF. The netlists of this attempt were not kept.

| Load | dropout_over_mv |
|---|---|
| 5 mA | under 50 mV |
| 0 mA, worst of 0 and 50 pF | 133 mV to 303 mV |

## Result

Not met at 0 mA, and worse at 0 pF. The replica works at the supply's full V_SD while the pass device is in dropout, so its current does not follow the load, and the floor M_FY then set the gate much as M_FL did.
