# ----------------------------------------------------------------------------
# plots.py
# Datasheet curves from the sweep record and tt runs
# ----------------------------------------------------------------------------

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tripler import chain_post, records, spectrum, startup_post
from tripler.chain_post import PostError
from tripler.records import RecordError

LIMITS    = ROOT / "signoff/tripler.limits.toml"
CORNERS   = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
BAND_HZ   = (8.5e9, 9.5e9)
FIN_HZ    = 9e9
DRIVE_DBM = 0.0
SIZE      = (6.4, 4.0)
DPI       = 100
NETLIST   = "extracted core"
GREY      = "0.45"
PALETTE   = [*plt.cm.tab10.colors, "black", "goldenrod"]


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- inputs

def read_sweep(path):
    """Comment lines and rows of the sweep record, every run passed."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file (make sweep)") from None

    header = dict(line[2:].split(": ", 1) for line in lines if line.startswith("# ") and ": " in line)
    table = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not table or tuple(table[0]) != records.RECORD:
        raise PlotError(f"{path}: not a record of tripler.records")
    if "commit" not in header:
        raise PlotError(f"{path}: no commit line")
    if failed := sorted({row["run"] for row in table if row["status"] != "ok"}):
        raise PlotError(f"{path}: {len(failed)} failed runs, first {failed[0]}")

    rows = []
    for row in table:
        rows.append({name: row[name] if name in records.WORDS else float(row[name])
                     for name in records.COLUMNS})
    return header, rows


def pick(rows, corner, source, x, **fixed):
    """x and the rows at one corner and source whose fixed values match, by x."""
    chosen = [row for row in rows if row["corner"] == corner and row["source"] == source
              and all(abs(row[name] - value) <= 1e-6 * max(1.0, abs(value)) for name, value in fixed.items())]
    if not chosen:
        where = " ".join(f"{name}={value:g}" for name, value in fixed.items())
        raise PlotError(f"the sweep record has no {source} rows at {corner} {where}")
    chosen.sort(key=lambda row: row[x])
    return np.array([row[x] for row in chosen]), chosen


def limit(name):
    """Lower limit of a row of the specification."""
    with open(LIMITS, "rb") as file:
        rows = {row["name"]: row for row in tomllib.load(file)["spec"]}
    return float(rows[name]["min"])


def finished(runs, name, bench):
    """The saved signoff output of one datasheet run, with no run failed."""
    output = records.read_output(runs / f"{name}.out", bench)
    if not output.runs:
        raise PlotError(f"{runs / name}.out: signoff ran no {bench} run (exit {output.status})")
    for label, summary in output.runs.values():
        if records.failed(summary):
            raise PlotError(f"{runs / name}.out: {bench} {label} failed: {summary}")
    return output


def source_line(runs, output):
    """Which run made a plot, with its commit, in a few words."""
    commit, status = records.read_design(runs / records.DESIGN)
    command = re.sub(r" (-j \d+|--out \S+|signoff/\S+\.toml)", "", output.command)
    return f"{command}, commit {commit}{' (modified tree)' if status else ''}, {NETLIST}"


def record_line(path, header):
    changed = "" if header.get("local changes", "none") == "none" else " (modified tree)"
    return f"{path}, commit {header['commit']}{changed}: model as lines, transistors ({NETLIST}) as markers"


# ---------------------------------------------------------------- figures

def figure(columns=1):
    fig, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI, squeeze=False)
    for axis in axes[0]:
        axis.grid(True, color="0.9", linewidth=0.6)
    return fig, list(axes[0])


def finish(fig, note, path):
    fig.text(0.01, 0.012, note, fontsize=6.5, color=GREY)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def corner_legend(axis, location="best"):
    handles = [Line2D([], [], color=colour, label=corner) for corner, colour in CORNERS.items()]
    handles += [Line2D([], [], color=GREY, label="model"),
                Line2D([], [], color=GREY, marker="o", linestyle="none", label="transistors")]
    axis.legend(handles=handles, fontsize=7, loc=location, ncol=2, framealpha=0.9, edgecolor="none")


def versus_fin(axis, rows, figure_name, minimum):
    for corner, colour in CORNERS.items():
        for source, style in (("model", {"linestyle": "-"}), ("chain", {"linestyle": "none", "marker": "o"})):
            fins, chosen = pick(rows, corner, source, "fin_hz", drive_dbm=DRIVE_DBM)
            axis.plot(fins / 1e9, [row[figure_name] for row in chosen], color=colour, markersize=4, **style)
    axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.93", zorder=0)
    axis.axhline(minimum, color=GREY, linestyle="--", linewidth=0.8)
    axis.set_xlabel("Input frequency (GHz)")


def cg_vs_fin(paths):
    header, rows = read_sweep(paths.sweep)
    fig, (axis,) = figure()
    versus_fin(axis, rows, "cg_db", limit("cg"))
    axis.set_ylabel("Conversion gain (dB)")
    axis.set_title("Conversion gain, 0 dBm input", fontsize=10)
    corner_legend(axis)
    finish(fig, record_line(paths.sweep, header), paths.out / "cg_vs_fin.png")


def hrr_vs_fin(paths):
    header, rows = read_sweep(paths.sweep)
    fig, axes = figure(2)
    for axis, (name, row, title) in zip(axes, (("hrr1_dbc", "hrr1", "HRR1"), ("hrr2_dbc", "hrr2", "HRR2"))):
        versus_fin(axis, rows, name, limit(row))
        axis.set_ylabel(f"{title} (dBc)")
        axis.set_title(f"{title}, 0 dBm input", fontsize=10)
    corner_legend(axes[1])
    finish(fig, record_line(paths.sweep, header), paths.out / "hrr_vs_fin.png")


def cg_vs_drive(paths):
    header, rows = read_sweep(paths.sweep)
    fig, (axis,) = figure()
    for corner, colour in CORNERS.items():
        for source, style in (("model", {"linestyle": "-"}), ("chain", {"linestyle": "none", "marker": "o"})):
            drives, chosen = pick(rows, corner, source, "drive_dbm", fin_hz=FIN_HZ)
            axis.plot(drives, [row["cg_db"] for row in chosen], color=colour, markersize=4, **style)
    axis.axhline(limit("cg"), color=GREY, linestyle="--", linewidth=0.8)
    axis.set_xlabel("Available input power (dBm, differential)")
    axis.set_ylabel("Conversion gain (dB)")
    axis.set_title("Conversion gain against drive, 9 GHz input", fontsize=10)
    corner_legend(axis)
    finish(fig, record_line(paths.sweep, header), paths.out / "cg_vs_drive.png")


def spectrum_plot(paths):
    output = finished(paths.runs, "chain", "chain")
    folder = paths.runs / "chain" / "spec" / "chain" / records.folder_name(f"tt fin={FIN_HZ}")
    columns = chain_post.read_chain(folder / chain_post.DATA_NAME)
    chain_post.check_chain(columns)
    fin = float(columns["fin"][0])
    tones = spectrum.harmonics(columns["time"], columns["vout"], fin, chain_post.EARLY_S)
    orders = sorted(tones)
    levels = [10 * np.log10(spectrum.load_power(tones[order], chain_post.LOAD_OHM) / 1e-3) for order in orders]

    fig, (axis,) = figure()
    floor = min(levels) - 15
    for order, level in zip(orders, levels):
        colour = "tab:red" if order == 3 else "black"
        axis.vlines(order * fin / 1e9, floor, level, color=colour, linewidth=2)
        axis.annotate(f"{level:.1f}", (order * fin / 1e9, level), textcoords="offset points",
                      xytext=(0, 4), ha="center", fontsize=7)
    axis.set_ylim(floor, max(levels) + 8)
    axis.set_xticks([order * fin / 1e9 for order in orders],
                    [f"{order}f\n{order * fin / 1e9:g}" for order in orders])
    axis.set_xlabel("Output frequency (GHz)")
    axis.set_ylabel("Power into 100 ohm (dBm)")
    axis.set_title("Output spectrum, tt, 9 GHz input at 0 dBm", fontsize=10)
    finish(fig, source_line(paths.runs, output), paths.out / "spectrum.png")


def startup_plot(paths):
    output = finished(paths.runs, "startup", "startup")
    folder = paths.runs / "startup" / "spec" / "startup" / "tt"
    driven = chain_post.read_table(folder / startup_post.DRIVEN_REF, ("time", "fin"))
    ramps = (("input on", startup_post.ON_RUN,
              lambda columns: startup_post.driven_references(driven, folder / startup_post.DRIVEN_REF)),
             ("input absent", startup_post.OFF_RUN,
              lambda columns: startup_post.stored_references(columns, folder / startup_post.OFF_RUN)))

    fig, axes = figure(2)
    colours = {}
    for axis, (title, name, references) in zip(axes, ramps):
        columns = chain_post.read_table(folder / name, ("time", "fin"))
        chain_post.check_chain(columns)
        refs = references(columns)
        time = columns["time"]
        period = 1 / float(columns["fin"][0])
        count = int(np.floor((time[-1] - time[0]) / period))
        middles = time[0] + (np.arange(count) + 0.5) * period
        for current, value in startup_post.currents(columns, folder / name).items():
            colour = colours.setdefault(current, PALETTE[len(colours) % len(PALETTE)])
            means = startup_post.period_means(time, value, period, time[0], time[-1])
            axis.plot(middles * 1e9, means / refs[current] * 100, color=colour, linewidth=0.9, label=current)
        settled = startup_post.SETTLED_S * 1e9
        axis.axvspan(settled, time[-1] * 1e9, color="0.93", zorder=0)
        for level in (95, 105):
            axis.axhline(level, color=GREY, linestyle="--", linewidth=0.8)
        axis.set_ylim(0, 130)
        axis.set_xlabel("Time from supply ramp start (ns)")
        axis.set_title(f"Supply ramp, {title}", fontsize=10)
    axes[0].set_ylabel("Current, mean over each period (% of final)")
    axes[1].legend(fontsize=6, ncol=2, loc="lower right", frameon=False)
    finish(fig, source_line(paths.runs, output), paths.out / "startup.png")


def mismatch_plot(paths):
    output = finished(paths.runs, "mismatch", "chain")
    path = paths.runs / "mismatch" / "spec" / "values.csv"
    try:
        with open(path, newline="") as file:
            table = list(csv.DictReader(file))
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None

    samples = {}
    for row in table:
        match = re.fullmatch(r"tt fin=\S+ sample (\d+)", row["where"])
        if row["row"] == "hrr1_mismatch" and match:
            samples[int(match[1])] = float(row["value"])
    nominal = [float(row["value"]) for row in table if row["row"] == "hrr1" and row["where"] == f"tt fin={FIN_HZ}"]
    if len(samples) < 2 or sorted(samples) != list(range(1, len(samples) + 1)):
        raise PlotError(f"{path}: hrr1_mismatch has samples {sorted(samples)}, not 1 to N")
    if len(nominal) != 1:
        raise PlotError(f"{path}: no single hrr1 value at tt fin={FIN_HZ}")

    fig, (axis,) = figure()
    numbers = sorted(samples)
    axis.plot(numbers, [samples[number] for number in numbers], "o", color="black", markersize=4,
              label="mismatch sample")
    axis.axhline(nominal[0], color="tab:blue", linewidth=0.9, label=f"no mismatch ({nominal[0]:.1f} dBc)")
    axis.axhline(limit("hrr1_mismatch"), color=GREY, linestyle="--", linewidth=0.8,
                 label=f"limit ({limit('hrr1_mismatch'):g} dBc)")
    axis.set_xticks(numbers)
    axis.tick_params(axis="x", labelsize=7)
    axis.set_xlabel("Sample (fixed seed)")
    axis.set_ylabel("HRR1 (dBc)")
    axis.set_title(f"HRR1 of {len(numbers)} mismatch samples, tt, 9 GHz input at 0 dBm", fontsize=10)
    axis.legend(fontsize=7, loc="lower right", frameon=False)
    finish(fig, source_line(paths.runs, output), paths.out / "hrr1_mismatch.png")


PLOTS = {
    "cg_vs_fin":     cg_vs_fin,
    "hrr_vs_fin":    hrr_vs_fin,
    "cg_vs_drive":   cg_vs_drive,
    "spectrum":      spectrum_plot,
    "startup":       startup_plot,
    "hrr1_mismatch": mismatch_plot,
}


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py",
                                     description="Write the datasheet curves as PNG files.")
    parser.add_argument("--sweep", type=Path, required=True, help="sweep record (doc/records/sweep.csv)")
    parser.add_argument("--runs", type=Path, required=True, help="folder of the datasheet runs")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"some of {', '.join(PLOTS)} (default all)")
    args = parser.parse_args(argv)
    if unknown := [name for name in args.plots if name not in PLOTS]:
        parser.error(f"no plot {', '.join(unknown)}")

    args.out.mkdir(parents=True, exist_ok=True)
    failures = 0
    for name in args.plots or PLOTS:
        try:
            PLOTS[name](args)
            print(f"plots: {args.out / name}.png")
        except (PlotError, PostError, RecordError, ValueError, KeyError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
