# PCell placed 0.07 um off by getcell

## Symptom

In a trial placement, an npn13G2 PCell (Nx = 3) placed with `getcell` at a
box landed with its origin 3.28 um right of and 3.26 um above the box. The
GDS bounding box of the cell puts the origin 3.35 um right and 3.33 um up,
so every wire drawn from the PCell's own coordinates would have missed its
terminal by 0.07 um. A cmim PCell placed the same way landed where its GDS
bounding box says.

## Cause

`getcell` puts the lower-left corner of Magic's bounding box of the cell at
the box. For the npn13G2 PCell read from GDS, Magic's box is 0.07 um larger
on the left and at the bottom than the one KLayout reports.

## Fix

Every cell in layout/doubler.tcl is placed with `getcell NAME child 0 0`,
which puts the cell's own origin at the box, and a mirrored one with
`getcell NAME h child 0 0`. Coordinates taken from the PCell's GDS then hold
in the layout without correction.
