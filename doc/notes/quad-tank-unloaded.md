# Quad tank with no resistive load

## Symptom

The first quad load, two 1.6 nH coils to vcc with the f trap across them,
peaked near 24.7 GHz with a differential impedance of 1.5 kohm, so the
tank was narrow, off centre and drove the output buffer with 0.9 V peak.
HRR1 at the quad collectors was limited by the trap's own loss.

## Cause

Nothing but coil loss loaded the quad's collectors, so the loaded Q was
near 10. HRR1 at the collectors is roughly the ratio of the tank impedance
at 3f to the trap's series resistance at f, and with the trap carrying only
part of the tank's inductance that ratio was small.

## Fix

A 200 ohm rppd from each collector to vcc sets the loaded Q near 3. The
trap coil is 0.5 nH with 0.62 pF, and above f it is the main inductance of
the 27 GHz tank, while the 3 nH coils to vcc mostly carry the DC. A 37 fF
cap_cmim across the collectors centres the tank. The impedance ratio from
27 GHz to 9 GHz went from 29 dB to 40 dB in an AC run of the whole chain at
tt.
