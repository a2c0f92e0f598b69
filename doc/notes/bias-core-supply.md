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
  with a sigma of 10 percent, and one Q1 against eight Q2 leaves about 3
  percent of sigma on the core current, which every block follows. A
  bank of 36 holds it near 1.1 percent but settled 3.6 ns later at
  slow_cold on the same scratch deck.
- startup_slow: the 1 ms ramp of bias_ramp stopped with "timestep too
  small" in Q1 at 0.78 ms at all three corners, so the row was not
  measured.

## Attempt 3 (not landed)

Commit cf34f81 (branch core3, kept in the repository under the tag
bias-core-attempt-3, whose commit adds this section). The landed loop is kept: the Q1 diode is
fed from the output line by MP2, the Q2 bank's collectors sit on the core
PMOS diode (pcore), and the NMOS copy turns pcore into the sg13_hv output
line (pout). Q1 becomes a bank of four units (XQ1 to XQ1D) against
sixteen Q2 units, and the loop's mirror ratio is 19.2 (MP3 at two units of
MP1, MN_copy at six of MN_ref, MP2 at 16 units over MP_ref at 10), so
delta-VBE stays VT ln 76 over R1 (rppd 2 um by 56 um). MP1 and MP3 run
near weak inversion, which lifts pcore to within 72 mV of vb at
slow_cold and 1.425 V, so the Q2 bank no longer saturates. The NMOS copy
had most of the supply slope, because lv NMOS at L = 1 um moves about
2 percent per 0.1 V of drain. Its drains are now matched: MS_copy takes
its gate from p3, which MS3 holds one hv threshold above enb, and MC_ref
in series with MN_ref at the same current density puts MN_ref's drain
within 15 mV of ncopy. MP_ref is doubled to 10 units, which shortens the
output line's time constant. The start-up devices are resized (MP_kick
1.5 um, MP_kref 0.5 um, MN_kcore 0.3 um by 0.7 um, MN_pull 1 um, MN_kick
0.3 um by 1 um), and the doubler boost's RW goes from 40 um to 50 um. The
wake bench's guess now follows enlow, because the powered-down operating
point at fast_hot failed with the on-state guess.

The rows on the schematic of cf34f81, with the doubler and quad
extracted as the benches do, are listed below. Each figure comes from
`signoff sim signoff/tripler.toml BENCH --corner CORNER` at the corner of
its column, with `--at fin=9e9 --samples 0` for the chain and
`--at fin=9e9 --samples 20` for power_mismatch. The cg_margin figure
comes from `signoff sim signoff/crossings.toml chain --corner slow_hot_low
--at fin=9.5e9 --samples 0`.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| bias_line (%) | at most 3 | 2.23 | 2.47 | 2.26 |
| bias_ptat | at least 1.25 | 1.414 | 1.412 | 1.416 |
| startup and startup_margin (%) | 5 and 2.5 | 1.73 | 2.29 | 0.51 |
| startup_slow (%) | at most 5 | 0.0001 | 0.0002 | 0.0001 |
| wake (%) | at most 5 | 3.12 | 43.4, unmet | 1.47 |
| quiet, smallest decay (dB) | at least 40 | 79.5 | 80.1 | 78.7 |
| pd_current (uA) | at most 10 | 0.94 | 1.09 | 6.43 |
| power (mW) | at most 50 | 46.07 | | |
| power_mismatch, worst of 20 (mW) | at most 50 | 47.89 (43.75 to 47.89) | | |

At slow_hot_low and 9.5 GHz the chain gives CG -3.19 dB, so cg_margin
(at least -4.5 dB) is met there (-5.39 dB on the landed core). The other
rows of the chain at tt and 9 GHz give CG 0.66 dB, HRR1
44.8 dBc (42.7 at worst over the 20 samples), HRR2 94.9 dBc (33.2 at
worst over the samples), lead 25.6 dB, window 0.008 dB and vce_max
1.456 V, and all are met. vbc_max gives 0.46 V and stays out of reach as
before. The ibuf output is 190 uA at tt, and the output buffer's tail at
slow_cold is 10.6 mA (36.9 times iout, read from the wake reference).

The following did not hold.

- wake at slow_cold. In wake_off.dat of that run the core reaches 95
  percent of its current about 17 ns after en rises (8 ns on the landed
  core), and the quad's tail and the doubler's pair follow a few ns
  later, so the pair is 43 percent off 20 ns after the edge. The kicks
  trade this against the start-up after a fast supply ramp: every kick
  that wakes the core faster drives it past its operating point after
  the 10 ns ramp, and the overshoot decays with the loop's time constant
  of about 4 ns. A working copy with RW at 60 um (not committed) gave
  wake 20.7 percent at slow_cold but startup 3.40 percent there.
- The headroom and drain budgets are met by the rows but not device by
  device. On a scratch deck of the bias block alone (not committed) the
  Q2 bank's collectors sit 72 mV below vb at slow_cold and 1.425 V and
  197 mV above it at fast_hot and 1.575 V, against 50 mV, and MP3
  against MP1 and the output devices against MP_ref see drains that
  differ by more than 0.1 V.
- The core's own mismatch is larger than the landed core's. `signoff sim
  signoff/tripler.toml bias_dc --corner tt --samples 20` gives 3.7
  percent of sigma on ibuf (175 to 202 uA), against 1.6 percent on the
  landed core. On a scratch deck of the bias block alone with only the
  npn13G2 mismatch drawn, the Q1 and Q2 banks give 1.25 percent, and the
  MOS copies the rest. R1 was lengthened from 54 um to 56 um so that
  power_mismatch holds with this spread.
- A startup run at tt costs 401 s of ngspice CPU against 351 s on the
  landed core (both decks run by ngspice under `/usr/bin/time` with
  three other runs beside them), since the banks add eleven npn13G2.

## Status

Not landed after three recorded attempts. Each rebuilt core met bias_line
and bias_ptat on the bias block alone (best 0.11 to 0.43 percent and 1.42,
attempt 2), and each lost a row that the landed core holds: wake and
start-up at slow_cold (attempt 1), power_mismatch and startup_slow
(attempt 2), and wake at slow_cold (attempt 3). bias_line and bias_ptat
stay in signoff/pending as out of reach with the landed core's figures,
and cg_margin at slow_hot_low waits for the same core. A further attempt
needs a loop that settles faster than about 4 ns from a large error, so
that one set of kicks serves both the wake and the supply ramp.
