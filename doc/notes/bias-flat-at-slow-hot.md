# Bias current flat with temperature at the slow corner

## Symptom

With the matched bias block (doc/notes/bias-output-matching.md), the chain
at the crossing slow_hot_low (ss, 1.425 V, 85 C, wcs passives) gave CG of
-4.78, -4.38 and -5.39 dB at 8.5, 9.0 and 9.5 GHz and 31.3 mW of supply
power, against -2.07 to -2.91 dB and about 40 mW with the old bias block.
The row cg_margin (at least -4.5 dB) is missed there at 8.5 and 9.5 GHz.
Figures from the CI run of commit 337ee5e, doubler and quad extracted.

## Cause

The operating point of the chain (scratch run of the same commit,
schematic, input absent) shows the core current no longer rising with
temperature at the slow corner.

| Corner | Core current (uA) | ibuf (uA) | Supply (mA) | pcore (V) | vb (V) |
|---|---|---|---|---|---|
| tt | 158 | 199 | 27.6 | 0.622 | 0.804 |
| slow_cold | 121 | 152 | 20.5 | 0.581 | 0.848 |
| slow_hot_low | 115 | 145 | 19.4 | 0.478 | 0.747 |

A PTAT core would give about 1.4 times the cold current at 85 C. Here the
Q2 bank's collectors (pcore) sit 0.27 V below their bases at both slow
corners, so the bank is driven towards saturation, and at 85 C the sg13_lv
core diode's VSG of 0.95 V leaves pcore lower still. The delta-VBE then
falls short of VT ln 76.

## Status

Not mended in this revision. The row stays in signoff/pending with its
best figure, -5.39 dB. A mend needs more headroom on the Q2 collectors at
low supply (a lower-VSG core diode or a smaller current ratio), checked
against the matching and the start-up rows.
