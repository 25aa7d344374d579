# Output noise from the bias lines

## Failure

The first noise runs gave 99 nV/rtHz at 100 kHz and 1 mA at tt, against the 60 nV/rtHz limit. A provisional bias with 250 kOhm and 10 pF filters was in place, and the per-device listing put 65 nV/rtHz on the vbn filter resistor alone. A plain NMOS feed of the vbp diode later gave 17.6 nV/rtHz on vbp.

## Cause

M_B1 mirrors vbn twelve times and M_B2 mirrors vbp eight times, and their current noise reaches the output through 1/gm_EA with gm_EA near 0.16 mS at 10 uA (four units of 40 uS at tt). A resistor of 250 kOhm has 64 nV/rtHz of thermal noise, which a 64 kHz pole barely reduces at 100 kHz.

## Fix

The filters use small resistors and large capacitors (15.9 kOhm with 218 pF on vbn, 10.9 kOhm with 109 pF on vbp, returned to vin), whose output poles are set mostly by the diodes, and the vbp diode is fed by a degenerated copy of the eight-unit beta-multiplier device. M_EA was widened from four 10 um units to four 20 um units, which raises gm_EA. The noise bench then gave 46.7 nV/rtHz at tt and 50.3 nV/rtHz at ff, and its listing put M_B1 at half of the output noise power, so M_B1 is the next device to work on.

Once the boost took over the settling of the lines at power-up, the filter resistors were lengthened to 30.8 kOhm (R_FN) and 20.9 kOhm (R_FP). Above the filter pole the noise that a line takes from its diode, its feed and the bias loop falls as 1/(1 + gm R), while that of the resistor goes as the square root of R over (1 + gm R), so with gm R above one a longer resistor lowers the total for the same capacitor. The price is a slower line after the boost ends, which matters only for residual errors of a few percent.

| Corner | noise_100k before | noise_100k now |
|---|---|---|
| ss | 42.7 nV/rtHz | 42.2 nV/rtHz |
| tt | 46.7 nV/rtHz | 44.9 nV/rtHz |
| ff | 50.3 nV/rtHz | 46.7 nV/rtHz |

The figures include the smaller loop capacitors of the note Slow settling of the bias loop. M_N4 now gives 12.3 nV/rtHz at tt (18.0 before) and R_FN 8.3 nV/rtHz (8.7 before).
