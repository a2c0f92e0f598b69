# Model records

## 1 Records

The records hold the model bench's runs that are too long for CI. Each is
written by its make target from the run folders under build/records/, and
is committed with a log beside it. The records are listed below.

| Record | Target | Runs |
|---|---|---|
| sweep.csv | `make sweep` | input 8.0 to 10.0 GHz in 9 points at -6, -3, 0, 3 and 6 dBm, at tt, slow_cold and fast_hot |
| imbalance.csv | `make imbalance` | tt and 9 GHz, balanced and one imbalance at a time (secondary inductance and coupling -5 to 5 %, input amplitude -1 to 1 dB, input phase -10 to 10 degrees) |

Every run of the model bench also simulates the chain on transistors, with
the doubler and the quad extracted from their layouts, at 8.5, 9.0 and
9.5 GHz for the sweep and at 9 GHz for the imbalance runs. These points
stand beside the model's in the same record.

## 2 Format

A record starts with comment lines (`#`) that name the target, the commit
and the local changes of the tree when the runs started, each signoff
command, and the count of runs and of failed runs. A CSV table with one
header line follows. Its columns are listed below.

| Column | Contents |
|---|---|
| run | run folder, as GROUP/FOLDER under build/records/NAME/ |
| status | ok, or failed |
| corner | corner of the run |
| drive_dbm | available differential input power (dBm) |
| sec_l_pct, sec_k_pct | secondary half inductance and coupling imbalance (%) |
| in_db, in_deg | input amplitude (dB) and phase (degrees) imbalance |
| source | model, or chain for the transistor points |
| fin_hz | input frequency (Hz) |
| cg_db, hrr1_dbc, hrr2_dbc | conversion gain (dB), HRR1 and HRR2 (dBc) |
| reason | why a run failed |

A failed run keeps one row with its corner, the parameters that signoff set
and the reason, and its figure cells are empty. A run fails when signoff
reports it failed, when its folder or its model.csv is missing, or when
model.csv lacks a column, holds a field that is not a finite number, lacks
the model or the chain points, or disagrees with the run's corner and
parameters. The target then exits non-zero after both files are written.

The log (NAME.log) holds the commit, `git status --short`, every command
with signoff's whole output and exit status, and the end of the model's
command.log for each failed run. signoff sim exits 1 whenever a row misses
its limit, so its exit status alone does not mark a run as failed.

## 3 Results

The sweep record of commit fd25509 holds 15 runs with no failure. Over its
45 chain points (three corners, five drives, 8.5, 9.0 and 9.5 GHz) the
model's conversion gain lies within 0.52 dB of the chain's, and within
0.32 dB at 0 dBm. The model reads high at all but two points. Its HRR1 and
HRR2 lie within 0.9 and 1.3 dB of the chain's at up to 0 dBm, and within
2.8 and 3.1 dB at +3 and +6 dBm, where the output buffer and the quad are
driven furthest into limiting and the block runs, each driven by the one
before, depart most from the whole chain. The model's flatness over 8.5
to 9.5 GHz stays within 4 dB at every corner and drive but one: 4.33 dB
at fast_hot and -6 dBm, outside the 0 dBm at which the specification sets
the row.

At 9 GHz the conversion gain peaks at 0 dBm at every corner. It falls by
1.1 to 1.5 dB at +3 dBm and by 4.0 to 4.4 dB at +6 dBm, because the
output buffer limits and the doubler's current saturates, and by 0.5 to
2.0 dB at -3 dBm. At 0 dBm the gain peaks at 9.0 to 9.25 GHz at tt and
slow_cold, and at 9.5 GHz at fast_hot, where the tanks sit highest.

The imbalance record of commit 85790d0 holds 17 runs with no failure. At
tt and 9 GHz the secondary's imbalance (one half's inductance or coupling
5 percent off) moves HRR1 by under 0.1 dB and HRR2 by under 0.4 dB,
because the quad is double-balanced and the common-mode part of the
emitter current cancels at its output. The input's imbalance moves HRR2
most: 37.9 dBc for 1 dB less on inn and 39.0 dBc for 10 degrees, against
41.5 dBc balanced (chain). The model follows the chain within 0.6 dB of
HRR2 and 0.3 dB of HRR1 at every imbalance point.

## 3 CI values

The folder ci-3532b5f/ holds spec/values.csv of every configuration
(tripler, crossings, doubler and quad) as `signoff run` wrote it in the
clean-clone CI run of commit 3532b5f, copied unchanged: one line for each
row, corner, frequency, temperature and mismatch sample, with its value,
unit and netlist. It is the record that a later change is compared with,
row by row and sample by sample. It replaces the record of the CI run of
commit 97ebb95, with which README section 2.0 compares it; that record
stays in the history of the repository.
