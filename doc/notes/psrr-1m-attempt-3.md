# Rejection at 1 MHz, attempt 3: C_M against C_C

## Idea

C_C from node a to vsense carries part of the compensation in place of C_M. With C_M cut to 3 units, the gate pole rises and the rejection with it, and C_C raised to 8 units was to keep the damping at 0 mA and 50 pF.

## Run

On the same copy as attempt 2, with R_M of 3.2 um, the stab, top and psrr runs of attempt 1 were repeated at tt, ss and ff.

| C_M | C_C | psrr_1m at ss | psrr_10m at ss | Worst phase margin | Worst undershoot |
|---|---|---|---|---|---|
| 3 units | 6 units | 11.6 dB | 0.8 dB | 39.6 deg (ss, 20 uA, 50 pF, 1.98 V) | 121.9 mV (ff, 50 pF, step) |
| 3 units | 8 units | 12.1 dB | 0.7 dB | 34.9 deg (ss, 20 uA, 50 pF, 1.98 V) | 119.7 mV (ff, 50 pF, step) |
| 5 units | 4 units | 8.0 dB | 0.9 dB | 46.5 deg (ss, 5 mA, 50 pF, 1.98 V) | 135.5 mV (ss, 50 pF, release) |

## Result

Both designs with 3 units of C_M fail the phase_margin row, and more C_C lowers the margin further instead of restoring it, because the zero of gm_EA over C_C moves down under the crossover at 20 uA, where gm_EA is smallest against gm_pass. Less C_C with C_M at 5 units costs rejection and margin alike. The rejection at 1 MHz rises only with less C_M, and the margin row bounds C_M from below, so the stretch row stays open at 8.4 dB with the design of attempt 2. Letting gm_EA grow with the load current, the remaining way known in the field, was not tried.
