# ----------------------------------------------------------------------------
# chain_post.py
# Chain bench figures from the ngspice chain.dat
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from tripler import spectrum

DATA_NAME  = "chain.dat"
LIMITS     = Path("signoff/tripler.limits.toml")
LOAD_OHM   = 100.0
INPUT_DBM  = 0.0
EARLY_S    = 5e-9
LATE_S     = 7e-9
NEAR_DB    = 10.0
FIN_SPREAD = 1e-9

REQUIRED   = ("time", "vout", "isup", "vsup", "fin")
VCE_PREFIX = "vce_"
VBC_PREFIX = "vbc_"
FIGURES    = ("cg_db", "hrr1_dbc", "hrr2_dbc", "lead_db", "power_mw", "vce_max_v",
              "vbc_max_v")
REJECTIONS = {"hrr1": "hrr1_dbc", "hrr2": "hrr2_dbc"}

NUMBER     = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class PostError(Exception):
    pass


# ---------------------------------------------------------------- input

def read_chain(path):
    """Columns of the chain bench's wrdata file."""
    return read_table(path, REQUIRED, (VCE_PREFIX, VBC_PREFIX))


def read_ascii(path, error=PostError, label=None):
    """A text file's contents, or one error naming the file and why."""
    label = label or str(path)
    try:
        return Path(path).read_text(encoding="ascii")
    except FileNotFoundError:
        raise error(f"{label}: no such file") from None
    except UnicodeDecodeError:
        raise error(f"{label}: not a text file") from None
    except OSError as failure:
        raise error(f"{label}: {failure.strerror}") from None


def read_table(path, required, prefixes=()):
    """Columns of a wrdata file by name, checked for shape and numbers."""
    path = Path(path)
    text = read_ascii(path)

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise PostError(f"{path}: empty file")

    names = [name.lower() for name in lines[0][1]]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise PostError(f"{path}: repeated column {', '.join(repeated)}")
    missing = [name for name in required if name not in names]
    for prefix in prefixes:
        if not any(name.startswith(prefix) for name in names):
            missing.append(prefix + "*")
    if missing:
        raise PostError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise PostError(f"{path}:{number}: {len(fields)} fields, "
                            f"the header names {len(names)}")
        for field in fields:
            if NOT_FINITE.fullmatch(field):
                raise PostError(f"{path}:{number}: {field} is not a finite number")
            if not NUMBER.fullmatch(field):
                raise PostError(f"{path}:{number}: {field!r} is not a number")
        rows.append(fields)
    if len(rows) < 2:
        raise PostError(f"{path}: fewer than two data rows")

    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        row = int(np.argmin(np.all(np.isfinite(data), axis=1)))
        raise PostError(f"{path}:{lines[row + 1][0]}: number out of range")
    return {name: data[:, index] for index, name in enumerate(names)}


def check_chain(columns):
    """Time rising throughout, fin positive and constant."""
    time = columns["time"]
    falls = np.flatnonzero(np.diff(time) <= 0)
    if falls.size:
        at = falls[0] + 1
        raise PostError(f"time does not increase at data row {at + 1} "
                        f"({time[at - 1]:.10e} then {time[at]:.10e} s)")

    fin = columns["fin"]
    if np.min(fin) <= 0:
        raise PostError(f"fin is not positive ({np.min(fin):.6e} Hz)")
    if np.ptp(fin) > FIN_SPREAD * fin[0]:
        raise PostError(f"fin is not constant ({np.min(fin):.6e} to {np.max(fin):.6e} Hz)")


def read_limits(path):
    """Lower limits of the rejection rows, keyed by figure."""
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
    except FileNotFoundError:
        raise PostError(f"{path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PostError(f"{path}: {error}") from None

    rows = {row.get("name"): row for row in table.get("spec", []) if isinstance(row, dict)}
    limits = {}
    for row_name, figure in REJECTIONS.items():
        value = rows.get(row_name, {}).get("min")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise PostError(f"{path}: row {row_name} has no numeric min")
        limits[figure] = float(value)
    return limits


# ---------------------------------------------------------------- figures

def ratio_db(figure, top, bottom):
    if not (top > 0 and bottom > 0):
        raise PostError(f"{figure}: zero power under the logarithm")
    return 10 * math.log10(top / bottom)


def measure(columns, start, suffix=""):
    """The seven figures of one window starting at start."""
    time = columns["time"]
    freq = float(columns["fin"][0])
    stop = start + spectrum.PERIODS / freq

    try:
        tones = spectrum.harmonics(time, columns["vout"], freq, start)
        supply = spectrum.average(time, columns["vsup"] * columns["isup"], start, stop)
        vce = largest_peak(columns, VCE_PREFIX, start, stop)
        vbc = largest_peak(columns, VBC_PREFIX, start, stop)
    except ValueError as error:
        raise PostError(str(error)) from None

    power = {order: spectrum.load_power(tone, LOAD_OHM) for order, tone in tones.items()}
    strongest = max(power[1], power[2], power[4], power[5])

    return {
        "cg_db":     ratio_db("cg_db" + suffix, power[3], 1e-3) - INPUT_DBM,
        "hrr1_dbc":  ratio_db("hrr1_dbc" + suffix, power[3], power[1]),
        "hrr2_dbc":  ratio_db("hrr2_dbc" + suffix, power[3], power[2]),
        "lead_db":   ratio_db("lead_db" + suffix, power[3], strongest),
        "power_mw":  supply * 1e3,
        "vce_max_v": vce,
        "vbc_max_v": vbc,
    }


def largest_peak(columns, prefix, start, stop):
    """Highest value over the window of any column named prefix*."""
    return max(spectrum.peak(columns["time"], columns[name], start, stop)
               for name in columns if name.startswith(prefix))


def window_change(early, late, limits):
    """Largest move from the early to the late window.

    A rejection counts only while it lies within NEAR_DB of its limit in
    either window. Further above the limit its drift cannot change the
    verdict, and it is left out.
    """
    changes = [abs(late[name] - early[name]) for name in ("cg_db", "lead_db")]
    changes.append(abs(ratio_db("power_mw", late["power_mw"], early["power_mw"])))
    for figure, limit in limits.items():
        if min(early[figure], late[figure]) < limit + NEAR_DB:
            changes.append(abs(late[figure] - early[figure]))
    return max(changes)


def post(folder, limits_path):
    """Report lines for the chain.dat in folder."""
    columns = read_chain(Path(folder) / DATA_NAME)
    check_chain(columns)
    limits = read_limits(limits_path)

    early = measure(columns, EARLY_S)
    late = measure(columns, LATE_S, "_late")

    figures = dict(early)
    figures.update({name + "_late": value for name, value in late.items()})
    figures["window_db"] = window_change(early, late, limits)
    return [f"{name} = {value:.3f}" for name, value in figures.items()]


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tripler.chain_post",
        description="Chain bench figures from $SIGNOFF_DIR/chain.dat.")
    parser.add_argument("--limits", type=Path, default=LIMITS,
                        help=f"limits file holding rows hrr1 and hrr2 (default {LIMITS})")
    args = parser.parse_args(argv)

    return report("chain_post", lambda folder: post(folder, args.limits))


def report(prog, make_lines):
    """Print the figures for $SIGNOFF_DIR, or one error line and exit 1.

    Every figure is held back until the whole post has passed, so a failed
    run never leaves a partial report for the signoff to read.
    """
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        lines = make_lines(folder)
    except PostError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"{prog}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
