# Phase of the 2f current at the quad

## Symptom

At slow_cold and 9.5 GHz, HRR1 at the load was 29.7 dBc against the
specification's 30. The quad's collector current held f at +1.3 dB against
3f, close to the worst case of the lower sideband.

## Cause

The quad multiplies the 2f current by a square wave at f. The lower
sideband at f then ranges from -5 dB to +4 dB against 3f, depending on the
phase of the 2f current against the square wave's fundamental. The
untuned primary put that phase at 35 to 41 degrees, near the bad end.

## Fix

A 150 fF cap_cmim from the doubler's collectors to gnd tunes the primary
and turns the phase by about -75 degrees. Sweeps of 0 to 250 fF over the
three corners and both band edges (scratch copies of the chain runs,
schematic) put the best worst case at 150 fF. The lowest HRR1 over the
corners and band rose from 29.7 to 34.9 dBc.
