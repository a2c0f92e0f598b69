# Asymmetric quad load and a narrow quad tank

## Symptom

On the extracted core, HRR2 was 36.2 dBc at slow_cold and 33.9 dBc at the
slow and hot crossing (ss, 1.425 V, 85 C, wcs passives), against about
47 dBc on the schematic. Conversion gain spread up to 3.1 dB across the
band at one corner. The slow corners were lowest at 9.5 GHz and the fast
corners at 8.5 GHz, down to -4.53 dB with slow transistors and fast
passives and -4.86 dB at the slow and hot crossing.

## Cause

The tank capacitor Ct and the trap capacitor Ctr both had their bottom
plates on outn, and the trap hung from qp through its coil, so outn
carried 13 fF against 6 fF on outp. The unequal loads turned part of the
quad's common-mode 2f current into a differential one.

The quad tank was narrower than its 200 ohm loads suggest. With 0.5 nH of
trap coil and 32 fF of Ct, the loaded Q at the collectors was near 5, so
the MIM spread between wcs and bcs moved a band edge by about 2 dB.

## Fix

The load is now symmetric about the axis. Ct is two halves with opposite
bottom plates, drawn one above the other on the axis. The trap is one coil
from each collector (xltrapp, xltrapn) around two halves of Ctr, again
with opposite bottom plates, and the quad has the pins trapp and trapn in
place of trap. Extracted, outp and outn each carry 6.1 to 6.2 fF to
ground.

The tank was then widened by taking more of its inductance from the trap
coils and less of its capacitance from Ct. The values are listed below.

| Part | Before | Now |
|---|---|---|
| trap coils | 0.5 nH from qp | 0.4 nH from each of qp and qn |
| Ctr | 20.4 um square, 0.62 pF | two halves of 11.4 um square, 0.39 pF |
| Ct | 4.6 um square, 32 fF | two halves of 1.35 um square, about 3 fF each |

The sizes came from an AC run of the chain at its operating point (a
differential current into the quad collectors, the output voltage across
the 100 ohm load) at every corner of signoff/tripler.toml and
signoff/crossings.toml. The difference between the chain's CG and that
transfer at 3f was taken from transient runs as the rest of the chain, and
held fixed while the trap coil, Ctr and Ct were swept. That difference
predicted the transient CG within 0.2 dB. The output tank (0.5 nH from each
output to vfo) moves less than 0.6 dB over 24 to 30 GHz and was left as it
was.

The results (chain bench, extracted core, worst of 8.5, 9.0 and 9.5 GHz)
are listed below.

| Corner | CG before (dB) | CG now (dB) | HRR2 before (dBc) | HRR2 now (dBc) |
|---|---|---|---|---|
| tt | -1.24 | -0.23 | 39.6 | 85.8 |
| slow_cold | -3.46 | -2.19 | 36.2 | 79.4 |
| slow_hot_low | -4.86 | -2.91 | 33.9 | 75.2 |
| slow_fast_passives | -4.53 | -3.00 | 39.1 | 85.2 |

The larger trap coil raises the trap's series loss at f. The worst HRR1 of
each corner moved by -1.8 to +0.6 dB, and its lowest figure is 33.9 dBc at
the slow and hot crossing and 9.5 GHz.
