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
stacked on the other. A series trap at f across the quad's load, fed by
one 0.4 nH coil from each side so that the load stays symmetric, removes
the lower sideband 2f - f. Above f the trap coils are the main inductance
of the 27 GHz tank, whose loaded Q near 3 keeps the gain flat across the
band. A degenerated output buffer drives the load.

```
              lop,lon           col,vfeed             s1,ct,s2
 inp,inn --> inbuf --+--> doubler ------> xfmr primary   secondary --> quad ea,ct,eb
                     |                                                   |
                     +---------------------------------> quad lop,lon ---+
                                                                         | qp,qn: load, f trap
                                                     outbuf inp,inn <----+
                                                     outbuf outp,outn --> 100 ohm
 bias --> ibuf, idbl, iquad, iout (into each block's own mirror)
```

The top cell's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | 8.5 to 9.5 GHz input, 50 ohm to vcc on chip, AC-coupled |
| outp, outn | out | 25.5 to 28.5 GHz output into 100 ohm differential |
| en | in | CMOS enable referred to vcc and gnd: at least 0.7 vcc runs the block, at most 0.3 vcc powers it down |
| vcc | supply | 1.5 V +/- 5 percent |
| gnd | supply | ground |

The block has two modes, set by en. The figures below come from the
clean-clone CI run of commit 3532b5f (section 5), with the doubler and
quad extracted.

| Mode | en | Supply | Rows that hold |
|---|---|---|---|
| run | high | 47.49 mW at tt, 9 GHz (46.37 to 49.01 mW over 20 mismatch samples) | every row of the specification and of the project but vbc_max, bias_line and bias_ptat, which stand in signoff/pending |
| power-down | low | 0.87 uA at tt, 0.99 uA at slow_cold, 5.83 uA at fast_hot | pd_current (at most 10 uA); wake (at most 5 % from 20 ns after en rises); lv_rating (at most 1.3 V on every sg13_lv device through the wake) |

With en low the bias block holds its core off (its PMOS gates pulled to
vcc, the start-up disabled) and pulls every block mirror's gate to gnd,
and sg13_hv switches open the quad's and the output buffer's base strings.
The 50 ohm input terminations stay, so the source sees the same load in
both modes. The inverters that buffer en are sg13_hv. The first one has a
short pull-down (1/1 um) and a weak, long pull-up (0.3/2 um), which
filters a low pulse on en of 2 ns. When en rises, a timed window of about
7 to 13 ns (an rppd and MIM RC ended by an sg13_hv threshold) lets a 14 um
sg13_hv PMOS drive about 3.5 times idbl into the doubler's bias line. The
replica, both base feeds and the coupling capacitors then settle with the
core instead of about 15 ns after it (doc/notes/wake-doubler.md). A second
such PMOS drives about 1.9 times ibuf into the input buffer's bias line in
the same window, so that the sinks hold the followers' emitters as the
doubler's bases rise, and a 0.15 pF MIM holds the bias block's NMOS copy
node down until its device conducts. Every sg13_lv device then stays under
1.3 V while the block wakes (lv_rating, doc/notes/lv-wake-overvoltage.md).

The blocks are listed below. Leaf cells are xschem schematics, the top
level and the passive models are hand-written SPICE, and the doubler and
the quad are drawn by one Magic Tcl script.

| Cell | Source | Layout | Contents |
|---|---|---|---|
| bias | cells/bias.sch | none | delta-VBE core (npn13G2, 1:8, Q1 at 9.5 times the Q2 bank's current) whose current is flat with temperature and follows the supply, PMOS and NMOS copies to an sg13_hv output mirror, start-up, enable buffer, power-down holds, timed boost of idbl and ibuf at wake |
| inbuf | cells/inbuf.sch | none | MIM coupling, 50 ohm rppd terminations, emitter followers and sinks |
| doubler | cells/doubler.sch | layout/core.tcl | push-push pair, replica bias, primary feed and tuning |
| quad | cells/quad.sch | layout/core.tcl | double-balanced quad, switched base bias, tank and trap capacitors split in halves with opposite bottom plates, tail |
| outbuf | cells/outbuf.sch | none | degenerated Nx = 8 pair, split tails (at least 10 mA), switched base bias, load-coil feed |
| tripler | spice/tripler.sp | none | the blocks, transformer, coils, trap coils, wire loads between blocks |
| coil, xfmr | spice/passives.sp | none | lumped coil and centre-tapped transformer (Q = 10) |

## 2 Results

### 2.0 This revision

This revision holds every sg13_lv device under 1.3 V while the block
wakes. The wake bench reads the terminal voltages of every sg13_lv device
over both of its wake runs, the row lv_rating holds them to 1.3 V, and
the bias block gains a hold capacitor on its NMOS copy node and a boost
into ibuf (section 1, doc/notes/lv-wake-overvoltage.md). It also corrects
what the README and the datasheet said of the bias core, the crossings,
the VCE rating and the wake time. The table below gives the figures of
this revision, from the clean-clone CI run of commit 3532b5f unless the
row names another run. Every chain figure is from the doubler and quad
extracted, with the bias, input buffer and output buffer as schematics.
Section 2.3 gives every row at every corner from the same CI run.

| Figure | Limit | Result | Run |
|---|---|---|---|
| CG, tt, 8.5 / 9.0 / 9.5 GHz (dB) | at least -6, and -4.5 (cg_margin) | -0.22 / 0.98 / 1.10 | CI run of 3532b5f |
| HRR1 / HRR2, tt, worst of the band (dBc) | at least 30 / 25, and 40 (hrr2_balance) | 39.22 / 85.62 | same run |
| Supply power, tt, 9 GHz (mW) | at most 50 | 47.49 | same run |
| Supply power over 20 mismatch samples, tt, 9 GHz (mW) | at most 50 (power_mismatch) | 46.37 to 49.01 | same run |
| HRR1 / HRR2 over the same samples, worst (dBc) | at least 26 / 25 | 38.12 / 29.32 | same run |
| Supply current with en low, tt / slow_cold / fast_hot (uA) | at most 10 (pd_current) | 0.87 / 0.99 / 5.83 | same run |
| Bias-current error from 20 ns after en rises, tt / slow_cold / fast_hot (%) | at most 5 (wake) | 1.14 / 2.26 / 0.25 | same run |
| Largest VDS, VGS or VGD of any sg13_lv device over the wake runs, tt / slow_cold / fast_hot (V) | at most 1.3 (lv_rating) | 1.07 / 1.08 / 1.10 | same run |
| Bias-current error from 20 ns after a 10 ns supply ramp, tt / slow_cold / fast_hot (%) | at most 5, and 2.5 (startup_margin) | 0.85 / 1.72 / 0.60 | same run |
| The same at ss, 1.575 V, -20 C and sf, 1.425 V, -20 C, wcs passives (%) | at most 5 | 2.34 / 1.40 | `signoff sim signoff/crossings.toml startup --corner slow_cold_high,sf_cold_low,fast_cold_high` on 3532b5f |
| Wake at the same two corners (%) | at most 5 | 1.26 / 1.57 | `signoff sim signoff/crossings.toml wake` on 3532b5f, every crossing corner |
| lv_rating, worst of the eight crossing corners (V) | at most 1.3 | 1.21 (slow_cold_high, output tails at wake) | same run |
| lv_rating at ss, 1.575 V, 85 C, wcs passives (V) | at most 1.3 | 1.19 | the wake bench from a configuration under build/ with that corner, on 3532b5f |
| Bias outputs' move over 1.425 to 1.575 V, tt / slow_cold / fast_hot (%) | at most 3 (bias_line) | 20.15 / 16.82 / 21.62, unmet | CI run of 3532b5f (bias_dc, schematic) |
| Core current at 85 C over -20 C, tt / slow_cold / fast_hot | at least 1.25 (bias_ptat) | 0.99 / 0.98 / 1.00, unmet | same run |
| CG at slow_hot_low, worst (dB) | at least -4.5 (cg_margin) | -5.39 at 9.5 GHz, unmet | same run (signoff/crossings.toml) |
| Model flatness, tt / slow_cold / fast_hot (dB) | at most 4 | 1.24 / 0.75 / 1.96 | same run (model, block runs on the extracted core) |
| Model flatness with trap_coil_decimal planted | over 4 to be caught | caught at every corner, 11.26 to 15.96 dB (15.96 at tt) | faults check of the same run |

The wake error at slow_cold fell from 4.34 to 2.26 percent: the sinks now
hold the followers' emitters from the start of the boost window, so the
quad's tail no longer takes a late step (0.53 percent, 4.34 before), and
the doubler's pair is the worst current. Start-up at slow_cold fell from
2.26 to 1.72 percent. Against the CI run of commit 97ebb95, HRR2 moved by
at most 0.12 dB (near 94 dBc) and every other nominal chain figure by at
most 0.003 dB, while every mismatch sample differs, as it does when the
netlist gains two devices and the fixed seed's draws fall on the devices
differently: the worst HRR2 over the samples is now 29.32 dBc (33.18
before) and the worst power 49.01 mW (49.13 before).

vce_max judges steady driven operation. During a supply ramp or a wake
with the input already driven, the VCE of the quad and of the doubler
pair passes 1.6 V for a few nanoseconds, the doubler pair's by more than
the quad's at the fast corners, because the boost into ibuf drives the
followers fully while the doubler runs boosted. After a 10 ns supply
ramp the quad's VCE passes 1.6 V for 1.7 to 4.2 ns (1.65 V at tt,
1.79 V at ff, 1.575 V, -20 C), because its base bias is still settling
while the doubler drives it. No row judges this; it stands in
signoff/pending as quad_vce_ramp, not mended
(doc/notes/quad-vce-driven-ramp.md, copies of the startup bench of
3532b5f that save the quad's nodes).

Three project rows are unmet and stand in signoff/pending, all from the
bias core. The landed core follows the supply and is flat with
temperature (doc/notes/bias-core-supply.md), so bias_line and bias_ptat
miss, and cg_margin misses at the slow and hot crossing, where every block
runs about 27 percent low (doc/notes/bias-flat-at-slow-hot.md). Three
rebuilt cores met bias_line and bias_ptat and were not landed, because
each lost a row that the landed core holds. The first overshot after en
rose at slow_cold. The second spread the supply power over 44.9 to
53.7 mW across the 20 mismatch samples (power_mismatch), and the 1 ms
ramp of bias_ramp did not converge on it (startup_slow). The third
(commit cf34f81, tag bias-core-attempt-3) gave bias_line 2.23 to 2.47
percent, bias_ptat 1.41, power_mismatch 47.89 mW at worst and CG -3.19 dB
at slow_hot_low and 9.5 GHz, but its core needs about 17 ns to wake at
slow_cold, where wake read 43.4 percent (`signoff sim
signoff/tripler.toml wake --corner slow_cold`). bias_line and bias_ptat
therefore stand as out of reach after three recorded attempts. The
planted fault trap_coil_short is still not caught by the model's flatness
row, and trap_coil_decimal now moves the model past its row
(doc/notes/model-fault-trap.md).

The corners are tt (1.5 V, 27 C), slow_cold (ss, 1.425 V, -20 C,
worst-case passives and HBT) and fast_hot (ff, 1.575 V, 85 C, best-case
passives and HBT). The rows of VCE and forward B-C are also run at -20 and
85 C at every process corner. The largest forward B-C voltage misses its
row of 0.3 V on the output pair and the doubler pair after three recorded
attempts (doc/notes/forward-bc-bias.md), and stands in signoff/pending
with its best figure.

The same benches at the crossings of supply, temperature and process
(fast and hot at low supply, fast and cold at high supply, and the
passives set against the transistors both ways) are recorded in
doc/crossings.rst, and CI holds the chain's rows there through
signoff/crossings.toml.

### 2.1 Drawn core

The doubler and the quad are drawn by layout/core.tcl from the kit's
npn13G2, rppd, cap_cmim and NMOS PCells. Each has its own configuration
of kind analog, which requires zero DRC errors, an LVS match and a row on
the block alone. The picture below is rendered by `make picture` from the
GDS that `make layout` writes (doubler left, quad right).

![drawn core](doc/core_layout.png)

The drawn cells and their figures from `signoff run
signoff/doubler.toml` and `signoff run signoff/quad.toml` in the CI run of
commit 3532b5f (extracted layouts) are listed below.

| Cell | Area (um2) | Wiring (fF) | Block row | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| doubler | 4275 | 57.3 | 2f current into the primary, at least 2.7 mA peak | 6.93 | 5.75 | 7.59 |
| quad | 5221 | 134.8 | 3f at the collectors, at least 0.13 V peak | 0.277 | 0.280 | 0.252 |

The quad's four transistors sit in one row in the order Q1 Q3 Q4 Q2, so
that each emitter pair has its centroid on the axis, and its collector
rails change places once on the axis. The doubler's pair is mirrored about
its collector line with the replica beside it.

### 2.2 Model

tripler/model.py builds the output tones from the blocks' transfers, each
taken from a block run at the corner of the sign-off run, with the doubler
and quad extracted (tripler/blocks.py). The front run drives the input
buffer from the two 50 ohm sources and loads it with the doubler and the
quad, and it gives the buffer's gain a_in and the doubler's 2f current into
the primary per squared drive, g_dbl. The quad run switches the quad from
the same source and buffer, drives the primary at its port with every
harmonic of the doubler's current from the front run, and holds the quad's
collectors at their operating levels. It gives the transformer's emitter
current per primary current, t_x, and the quad's short-circuit output
current per emitter current at each harmonic, differential (c_k) and
common-mode (m_k). A small-signal run at the operating point gives the quad
load's transimpedance with its trap, the quad's own capacitance and the
output buffer's input (Z_d, and Z_c for common mode). The output-buffer
run feeds those currents into the quad load and gives the buffer's gain
into its tank and 100 ohm at each harmonic, a_out, with the 3f carrier
present. The tone at k f is then

    V_o(k) = a_out(k) [Z_d(k) c_k + Z_c(k) m_k] t_x g_dbl (a_in V_s)^2

No value is fitted to a chain run, and no passive value is typed in the
model. The transformer, coils and trap come from spice/, so a slip there
moves the model and the chain alike. The model bench runs the chain
itself at 8.5, 9.0 and 9.5 GHz at the same corner for its comparison. Its
figures from the CI run of commit 3532b5f are listed below (CG in dB,
model against chain, HRR as the worst over the band).

| Corner | 8.5 GHz | 9.0 GHz | 9.5 GHz | HRR1, model / chain (dBc) | HRR2, model / chain (dBc) |
|---|---|---|---|---|---|
| tt | 0.13 / -0.22 | 1.20 / 0.98 | 1.22 / 1.10 | 39.14 / 39.22 | 87.10 / 85.62 |
| slow_cold | -1.73 / -1.96 | -0.98 / -1.10 | -1.58 / -1.58 | 37.11 / 37.44 | 79.67 / 79.05 |
| fast_hot | 0.65 / 0.35 | 2.08 / 1.83 | 2.60 / 2.41 | 35.09 / 34.81 | 87.96 / 87.70 |

The noise floor is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. Three .noise runs at the
operating point give the output section's noise at 3f, the doubler's noise
current into the primary near 2f (across a noiseless sense resistor) and
the noise at the doubler's input near f, and each is referred to the load
through the model's gains at 9 GHz. At tt they give -152.6, -158.5 and
-158.0 dBc/Hz, -150.7 dBc/Hz in all. The rppd resistors make 6.7 percent of
the output section's noise, which the bench checks is above zero.

The supply current of each block under drive at tt and 9 GHz, read at its
vcc pin in the front run (the quad's with its load coils, the output buffer
idle with its fixed tails), is listed below from the same run. The bias
block's figure includes the reference currents that it delivers to the
other blocks' mirrors.

| Block | Current (mA) | Power (mW) |
|---|---|---|
| bias | 1.26 | 1.88 |
| inbuf | 6.52 | 9.78 |
| doubler | 4.72 | 7.08 |
| quad | 4.22 | 6.33 |
| outbuf | 15.23 | 22.85 |
| total | 31.94 | 47.91 |

The model over 8.0 to 10.0 GHz and -6 to +6 dBm, with chain points, is
recorded in doc/records/sweep.csv (`make sweep`), and HRR1 and HRR2
against the imbalance of the secondary's halves and of the input in
doc/records/imbalance.csv (`make imbalance`). Each record names the
command and commit that made it, and keeps failed runs. Over the sweep's
45 chain points the model's CG lies within 0.52 dB of the chain's, and
doc/records/README.md sums up both records. The datasheet, with its
curves, is doc/datasheet.rst.

### 2.3 Every row, CI run of 3532b5f

The tables below were printed by `make results` from the build folder of
the clean-clone CI run of commit 3532b5f (section 5). Each cell is the
worst value of the row at that corner over its frequencies, temperatures
and mismatch samples. signoff's netlist column reads "schematic" for every
chain row, because the bias, input buffer and output buffer have no
layout, while the doubler and the quad are simulated as extracted. Status
is signoff's own. Every row that reads fail stands in signoff/pending.

Configuration signoff/tripler.toml:

| Row | Limit | Unit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| main_tt | at least 10 | dB | 25.12 |  |  | schematic | pass |
| main | at least 10 | dB | 23.22 | 27.42 | 20.02 | schematic | pass |
| cg | at least -6 | dB | -0.217 | -1.961 | 0.349 | schematic | pass |
| hrr1 | at least 30 | dBc | 39.22 | 37.44 | 34.81 | schematic | pass |
| hrr1_mismatch | at least 26 | dBc | 38.12 |  |  | schematic | pass |
| hrr1_stretch | at least 36 | dBc | 39.22 |  |  | schematic | not judged (stretch) |
| hrr2 | at least 25 | dBc | 85.62 | 79.06 | 87.7 | schematic | pass |
| flatness | at most 4 | dB | 1.241 | 0.746 | 1.958 | model | pass |
| startup | at most 5 | % | 0.848 | 1.715 | 0.596 | schematic | pass |
| power | at most 50 | mW | 47.49 |  |  | schematic | pass |
| model_agreement | at most 1.5 | dB | 0.343 | 0.233 | 0.297 | model | pass |
| noise_floor | none | dBc/Hz | -150.7 | -149.6 | -151.2 | model | not judged (stretch) |
| vce_max | at most 1.6 | V | 1.503 | 1.414 | 1.557 | schematic | pass |
| vbc_max | at most 0.3 | V | 0.595 | 0.418 | 0.672 | schematic | fail |
| cg_margin | at least -4.5 | dB | -0.217 | -1.961 | 0.349 | schematic | pass |
| hrr2_balance | at least 40 | dBc | 85.62 | 79.06 | 87.7 | schematic | pass |
| power_mismatch | at most 50 | mW | 49.01 |  |  | schematic | pass |
| hrr2_mismatch | at least 25 | dBc | 29.32 |  |  | schematic | pass |
| window | at most 0.2 | dB | 0.012 | 0.007 | 0.019 | schematic | pass |
| quiet | at least 40 | dB | 85.52 | 86.35 | 84.92 | schematic | pass |
| startup_margin | at most 2.5 | % | 0.848 | 1.715 | 0.596 | schematic | pass |
| startup_slow | at most 5 | % | 0.0002336 | 0.0002084 | 0.0002346 | schematic | pass |
| bias_line | at most 3 | % | 20.15 | 16.82 | 21.62 | schematic | fail |
| bias_ptat | at least 1.25 |  | 0.9905 | 0.982 | 0.9966 | schematic | fail |
| pd_current | at most 10 | uA | 0.8689 | 0.9909 | 5.831 | schematic | pass |
| wake | at most 5 | % | 1.138 | 2.261 | 0.249 | schematic | pass |
| lv_rating | at most 1.3 | V | 1.067 | 1.075 | 1.105 | schematic | pass |

Configuration signoff/crossings.toml:

| Row | Limit | Unit | slow_cold | fast_hot_low | fast_cold_high | slow_hot_low | slow_fast_passives | fast_slow_passives | slow_cold_high | sf_cold_low | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cg | at least -6 | dB | -1.961 | -0.981 | 1.994 | -5.394 | -3.475 | 2.132 | -0.957 | -1.086 | schematic | pass |
| hrr1 | at least 30 | dBc | 37.44 | 34.97 | 34.27 | 36.22 | 35.93 | 34.46 | 35.59 | 35.83 | schematic | pass |
| cg_margin | at least -4.5 | dB | -1.961 | -0.981 | 1.994 | -5.394 | -3.475 | 2.132 | -0.957 | -1.086 | schematic | fail |
| hrr2_balance | at least 40 | dBc | 79.06 | 86.63 | 87.92 | 75.79 | 85.72 | 85.81 | 78.37 | 78.26 | schematic | pass |
| hrr2 | at least 25 | dBc | 79.06 | 86.63 | 87.92 | 75.79 | 85.72 | 85.81 | 78.37 | 78.26 | schematic | pass |
| lead | at least 10 | dB | 27.42 | 22.16 | 21.39 | 26.2 | 21.74 | 23.3 | 23.74 | 25.75 | schematic | pass |
| vce_max | at most 1.6 | V | 1.414 | 1.37 | 1.557 | 1.315 | 1.377 | 1.556 | 1.519 | 1.432 | schematic | pass |
| vbc_max | at most 0.3 | V | 0.418 | 0.485 | 0.672 | 0.269 | 0.347 | 0.6 | 0.45 | 0.469 | schematic | fail |
| window | at most 0.2 | dB | 0.007 | 0.02 | 0.043 | 0.008 | 0.011 | 0.009 | 0.006 | 0.007 | schematic | pass |

Configuration signoff/doubler.toml:

| Row | Limit | Unit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| i2f | at least 2.7 | mA | 6.933 | 5.751 | 7.593 | extracted | pass |

Configuration signoff/quad.toml:

| Row | Limit | Unit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| quad_third | at least 0.13 | V | 0.2765 | 0.2804 | 0.2522 | extracted | pass |

## 3 Use

The main job netlists the leaf cells, draws the core and runs the chain
bench at the typical corner and 9 GHz, printing its figures:

    make

It names every row that missed with its reason from signoff/pending
(vbc_max at present) and exits 0. It exits non-zero only when a run fails,
a row is left unmeasured, or a row misses that signoff/pending does not
list (tripler/typical.py, tests/test_typical.py).

The other targets are listed below.

| Target | Does |
|---|---|
| `make layout` | draws the doubler and the quad into build/layout/ (Magic, kit PCells) |
| `make picture` | renders doc/core_layout.png from that layout |
| `make test` | runs the tests of the project's own measurements |
| `make signoff` | runs `signoff run` on each configuration in signoff/, as CI does |
| `make crossings` | runs the chain, bias ramp, quiet, startup and wake benches at the crossing corners and rewrites the results in doc/crossings.rst (outside CI) |
| `make results` | prints the result tables of section 2.3 from the last `signoff run` of every configuration (SIGNOFF_OUT names another run's build/signoff) |
| `make sweep` | runs the model over 8.0 to 10.0 GHz and -6 to +6 dBm at tt, slow_cold and fast_hot, with chain points, into doc/records/sweep.csv (outside CI) |
| `make imbalance` | runs the model and the chain at tt and 9 GHz with the secondary's halves and the input unbalanced, into doc/records/imbalance.csv (outside CI) |
| `make datasheet` | draws the datasheet's curves into doc/plots/ from the sweep record and its own runs at tt (outside CI, matplotlib 3.10.8) |

## 4 Tools

The project needs the `signoff` command, ngspice 45, xschem, Magic, the
KLayout Python module in $PYTHON_EXE, the IHP SG13G2 PDK under $PDK_ROOT,
GNU make, and Python 3.11 with numpy and pytest. `make datasheet` also
installs matplotlib 3.10.8, which CI does not use. `signoff run` judges every
row of the specification, runs DRC, LVS and extraction on the drawn cells,
and its last line is the verdict. Only SIGNOFF PASS is signed off. Rows and
parts not met or not built yet are listed in signoff/pending, which CI
prints.

## 5 Verification

CI (.ci/run) installs make, patch, numpy and pytest, builds the netlists
and the layout, runs the tests, and then `signoff run` on each
configuration in signoff/ (tripler, crossings, doubler and quad), with an
empty HOME. It prints signoff/pending last.

The cost of one run of each bench at tt is listed below, as the CPU time
that ngspice's rusage gives for its transients (the bench logs print it
after every transient). The figures were taken on the 8-core CI machine
while one other design run of up to four ngspice processes shared it, so
they lie above a run alone. Before is the landed decks of commit 727cf3e,
after is that of commit 93fafb6.

| Run | Per CI | Before (s) | After (s) | Budget alone (s) |
|---|---|---|---|---|
| chain, one frequency (18608 steps of 0.5 ps) | 114 | 46.4 | 46.4 | 12 |
| startup (driven reference, ramp with input on, ramp with input absent) | 9 | 365 (157, 198, 9.5) | 109 (28.5, 73.1, 7.5) | 50 |
| wake (driven reference, wake with input on, wake with input absent) | 3 | 268 (145, 118, 5.3) | 135 (46.0, 82.2, 7.4) | 40 |
| pd (en falling with input on, with input absent, supply ramp) | 6 | 125 (120, 2.5, 2.5) | 63 (58.3, 2.5, 2.5) | 20 |
| model, one corner, wall | 6 | 13 min under CI load, blocks in series | 4.4 min (716 s of CPU), blocks side by side | 120 s of CPU |

Three changes made the difference, and none removed a row, corner,
sample, frequency or fault. At reltol 1e-4 gear's truncation-error
control held the input-on transients near 1.2 to 2.5 ps and rejected up
to a quarter of their points, so startup, wake and pd now set trtol = 70,
which loosens that control only (steps of about 2.5 ps in startup and
7 ps in pd at tt, against their 4 ps and 20 ps limits). The driven reference of startup and wake stops
at 25 ns, because from the on-state its means hold within 0.05 percent
after 15 ns. The model runs its five frequencies' block decks, its noise
run and its three chain runs side by side in folders of their own, four
ngspice processes at a time, one thread each. The chain was not changed,
because its 0.5 ps step leaves no rejected point, and moving its first
window from 5 ns to 2, 3 or 4 ns, tried on the data of one chain run at
tt, moved the nominal HRR2 near 95 dBc by 1 to 11 dB of numerical noise.

The figures of the changed benches before and after are listed below
(`signoff sim signoff/tripler.toml startup wake --corner
slow_cold,fast_hot` on commit 727cf3e, and the same with pd on this
revision, tt from single runs of each, extracted core).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| startup settle_pct (%), before / after | 1.211 / 1.211 | 2.261 / 2.261 | 0.856 / 0.855 |
| wake settle_pct (%), before / after | 0.971 / 0.971 | 4.338 / 4.338 | 0.307 / 0.302 |
| pd pd_ua (uA), before / after | 0.8742 / 0.8707 | 0.9857 / 0.992 | 5.868 / 5.8305 |
| model flatness and agreement (dB), before / after | 1.241, 0.343 / 1.241, 0.343 | | |

The largest move of a settling figure is 0.04 percentage points (wake's
input-on figure at slow_cold) and of a current 0.64 percent (pd at
fast_hot), inside the 0.2 points and 1 percent that the comparison allows.
The before figures at slow_cold and fast_hot for pd and the model's are
those of the CI run of commit 0d1886d, whose circuit is that of 727cf3e.
The chain at 46 s, measured under the same shared load, is about four
times its budget of 12 s alone, and with 114 chain runs a CI run needs
about 87 CPU minutes for the chain at that rate. In the CI run of commit
3532b5f a chain run at 9 GHz took 32 to 35 s of transient time, and the
whole CI 24.1 minutes.

The whole CI runs before and after compare as follows. The table below
gives the clean-clone CI runs (.ci/run, empty HOME, PYTHON_EXE unset, 8
cores, CPU as user and sys from `time`).

| Commit | Wall | CPU | tripler spec check | tripler faults check | Verdicts |
|---|---|---|---|---|---|
| 0d1886d, before | 75.5 min (4529 s) | 359 min | 1889 s, 21 of 24 | 2139 s, 4 of 6 caught | exit 0; tripler and crossings SIGNOFF OPEN on pending items, doubler and quad SIGNOFF PASS |
| 97ebb95, after | 45.9 min (2756 s) | 329 min | 1415 s, 21 of 24 | 892 s, 4 of 6 caught | the same |
| d9a1845, documents changed only | 41.6 min (2497 s) | 295 min | 1170 s, 21 of 24 | 963 s, 4 of 6 caught | the same, with spec/values.csv of every configuration equal to that of 97ebb95 |
| af9475e, comments, typical.py and pending changed | 56.3 min (3380 s) | 405 min | 1681 s, 21 of 24 | 1236 s, 4 of 6 caught | the same, with spec/values.csv of every configuration equal to that of 97ebb95 |
| 3532b5f, lv devices held at wake, row lv_rating added | 24.1 min (1446 s) | 166 min | 657 s, 22 of 25 | 509 s, 4 of 6 caught | the same |
| 56a967c, post code shared, lv pairs printed | 26.1 min (1567 s) | 181 min | 731 s, 22 of 25 | 587 s, 4 of 6 caught | the same, with spec/values.csv of every configuration equal to that of 3532b5f |
| a902d45, test grid shared, quad_vce_ramp listed | 29.2 min (1754 s) | 204 min | 879 s, 22 of 25 | 598 s, 4 of 6 caught | the same, with spec/values.csv of every configuration equal to that of 3532b5f |

The same work took 41.6 to 56.3 minutes and 295 to 405 CPU minutes over
the three runs before 3532b5f, and 24.1, 26.1 and 29.2 minutes (166, 181
and 204 CPU minutes) in the runs of 3532b5f, 56a967c and a902d45, which
also read the lv devices in the wake bench. The CPU time fell by about
half with the wall time. How busy the machine was in each run was not
recorded, so the cause of the spread is not known. The 30 minute aim was
met in those three runs and missed in the three before them, so it stays
in signoff/pending (ci_wall_time) until the spread is understood. In every
run the three open spec items are vbc_max, bias_line and bias_ptat, and
the two faults not caught are the listed trap_coil_short and
no_startup_device. Of the 156 worst values per row and corner of the CI
run of 0d1886d (section 2.3 of that commit), 6 moved in the CI run of
97ebb95: pd_current at tt, slow_cold and fast_hot (0.8742 to 0.8707,
0.9857 to 0.992 and 5.868 to 5.83 uA), startup and startup_margin at
fast_hot (0.856 to 0.855 percent) and wake at fast_hot (0.307 to 0.302
percent). The moves from 97ebb95 to 3532b5f, whose circuit differs, are
given in section 2.0. spec/values.csv of every configuration of the run of
3532b5f, sample by sample, is kept in doc/records/ci-3532b5f/ for the next
comparison. Most of the CPU is the 114 chain runs.

The planted faults are listed below. Each is a patch applied to a copy of
the project and rebuilt there.

| Fault | Patch | Caught by |
|---|---|---|
| secondary_in_phase | the secondary's second half wound the other way, so both emitter pairs are driven in phase | spec:cg in signoff/tripler.toml (CG -68.5 dB at tt, 9 GHz); main_tt no longer sees it, because the symmetric quad load cancels every tone alike (lead_db 13.4 dB) |
| slow_doubler_bias | the doubler's base feeds ten times too long, in the schematic and the layout alike | spec:startup in signoff/tripler.toml (the pair's idle current, input absent) |
| quad_collector_swap | one quad collector drawn onto the wrong output rail in layout/core.tcl | lvs in signoff/quad.toml |
| trap_coil_short | both trap coils entered as 0.3 nH in place of 0.4 nH in spice/tripler.sp | not caught since the quad tank was widened, listed in signoff/pending (doc/notes/model-fault-trap.md) |
| trap_coil_decimal | both trap coils entered as 0.04 nH in place of 0.4 nH in spice/tripler.sp, a slipped decimal point | spec:flatness in signoff/tripler.toml (model flatness 15.96 dB at tt against 1.24 dB clean, commit 0808f2a) |
| no_startup_device | the bias block's start-up device left out | not caught, listed in signoff/pending (doc/notes/startup-without-kick.md) |
| outbuf_string_always_on | the output buffer's base string left without its power-down switch | spec:pd_current in signoff/tripler.toml |

The tripler has no logic that acts during a run: it has no control input
and no digital state. There is therefore no logic bench, no reset test in
Icarus and no OpenROAD flow, and signoff reports its logic and timing
checks as not applicable.

The findings of the design review and the runs that cover them are in
doc/design_review.rst. Each design failure met on the way is in doc/notes/
with its cause and fix.
