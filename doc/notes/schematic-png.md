# Schematic plots drawn wrongly by ImageMagick

## Failure

The first PNG of the bias schematic, drawn by ImageMagick 7.1.1 from the SVG that `xschem print svg` writes, stopped with "vector graphics nested too deeply". Once the style classes were written out, the wires came out as hairlines, the dashed frame of the start-up disappeared, and the texts of the R_C resistors, which turn with their symbols, ran down through the row instead of up above it.

## Cause

The machine has no librsvg, so ImageMagick draws SVG with its own renderer. That renderer does not read the layer classes of xschem's style sheet, ignores stroke-width, and turns text under `rotate()` the opposite way (a text under `rotate(90)` runs upwards). It also needs a font named, because the style sheet that names one is dropped. xschem's PNG export needs an X display, which batch runs do not have.

## Fix

doc/plots/schematic_png.py exports the sheet at twice the plot size and rewrites the SVG before ImageMagick draws it: each class is written out as an inline style, straight wires become filled bars, junction dots are doubled, dashed frames are drawn dash by dash, `rotate()` angles are negated and DejaVu Sans is given. The picture is then scaled to 1200 pixels. Device sizes and other 0.2-size symbol texts of a sheet as large as bias are not legible at that width and must be read in xschem.
