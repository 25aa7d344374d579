# Dropout overshoot at light load, attempt 4: a pull-up limited by the pass current

## Idea

The pull-up of attempt 2 was kept and put in series with M_UL, ten pass units with their gate on the pass gate, so that it can never carry more than about a tenth of the pass device's current. At light load it then cannot lift the gate past the pass device's turn-off. The supply-edge pull-up was made a separate mirror (C_DV, R_DU, M_DU, M_VM, M_VO) that follows dvin/dt only. This is the drive of the design (note Continuous gate drive).

Three further changes were tried on it and dropped: a capacitor from the gate to vin, which raised the undershoot of the load step to 148 mV and 161 mV at 0 and 50 pF (limit 150 mV); M_FL at 2 um and 4 um wide, which engaged the floor at rest at ff_cold; and more current in M_B2, which the iq row does not leave.

## Run

`signoff sim build/scratch/s.toml supply` on the schematic of the design (the sign-off configuration with the core from its schematic) at every corner, 0 and 5 mA, 0 and 50 pF.

| Corner | 0 mA, 0 pF | 0 mA, 50 pF | 5 mA, 0 pF | 5 mA, 50 pF |
|---|---|---|---|---|
| tt | 175.1 | 155.4 | 32.1 | 32.3 |
| ss | 82.6 | 68.3 | 8.3 | 8.5 |
| ff | 202.9 | 182.4 | 30.5 | 32.1 |
| ff_cold | 7.9 | 13.2 | 7.8 | 7.8 |

## Result

Met at 5 mA at every corner and at ff_cold, not met at 0 mA at tt, ss and ff. With a load-independent floor the gate sits a threshold below vout in the dip, about 0.27 V lower than the pass device needs at 0 mA, and the output overshoots in the 100 ns to 200 ns that M_B2 and the pull-up need to lift the gate back. A floor whose level follows the load current, which none of the four attempts found without a replica at the wrong drain voltage, is the open path.
