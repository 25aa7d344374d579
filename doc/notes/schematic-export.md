# Schematic export in batch

## Failure

The first PNG of level_shift, exported with `xschem -x --png`, was not written, and the SVG of the same run cut off the size reasons at the right of the sheet. The SVG of cafvf_loop then stopped ImageMagick with "vector graphics nested too deeply".

## Cause

Without an X display xschem draws no PNG, and it knows no text widths, so its zoom_full frames the wires and symbols but not the texts. ImageMagick's own SVG renderer fails once a file holds about 500 elements that name a style class, and xschem styles every line, box and junction dot by a class of its layer.

## Fix

doc/plots/schematic.py computes the sheet's extent from the wires, symbols and texts of the .sch, has xschem print an SVG of exactly that area, and copies each layer's style into the elements before ImageMagick converts the SVG to PNG. `make schematic-png` runs it for every cell and fails when a PNG is missing.
