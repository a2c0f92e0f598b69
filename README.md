# puretone-tripler

puretone-tripler is a self-mixing frequency tripler, a hard IP block on IHP
SG13G2 for an optical-link chip. It turns an 8.5 to 9.5 GHz differential
PLL output (two 50 ohm sources, 0 dBm differential) into a 25.5 to
28.5 GHz clock into a 100 ohm differential load, from 1.5 V +/- 5 percent
over -20 to 85 C.

## 1 Design

A push-push doubler makes a 2f current that flows in the primary of a
lumped centre-tapped transformer. The secondary's two halves drive the two
emitter pairs of a double-balanced npn13G2 quad in antiphase, while the
input, through emitter followers, switches the quad at f. Because the quad
is double-balanced, its tail's DC current no longer leaks to the output at
f. The doubler and the quad carry separate bias currents, so neither is
stacked on the other. A series trap at f across the quad's load, tuned
with the trap coil as the main inductance of the 27 GHz tank, removes the
lower sideband 2f - f, and a degenerated output buffer drives the load.

```
              ep,en             col,vfeed             s1,ct,s2
 inp,inn --> inbuf --+--> doubler ------> xfmr primary   secondary --> quad ea,ct,eb
                     |                                                   |
                     +---------------------------------> quad lop,lon ---+
                                                                         | qp,qn: load, f trap
                                                     outbuf inp,inn <----+
                                                     outbuf outp,outn --> 100 ohm
 bias --> ibuf, idbl, iquad, iout (PTAT, into each block's own mirror)
```

The top cell's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | 8.5 to 9.5 GHz input, 50 ohm to vcc on chip, AC-coupled |
| outp, outn | out | 25.5 to 28.5 GHz output into 100 ohm differential |
| vcc | supply | 1.5 V +/- 5 percent |
| gnd | supply | ground |

The blocks are listed below. Leaf cells are xschem schematics, and the top
level and the passive models are hand-written SPICE.

| Cell | Source | Contents |
|---|---|---|
| bias | cells/bias.sch | delta-VBE PTAT core (npn13G2, 1:8), sg13_hv mirror, start-up |
| inbuf | cells/inbuf.sch | MIM coupling, 50 ohm rppd terminations, emitter followers and sinks |
| doubler | cells/doubler.sch | push-push pair, replica bias, primary feed and tuning |
| quad | cells/quad.sch | double-balanced quad, base bias, tank load, trap capacitor, tail |
| outbuf | cells/outbuf.sch | degenerated Nx = 8 pair, split tails (at least 10 mA), load-coil feed |
| tripler | spice/tripler.sp | the blocks, transformer, coils, trap coil, wire loads |
| coil, xfmr | spice/passives.sp | lumped coil and centre-tapped transformer (Q = 10) |

## 2 Results

Every figure below comes from the schematic (xschem netlists of the leaf
cells, with estimated wire loads in the top level), in the sign-off run
`signoff run signoff/tripler.toml` of this commit. The core is not drawn
yet, so the rows that the specification sets on the extracted layout are
judged on the schematic for now. Each entry is the worst over 8.5, 9.0 and
9.5 GHz input at 0 dBm.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Conversion gain (dB) | at least -6 | -1.6 | -3.0 | -0.4 |
| HRR1 (dBc) | at least 30 | 40.0 | 39.1 | 34.0 |
| HRR2 (dBc) | at least 25 | 50.2 | 47.5 | 51.1 |
| 3f over every other output tone (dB) | at least 10 | 27.5 | 30.4 | 23.0 |
| Largest VCE of any npn13G2 (V) | at most 1.6 | 1.513 | 1.442 | 1.556 |
| Bias-current error from 30 ns after the ramp (%) | at most 5 | 0.8 | 0.9 | 0.8 |
| Window-to-window move of the chain figures (dB) | at most 0.2 | 0.005 | 0.010 | 0.012 |

The corners are tt (1.5 V, 27 C), slow_cold (ss, 1.425 V, -20 C, worst-case
passives and HBT) and fast_hot (ff, 1.575 V, 85 C, best-case passives and
HBT). In the same run, supply power at tt and 9 GHz is 47.3 mW against
50 mW, and the worst HRR1 of the 20-sample fixed-seed mismatch run at tt is
35.8 dBc against 26 dBc. The bias block reaches its operating point after
a 1 ms supply ramp at every corner. The model's rows (gain flatness,
agreement, noise floor) are not built yet and stand in signoff/pending.

## 3 Use

The main job netlists the leaf cells and runs the chain bench at the
typical corner and 9 GHz, printing its figures:

    make

The tests of the project's own measurements run with:

    make test

`make signoff` runs the whole sign-off on each configuration in signoff/,
which is what CI does after the tests.

## 4 Tools

The project needs the `signoff` command, ngspice 45, xschem, the IHP
SG13G2 PDK under $PDK_ROOT, GNU make, Python 3.11 with numpy and pytest.
`signoff run` judges every row of the specification, and its last line is
the verdict. Only SIGNOFF PASS is signed off. Rows and parts not met or
not built yet are listed in signoff/pending, which CI prints.

## 5 Verification

CI (.ci/run) installs make, patch, numpy and pytest, runs the tests, and
then `signoff run` on each configuration in signoff/, with an empty HOME.
It prints signoff/pending last. The run times against the plan's budgets
are listed below.

| Run | Measured | Budget |
|---|---|---|
| one chain run (tt, 9 GHz), CPU | 10.7 s | 90 s |
| one startup run (tt, three transients), CPU | 88 s | 90 s |
| whole CI run of a clean clone, wall on 8 cores | 6.2 min (371 s) | 30 min |

The planted faults are listed below. Each is a patch applied to a copy of
the project.

| Fault | Patch | Caught by |
|---|---|---|
| secondary_in_phase | the secondary's second half wound the other way, so both emitter pairs are driven in phase | spec:main_tt (3f falls by over 120 dB) |
| slow_doubler_bias | the doubler's base feeds ten times too long | spec:startup (the pair's idle current, input absent) |
| no_startup_device | the bias block's start-up device left out | not caught, listed in signoff/pending (doc/notes/startup-without-kick.md) |

The findings of the design review and the runs that cover them are in
doc/design_review.rst. Each design failure met on the way is in doc/notes/
with its cause and fix.
