# Model noise with one input source

## Failure

A white and a flicker source at the gate of M_EA, fitted to the transistors' output noise at ss, 5 mA, gave 48.8 uVrms from 10 kHz to 1 MHz against 54.3 uVrms, 10 dB low at 1.3 MHz.

## Cause

The output density of the transistors falls to a minimum near 200 kHz and rises again to 2 MHz. The low-frequency part is the reference and bias noise that the ref_filter pole removes, and the rise is current noise at vout (M_B3 and M_EA) across the output impedance, which grows as the loop gain falls. A source inside the loop's input only follows the closed-loop gain.

## Fix

The model carries three sources: white and flicker noise at vref, filtered by the reference line, white noise at the gate of M_EA, and white current noise at vout. Their densities are non-negative least squares on the output power from 1 kHz to 2 MHz. The fit then lies within 0.7 dB up to 2 MHz and gives 53.8 uVrms against 54.3 uVrms. Above 3 MHz the model reads high (7 dB at 5 MHz), because its output node has almost no capacitance of its own.
