# Gate to drain join of M_R

## Failure

Magic's full rules reported `Metal1 spacing < 0.14um (met1.2)` at the top of M_R, the diode-connected replica in the common-centroid row.

## Cause

The met1 that joins the drain strip of M_R to its gate contact started at the strip's edge, 0.05 um to the right of the gate pad, and ended 0.005 um above it. Both left a slot narrower than the met1 spacing.

## Fix

The join now overlaps the gate pad by 0.08 um and ends level with its top edge.
