# Spacing of the two MIM columns

## Failure

With C_M and C_C placed so that their met3 bottom plates abutted (column pitch 31.86 um), Magic and the KLayout deck both reported `Metal4 > 3um spacing to unrelated m4 < 0.4um (met4.5b)` along the whole height of C_M.

## Cause

The kit's MIM column carries its bottom-plate contact, a met4 strip joined to the met3 plate through via3, along its right side. At that pitch the strip of C_M sat 0.395 um from the met4 top plates of C_C, which are wider than 3 um, so 0.4 um applies.

## Fix

The columns are 32.3 um apart, which leaves 0.835 um of met4 between them. The 0.44 um gap between the bottom plates is filled with met3 over the height of C_M, so both bottom plates stay one vsense plate.
