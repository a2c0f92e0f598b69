# ----------------------------------------------------------------------------
# records.py
# Collects the model runs into one checked record
# ----------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import io
import math
import re
import sys
from pathlib import Path

from tripler.chain_post import read_ascii

BENCH      = "model"
DATA_NAME  = "model.csv"
DESIGN     = "design"
COLUMNS    = ("corner", "drive_dbm", "sec_l_pct", "sec_k_pct", "in_db", "in_deg",
              "source", "fin_hz", "cg_db", "hrr1_dbc", "hrr2_dbc")
WORDS      = ("corner", "source")
PARAMETERS = ("drive_dbm", "sec_l_pct", "sec_k_pct", "in_db", "in_deg")
SOURCES    = ("model", "chain")
RECORD     = ("run", "status") + COLUMNS + ("reason",)
LOG_TAIL   = 15

SIGNED     = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
NUMBER     = re.compile(SIGNED)
RUN_LINE   = re.compile(r"(\w[\w-]*) (\w+(?: \w+=\S+)*)( mismatch)?: (.*)")
FIGURES    = re.compile(r"\w+=[^,]+(, \w+=[^,]+)*|no line 'name = number' was printed")


class RecordError(Exception):
    pass


@dataclasses.dataclass
class Output:
    """signoff's output of one command, as the record target saved it."""

    command: str
    lines: list
    runs: dict
    status: int


@dataclasses.dataclass
class Run:
    group: str
    folder: str
    label: str = ""
    summary: str = ""
    rows: list = dataclasses.field(default_factory=list)
    reason: str = ""

    @property
    def name(self):
        return f"{self.group}/{self.folder}" if self.folder else self.group

    def point(self):
        """Corner and parameters of the run, as signoff named them."""
        words = self.label.split()
        values = dict(word.split("=", 1) for word in words[1:])
        return (words[0] if words else ""), {name: values[name] for name in PARAMETERS if name in values}


# ---------------------------------------------------------------- signoff output

def folder_name(point):
    """The run folder that signoff names after a point."""
    return re.sub(r"[^\w.+-]", "_", point)


def read_output(path, bench=BENCH):
    """The command, run summaries and exit status in a saved signoff output.

    The file holds "$ COMMAND", signoff's own lines and "exit STATUS", as the
    record targets write it. Each run's point and summary are kept under the
    name of its folder, and a group of mismatch samples under that name and
    " mismatch".
    """
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None

    if not lines or not lines[0].startswith("$ "):
        raise RecordError(f"{path}: the first line is not the command")
    finish = re.fullmatch(r"exit (\d+)", lines[-1]) if len(lines) > 1 else None
    if not finish:
        raise RecordError(f"{path}: the last line is not the exit status")

    runs = {}
    for line in lines[1:-1]:
        match = RUN_LINE.fullmatch(line)
        if match and match[1] == bench:
            runs[folder_name(match[2]) + (match[3] or "")] = (match[2], match[4])
    return Output(lines[0][2:], lines[1:-1], runs, int(finish[1]))


def failed(summary):
    """Whether signoff's summary of a run is a fault rather than its figures."""
    return not FIGURES.fullmatch(summary)


def read_design(path):
    """Commit and git status lines that the target noted before its runs."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    match = re.fullmatch(r"commit ([0-9a-f]{7,40})", lines[0]) if lines else None
    if not match:
        raise RecordError(f"{path}: the first line is not 'commit HASH'")
    return match[1], lines[1:]


# ---------------------------------------------------------------- model.csv

def number(text, where):
    if not NUMBER.fullmatch(text):
        raise RecordError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text} is out of range")
    return value


def read_model(path):
    """Rows of one model.csv as dicts of text, every field checked."""
    path = Path(path)
    text = read_ascii(path, RecordError, path.name)

    table = [(line, row) for line, row in enumerate(csv.reader(io.StringIO(text)), 1)
             if any(field.strip() for field in row)]
    if not table:
        raise RecordError(f"{path.name}: empty file")
    names = [name.strip().lower() for name in table[0][1]]
    if missing := [name for name in COLUMNS if name not in names]:
        raise RecordError(f"{path.name}: no column {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise RecordError(f"{path.name}: a column is named twice")

    rows = []
    for line, fields in table[1:]:
        where = f"{path.name}:{line}"
        if len(fields) != len(names):
            raise RecordError(f"{where}: {len(fields)} fields, the header names {len(names)}")
        row = {name: field.strip() for name, field in zip(names, fields) if name in COLUMNS}
        for name in COLUMNS:
            if name in WORDS:
                if not re.fullmatch(r"\w+", row[name]):
                    raise RecordError(f"{where}: {name} {row[name]!r} is not a word")
            else:
                number(row[name], f"{where}: {name}")
        if row["source"] not in SOURCES:
            raise RecordError(f"{where}: source {row['source']!r} is neither {' nor '.join(SOURCES)}")
        if not float(row["fin_hz"]) > 0:
            raise RecordError(f"{where}: fin_hz {row['fin_hz']} is not positive")
        rows.append(row)
    if not rows:
        raise RecordError(f"{path.name}: no data rows")
    return rows


def check_run(run, rows):
    """The rows in record order, once they agree with the run's own point."""
    corner, values = run.point()
    seen = set()
    for row in rows:
        if row["corner"] != corner:
            raise RecordError(f"{DATA_NAME}: corner {row['corner']} in a run at {corner}")
        for name, value in values.items():
            if abs(float(row[name]) - float(value)) > 1e-9 * max(1.0, abs(float(value))):
                raise RecordError(f"{DATA_NAME}: {name} {row[name]} in a run at {name} = {value}")
        key = (row["source"], float(row["fin_hz"]))
        if key in seen:
            raise RecordError(f"{DATA_NAME}: two {row['source']} rows at {row['fin_hz']} Hz")
        seen.add(key)
    if absent := [source for source in SOURCES if not any(row["source"] == source for row in rows)]:
        raise RecordError(f"{DATA_NAME}: no {' or '.join(absent)} rows")
    return sorted(rows, key=lambda row: (SOURCES.index(row["source"]), float(row["fin_hz"])))


# ---------------------------------------------------------------- collection

def natural(name):
    """Sort key that orders the signed numbers in a folder name by value."""
    parts = re.split(rf"(?<=_)({SIGNED})(?=_|$)", name)
    return [(1, float(part), "") if index % 2 else (0, 0.0, part) for index, part in enumerate(parts)]


def collect_group(root, group, bench=BENCH):
    """Every run of one signoff command, each checked. Returns (output, runs)."""
    try:
        output = read_output(root / f"{group}.out", bench)
    except RecordError as error:
        return None, [Run(group, "", reason=str(error))]

    spec = root / group / "spec" / bench
    folders = {path.name for path in spec.iterdir() if path.is_dir()} if spec.is_dir() else set()
    names = sorted(folders | set(output.runs), key=natural)
    if not names:
        last = output.lines[-1] if output.lines else "no output"
        return output, [Run(group, "", reason=f"signoff ran no {bench} run (exit {output.status}: {last})")]

    runs = []
    for name in names:
        run = Run(group, name, *output.runs.get(name, ("", "")))
        try:
            if name not in output.runs:
                raise RecordError("signoff reported no such run")
            if failed(run.summary):
                raise RecordError(f"signoff: {run.summary}")
            if name not in folders:
                raise RecordError("no run folder")
            run.rows = check_run(run, read_model(spec / name / DATA_NAME))
        except RecordError as error:
            run.reason = str(error)
        runs.append(run)
    return output, runs


def collect(root, groups, bench=BENCH):
    root = Path(root)
    outputs, runs = {}, []
    for group in groups:
        outputs[group], found = collect_group(root, group, bench)
        runs += found
    return outputs, runs


# ---------------------------------------------------------------- writing

def record_lines(target, commit, status, outputs, runs):
    """The record, a CSV below comment lines that say where it came from."""
    broken = [run for run in runs if run.reason]
    stream = io.StringIO()
    stream.write(f"# generated by: make {target}, do not edit\n")
    stream.write(f"# commit: {commit}\n")
    stream.write(f"# local changes: {'; '.join(line.strip() for line in status) or 'none'}\n")
    for output in outputs.values():
        if output:
            stream.write(f"# command: {output.command}\n")
    stream.write(f"# runs: {len(runs)}, failed: {len(broken)}\n")

    table = csv.writer(stream, lineterminator="\n")
    table.writerow(RECORD)
    for run in runs:
        if run.reason:
            corner, values = run.point()
            fields = {"corner": corner} | values
            table.writerow([run.name, "failed", *(fields.get(name, "") for name in COLUMNS), run.reason])
        else:
            table.writerows([run.name, "ok", *(row[name] for name in COLUMNS), ""] for row in run.rows)
    return stream.getvalue()


def log_lines(target, record, root, commit, status, outputs, runs):
    """Commands, commit, signoff's whole output and the collector's verdict."""
    broken = [run for run in runs if run.reason]
    lines = [f"make {target}", f"commit {commit}", *status, ""]
    for group, output in outputs.items():
        lines.append(f"== {group}")
        if output:
            lines += [f"$ {output.command}", *output.lines, f"exit {output.status}"]
        else:
            lines.append("no signoff output")
        lines.append("")

    for run in broken:
        lines.append(f"== failed {run.name}: {run.reason}")
        log = Path(root) / run.group / "spec" / BENCH / run.folder / "command.log"
        if run.folder and log.is_file():
            tail = log.read_text(errors="replace").splitlines()[-LOG_TAIL:]
            lines += [f"   {line}" for line in tail]
        lines.append("")

    lines.append(f"== {len(runs)} runs, {len(broken)} failed, into {record}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tripler.records",
        description="Collect the model.csv files of a records folder into one record.")
    parser.add_argument("--target", required=True, help="make target that ran the commands")
    parser.add_argument("--record", type=Path, required=True,
                        help="record to write; its log is written beside it as .log")
    parser.add_argument("folder", type=Path, help="records folder, with design and GROUP.out files")
    parser.add_argument("groups", nargs="+", help="signoff commands in record order")
    args = parser.parse_args(argv)

    try:
        commit, status = read_design(args.folder / DESIGN)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 2

    outputs, runs = collect(args.folder, args.groups)
    log = args.record.with_suffix(".log")
    args.record.parent.mkdir(parents=True, exist_ok=True)
    args.record.write_text(record_lines(args.target, commit, status, outputs, runs))
    log.write_text(log_lines(args.target, args.record, args.folder, commit, status, outputs, runs))

    broken = [run for run in runs if run.reason]
    for run in broken:
        print(f"records: {run.name} failed: {run.reason}", file=sys.stderr)
    print(f"records: {len(runs)} runs, {len(broken)} failed, into {args.record} and {log}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
