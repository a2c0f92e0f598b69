# Doubler wakes late after en rises

## Symptom

The wake bench (`signoff sim signoff/tripler.toml wake --corner
tt,slow_cold,fast_hot`, commit 337ee5e, doubler and quad extracted) reads
settle_pct of 100 at tt and slow_cold and 12.1 at fast_hot, against a row
of at most 5 percent. Every bias output, the follower sinks, the quad's
tail and the output buffer's tails are within 1.3 percent at tt from
20 ns after the edge (the quad tail within 3.6 percent). Only the
doubler's replica and pair are off.

## Cause

With the input absent at tt, the replica carries 4 nA at 20 ns after the
edge and reaches its reference of 98.5 uA only by about 40 ns. The run
ends with it within 0.1 percent, so the block does wake, but late. While
powered down the idbl line is pulled to gnd, which takes the replica's
node and both pair bases to 0 V. After the edge only the 100 uA of idbl
charges that node, and with it the pair's base network: the two coupling
capacitors to lop and lon and the bases of two Nx = 3 devices.

## Status

Not mended in this revision. The row wake stays in signoff/pending with
its figures. A mend must bring the doubler's bases up faster after en
rises, for example by holding the replica's node near its level while
powered down instead of at gnd, or by a short boost of idbl at wake, and
keep the power-down current within its row.
