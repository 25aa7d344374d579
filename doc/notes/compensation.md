# Compensation of the CAFVF loop

## Scheme

The loop is compensated by two MIM capacitors that both return to the sense line: C_M (9.1 pF) from the pass gate to vsense, through R_M (res_high_po, 0.73 kOhm at tt), and C_C (10.9 pF) from node a to vsense. A 20 uA bleed sink (M_B3) on vout raises the pass current at zero load to 30 uA, while M_EA carries 10 uA (I_B1 = 30 uA, I_B2 = 20 uA). Returning both capacitors to vsense puts every feedback path through the Tian probe of the stab bench, so the measured loop gain is the whole return ratio at that port (the joined top cell is electrically the same).

## How it was chosen

The hard case is zero load with 50 pF, where the loop gain has two low poles (the gate and the output) and the damping comes from gm_EA C_g + gm_pass (C_C + C_M) against C_L. The first stab runs, at tt with the bias sources still ideal and the capacitors already on vsense, gave 32 degrees at 0 mA and 50 pF and 91 degrees at 5 mA and 0 pF (crossing at 2.7 GHz) with C_C = 10 pF and C_M = 5 pF. A grid of C_C from 0.1 pF to 20 pF and C_M from 2 pF to 30 pF then showed:

| Change at 0 mA, 50 pF | Phase margin |
|---|---|
| C_C 0.1 pF, C_M 2 pF | 12 deg |
| C_C 10 pF, C_M 10 pF | 37 deg |
| C_C 10 pF, C_M 30 pF | 52 deg |
| C_C 10 pF, C_M 10 pF, I_EA 10 uA and a 10 uA bleed | 51 deg |
| C_C 10 pF, C_M 10 pF, I_EA 10 uA and a 20 uA bleed | 58 deg |

A large C_M alone buys margin but slows the gate, and the 0.1 to 5 mA step at tt went from 110 mV of undershoot with C_M = 10 pF to 150 mV with 20 pF. Lowering gm_EA against gm_pass at zero load does the same for the damping without that cost, because the bleed current flows only through the pass device. Those runs were made on an exploratory netlist with ideal bias currents and are not kept in the project.

## Series resistor R_M

With C_M straight on the gate, the worst margin was 47.6 deg (ss, 20 uA, 50 pF, 1.98 V) and the release of the 5 mA step at ss with 50 pF dipped 155 mV. The release turns the pass device off and pulls the gate up to about 0.9 V, and it then returns only at the 10 uA of I_B1 less I_B2 against C_M, about 1 V/us, while vout falls. R_M puts a zero at 1/(2 pi R_M C_M), near 24 MHz at tt, which adds phase at the 0 mA and 50 pF crossover and isolates C_M from the gate in fast steps. Lengths from 1.6 um to 3.2 um at 1.41 um width were run (doc/notes/psrr-1m-attempt-2.md). The margin peaked near 2.0 um, where the lowest case moves from 20 uA to 5 mA with 50 pF, and the undershoot fell to 132 mV at ss. A gate-to-vin capacitor, a 30 uA bleed, 3 and 7 units of C_M, 8 units of C_C, a resistor in series with C_C and a transient pull-down of the gate coupled from vsense were also run, and each lost either the margin or the undershoot (doc/notes/psrr-1m-attempt-1.md and doc/notes/psrr-1m-attempt-3.md hold the figures of those that bear on the rejection).

## Pole-zero table

Made with `make pz CORNER=tt`, `CORNER=ss` and `CORNER=ff` on the schematics at commit d1d446e: the stab bench for 0, 20 uA, 50 uA, 0.1 mA and 5 mA with 0 and 50 pF at both supplies, and a rational fit of each Tian loop gain by measure/polezero.py. Poles and zeros are given by frequency, with the damping factor of a complex pair, and the table is that command's output. A right-half-plane root at or above the fitted band stands for the flat top of the loop gain, not for an instability.

### tt

Lowest margin 52.4 deg, at cload=50p iload=0.0 vdd=1.98.

| run | ugf | pm | dc gain | poles | zeros | band | fit error |
|---|---|---|---|---|---|---|---|
| tt_cload_0.0_iload_0.0_vdd_1.62 | 22 MHz | 83.9 deg | 59.7 dB | 12 kHz real, 3.19 MHz real, 5.91 MHz zeta 0.734, 361 MHz real | 1.31 MHz real, 6.63 MHz zeta 0.64, 167 MHz real RHP | 1 kHz to 631 MHz | 0.08 dB, 0.40 deg |
| tt_cload_0.0_iload_0.0_vdd_1.98 | 23.4 MHz | 83.5 deg | 58.7 dB | 14.6 kHz real, 3.09 MHz real, 6.11 MHz zeta 0.719, 376 MHz real | 1.34 MHz real, 6.76 MHz zeta 0.628, 176 MHz real RHP | 1 kHz to 631 MHz | 0.06 dB, 0.33 deg |
| tt_cload_0.0_iload_0.1m_vdd_1.62 | 86.7 MHz | 76.7 deg | 69.4 dB | 5.12 kHz real, 4.12 MHz zeta 0.656, 15.8 MHz real, 371 MHz real | 1.4 MHz real, 5.67 MHz zeta 0.676, 618 MHz real RHP | 1 kHz to 2.51 GHz | 0.23 dB, 1.23 deg |
| tt_cload_0.0_iload_0.1m_vdd_1.98 | 90.3 MHz | 76.0 deg | 69.1 dB | 5.88 kHz real, 4.13 MHz zeta 0.654, 15.4 MHz real, 387 MHz real | 1.45 MHz real, 5.69 MHz zeta 0.676, 636 MHz real RHP | 1 kHz to 2.51 GHz | 0.24 dB, 1.27 deg |
| tt_cload_0.0_iload_20u_vdd_1.62 | 36 MHz | 82.9 deg | 63.7 dB | 8.6 kHz real, 4.51 MHz zeta 0.773, 6.99 MHz real, 362 MHz real | 1.36 MHz real, 6.15 MHz zeta 0.684, 263 MHz real RHP | 1 kHz to 1 GHz | 0.14 dB, 0.74 deg |
| tt_cload_0.0_iload_20u_vdd_1.98 | 37.9 MHz | 82.3 deg | 62.9 dB | 10.2 kHz real, 2.45 MHz real, 16.5 MHz real, 374 MHz real | 1.14 MHz real, 13.2 MHz real, 274 MHz real RHP | 1 kHz to 1.12 GHz | 0.41 dB, 3.00 deg |
| tt_cload_0.0_iload_50u_vdd_1.62 | 56 MHz | 80.5 deg | 66.8 dB | 6.52 kHz real, 4.13 MHz zeta 0.7, 10.9 MHz real, 364 MHz real | 1.39 MHz real, 5.78 MHz zeta 0.692, 400 MHz real RHP | 1 kHz to 1.58 GHz | 0.19 dB, 1.02 deg |
| tt_cload_0.0_iload_50u_vdd_1.98 | 58.5 MHz | 79.8 deg | 66.3 dB | 7.65 kHz real, 4.19 MHz zeta 0.703, 10.6 MHz real, 380 MHz real | 1.43 MHz real, 5.86 MHz zeta 0.688, 414 MHz real RHP | 1 kHz to 1.58 GHz | 0.20 dB, 1.01 deg |
| tt_cload_0.0_iload_5m_vdd_1.62 | 535 MHz | 76.3 deg | 75.9 dB | 2.48 kHz real, 4.41 MHz zeta 0.599, 92.7 MHz real, 1.45 GHz real, 102 GHz real (above band) | 1.39 MHz real, 5.89 MHz zeta 0.623, 12.1 GHz real RHP | 1 kHz to 15.8 GHz | 0.28 dB, 1.55 deg |
| tt_cload_0.0_iload_5m_vdd_1.98 | 604 MHz | 72.1 deg | 77.1 dB | 2.59 kHz real, 4.32 MHz zeta 0.581, 92.3 MHz real, 1.41 GHz real, 95.2 GHz real (above band) | 1.46 MHz real, 5.73 MHz zeta 0.623, 13 GHz real RHP | 1 kHz to 17.8 GHz | 0.33 dB, 1.81 deg |
| tt_cload_50p_iload_0.0_vdd_1.62 | 2.45 MHz | 53.0 deg | 59.7 dB | 12.4 kHz real, 240 kHz real, 4.98 MHz zeta 0.675, 168 MHz real (above band) | 1.28 MHz real, 6.76 MHz zeta 0.626, 167 MHz real RHP (above band) | 1 kHz to 70.8 MHz | 0.08 dB, 0.44 deg |
| tt_cload_50p_iload_0.0_vdd_1.98 | 2.52 MHz | 52.4 deg | 58.7 dB | 15.2 kHz real, 233 kHz real, 5.03 MHz zeta 0.67, 168 MHz real (above band) | 1.33 MHz real, 6.81 MHz zeta 0.622, 176 MHz real RHP (above band) | 1 kHz to 70.8 MHz | 0.06 dB, 0.37 deg |
| tt_cload_50p_iload_0.1m_vdd_1.62 | 6.4 MHz | 57.8 deg | 69.4 dB | 5.14 kHz real, 681 kHz real, 4.93 MHz zeta 0.728, 156 MHz real | 993 kHz real, 6.88 MHz zeta 0.655, 617 MHz real RHP (above band) | 1 kHz to 178 MHz | 0.21 dB, 1.24 deg |
| tt_cload_50p_iload_0.1m_vdd_1.98 | 6.46 MHz | 56.9 deg | 69.1 dB | 5.91 kHz real, 674 kHz real, 4.96 MHz zeta 0.718, 156 MHz real | 1.08 MHz real, 6.91 MHz zeta 0.649, 634 MHz real RHP (above band) | 1 kHz to 178 MHz | 0.22 dB, 1.29 deg |
| tt_cload_50p_iload_20u_vdd_1.62 | 3.57 MHz | 53.4 deg | 63.7 dB | 8.71 kHz real, 354 kHz real, 4.97 MHz zeta 0.684, 164 MHz real (above band) | 1.25 MHz real, 6.78 MHz zeta 0.632, 263 MHz real RHP (above band) | 1 kHz to 100 MHz | 0.14 dB, 0.78 deg |
| tt_cload_50p_iload_20u_vdd_1.98 | 3.63 MHz | 52.6 deg | 62.9 dB | 10.5 kHz real, 339 kHz real, 5.02 MHz zeta 0.68, 164 MHz real (above band) | 1.3 MHz real, 6.84 MHz zeta 0.627, 274 MHz real RHP (above band) | 1 kHz to 100 MHz | 0.13 dB, 0.74 deg |
| tt_cload_50p_iload_50u_vdd_1.62 | 4.82 MHz | 53.3 deg | 66.8 dB | 6.56 kHz real, 513 kHz real, 4.94 MHz zeta 0.695, 160 MHz real (above band) | 1.2 MHz real, 6.78 MHz zeta 0.639, 399 MHz real RHP (above band) | 1 kHz to 141 MHz | 0.18 dB, 1.04 deg |
| tt_cload_50p_iload_50u_vdd_1.98 | 4.87 MHz | 52.4 deg | 66.3 dB | 7.72 kHz real, 489 kHz real, 4.99 MHz zeta 0.691, 160 MHz real (above band) | 1.25 MHz real, 6.85 MHz zeta 0.634, 413 MHz real RHP (above band) | 1 kHz to 141 MHz | 0.18 dB, 1.05 deg |
| tt_cload_50p_iload_5m_vdd_1.62 | 114 MHz | 60.2 deg | 75.9 dB | 2.48 kHz real, 3.97 MHz zeta 0.605, 26 MHz real, 136 MHz real | 1.44 MHz real, 5.35 MHz zeta 0.702, 10.3 GHz real RHP (above band) | 1 kHz to 3.16 GHz | 0.27 dB, 1.55 deg |
| tt_cload_50p_iload_5m_vdd_1.98 | 117 MHz | 57.9 deg | 77.1 dB | 2.59 kHz real, 3.68 MHz zeta 0.6, 24 MHz real, 135 MHz real | 1.58 MHz real, 4.9 MHz zeta 0.762, 10.9 GHz real RHP (above band) | 1 kHz to 3.16 GHz | 0.32 dB, 1.81 deg |

### ss

Lowest margin 51.3 deg, at cload=50p iload=5m vdd=1.98.

| run | ugf | pm | dc gain | poles | zeros | band | fit error |
|---|---|---|---|---|---|---|---|
| ss_cload_0.0_iload_0.0_vdd_1.62 | 21 MHz | 81.6 deg | 65.4 dB | 6.68 kHz real, 2.5 MHz real, 4.71 MHz zeta 0.745, 319 MHz real | 1.11 MHz real, 5.41 MHz zeta 0.663, 153 MHz real RHP | 1 kHz to 562 MHz | 0.14 dB, 0.71 deg |
| ss_cload_0.0_iload_0.0_vdd_1.98 | 22.4 MHz | 81.1 deg | 65.3 dB | 7.37 kHz real, 2.49 MHz real, 4.78 MHz zeta 0.741, 333 MHz real | 1.15 MHz real, 5.45 MHz zeta 0.661, 160 MHz real RHP | 1 kHz to 631 MHz | 0.14 dB, 0.72 deg |
| ss_cload_0.0_iload_0.1m_vdd_1.62 | 96.4 MHz | 71.1 deg | 75.6 dB | 2.88 kHz real, 2.8 MHz zeta 0.641, 13.9 MHz real, 326 MHz real | 1.3 MHz real, 3.8 MHz zeta 0.813, 660 MHz real RHP | 1 kHz to 2.82 GHz | 0.30 dB, 1.67 deg |
| ss_cload_0.0_iload_0.1m_vdd_1.98 | 100 MHz | 70.5 deg | 75.9 dB | 3.1 kHz real, 2.56 MHz zeta 0.648, 13.9 MHz real, 340 MHz real | 1.53 MHz real, 3.31 MHz zeta 0.916, 674 MHz real RHP | 1 kHz to 2.82 GHz | 0.32 dB, 1.80 deg |
| ss_cload_0.0_iload_20u_vdd_1.62 | 37.7 MHz | 79.6 deg | 69.8 dB | 4.74 kHz real, 2.93 MHz zeta 0.745, 7.4 MHz real, 318 MHz real | 1.22 MHz real, 4.47 MHz zeta 0.825, 262 MHz real RHP | 1 kHz to 1.12 GHz | 0.21 dB, 1.14 deg |
| ss_cload_0.0_iload_20u_vdd_1.98 | 39.7 MHz | 79.0 deg | 69.8 dB | 5.23 kHz real, 2.85 MHz zeta 0.742, 7.56 MHz real, 332 MHz real | 1.29 MHz real, 4.39 MHz zeta 0.852, 271 MHz real RHP | 1 kHz to 1.12 GHz | 0.22 dB, 1.19 deg |
| ss_cload_0.0_iload_50u_vdd_1.62 | 61.3 MHz | 76.1 deg | 73.0 dB | 3.62 kHz real, 2.66 MHz zeta 0.685, 10.3 MHz real, 320 MHz real | 1.32 MHz real, 3.78 MHz zeta 0.888, 416 MHz real RHP | 1 kHz to 1.78 GHz | 0.26 dB, 1.44 deg |
| ss_cload_0.0_iload_50u_vdd_1.98 | 63.9 MHz | 75.5 deg | 73.2 dB | 3.96 kHz real, 2.46 MHz zeta 0.691, 10.5 MHz real, 333 MHz real | 1.6 MHz real, 2.99 MHz real, 3.66 MHz real, 427 MHz real RHP | 1 kHz to 1.78 GHz | 0.28 dB, 1.54 deg |
| ss_cload_0.0_iload_5m_vdd_1.62 | 563 MHz | 71.0 deg | 80.7 dB | 1.61 kHz real, 3.44 MHz zeta 0.577, 72.6 MHz real, 1.33 GHz real, 80.2 GHz real (above band) | 1.19 MHz real, 4.52 MHz zeta 0.643, 12.7 GHz real RHP | 1 kHz to 15.8 GHz | 0.34 dB, 1.91 deg |
| ss_cload_0.0_iload_5m_vdd_1.98 | 636 MHz | 66.6 deg | 82.6 dB | 1.6 kHz real, 3.19 MHz zeta 0.553, 71.3 MHz real, 1.29 GHz real, 75.8 GHz real (above band) | 1.3 MHz real, 4.1 MHz zeta 0.671, 13.5 GHz real RHP | 1 kHz to 17.8 GHz | 0.41 dB, 2.30 deg |
| ss_cload_50p_iload_0.0_vdd_1.62 | 2.26 MHz | 53.0 deg | 65.4 dB | 6.86 kHz real, 175 kHz real, 4.2 MHz zeta 0.685, 152 MHz real (above band) | 1.04 MHz real, 5.71 MHz zeta 0.633, 153 MHz real RHP (above band) | 1 kHz to 63.1 MHz | 0.12 dB, 0.76 deg |
| ss_cload_50p_iload_0.0_vdd_1.98 | 2.32 MHz | 52.3 deg | 65.3 dB | 7.6 kHz real, 169 kHz real, 4.25 MHz zeta 0.683, 152 MHz real (above band) | 1.07 MHz real, 5.77 MHz zeta 0.63, 160 MHz real RHP (above band) | 1 kHz to 63.1 MHz | 0.13 dB, 0.78 deg |
| ss_cload_50p_iload_0.1m_vdd_1.62 | 6.63 MHz | 62.7 deg | 75.5 dB | 2.9 kHz real, 485 kHz real, 4.09 MHz zeta 0.766, 138 MHz real | 674 kHz real, 5.8 MHz zeta 0.68, 656 MHz real RHP (above band) | 1 kHz to 178 MHz | 0.26 dB, 1.65 deg |
| ss_cload_50p_iload_0.1m_vdd_1.98 | 6.67 MHz | 61.8 deg | 75.9 dB | 3.12 kHz real, 497 kHz real, 4.07 MHz zeta 0.752, 139 MHz real | 774 kHz real, 5.77 MHz zeta 0.674, 668 MHz real RHP (above band) | 1 kHz to 200 MHz | 0.29 dB, 1.79 deg |
| ss_cload_50p_iload_20u_vdd_1.62 | 3.49 MHz | 52.3 deg | 69.8 dB | 4.8 kHz real, 273 kHz real, 4.16 MHz zeta 0.695, 147 MHz real (above band) | 1.01 MHz real, 5.69 MHz zeta 0.64, 261 MHz real RHP (above band) | 1 kHz to 100 MHz | 0.19 dB, 1.18 deg |
| ss_cload_50p_iload_20u_vdd_1.98 | 3.55 MHz | 51.6 deg | 69.8 dB | 5.3 kHz real, 260 kHz real, 4.2 MHz zeta 0.693, 148 MHz real (above band) | 1.04 MHz real, 5.75 MHz zeta 0.638, 270 MHz real RHP (above band) | 1 kHz to 100 MHz | 0.21 dB, 1.24 deg |
| ss_cload_50p_iload_50u_vdd_1.62 | 4.78 MHz | 54.1 deg | 73.0 dB | 3.64 kHz real, 406 kHz real, 4.1 MHz zeta 0.709, 143 MHz real (above band) | 946 kHz real, 5.66 MHz zeta 0.651, 414 MHz real RHP (above band) | 1 kHz to 141 MHz | 0.24 dB, 1.46 deg |
| ss_cload_50p_iload_50u_vdd_1.98 | 4.83 MHz | 53.3 deg | 73.2 dB | 3.98 kHz real, 382 kHz real, 4.13 MHz zeta 0.706, 144 MHz real (above band) | 985 kHz real, 5.71 MHz zeta 0.649, 424 MHz real RHP (above band) | 1 kHz to 141 MHz | 0.26 dB, 1.56 deg |
| ss_cload_50p_iload_5m_vdd_1.62 | 121 MHz | 53.5 deg | 80.7 dB | 1.62 kHz real, 2.82 MHz zeta 0.614, 22.1 MHz real, 123 MHz real | 1.33 MHz real, 3.65 MHz zeta 0.831, 10.4 GHz real RHP (above band) | 1 kHz to 3.55 GHz | 0.33 dB, 1.90 deg |
| ss_cload_50p_iload_5m_vdd_1.98 | 124 MHz | 51.3 deg | 82.4 dB | 1.74 kHz real, 17.3 kHz real, 4.22 MHz zeta 0.675, 17.3 MHz real, 125 MHz real | 19.1 kHz real, 1.09 MHz real, 5.77 MHz zeta 0.626, 10.9 GHz real RHP (above band) | 1 kHz to 3.55 GHz | 0.13 dB, 0.24 deg |

### ff

Lowest margin 52.8 deg, at cload=50p iload=50u vdd=1.98.

| run | ugf | pm | dc gain | poles | zeros | band | fit error |
|---|---|---|---|---|---|---|---|
| ff_cload_0.0_iload_0.0_vdd_1.62 | 23.3 MHz | 88.6 deg | 38.6 dB | 123 kHz real, 2.52 MHz real, 19.2 MHz real, 405 MHz real | 1.28 MHz real, 16.1 MHz real, 195 MHz real RHP | 1 kHz to 631 MHz | 0.36 dB, 2.78 deg |
| ff_cload_0.0_iload_0.0_vdd_1.98 | 23.3 MHz | 90.4 deg | 27.3 dB | 423 kHz real, 2.5 MHz real, 18.8 MHz real, 408 MHz real | 1.21 MHz real, 15.4 MHz real, 208 MHz real RHP | 1 kHz to 631 MHz | 0.34 dB, 2.56 deg |
| ff_cload_0.0_iload_0.1m_vdd_1.62 | 77.5 MHz | 83.5 deg | 55.5 dB | 22.7 kHz real, 6.01 MHz zeta 0.73, 18.5 MHz real, 430 MHz real | 1.68 MHz real, 8.19 MHz zeta 0.62, 593 MHz real RHP | 1 kHz to 2.24 GHz | 0.03 dB, 0.24 deg |
| ff_cload_0.0_iload_0.1m_vdd_1.98 | 80.1 MHz | 83.0 deg | 50.0 dB | 46.3 kHz real, 6.06 MHz zeta 0.745, 18.1 MHz real, 446 MHz real | 1.7 MHz real, 8.29 MHz zeta 0.62, 618 MHz real RHP | 1 kHz to 2.24 GHz | 0.12 dB, 0.63 deg |
| ff_cload_0.0_iload_20u_vdd_1.62 | 34.9 MHz | 87.8 deg | 45.4 dB | 63.3 kHz real, 3 MHz real, 19.4 MHz real, 408 MHz real | 1.36 MHz real, 13.7 MHz real, 278 MHz real RHP | 1 kHz to 1 GHz | 0.41 dB, 2.94 deg |
| ff_cload_0.0_iload_20u_vdd_1.98 | 35.4 MHz | 88.2 deg | 36.0 dB | 191 kHz real, 2.83 MHz real, 18.6 MHz real, 418 MHz real | 1.33 MHz real, 13 MHz real, 293 MHz real RHP | 1 kHz to 1 GHz | 0.40 dB, 2.88 deg |
| ff_cload_0.0_iload_50u_vdd_1.62 | 51.5 MHz | 86.2 deg | 50.9 dB | 36.7 kHz real, 6.24 MHz zeta 0.779, 12 MHz real, 420 MHz real | 1.65 MHz real, 8.25 MHz zeta 0.625, 398 MHz real RHP | 1 kHz to 1.41 GHz | 0.10 dB, 0.51 deg |
| ff_cload_0.0_iload_50u_vdd_1.98 | 52.9 MHz | 86.0 deg | 43.5 dB | 91.2 kHz real, 5.76 MHz zeta 0.771, 12.7 MHz real, 433 MHz real | 1.7 MHz real, 7.89 MHz zeta 0.648, 417 MHz real RHP | 1 kHz to 1.58 GHz | 0.21 dB, 1.02 deg |
| ff_cload_0.0_iload_5m_vdd_1.62 | 488 MHz | 83.8 deg | 68.9 dB | 5.01 kHz real, 5.67 MHz zeta 0.626, 120 MHz real, 1.62 GHz real, 131 GHz real (above band) | 1.76 MHz real, 7.66 MHz zeta 0.612, 11.4 GHz real RHP | 1 kHz to 14.1 GHz | 0.21 dB, 1.12 deg |
| ff_cload_0.0_iload_5m_vdd_1.98 | 554 MHz | 79.6 deg | 69.0 dB | 5.89 kHz real, 5.71 MHz zeta 0.618, 121 MHz real, 1.57 GHz real, 122 GHz real (above band) | 1.82 MHz real, 7.72 MHz zeta 0.603, 12.3 GHz real RHP | 1 kHz to 15.8 GHz | 0.23 dB, 1.23 deg |
| ff_cload_50p_iload_0.0_vdd_1.62 | 2.82 MHz | 53.4 deg | 38.6 dB | 159 kHz real, 324 kHz real, 5.8 MHz zeta 0.625, 186 MHz real (above band) | 1.85 MHz real, 7.74 MHz zeta 0.607, 191 MHz real RHP (above band) | 1 kHz to 79.4 MHz | 0.22 dB, 1.24 deg |
| ff_cload_50p_iload_0.0_vdd_1.98 | 2.9 MHz | 55.9 deg | 27.3 dB | 455 kHz zeta 0.792, 5.86 MHz zeta 0.623, 171 MHz real (above band) | 1.98 MHz real, 7.85 MHz zeta 0.594, 205 MHz real RHP (above band) | 1 kHz to 79.4 MHz | 0.19 dB, 0.99 deg |
| ff_cload_50p_iload_0.1m_vdd_1.62 | 6.44 MHz | 55.4 deg | 55.5 dB | 22.8 kHz real, 1.09 MHz real, 6.02 MHz zeta 0.664, 176 MHz real | 1.72 MHz real, 8.15 MHz zeta 0.616, 591 MHz real RHP (above band) | 1 kHz to 178 MHz | 0.04 dB, 0.24 deg |
| ff_cload_50p_iload_0.1m_vdd_1.98 | 6.49 MHz | 54.2 deg | 50.0 dB | 46.7 kHz real, 1.09 MHz real, 6.05 MHz zeta 0.643, 174 MHz real | 1.89 MHz real, 8.13 MHz zeta 0.601, 613 MHz real RHP (above band) | 1 kHz to 178 MHz | 0.11 dB, 0.62 deg |
| ff_cload_50p_iload_20u_vdd_1.62 | 3.77 MHz | 54.1 deg | 45.4 dB | 66.9 kHz real, 521 kHz real, 5.9 MHz zeta 0.637, 182 MHz real (above band) | 1.81 MHz real, 7.91 MHz zeta 0.608, 275 MHz real RHP (above band) | 1 kHz to 112 MHz | 0.16 dB, 0.92 deg |
| ff_cload_50p_iload_20u_vdd_1.98 | 3.84 MHz | 54.0 deg | 36.0 dB | 254 kHz real, 434 kHz real, 5.89 MHz zeta 0.622, 175 MHz real (above band) | 1.94 MHz real, 7.86 MHz zeta 0.596, 288 MHz real RHP (above band) | 1 kHz to 112 MHz | 0.22 dB, 1.17 deg |
| ff_cload_50p_iload_50u_vdd_1.62 | 4.96 MHz | 53.7 deg | 50.9 dB | 37.2 kHz real, 743 kHz real, 5.98 MHz zeta 0.65, 180 MHz real (above band) | 1.77 MHz real, 8.05 MHz zeta 0.611, 396 MHz real RHP (above band) | 1 kHz to 141 MHz | 0.08 dB, 0.49 deg |
| ff_cload_50p_iload_50u_vdd_1.98 | 5.02 MHz | 52.8 deg | 43.5 dB | 94.9 kHz real, 727 kHz real, 5.96 MHz zeta 0.63, 176 MHz real (above band) | 1.91 MHz real, 7.97 MHz zeta 0.598, 411 MHz real RHP (above band) | 1 kHz to 141 MHz | 0.19 dB, 1.04 deg |
| ff_cload_50p_iload_5m_vdd_1.62 | 104 MHz | 69.4 deg | 68.9 dB | 5.02 kHz real, 5.38 MHz zeta 0.622, 31 MHz real, 154 MHz real | 1.79 MHz real, 7.33 MHz zeta 0.643, 10.1 GHz real RHP (above band) | 1 kHz to 2.82 GHz | 0.21 dB, 1.12 deg |
| ff_cload_50p_iload_5m_vdd_1.98 | 106 MHz | 66.9 deg | 69.0 dB | 5.89 kHz real, 5.36 MHz zeta 0.613, 28.2 MHz real, 153 MHz real | 1.86 MHz real, 7.3 MHz zeta 0.643, 10.7 GHz real RHP (above band) | 1 kHz to 3.16 GHz | 0.23 dB, 1.23 deg |

## Reading the table

The lowest margin is now 51.3 deg at ss, 52.4 deg at tt and 52.8 deg at ff, against the 45 deg limit, and lies between 0 mA and 50 uA with 50 pF or at 5 mA with 50 pF. The low pole is the gate node, and the zero near 1 MHz is gm_EA over C_C. At 5 mA with no load capacitance the crossover is now 0.5 GHz to 0.7 GHz, against 2.6 GHz without R_M, because R_M separates C_M from the gate above its zero. The plan's 55 deg was not reached. More C_M buys margin at the cost of the undershoot and of the rejection at 1 MHz, which is already the product's weakest figure.
