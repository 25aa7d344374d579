# Rejection at 1 MHz, attempt 1: capacitance from the gate to vin

## Idea

A capacitor C_GV from the pass gate to vin feeds the supply ripple forward to the gate, so that V_SG of the pass device moves less with vin. Traded against C_M, it keeps the damping at 0 mA and 50 pF.

## Run

C_GV of 10 MIM units (18 pF) was added to pass_array, on a copy of the project at commit 72387ec (C_M 5 units, C_C 6 units, no R_M), and the stab bench (0, 20 uA, 50 uA and 5 mA, 0 and 50 pF, 1.62 V and 1.98 V), the top bench (0 and 50 pF) and the psrr bench were run with `signoff sim` at tt, ss and ff.

| Design | psrr_1m at ss | psrr_10m at ss | Worst phase margin | Worst undershoot |
|---|---|---|---|---|
| without C_GV | 8.3 dB | -0.6 dB | 47.6 deg (ss, 20 uA, 50 pF, 1.98 V) | 155.0 mV (ss, 50 pF, release) |
| C_GV 18 pF | 7.3 dB | -0.6 dB | 54.1 deg (tt, 0 mA, 50 pF, 1.98 V) | 399.8 mV (ss, 50 pF, release) |

## Result

The rejection fell. Above the loop's crossover at 5 mA and 0 pF, vin reaches the gate through C_GV and the pass device's own C_GS, while the gate is held to vsense by C_M and to ground by the gate's other capacitance, so the ripple left on V_SG is set by the ratio of the capacitances to vin and to the rest, and C_GV raises it. The margin rose by 6.5 deg, but the gate then has 18 pF more to slew, and after the release it cannot return in time, so the undershoot row fails by 250 mV. Rejected.
