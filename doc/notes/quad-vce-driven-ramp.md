# Quad VCE over 1.6 V after a supply ramp with the input driven

## Symptom

The row vce_max (at most 1.6 V) is judged in steady driven operation. A
copy of the startup testbench of commit 3532b5f that also saves the
quad's collectors (qp, qn) and the secondary's ends (s1, s2) was run with
the input driven at 0 dBm and 9 GHz through the 10 ns supply ramp, from
the configuration of signoff/crossings.toml with tt, ff, 1.575 V, -20 C
(fast_cold_high) and ss, 1.575 V, -20 C (slow_cold_high), extracted core.
The largest VCE of the four quad transistors and the span over which its
peaks pass 1.6 V are listed below, with the largest VCE after 40 ns.

| Corner | Largest VCE (V) | At (ns) | Peaks over 1.6 V for (ns) | After 40 ns (V) |
|---|---|---|---|---|
| tt | 1.651 | 13.9 | 1.7 | 1.425 |
| ff, 1.575 V, -20 C | 1.786 | 11.9 | 4.2 | 1.538 |
| ss, 1.575 V, -20 C | 1.739 | 14.1 | 3.8 | 1.473 |

A copy of the wake testbench run the same way gave 1.616 V for under 1 ns
at ff, 1.575 V, -20 C, and stayed under 1.6 V at tt (1.500 V) and at ss,
1.575 V, -20 C (1.546 V).

## Cause

At the peak the collectors already swing as high as in steady operation
(qn 1.707 V at tt, against 1.718 V after 40 ns), while the secondary's
ends, which sit one VBE below the quad's bases, are still low (s2 0.056 V
at tt, against at least 0.26 V after 40 ns). The quad's base bias and
tail are still settling after the ramp while the doubler already drives
the transformer, so VCE carries the missing emitter level on top of the
full collector swing.

## Status

Not mended. No row judges VCE while the supply ramps, and the datasheet
(section 4.1) says beside vce_max that the quad and the doubler pair
exceed 1.6 V for a few nanoseconds during a supply ramp or a wake with
the input already driven, the doubler pair by more than the quad at the
fast corners, because the boost into ibuf drives the followers fully
while the doubler runs boosted. The copies above saved only the quad's
nodes, so this note gives no figure for the doubler pair. The item
stands in signoff/pending (quad_vce_ramp). A mend needs the quad's base
bias to come up with the supply, or the doubler's drive held back until
it has, checked against startup, wake and the chain rows.
