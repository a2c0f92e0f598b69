# Output buffer tail mirror over mismatch

## Symptom

Over 60 fixed-seed mismatch samples at tt (operating point, input absent),
the output buffer's tail current against the mirror input iout has a sigma
of 3.16 percent. The tails are about half of the tripler's supply current,
so the spread weighs on the power row over mismatch.

## Cause

Only part of the spread is device mismatch. Fitting the tail ratio against
ln(iout) over the same samples leaves 1.92 percent, mostly the diode Md
(7 x 0.2 um), whose threshold and length draws are not averaged. The rest
follows iout itself, which the bias block spreads by 14.9 percent, at
-16.8 percent of ratio per e-fold of iout. When iout rises, the diode's VDS
rises with its VGS while the tails' VDS falls (the output pair's VBE and
its base current through the base string and Rp), and the lv NMOS moves by
about 60 percent of current per volt of VDS even at L = 1 um. The slope
cancels part of the bias spread in the tail current.

## Sizes tried

Each row keeps the tails' W/L ratio to Md. The mismatch column is the part
of the sigma that does not follow iout. The chain figures are at tt and
9 GHz with the core extracted.

| Md | Each tail | Ratio sigma (%) | Mismatch (%) | Tails tt, slow_cold (mA) | Chain at tt, 9 GHz |
|---|---|---|---|---|---|
| 7 / 0.2 um | 150 / 0.2 um | 3.16 | 1.92 | 15.09, 10.86 | CG 0.62 dB, HRR1 44.9 dBc, VCE 1.459 V |
| 10.5 / 0.3 um | 235 / 0.3 um | 2.48 | 1.40 | 15.46, 10.91 | CG 1.72 dB, HRR1 48.2 dBc, VCE 1.479 V |
| 25 / 0.5 um | 550 / 0.5 um | 1.56 | 0.93 | 15.46, 10.70 | CG 4.03 dB, HRR1 32.9 dBc, VCE 1.516 V |

The tails' drain capacitance sits on the emitters and shunts the 60 ohm
degeneration at 3f, so a wider tail raises the gain and the swing. With the
tails at 230 / 0.3 um the largest VCE at fast_hot, -20 C and 9.5 GHz rose
to 1.590 V (1.578 V landed). Raising L alone at the same width needs more
VDS than the 0.23 V that the tails have at slow_cold. The larger mirrors
also remove the slope that cancels the bias spread, so the tail current's
own sigma rose from 1.91 to 2.16 mA.

## Outcome

The mirror stays at its landed size. Its device mismatch is 1.9 percent, and
the supply spread over mismatch is set by iout. A larger mirror needs the
degeneration retuned for the added emitter capacitance at every corner.
