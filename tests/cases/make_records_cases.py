# ----------------------------------------------------------------------------
# make_records_cases.py
# Writes the records folders for the collector's tests
# ----------------------------------------------------------------------------
import csv
import shutil
from pathlib import Path

OUT = Path(__file__).resolve().parent / "records"
COMMAND = ("signoff sim signoff/tripler.toml model --corner tt --samples 0 --at drive_dbm=-6,-3 "
           "--at fmin=8e9 --at fmax=10e9 --at points=3 -j 3 --out build/records/sweep/tt")
HEADER = ["corner", "drive_dbm", "sec_l_pct", "sec_k_pct", "in_db", "in_deg",
          "source", "fin_hz", "cg_db", "hrr1_dbc", "hrr2_dbc"]
FIGURES = "flatness_db=0.84, cg_error_db=0.31"


def label(drive):
    return f"tt drive_dbm={drive:.1f} fmax=10000000000.0 fmin=8000000000.0 points=3.0"


def folder(drive):
    return label(drive).replace(" ", "_").replace("=", "_")


def rows(drive):
    """Chain rows first and frequencies falling, so the collector must sort them."""
    table = []
    for fin, cg in ((9.5e9, -1.1), (8.5e9, -0.7)):
        table.append(["tt", drive, 0, 0, 0, 0, "chain", f"{fin:.6e}", round(cg + drive / 20, 3), 41.2, 38.9])
    for fin, cg in ((10e9, -1.9), (9e9, -0.6), (8e9, -1.4)):
        table.append(["tt", drive, 0, 0, 0, 0, "model", f"{fin:.6e}", round(cg + drive / 20, 3), 42.0, 39.5])
    return table


def write_model(path, table):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(HEADER)
        writer.writerows(table)


def write_case(name, summaries, models):
    """One records folder with group tt: design, tt.out and the run folders."""
    root = OUT / name
    shutil.rmtree(root, ignore_errors=True)
    root.mkdir(parents=True)
    (root / "design").write_text("commit 1a2b3c4\n M tripler/model.py\n")

    lines = [f"$ {COMMAND}"]
    lines += [f"model {label(drive)}: {summary}" for drive, summary in summaries.items()]
    lines += ["row flatness, met: 0.84 dB (at most 4) at tt drive_dbm=-6.0",
              "Not a sign-off. Configured netlists; runs in build/records/sweep/tt/spec",
              "exit 0"]
    (root / "tt.out").write_text("\n".join(lines) + "\n")

    for drive in summaries:
        run = root / "tt" / "spec" / "model" / folder(drive)
        run.mkdir(parents=True)
        (run / "command.log").write_text("flatness_db = 0.84\ncg_error_db = 0.31\n")
        if drive in models:
            write_model(run / "model.csv", models[drive])


# ---------------------------------------------------------------- good
# -3 sorts ahead of -6 as text, so the record's order shows the numeric sort
write_case("good", {-3: FIGURES, -6: FIGURES}, {-3: rows(-3), -6: rows(-6)})

# ---------------------------------------------------------------- bad cases
# the second run wrote no model.csv, though signoff saw its figures
write_case("no_model_csv", {-6: FIGURES, -3: FIGURES}, {-6: rows(-6)})

# letter O for a zero in one figure
garbled = rows(-3)
garbled[3][8] = "-0.7O5"
write_case("garbled", {-6: FIGURES, -3: FIGURES}, {-6: rows(-6), -3: garbled})

# the command failed after writing a whole model.csv
failed = "the command of bench model exited with 1: chain run at 9.5 GHz did not converge; see command.log"
write_case("signoff_failed", {-6: FIGURES, -3: failed}, {-6: rows(-6), -3: rows(-3)})
