# Slow bias start with filters on the loop nodes

## Failure

The first bias block filtered the beta multiplier's own gate nodes, and its supply current took 27 us to 100 us to come within 10% of its final value, against the 20 us limit of bias_startup.

## Cause

The large filter capacitors sat inside the loop of the beta multiplier and gave it a slow mode. With vbp returned to vin, only the 2.5 uA feed could pull it down, which took about 100 us, and an NMOS switch across its resistor could not conduct with its source near vin.

## Fix

Each output has its own diode and mirror branch, so the loop current no longer depends on how far the filters have charged. The filters were at first charged by switches that ended when vbn crossed the threshold of a mirror unit. That precharge left the lines 80 mV to 270 mV short of their final values, and it has since been replaced by the preset, boost and hold described in the note Delivered bias currents settle late.
