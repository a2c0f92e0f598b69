# sg13_lv devices over 1.3 V at wake

## 1 Symptom

The wake bench was given a reading of every sg13_lv device's largest
|VDS|, |VGS| and |VGD| over its two wake runs (input driven at 0 dBm and
input absent, en rising in 100 ps after power-down), and the row lv_rating
(at most 1.3 V). On commit 272241a (`signoff sim signoff/tripler.toml wake
--corner tt,slow_cold,fast_hot`, schematic) it read 1.264 V at tt,
1.222 V at slow_cold and 1.469 V at fast_hot. The worst devices were the
bias block's MN_copy (1.469 V at fast_hot, its VDS) and the input buffer's
sinks Msp and Msn (1.311 V at fast_hot, 1.264 V at tt).

## 2 Cause

1. Bias block. While powered down MS_copy is off and pout is held at vcc.
   When on rises, MS_copy joins ncopy to pout while pout is still at vcc
   and nref is still near 0 V, because the core has not started. ncopy
   has only a few fF, so MS_copy's subthreshold current and MN_copy's
   gate-drain capacitance lift it close to pout, and MN_copy, still off,
   takes the whole voltage for about 0.6 ns.
2. Input buffer. While powered down the followers' emitters (lop, lon,
   the sinks' drains) float near 1.1 V, and ibuf arrives 6 to 8 ns after
   the edge. About 2.4 ns after the edge the doubler's boosted bias lifts
   its bases, and through the doubler's and the quad's coupling
   capacitors lop and lon rise with them to 1.36 V at fast_hot, while the
   sinks are still off.

## 3 Attempts

Each was tried on a copy of the schematics outside the project.

1. MN_ref and MN_copy as sg13_hv. An hv NMOS needs about 1.75 V of VGS at
   3.2/3.2 um for the current that the lv device carries at 0.84 V, and
   W/L of 8 or more to come back to the same VGS. The core's PMOS copy MP3
   is already near triode at slow_cold, so no headroom is left for it.
   The sinks as sg13_hv need 1.0 to 1.2 V of VGS at 3 mA, which the
   followers' emitters cannot give. Not kept.
2. MS_copy gated by the start-up's sense node instead of on, so that it
   closes only once the output mirror carries current. The core then
   failed to settle at slow_cold: sense was still 0.18 V 20 ns after the
   edge and the kick stayed on. Not kept.
3. A wider MP_kref (16 um), so that nref comes up before MS_copy closes.
   ncopy rose to 1.87 V, as the faster rise of nref coupled onto it
   through MN_copy's gate-drain capacitance. Not kept.

## 4 Fix

| Device | Type | Size (um) | Nodes | Reason |
|---|---|---|---|---|
| C_copy | cap_cmim | 10 x 10 | ncopy to gnd | 0.15 pF holds ncopy at the level that MS_copy leaves as it turns on, until MN_copy conducts |
| MB_ibuf | sg13_hv_pmos | 14 / 0.45 | ibuf, boostb, vcc | boost into ibuf in the window of MB, 260 uA at slow_cold, 370 uA at tt, 490 uA at fast_hot, so that the sinks hold lop and lon as the doubler's bases rise |

MB_ibuf shares the timed window and the NAND of MB, so it carries no
current at the operating point or while powered down. The window is that of
MB (doc/notes/wake-doubler.md), about 7 to 13 ns after the edge. In it
the sinks carry up to 6.3 mA each at slow_cold, 8.9 mA at tt and 11.5 mA
at fast_hot (3 mA at the operating point), and the supply peaks at 32 to
54 mA.

## 5 Results

Runs on the fixed schematic with the doubler and quad extracted:
`signoff sim signoff/tripler.toml BENCH --corner tt,slow_cold,fast_hot`
for each bench, `signoff sim signoff/crossings.toml wake` at every
crossing corner, and the wake bench from a configuration under build/ at
ss, 1.575 V, 85 C with wcs passives. Before is the run of commit 272241a
for lv_rating and the clean-clone CI run of commit 97ebb95, whose circuit
is the same, for the other rows. The crossing corners and ss, 1.575 V,
85 C were not run with the reading before the fix.

| Figure | Limit | Before | After |
|---|---|---|---|
| lv_rating, tt / slow_cold / fast_hot (V) | at most 1.3 | 1.264 / 1.222 / 1.469 | 1.067 / 1.075 / 1.105 |
| lv_rating, worst of the eight crossing corners (V) | at most 1.3 | | 1.212 (slow_cold_high, output tails) |
| lv_rating, ss, 1.575 V, 85 C (V) | at most 1.3 | | 1.187 |
| wake, tt / slow_cold / fast_hot (%) | at most 5 | 0.971 / 4.338 / 0.302 | 1.138 / 2.261 / 0.249 |
| startup, tt / slow_cold / fast_hot (%) | at most 5 | 1.211 / 2.261 / 0.855 | 0.848 / 1.715 / 0.596 |
| pd, tt / slow_cold / fast_hot (uA) | at most 10 | 0.871 / 0.992 / 5.830 | 0.869 / 0.991 / 5.831 |
| quiet, tt / slow_cold / fast_hot (dB) | at least 40 | 85.51 / 86.34 / 84.91 | 85.52 / 86.35 / 84.92 |

MN_copy's largest voltage is now its VGS, 1.04 V at ss, 1.575 V, 85 C,
and ncopy stays under 0.80 V at wake at every corner run (0.796 V at
fast_hot). The sinks' worst
is 1.15 V at ss, 1.575 V, 85 C, the level at which their drains sit while
powered down with the input driven. The quad's tail error at slow_cold
falls from 4.34 to 0.53 percent, because the input buffer's step no longer
reaches the quad's bases after ibuf arrives. bias_ramp and bias_dc run
the bias block alone and did not move.

## 6 Status

Mended on the schematic. The bias block and the input buffer have no
layout, so the drawn bias block will need C_copy and MB_ibuf beside the
devices that they serve.
