# Bias core starts without its start-up device

## Symptom

With the start-up device (MP_kick) removed, the startup bench still passes
at tt and slow_cold (settle_pct 0.88 and 1.15). A quasi-static supply ramp
(a DC sweep from 0 V in 5 mV steps, with no nodeset) also ends with every
output at its operating point at all three corners. The 1 ms transient
ramp either starts the core or stops with "timestep too small" in the
npn13G2 load as the core turns on.

## Cause

The 10 ns ramp starts the core by displacement current alone, as the
second review of the plan predicted. In the slow and DC ramps the models'
junction leakage is enough to leave the zero-current state, so in
simulation this core does not need its start-up device.

## Consequence

The planted fault no_startup_device is not caught by the startup row, and
no row can catch it without making the core less able to start. It stays
in signoff/tripler.toml as a listed miss. The fault slow_doubler_bias shows
that the startup row does catch a slow bias path.
