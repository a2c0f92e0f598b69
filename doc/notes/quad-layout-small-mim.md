# TopMetal1 of a small MIM capacitor

## Symptom

With the tank capacitor halves cut to 1.35 um square, the quad layout
failed the kit's DRC with TM1.a (TopMetal1 at least 1.64 um wide) at six
places on the halves' top plates.

## Cause

The kit's cmim PCell draws its TopMetal1 0.41 um inside the MIM edge, so a
1.35 um capacitor carries a 0.53 um plate. The strap to the output covered
only the half of that plate toward its own output, and the rest stood
alone as a narrow strip.

## Fix

Each half's TopMetal1 strap is 1.8 um wide and spans the whole top plate,
from the far edge of the capacitor to the via over its output, so that the
PCell's plate lies inside it.
