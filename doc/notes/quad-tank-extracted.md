# Quad tank detuned by the extracted wiring

## Symptom

With the quad simulated as extracted from its layout, conversion gain at
slow_cold and 9.5 GHz fell from -2.6 dB (schematic) to -5.2 dB, while at
8.5 GHz it rose from -2.9 to -1.5 dB. HRR2 fell from about 47 to 36 dBc.

## Cause

The tank sits low in the band after extraction. Runs of the extracted
netlist with groups of its capacitors removed (scratch copies of the chain
run, slow_cold, 9.5 GHz) put the whole loss on the wiring of outp, outn and
trap, which is 6.3 fF on outp, 13 fF on outn and 2 fF between them. The
bases, emitters and tail took none of it. The bottom plates of the tank
and trap capacitors sit on outn, which explains the imbalance and the lower
HRR2.

## Fix

The tank capacitor across the collectors is 32 fF (4.6 um square) instead
of 37 fF, in the schematic and in layout/core.tcl. Of 5.0, 4.6, 4.4, 4.2
and 3.5 um, 4.6 um gave the best worst case over slow_cold and the
passives crossing at both band edges: -3.5 dB at slow_cold and 9.5 GHz and
-4.5 dB with slow transistors and fast passives at 8.5 GHz. The tank is
steep, about 1.5 dB at a band edge for 0.4 um of side, so any later layout
change on the collectors needs the same retune.
