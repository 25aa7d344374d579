# Rejection at 1 MHz, attempt 2: less C_M, with R_M in series

## Idea

At 1 MHz and 5 mA the ripple reaches vout through the pass device, and the loop, whose gain has fallen to a few dB there, removes only part of it. C_M from the gate to vsense sets the gate's low-frequency pole and so the loop gain at 1 MHz. A smaller C_M raises that gain, and a series resistor R_M puts a zero into the C_M path that returns the margin lost at 0 mA and 50 pF.

## Run

On a copy of the project at commit 72387ec, R_M (res_high_po, 1.41 um wide) was added in series with C_M and both were varied, with the same stab, top and psrr runs as attempt 1, at tt, ss and ff. The R_M lengths are given in um, 2.0 um being 0.73 kOhm at tt and 3.2 um 1.0 kOhm.

| C_M | R_M length | psrr_1m at ss | psrr_10m at ss | Worst phase margin | Worst undershoot |
|---|---|---|---|---|---|
| 5 units, no R_M | | 8.3 dB | -0.6 dB | 47.6 deg (ss, 20 uA, 50 pF, 1.98 V) | 155.0 mV (ss, 50 pF, release) |
| 5 units | 1.6 um | 8.4 dB | 0.3 dB | 50.8 deg (ss, 20 uA, 50 pF, 1.98 V) | 134.2 mV (ss, 50 pF, release) |
| 5 units | 2.0 um | 8.4 dB | 0.5 dB | 51.2 deg (ss, 20 uA, 50 pF, 1.98 V) | 132.3 mV (ss, 50 pF, release) |
| 5 units | 3.2 um | 8.5 dB | 0.8 dB | 46.5 deg (ss, 5 mA, 50 pF, 1.98 V) | 124.8 mV (ff, 50 pF, step) |
| 6 units | 2.2 um | 7.4 dB | 0.6 dB | 49.6 deg (ss, 5 mA, 50 pF, 1.98 V) | 133.3 mV (ss, 50 pF, release) |
| 4 units | 2.5 um | 9.8 dB | 0.6 dB | 46.1 deg (ss, 20 uA, 50 pF, 1.98 V) | 125.5 mV (ss, 50 pF, release) |
| 4 units | 3.2 um | 9.8 dB | 0.8 dB | 46.8 deg (ss, 20 uA, 50 pF, 1.98 V) | 123.6 mV (ff, 50 pF, step) |

## Result

R_M is worth keeping for the margin and the undershoot, but not for the rejection, which follows C_M alone at about 1.4 dB a unit. Too long an R_M lowers the zero until it helps the 5 mA, 50 pF case less than it costs there, so the margin peaks near 2 um. With C_M at 4 units the rejection gains 1.4 dB but the margin falls to 1 deg over its limit, with nothing left for mismatch or the drawn core. The design keeps C_M at 5 units with R_M at 2.0 um. Its rejection at 1 MHz is 8.4 dB at ss, short of the stretch row by 6.6 dB.
