# Ground slit beside the quad's end rings

## Symptom

A run of the kit's rule M1.e that counts the space inside one polygon
(a notch) found four places in the quad layout, at (-17, -2.065),
(17, -2.065), (-17, 2.29) and (17, 2.29): Metal1 spaced 0.2 um beside a
line wider than 0.3 um over a run of more than 1.0 um, where 0.22 um is
the least. Neither the sign-off's drc check nor the kit's run_drc.py
with its full rule set reports M1.e there: the deck's M1.e measures that
space only between separate shapes, and these four lie within the one
merged ground polygon.

## Cause

The ground strips up both sides of the quad are 0.6 um wide and stop
0.2 um short of the guard rings of Q1 and Q2. A 2 um piece joined each
strip to its ring at mid height only, which left a 0.2 um slit above and
below it, 2.13 um and 2.58 um long. Both sides are ground, so the slits
served nothing.

## Fix

The piece that joins each strip to its end ring spans the ring's full
height, from -3.13 to 3.58 um, so that no slit remains. The same check
counting notches finds no M1.e in the quad or the doubler, nor, run on
Metal2 to Metal5 with Mn.e and on every metal with M1.f and Mn.f, any
other such space; the kit's deck with all its rules still reports no
error in the quad.
