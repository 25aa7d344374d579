# Spacing of the C_HOLD plate

## Failure

The first placement of the hold circuit under C_M failed the drc check of signoff/core.toml twice. The KLayout deck reported `capm.2b_a : min. spacing between met3_bot_plate and met3 : 1.2um` at the met3 pad that carries vin up to the top plate of C_HOLD, and Magic's full rules reported 175 markers of `MiM cap spacing to unrelated metal3 < 1.34um (capm.11)` beside the lowest C_C unit.

## Cause

The placement kept only the 0.4 um of wide met3 spacing. The vin pad stood 0.47 um left of the C_HOLD bottom plate, and the right edge of that plate stood 1.07 um from the capm of C_C. A MIM bottom plate needs 1.2 um to other met3, and a capm needs 1.34 um to unrelated met3.

## Fix

C_HOLD is placed 0.5 um further left and 0.5 um lower, which leaves 1.57 um from its plate to the C_C capm. The vin pad is 1.37 um left of the plate, and met4 bridges the gap onto the top plate.

The hold circuit, C_HOLD with it, was later removed from the core, when the pass-gate hold came to take holdb from the bias block (see the note Restart overshoot after a brown-out), so this spacing no longer arises in the drawing.
