# Model block runs lost their operating point with the doubler boost

## Symptom

In the clean-clone CI run of commit f53612a the model bench stopped at tt
and slow_cold in its output-buffer run with "Transient op failed, timestep
too small", so flatness and model_agreement gave no value. fast_hot ran.
Every other row of signoff/tripler.toml, whose decks carry a guess of the
bias core's on-state, was measured in the same run.

## Cause

The model writes its block decks itself (tripler/blocks.py) and gave them
no guess. With the timed boost of the doubler's bias line (its window RC,
NAND gate and 14 um PMOS on idbl), gmin and source stepping from an
unguided start no longer found the operating point. The same output-buffer
deck converged at tt once the guess of the startup bench (vb at 0.8 V,
pcore and pout at vdd less 0.7 V) was added, and its transient then ran
through.

## Fix

Every block deck that holds the bias block carries that guess
(blocks.ON_GUESS). Nothing in the circuit changed.
