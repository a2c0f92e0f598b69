# Doubler VCE over the rating in the fast cold crossing

## Symptom

At ff, 1.575 V, -20 C and 8.5 GHz the chain printed vce_max_v = 1.641 V.
The peak was on the doubler pair, not on the output buffer. The output
pair stood at 1.525 V in the same run.

## Cause

The doubler has no tail, and under drive its current is set by the base
swing over VT, so it is largest in the cold with fast bipolars. The 2f
swing on the 0.6 nH primary reached 0.64 V peak, and the collectors ran
from 0.36 V to 1.64 V about a mean of 0.95 V. The feed's drop follows the
pair's mean current and could not hold the top of that swing below 1.6 V.

## Fix

The primary is now 0.4 nH and its tuning capacitor 225 fF (12.2 um
square), which keeps the resonance and the phase that primary-phase.md
set while cutting the primary's impedance. At the same point the doubler's
peak VCE fell to 1.492 V and the largest VCE in the chain to 1.513 V (the
output pair). Conversion gain moved by less than 0.3 dB at tt, slow_cold
and fast_hot (scratch copies of the chain runs, schematic). The row
vce_max now holds the chain at -20 and 85 C at every process corner.
