# Model rejection low at 1 kHz

## Failure

With the bias and reference lines fitted as one pole each from their supply-run responses, the model's supply rejection at ss, 5 mA, 1.62 V was 43.0 dB at 1 kHz and 42.2 dB at 10 kHz against 51.4 dB and 47.7 dB from the transistors, while 100 kHz and above agreed within 0.3 dB.

## Cause

Below the line filters' poles, vin reaches vg (through M_S and the level shifter) and vbn (through the bias loop) with a sign change and a second corner that one pole cannot follow. The one-pole fits were 61% off for vg and 48% for vbn, and closing the loop on the measured line responses instead gave 51.0 dB and 46.8 dB.

## Fix

Each line is k_inf + r1 / (1 + s tau1) + r2 / (1 + s tau2) of its source, with both time constants searched on a grid of eight points a decade. The model then agrees within 0.25 dB from 1 kHz to 1 GHz at that point.
