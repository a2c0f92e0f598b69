# Doubler wakes late after en rises

## 1 Symptom

The wake bench (`signoff sim signoff/tripler.toml wake --corner
tt,slow_cold,fast_hot`, commit 337ee5e, doubler and quad extracted) read
settle_pct of 100 at tt and slow_cold and 12.1 at fast_hot, against a row
of at most 5 percent. Every other current settled in time at tt. Only the
doubler's replica and pair were off.

The times below are from the input-absent run at slow_cold of commit
ceec4fb (`signoff sim signoff/tripler.toml wake --corner slow_cold`,
wake_off.dat), in ns after en rises.

| Current | 10 % of reference | 95 % of reference |
|---|---|---|
| core (xq1 collector) | 10.70 | 15.09 |
| idbl | 13.78 | 15.19 |
| replica (xdbl.xqr) | 31.68 | 36.96 |
| pair (xdbl.xq1 and xq2) | 33.24 | 39.32 |

## 2 Cause

Three delays add up at slow_cold.

1. The enable path. The first inverter's NMOS (MI1N, W/L 0.3/3) has about
   0.27 V of overdrive with en at 0.7 vcc, so enb0 falls to half supply
   5.0 ns after the edge and on rises 9.6 ns after it. The core starts
   only then.
2. The replica node. While powered down the idbl line sits at gnd, and
   after the edge idbl alone charges it together with the pair's base
   network (two 0.5 pF coupling capacitors behind 2 kohm feeds and two
   Nx = 3 bases), about 1.45 pF in all. At 75 uA this takes 16 ns before
   the replica conducts.
3. The input buffer's step. While ibuf is off, the follower outputs lop
   and lon float near 1.15 V. When ibuf arrives they fall to 0.48 V, and
   the step reaches the pair's bases through the coupling capacitors.
   Base b1 falls from 0.81 to 0.39 V at slow_cold, 8.3 ns after the
   edge, and idbl has to make this up as well.

A boost ended by a detector on the idbl node was tried first and does not
hold. The replica clamps the node within 2 ns of the boost, while the
bases lag behind their 2 kohm feeds and take the input buffer's step
later. An hv NMOS threshold also sits 0.04 to 0.26 V below the replica's
VBE over the corners, so the release came 2.5 ns later at ss, 85 C than
at ss, -20 C and left the pair 4.3 percent high 20 ns after the edge. A
boost held after the bases have caught up leaves them 30 to 65 mV high and
the pair hot, and a boost ended before the input buffer's step leaves the
pair short. Either way the pair's self-heating (5 ns for each Nx = 3
device) draws the error out past 20 ns.

## 3 Fix

The enable buffer's rising edge is made fast, and the bias block gains a
boost of several idbl into the idbl line for a fixed window after en rises.

- MI1N goes to W/L 1/1. MI1P stays at 0.3/2 and is still the only pull-up
  of enb0, so the 2 ns filter remains on the falling edge. The first
  inverter now trips at 0.36 vcc or above at every corner tried (0.43 vcc
  before) and draws 0.1 uA with en at 0.3 vcc at fast_hot.
- MB, a PMOS from vcc into idbl, carries 250 uA (3.4 idbl) at slow_cold and
  480 uA at fast_hot while the window is open. The window opens with enb
  through MW_chg and closes when the RC node wramp (RW and CW) passes the
  threshold of MW_n, an hv NMOS against a weak PMOS, so that it is longer
  at the slow corners. A NAND with on keeps MB off while powered down, and
  MW_rst clears wramp.
- The window outlasts the core's settling, so that the input buffer's step
  on the bases is made up by the boost. It closes 12.7 ns after the edge at
  slow_cold, 9.1 ns at tt and 6.7 ns at fast_hot. A core that settles later
  than about 8 ns after the edge at slow_cold needs RW longer in
  proportion.
- At the operating point wramp sits at vcc, so the group carries no
  current. MB leaks 0.1 nA at fast_hot, a millionth of idbl.

The group uses the nets idbl, on, enb, vcc and gnd. The resized and added
devices are listed below.

| Device | Type | Size (um) | Drain, gate, source | Reason |
|---|---|---|---|---|
| MI1N | sg13_hv_nmos | 1 / 1 | enb0, en, gnd | enb0 falls in 0.6 ns with en at 0.7 vcc, slow_cold |
| MW_chg | sg13_hv_pmos | 6 / 0.45 | wdrv, enb, vcc | opens the window, wide so that RW sets its time |
| RW | rppd | 0.5 x 40 | wdrv to wramp | 20 kohm, sets the window with CW |
| CW | cap_cmim | 16 x 16 | wramp to gnd | 0.39 pF |
| MW_rst | sg13_hv_nmos | 1 / 0.45 | wramp, enb, gnd | clears wramp while powered down |
| MW_n | sg13_hv_nmos | 1 / 0.45 | window, wramp, gnd | ends the window near 0.6 vcc at slow_cold |
| MW_p | sg13_hv_pmos | 0.3 / 2 | window, wramp, vcc | weak, so that MW_n's threshold sets the end |
| MG_pw | sg13_hv_pmos | 2 / 0.45 | boostb, window, vcc | NAND, releases MB in 0.6 ns |
| MG_pon | sg13_hv_pmos | 2 / 0.45 | boostb, on, vcc | NAND, MB off while powered down |
| MG_nw | sg13_hv_nmos | 2 / 0.45 | boostb, window, gstack | NAND stack |
| MG_non | sg13_hv_nmos | 2 / 0.45 | gstack, on, gnd | NAND stack |
| MB | sg13_hv_pmos | 14 / 0.45 | idbl, boostb, vcc | the boost |

## 4 Results

The figures below are from commit 9682fd2 with the doubler and quad
extracted and the other blocks as schematics. The wake, startup and pd
rows ran as `signoff sim signoff/tripler.toml BENCH --corner
tt,slow_cold,fast_hot`, the chain as `signoff sim signoff/tripler.toml
chain --corner tt --samples 0 --at fin=9e9`. The two further startup
corners ran the same bench from a configuration under build/ with those
corners, res, cap and hbt wcs at both. The earlier figures are from
commit ceec4fb, except wake at tt and fast_hot (337ee5e) and pd
(fe760d0).

| Figure | Limit | Before | After |
|---|---|---|---|
| wake, tt / slow_cold / fast_hot (%) | at most 5 | 100 / 100 / 12.1 | 0.971 / 4.338 / 0.307 |
| startup, tt / slow_cold / fast_hot (%) | at most 5 | 2.084 / 2.735 / 1.150 | 1.211 / 2.261 / 0.856 |
| startup, ss, 1.575 V, -20 C (%) | at most 5 | 4.674 | 3.169 |
| startup, sf, 1.425 V, -20 C (%) | at most 5 | 3.812 | 2.376 |
| pd, tt / slow_cold / fast_hot (uA) | at most 10 | 0.86 / 0.94 / 5.78 | 0.874 / 0.986 / 5.868 |
| CG, tt, 9 GHz (dB) | at least -6 | 0.98 | 0.98 |
| supply power, tt, 9 GHz (mW) | at most 50 | 47.487 | 47.488 |

The power moves by 0.1 uW (47.4875 to 47.4876 mW), which the third
decimal rounds up. The largest wake error at slow_cold is the quad's
tail, and the doubler's pair is within 0.35 percent there.

The times of the input-absent wake run at slow_cold are listed below, in
ns after en rises. The replica first reaches 95 percent on the boost and
overshoots, so the time from which it stays within 5 percent is given too.
A copy of the wake deck that also saves the enable nets puts on at half
supply 2.47 ns after the edge (9.59 ns before).

| Current | 95 % of reference | Within 5 % from |
|---|---|---|
| core (xq1 collector) | 7.98 | 8.89 |
| idbl | 8.12 | 8.85 |
| replica | 5.08 | 14.03 |
| pair | 12.13 | 16.13 |
| quad tail | 19.45 | 19.43 |

A deck under build/, run on the same commit, checked the two cases that
the enable buffer must still pass. A 2 ns low pulse on en leaves on within
3 mV of vcc and the pair within 0.01 percent at tt, slow_cold, fast_hot
and ff, 1.575 V, -20 C. Supply dips to 0.5, 0.9 and 1.1 V for 100 ns
recover, with the pair within 0.04 percent 60 ns after each dip ends.

## 5 Status

Mended on the schematic. The doubler's bias stays within 5 percent from
8 ns after idbl at slow_cold (the replica from 5.9 ns), not 5 ns, because
the input buffer's step arrives with idbl. The quad's tail takes the same
step through its 0.94 pF coupling capacitors and is the largest wake error
at slow_cold (4.34 percent), so a later core would spend that margin first.
The entry tripler:spec:wake in signoff/pending stays until the PTAT core
lands, whose timing sets both.
