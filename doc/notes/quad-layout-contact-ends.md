# Contacts at the ends of painted contact strips

## Symptom

The first quad layout failed the kit's DRC with Cnt.c and Cnt.g2 at both
ends of the substrate tie under the ground bar, and with Cnt.d at both
ends of the gate strap of Md.

## Cause

Magic centres its array of contact cuts in the painted contact area and
keeps no margin at the area's edge (border 0 for Cont). Where the area
ended exactly where its Activ or GatPoly ended, the last cut of the array
could sit on that edge. Mt's longer strap passed only because its cut array
happened to leave 0.15 um at each end.

## Fix

Each contact area is drawn inside a larger piece of its lower layer: the
tie's psc strip lies 0.2 um inside a psd strip, which also gives the pSD
overlap of Cnt.g2, and each gate's pc strip ends 0.1 um inside its poly
strap. The guard-ring contacts were already drawn 0.1 um inside the ring.
