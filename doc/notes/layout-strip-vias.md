# Via1 on the generator's source and drain strips

## Failure

The first drawn row of M_EA and M_R units failed Magic's full rules with `Metal1 overlap of Via1 < 0.03um in one direction (via.5a - via.4a)` at every via1 that joined a source or drain strip to its met2 track.

## Cause

The kit's generator draws each source and drain strip on met1 0.23 um wide, while a via1 with its enclosure is 0.26 um wide. The strip above and below the via covers only the middle of its edge, so neither pair of opposite sides is enclosed.

## Fix

The `via1` helper in layout/util.tcl paints a met1 pad 0.32 um wide under each via, which encloses it by 0.03 um on both sides across the strip. The pads keep 0.2 um or more from the neighbouring strips of the pass units, whose pitch is 0.48 um.
