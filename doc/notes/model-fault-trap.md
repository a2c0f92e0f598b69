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

## A further slip that the model catches

trap_coil_short stays planted as a listed miss. A second fault,
trap_coil_decimal (tests/faults/trap_coil_decimal.patch), enters both trap
coils as 0.04 nH in place of 0.4 nH. With the quad's 0.39 pF the trap then
resonates near 28 GHz, at the top of the 3f band, and the model's
flatness row fails at tt by about 12 dB. The design was not changed.

The model follows the chain into the notch, so its agreement row still
holds. The model bench's figures at tt are listed below, on the worktree
and on a copy with the patch applied (`signoff sim signoff/tripler.toml
model --corner tt`, commit ceec4fb, doubler and quad extracted, the other
cells as schematics).

| Figure | Clean | trap_coil_decimal | Limit |
|---|---|---|---|
| model CG, 8.5 / 8.75 / 9.0 / 9.25 / 9.5 GHz (dB) | 0.13 / 0.77 / 1.21 / 1.37 / 1.22 | -40.48 / -43.81 / -48.71 / -56.44 / -53.17 | |
| chain CG, 8.5 / 9.0 / 9.5 GHz (dB) | -0.22 / 0.98 / 1.11 | -40.91 / -49.23 / -52.60 | |
| flatness_db | 1.24 | 15.96 | at most 4 |
| cg_error_db | 0.34 | 0.57 | at most 1.5 |

### Candidates

Each candidate was first run through the chain bench on a copy of commit
ceec4fb with the slip, at the locked corners, because the model follows
the chain within about 0.5 dB. A scratch configuration held the chain bench
alone, so that the temperature ends of vce_max and vbc_max were not rerun
(`signoff sim build/screen.toml chain --corner tt,slow_cold,fast_hot
--samples 0 -j 2 --at fin=8.5e9,9e9,9.5e9`, with fewer corners or five
frequencies where the table shows them). The figure below is the
largest less the smallest chain CG of the points run, in dB, from the
extracted doubler and quad. Five points means 8.5, 8.75, 9.0, 9.25 and
9.5 GHz, and an empty cell was not run.

| Slip | File | Points | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| none | | 5 | 1.42 | 0.86 | 2.07 |
| both trap coils 0.04 nH (kept) | tripler.sp | 3 | 11.69 | 11.13 | 12.04 |
| xltrapp alone 0.04 nH | tripler.sp | 3 | 2.75 | | 3.15 |
| both trap coils 4 nH | tripler.sp | 3 | 2.32 | | 1.68 |
| both load coils (xlqp, xlqn) 0.3 nH | tripler.sp | 3 | 1.77 | 1.35 | 2.21 |
| both load coils 30 nH | tripler.sp | 3 | 0.80 | | |
| xlqp alone 0.3 nH | tripler.sp | 3 | 4.26 | | 4.10 |
| xlqp alone 3 pH | tripler.sp | 5 | 4.53 | 5.32 | |
| quad collector wire loads (cwqp, cwqn) 100 fF | tripler.sp | 5 | 4.20 | 4.71 | |
| output coils 5 nH | tripler.sp | 3 | 0.69 | 0.88 | 0.70 |
| primary 0.04 nH | tripler.sp | 3 | 3.31 | | 3.36 |
| primary 4 nH | tripler.sp | 3 | 1.24 | | 1.45 |
| secondary 6 nH | tripler.sp | 3 | 3.99 | 2.91 | 4.40 |
| secondary 0.06 nH | tripler.sp | 3 | 1.90 | | 0.98 |
| transformer f0 1.8 GHz (winding Q 100) | tripler.sp | 3 | 1.17 | | 1.85 |
| Ls2 as ls*3 in place of ls/3 | passives.sp | 3 | 2.84 | 1.30 | 4.09 |
| Kps1 and Kps2 0.06062 | passives.sp | 3 | 3.54 | | 2.97 |
| Kps1 and Kps2 0.4041 (0.7 / sqrt(3)) | passives.sp | 3 | 0.77 | | 1.17 |
| Kps2 alone 0.06062 | passives.sp | 3 | 1.51 | | 0.83 |
| Ks12 0.05 | passives.sp | 3 | 1.19 | | 1.80 |
| Ks12 -0.5 | passives.sp | 3 | no figure | no figure | no figure |

Every other slip left the spread under 4.5 dB at the corners run, save
the two that detune the quad tank downward at slow_cold (xlqp alone at
3 pH, 5.32 dB, and the collector wire loads at 100 fF, 4.71 dB). The quad
tank's loaded Q near 3 keeps its skirts shallow, and where the gain stays
high the output buffer limits and flattens the band further. At the
operating point the quad load and the output buffer alone spread by 2.0 to
2.7 dB over the band's 3f (the model's small-signal run of
tripler/blocks.py on the clean worktree), against 0.86 to 2.07 dB in the
chain. With Ks12 at -0.5 the inductance matrix is no longer positive
definite, and every run stopped with a timestep too small. A fault caught
only by a failed run is no catch, so that slip was dropped.

The load coil xlqp alone at 3 pH was run through the model bench at
slow_cold (`signoff sim signoff/tripler.toml model --corner slow_cold` on
the copy). It gave 5.63 dB of flatness, CG from -7.08 to -12.72 dB, and
cg_error_db 0.22. It is caught by 1.6 dB at slow_cold alone, and the chain
gave 4.53 dB at tt, so a change of the bias currents could lose it. The
trap coils at 0.04 nH were kept, because they fail flatness by more than
7 dB at every corner in the chain screen.

### Cost

The fault adds one model run at each of the three corners of the flatness
row, run one after another. One model run at tt on the clean worktree took
752 s of CPU (748 s user) and 751 s wall, timed with `time` around the
command and around each ngspice run, while other runs shared the machine
(load average near 4). Its ngspice runs are listed below.

| Runs | Count | CPU (s) |
|---|---|---|
| front | 5 | 178 |
| quad | 5 | 183 |
| outbuf | 5 | 186 |
| chain | 3 | 188 |
| passives (small signal) | 1 | 2.6 |
| noise | 1 | 1.5 |
| Python and signoff | | 13 |

The same chain deck took 55 to 69 s of CPU each here against 17.8 s alone
in README section 5, so these figures are likely high.
