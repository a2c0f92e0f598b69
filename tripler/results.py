# ----------------------------------------------------------------------------
# results.py
# Result tables of a sign-off run for the README
# ----------------------------------------------------------------------------

import argparse
import csv
import io
import json
import math
import sys
import tomllib
from pathlib import Path

from tripler.chain_post import read_ascii

COLUMNS = ("row", "where", "value", "unit", "netlist")
SOURCES = {"layout": "extracted", "schematic": "schematic"}
MODEL   = "model."


class ResultError(Exception):
    pass


# ---------------------------------------------------------------- input

def read_config(path):
    """Corners and rows of a configuration, with those of its includes."""
    corners, rows, seen = [], {}, set()

    def load(name):
        if name in seen:
            return
        seen.add(name)
        try:
            config = tomllib.loads(read_ascii(name, ResultError))
        except tomllib.TOMLDecodeError as failure:
            raise ResultError(f"{name}: {failure}") from None
        include = config.get("include", [])
        for other in [include] if isinstance(include, str) else include:
            load(other)
        corners.extend(corner["name"] for corner in config.get("corner", []))
        for spec in config.get("spec", []):
            rows[spec["name"]] = spec

    load(str(path))
    if not corners:
        raise ResultError(f"{path}: no corners")
    return corners, rows


def read_values(path):
    """Rows of a run's values.csv as (row, where, value, unit, netlist)."""
    text = read_ascii(path, ResultError)
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header is None or tuple(header) != COLUMNS:
        raise ResultError(f"{path}: header is not {','.join(COLUMNS)}")
    values = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(COLUMNS):
            raise ResultError(f"{path}:{number}: {len(fields)} fields")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise ResultError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise ResultError(f"{path}:{number}: value {value!r} is not finite")
        values.append((row, where, number_value, unit, netlist))
    if not values:
        raise ResultError(f"{path}: no values")
    return values


def read_status(path):
    """Status of each spec row in a run's report.json."""
    try:
        report = json.loads(read_ascii(path, ResultError))
        items = report["checks"]["spec"]["items"]
        return {item["name"]: item["status"] for item in items}
    except (json.JSONDecodeError, KeyError, TypeError) as failure:
        raise ResultError(f"{path}: no spec items ({failure})") from None


# ---------------------------------------------------------------- tables

def corner_of(where, corners):
    """The corner that a values.csv place belongs to."""
    first = where.split()[0] if where.split() else ""
    for corner in corners:
        if first == corner or first.startswith(corner + "_sample"):
            return corner
    raise ResultError(f"place {where!r} names no corner of the configuration")


def worst(values, spec):
    """The value furthest on the failing side of a row's limit."""
    if "min" in spec:
        return min(values)
    if "max" in spec:
        return max(values)
    return None


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) or "none"


def source_of(spec, netlists):
    if spec.get("figure", "").startswith(MODEL):
        return "model"
    names = sorted({SOURCES.get(netlist, netlist) for netlist in netlists})
    return " and ".join(names)


def table(corners, rows, values, status):
    """Markdown table of every row's worst value at each corner."""
    by_row = {}
    for row, where, value, unit, netlist in values:
        if row not in rows:
            raise ResultError(f"row {row!r} is not in the configuration")
        entry = by_row.setdefault(row, {"unit": unit, "netlists": set(), "corners": {}})
        entry["netlists"].add(netlist)
        entry["corners"].setdefault(corner_of(where, corners), []).append(value)

    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | Source | Status |",
             "|---" * (len(corners) + 5) + "|"]
    for name, spec in rows.items():
        entry = by_row.get(name)
        if entry is None:
            cells = ["not run"] * len(corners)
            unit, source = spec.get("unit", ""), ""
        else:
            cells = []
            for corner in corners:
                found = entry["corners"].get(corner)
                pick = worst(found, spec) if found else None
                if found and pick is None:
                    pick = found[0] if len(found) == 1 else None
                cells.append("" if pick is None else f"{pick:.4g}")
            unit, source = entry["unit"], source_of(spec, entry["netlists"])
        state = status.get(name, "not judged")
        if spec.get("stretch"):
            state += " (stretch)"
        lines.append(f"| {name} | {limit_text(spec)} | {unit} | " + " | ".join(cells)
                     + f" | {source} | {state} |")
    return "\n".join(lines)


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", required=True, help="build/signoff of the run")
    parser.add_argument("config", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        for config in arguments.config:
            name = Path(config).stem
            folder = Path(arguments.signoff) / name
            corners, rows = read_config(config)
            values = read_values(folder / "spec" / "values.csv")
            status = read_status(folder / "report.json")
            print(f"{name}\n")
            print(table(corners, rows, values, status))
            print()
    except ResultError as failure:
        print(f"results: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
