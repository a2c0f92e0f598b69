# Quad run of the model driven at 2f alone

## Symptom

In the first model runs (tt, 9 GHz, extracted core) the quad's
short-circuit 3f current was 1.64 mA with the primary driven at 2f alone,
against 1.78 mA with the doubler's 4f current added at its own level. The
0.74 dB gap is half of the 1.5 dB allowed between model and chain.

## Cause

The push-push doubler's collector current is a rectified sine, and its
4f part is about 0.31 mA against 6.7 mA at 2f. The quad mixes 4f with the
switching at f into 3f as well as 2f with f, and the two add.

## Fix

The quad run drives the primary with both the 2f and the 4f phasor of the
front run's primary current. The quad's conversion c_k in tripler/model.py
is taken with both present and referred to the 2f emitter current.

The first imbalance record then showed the model's HRR2 moving the wrong
way with an input amplitude error: 43.5 dBc for 1 dB less on inn, where
the chain gave 37.9 dBc. An unbalanced input reaches the push-push pair
partly in common mode, so the doubler puts an f current into the primary,
which the quad turns into 2f at its output. The quad run now takes every
harmonic of the primary current (f to 5f), and the model gives 37.8 dBc
there (tt, 9 GHz). With a balanced input the f, 3f and 5f currents are
under 0.2 percent of the 2f current and move no figure.

## Also met

- The front run first left the idle output buffer's coupling capacitors
  floating, and the quad run left the doubler's side of the primary
  floating once the Norton source moved to the port. The operating point
  passed at tt through gmin stepping and failed at fast_hot ("singular
  matrix"). The idle buffer's inputs now go to vcc and the primary's wire
  load goes with the doubler, out of the quad run.
- With the Norton source on the doubler's side of the primary, the 10 fF
  wire load there resonated with the primary and raised the port current
  by 4 percent over the front run's. The source now drives the port.
- Block supply currents read at the blocks' gnd pins were zero, because
  ngspice takes every node named gnd as ground, inside subcircuits too.
  They are read at the vcc pins.
