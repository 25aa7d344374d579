# Node a onto the C_C top plates

## Failure

Node a reaches C_C on met5 over C_M. With its via4 placed on the met4 top plate of a C_C unit, Magic's DRC of the streamed core cell reported `This layer can't abut or partially overlap between subcells` at the via, although the drc check of signoff/core.toml passed. Moved between two units on a met4 pad of 1.6 um square, it failed `Metal4 spacing < 0.3um (met4.2)` and met4.5b above and below the pad.

## Cause

The kit's generator covers each top plate with a via3 array, and a via4 of the core cell over those cuts is a contact overlapping a contact of a subcell. The top plates of neighbouring units are 1.99 um apart, so the first pad stopped 0.195 um short of both.

## Fix

The via4 lands midway between the two lowest C_C units, clear of both via3 arrays, on a met4 pad 2.2 um tall that overlaps both top plates.
