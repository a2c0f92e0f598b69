# Bias ramp stops at its first time point at fast_hot_low

## Symptom

At the crossing corner fast_hot_low (ff, 1.425 V, 85 C, passives and
bipolars bcs) the bias_ramp bench stops before its first step with
"Timestep too small; initial timepoint: trouble with xbias.xq2a". signoff
voids the run, so slow_start_pct has no value there. The same bench runs at
the four other crossing corners and at 1.575 V and 85 C. It still fails
with a 1 us hold at 0 V ahead of the ramp, so the slope is not the cause,
and with a 0.1 us largest step, gmin = 1e-15, rshunt = 1e12 or
trapezoidal integration.

## Cause

The transient starts with uic, so ngspice solves its first time point from
0 V on every node and skips the operating point. Newton then fails on
XQ2A, one of the eight npn13G2 of the core, which carry no current in that
state. Why only this corner fails was not found. The deck's own error
handling then prints slow_start_pct = 100 over the missing vectors.

## Fix

Starting the transient from its operating point instead (uic dropped from
the tran line of benches/bias_ramp.sp) was tried on a copy of the run deck.
The supply source is at 0 V at time zero, so the operating point is the off
state (vcc at 6e-38 V and no output current), and the ramp then gave
slow_start_pct = 0.00036 at fast_hot_low. The same change left the figure
unchanged at the four other crossing corners, and gave 0.00024 or less at
tt, slow_cold and fast_hot. The comment above the tran line must then say
that the nodesets act on the first point, which at 0 V supply has only the
off state as its solution.
