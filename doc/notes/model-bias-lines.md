# Model rejection low at 1 kHz

## Failure

With the bias and reference lines fitted as one pole each from their supply-run responses, the model's supply rejection at ss, 5 mA, 1.62 V was 43.0 dB at 1 kHz and 42.2 dB at 10 kHz against 51.4 dB and 47.7 dB from the transistors, while 100 kHz and above agreed within 0.3 dB.

## Cause

Below the line filters' poles, vin reaches vg (through M_S and the level shifter) and vbn (through the bias loop) with a sign change and a second corner that one pole cannot follow. The one-pole fits were 61% off for vg and 48% for vbn, and closing the loop on the measured line responses instead gave 51.0 dB and 46.8 dB.

## Fix

Each line is k_inf + r1 / (1 + s tau1) + r2 / (1 + s tau2) of its source, with both time constants searched on a grid of eight points a decade. The model then agrees within 0.25 dB from 1 kHz to 1 GHz at that point.

## Residual between 4 kHz and 9 kHz

With two real poles a line, the model's supply rejection still read up to 3.65 dB high at 4.5 kHz (ss, 5 mA, 1.62 V), 3.14 dB at tt and 3.46 dB at ff. The vg line was the cause: its fit was 30% off at 16 kHz, because vg carries the vbn line's own shape through the level shifter and then the reference filter's pole, and its phase turns faster than two real poles allow. Closing the loop on the measured lines instead of the fitted ones left 1.1 dB.

Each line is now k_inf + r1 / (1 + s tau1) + (r2 + r3 s tau2) / (1 + s tau2 / q2 + (s tau2)^2). The pair covers two real poles (q2 below one half) as well as the resonance of the bias loops, so the earlier fits are a subset of the new form. tau1, tau2 and q2 are searched on a grid and refined, and the gains are linear least squares at each point. The vg fit error fell from 30% to 12%.

The model bench prints psrr_residual_db, the largest gap from 1 kHz to 10 MHz, and the project's row model_lines holds it at 3 dB at every corner. `signoff sim signoff/donreg.toml model --at iload=5m --at vdd=1.62` on the extracted core of commit 5b3398d with the new fit gave 1.84 dB at tt, 1.11 dB at ss and 0.53 dB at ff.

## Lines refined on the closed loop

With the supply feed-forward in the core, the rejection at tt has a notch of about 72 dB near 28 kHz, where the line paths and the direct path cancel. A 3% error in the vbn fit moved the model's notch by 14 dB there, and the model's rejection at ff stayed 2.9 dB off near 10 kHz even with the measured lines in place of the fits (model bench on the schematic of the merged core, 5 mA, 1.62 V).

The gains of the vg and vbn lines (not their time constants) are therefore refined after the core fit, by linear least squares on the relative error of the closed loop's rejection from 1 kHz to 10 MHz. The model's output is linear in those gains, so this is one solve. A term with the weight LINE_HOLD (0.3) keeps each line near its own measurement, and the bench prints the worst line error after the refinement as line_error_pct. On the merged schematic the rejection residual fell to 0.49, 0.23 and 0.83 dB (tt, ss, ff), with line errors of 22%, 17% and 41%, the largest where the line is far below the direct path.

On the extracted core the refinement moves the lines further from their measurements: the model bench at ss, 5 mA, 1.62 V (the point of model_lines in the signoff run) prints line_error_pct = 107, so one refined line there differs from its measured response by as much as the response itself, relative to the floor, while the rejection it produces stays within 2.3 dB of the transistors'. The refined lines are then fitting parameters of the closed loop, not a description of the bias lines.
