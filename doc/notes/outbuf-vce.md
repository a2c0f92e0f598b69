# Output buffer VCE above 1.6 V at fast_hot

## Symptom

After the primary was tuned, the chain bench gave a peak VCE of 1.717 V on
the output pair at fast_hot and 9.5 GHz (first whole sign-off run).

## Cause

The bias is PTAT, so the buffer's tail is 1.36 times its typical value at
fast_hot, and the collectors swing above vcc on their load coils while the
emitters follow the base drive down.

## Fix

The load coils are fed from vfo, an output of the buffer that sits 10 ohm
of rppd below vcc and is bypassed by 5.4 pF. The drop follows the tail
current, so it is largest at fast_hot (about 0.16 V) and smallest at
slow_cold. The peak VCE of the whole chain fell to 1.579 V at fast_hot and
9.5 GHz. When the tail was later raised to hold 10 mA at slow_cold (see
outbuf-tail-cold.md), the feed became 14 ohm.

With the quad extracted, the output pair reached 1.641 V at ff, 1.575 V,
-20 C and 9.5 GHz, where the PTAT tail and so the feed's drop are smallest.
The feed is now 19 ohm (rppd 40 x 2.6 um), and the largest VCE over every
corner, both temperature ends and the crossings is 1.578 V. It costs
2.8 dB of HRR1 at fast_hot and 9.5 GHz (37.4 to 34.6 dBc), and more forward
B-C on the output pair (forward-bc-bias.md).
