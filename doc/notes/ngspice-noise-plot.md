# Noise spectrum not found after several ac runs

## Failure

The model bench's transistor deck stopped with "no such plot named noise1" after its noise analysis.

## Cause

ngspice numbers plots of every analysis type with one counter, so after five ac analyses the spectrum plot was noise5.

## Fix

The decks select the spectrum with `setplot previous` after the noise analysis, whose own last plot holds the integrated totals.
