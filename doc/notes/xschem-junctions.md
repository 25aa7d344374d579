# Junction areas lost in the leaf netlists

## Failure

The first netlist of level_shift, written with `--preinit 'set lvs_netlist 1'`, carried no ad, as, pd or ps on its transistors.

## Cause

With lvs_netlist set, xschem formats the kit's MOS symbols by their `lvs_format`, which leaves the junction terms out. ngspice then models every drain and source with zero junction area, which removes most of the drain capacitance of the pass array.

## Fix

The leaf cells are netlisted with `set top_subckt 1`, which keeps the simulation format, and the Makefile uncomments the `.subckt` and `.ends` lines that xschem writes for a top-level schematic. Every transistor in the schematics carries its areas as numbers for its finger count, and tests/test_netlist.py fails on any transistor without them.
