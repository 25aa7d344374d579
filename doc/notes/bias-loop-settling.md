# Slow settling of the bias loop

## Failure

With the boost in place, bias_start still gave 15.2 us at ss. The beta multiplier overshot by 40 mV on ndiode while its start-up kick was on and then settled with a time constant near 3.5 us. A weaker kick (M_S at W 0.5 um, L 8 um) removed the overshoot, but then the loop did not start at ss within 25 us.

## Cause

C_NI (36 pF) and C_PI (18 pF) set the slow mode of the loop, whose loop gain is close to one, and the kick stays on until start falls.

## Fix

C_NI and C_PI are four and two units (7.2 pF and 3.6 pF), and the full kick is kept. The loop now settles about 3 us after it starts. The choice was made with the final filter resistors in place.

| C_NI, C_PI (units) | bias_start at ss | noise_100k at ss |
|---|---|---|
| 2, 1 | 12.6 us | 42.7 nV/rtHz |
| 4, 2 | 12.3 us | 42.2 nV/rtHz |
| 8, 4 | 23.7 us | 41.5 nV/rtHz |

With eight and four units the loop settles after the hold has ended. The noise of the loop devices that the smaller capacitors let through (M_N1 rose from 5.2 nV/rtHz to 9.9 nV/rtHz at tt) is more than offset by the longer filter resistors (see the note Output noise from the bias lines).
