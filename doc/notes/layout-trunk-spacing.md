# Gate trunks beside the row tracks of the pass array

## Failure

The first pass array failed `Metal2 > 3um spacing to unrelated m2 < 0.28um (met2.3b)` at both gate trunks, along every row.

## Cause

The gate trunks are 3.5 um wide on met1 and met2, so the wide-metal spacing of 0.28 um applies to them. The vin and vout tracks of each row ended 0.2 um from the trunks.

## Fix

The row tracks end 0.2 um outside the outer n-tap ring and the trunks start 0.5 um outside it, which leaves 0.3 um of met2 between them.
