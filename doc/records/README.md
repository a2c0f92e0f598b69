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
