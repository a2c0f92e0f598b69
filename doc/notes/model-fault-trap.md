# Model fault first planted too mild

## Symptom

The first fault for the model's flatness row put the trap coil at 0.35 nH,
the planning value, in place of 0.5 nH. The model gave 3.58 dB of flatness
at tt and 3.92 dB at fast_hot (limit 4 dB), so the row was not failed and
the fault was not caught, although CG fell below -6 dB at 8.5 GHz.

## Cause

The short coil lowers the gain over the whole band, and the output buffer
then leaves limiting at both band edges. Its slope across the band stays
near 4 dB, not steeper, so flatness alone does not see the slip.

## Fix

The planted slip is 0.4 nH for 0.5 nH (tests/faults/trap_coil_short.patch).
The tank then sits high while the buffer still limits at 9.5 GHz, and
flatness reaches 4.21 to 4.48 dB at the three corners in CI. The design was
not changed to catch it.

## After the symmetric, wider quad tank

The quad load was made symmetric and widened (doc/notes/quad-load-symmetric.md):
two 0.4 nH trap coils, one from each side, and a loaded Q near 3. The
fault now enters both trap coils as 0.3 nH. Flatness no longer sees a coil
slip, because the wider tank holds the gain across the band. Three slips
were run through the model bench at tt, slow_cold and fast_hot
(`signoff sim signoff/tripler.toml model --corner tt,slow_cold,fast_hot`,
commit 456c777 with the old bias block, doubler and quad extracted):

| Slip in spice/tripler.sp | Worst flatness (dB) | Limit |
|---|---|---|
| both trap coils 0.25 nH in place of 0.4 nH | 3.13 (fast_hot) | 4 |
| transformer primary 0.6 nH in place of 0.4 nH | 0.97 (fast_hot) | 4 |
| output coils 1 nH in place of 0.5 nH | 1.42 (fast_hot) | 4 |

The 0.25 nH slip cuts CG to -6.55 dB at fast_hot and 8.5 GHz and HRR1 to
20 dBc in the model, so the model follows it (agreement 0.24 dB), but no
model row fails. The fault stays planted and is listed in signoff/pending
as not caught. The design was not narrowed to catch it.
