# Gate line beside the pass array

## Failure

Once the gate line was run up beside the pass array, to feed the right gate trunk at every band, LVS found vout and gate as one net. A later version cleared the short but failed `min. 3um.m3 spacing m3 : 0.4um` (m3.3cd in the KLayout deck, met3.3d in Magic) at the top of the gate line.

## Cause

The vout bar then lay above the array on met3 and ran over the spine to the load point, so it crossed the gate line, also on met3. With the bar moved up, the top of the gate line was still 0.37 um below it, and the bar is wider than 3 um.

## Fix

The bar was first moved to 0.47 um above the line. In the final floorplan the comb is turned round: the vout bar lies below the array, next to the M_EA row, and reaches the load point on met4 over the spine, so it crosses no met3 line. The vin bar lies above the array and ends short of the spine.
