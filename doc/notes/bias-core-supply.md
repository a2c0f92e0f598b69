# Bias core follows the supply, not temperature

## Symptom

The bench bias_dc (bias block alone, outputs into block-like diode loads)
gives line_pct of 20.1, 16.8 and 21.6 percent and ptat_ratio of 0.99, 0.98
and 1.00 at tt, slow_cold and fast_hot (`signoff sim signoff/tripler.toml
bias_dc --corner tt,slow_cold,fast_hot`, schematic, the landed core). The
rows bias_line (at most 3 percent) and bias_ptat (at least 1.25) are missed.

## Cause

Q1 is a diode and the Q2 bank's collectors sit on the core PMOS diode
(pcore), 0.18 to 0.27 V below their bases. The bank is driven towards
saturation, and the mirror drains move with vcc, so headroom and
channel-length modulation set the current instead of delta-VBE over R1.

## Attempt 1 (not landed)

Q1 (four units) and the Q2 bank (32 units, R1 of rppd 2 um by 89.5 um) had
their bases joined on vb and their collectors on a matched sg13_lv_pmos
mirror (MP1 at 9.5 times MP2), so that both collectors sit one VSG below
vcc and delta-VBE is VT ln 76. A PMOS with its gate on the Q2 side's
collector fed vb into a diode of four units. The NMOS copy and the output
mirror were cascoded. On the bias block alone it gave the following
figures (`signoff sim signoff/tripler.toml bias_dc`, schematic).

| Corner | ibuf (uA) | line_pct | ptat_ratio |
|---|---|---|---|
| tt | 199.0 | 0.37 | 1.413 |
| slow_cold | 152.3 | 0.29 | 1.411 |
| fast_hot | 265.3 | 0.68 | 1.414 |

The chain at tt and 9 GHz gave CG 0.97 dB and 47.4 mW. With the timed
doubler boost of doc/notes/wake-doubler.md the core failed the wake and
start-up benches at slow_cold. After en rose the core current overshot to
1.77 times its reference at 12 ns and idbl to 2.2 times at 15 ns, so the
wake figure was 100 percent, and the start-up figure after the supply
ramp was 30 percent on the doubler's pair (wake 11.5 percent at tt). The
core's start-up kick releases late at slow_cold, and the boost window,
timed for the landed core, then ends while the currents still ring.

The powered-down operating point of the wake bench did not converge with
the rebuilt core and the boost together while the bench kept its on-state
guess (vb at 0.75 V). A guess that follows enlow (vb at 0 and the PMOS
lines at vdd when en is low) converged, and the attempt's run above used it.

## Attempt 2 (not landed)

Branch core2, commit a6f438c. The mirror went to L = 0.75 um at 3.8 to 1
with a bank of one Q1 against eight Q2 on a single Q3 diode. On a scratch
deck of the bias block alone (not committed), a 5 uA pulse of 1 ns into
pcore was back within 2 percent after 3.9 to 6.0 ns over the three
corners. Each start-up kick ends on
its own comparator against a copy of the core (csense for the core, nsense
for the NMOS copy, sense against a core-derived sink for the output line),
a PMOS holds the cascode gate line xref up while the output line is
pulled, the output reference carries ten units, a start-up PMOS puts about
a third of ibuf into the input buffer while the outputs rise, and the
doubler's boost window was shortened (RW 25 um). The wake bench's
powered-down guess also gained the enable nets, mref, mcopy and the
output mirror's cascode sources, because its powered-down operating point
did not converge at tt and fast_hot without them.

`signoff run signoff/tripler.toml` of a6f438c (spec stage, doubler and
quad extracted) met 21 of its 24 items. bias_line was 0.11 to 0.43
percent, bias_ptat 1.42 to 1.44, wake 1.54 to 1.62 percent, startup 0.68
to 1.35 percent, pd_current 0.84 to 5.88 uA and power 47.84 mW at tt.
`signoff run signoff/crossings.toml` gave CG -2.72 dB at slow_hot_low,
so cg_margin was met at every crossing. Two rows that hold on the landed
core were lost, so the attempt was not landed.

- power_mismatch: 44.93 to 53.69 mW over the 20 samples (49.13 at worst
  on the landed core). The kit draws the area of every npn13G2 instance
  with a sigma of 10 percent, and one Q1 against eight Q2 leaves about
  3 percent of sigma on the core current, which every block follows. A
  bank of 36 holds it near 1.1 percent but settled 3.6 ns later at
  slow_cold on the same scratch deck.
- startup_slow: the 1 ms ramp of bias_ramp stopped with "timestep too
  small" in Q1 at 0.78 ms at all three corners, so the row was not
  measured.

## Status

Not landed after two attempts. The rows bias_line and bias_ptat stand in
signoff/pending with the landed core's figures, and cg_margin at
slow_hot_low waits for the same core. A third attempt needs a bank that
matches like 4 against 32 and still wakes in time, and a bias_ramp run
that converges on the rebuilt core.
