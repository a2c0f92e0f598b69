# Output buffer tail under 10 mA at slow_cold

## Symptom

The operating points of the startup runs put the output buffer's tail at
10.5 mA at tt, 7.3 mA at slow_cold and 15.0 mA at fast_hot, while the
buffer's sizing comments claimed 6 mA a side. The plan holds the tail to at
least 10 mA at every corner.

## Cause

The split tails were drawn 15 times the mirror's input device, but they
run at a lower VDS than the diode and copied only about 13 times. The PTAT
bias then gives 0.74 of its typical current at slow_cold.

## Fix

The mirror input is now 7 um against 150 um for each tail (21 times). The
tail is 10.9 mA at slow_cold, 15.1 mA at tt and 21.1 mA at fast_hot
(operating points of the whole tripler). The load-coil feed went from 10 to
14 ohm to hold the peak VCE under 1.6 V at fast_hot with the larger tail.
Supply power at tt and 9 GHz rose from 40.7 to 47.3 mW, inside 50 mW but
with less margin.
