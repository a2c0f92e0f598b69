# ----------------------------------------------------------------------------
# quiet_post.py
# Ringing decay after the quiet bench's current kicks
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

from tripler import spectrum
from tripler.chain_post import PostError, read_table, report

DATA_NAME  = "quiet.dat"
CORE_NAME  = "quiet_core.dat"
KICK_MIN_V = 10e-3
SPACING_S  = 1e-12
MARK_SHARE = 1e-3

# 0.5 ns holds 13 periods at 27 GHz. With the deck's 4 ns spacing the late
# window starts 3.5 ns after the early one, where a tank of loaded Q 3 has
# fallen by some 800 dB, so only a mode that keeps ringing is left in it.
WINDOW_S   = 0.5e-9

# A stable idle circuit leaves a late swing of numerical residue, often
# exactly zero. It is floored at ngspice's default vntol, below which node
# voltages are not resolved, so a 10 mV kick reads at most 80 dB.
RESOLUTION_V = 1e-6

# kick current, node it moves, figure suffix
KICKS = (
    ("kick_cm",   "quad_cm",   "cm"),
    ("kick_diff", "quad_diff", "diff"),
    ("kick_col",  "col",       "col"),
    ("kick_out",  "out",       "out"),
)

REQUIRED = ("time",) + tuple(name for kick in KICKS for name in kick[:2])

# The core kick has a run of its own. Its late window ends with the run,
# which must last CORE_SPAN_S past the kick, where a core that settles with
# a 5 ns time constant has fallen by some 50 dB.
CORE_REQUIRED   = ("time", "core", "kick_core")
CORE_SPAN_S     = 29e-9
CORE_KICK_MIN_A = 1e-6

# Q1's collector current is floored at 1 nA, far above ngspice's default
# abstol, so a 10 uA kick reads at most 80 dB.
RESOLUTION_A = 1e-9


# ---------------------------------------------------------------- input

def read_quiet(path, required=REQUIRED):
    """Columns of one of the quiet bench's wrdata files, with time rising."""
    columns = read_table(path, required)
    time = columns["time"]
    falls = np.flatnonzero(np.diff(time) <= 0)
    if falls.size:
        at = falls[0] + 1
        raise PostError(f"{path}: time does not increase at data row {at + 1}")
    return columns


# ---------------------------------------------------------------- kicks

def kick_span(time, current, name):
    """Start and end of the one pulse in a kick current.

    The pulse spans the samples above MARK_SHARE of its peak, widened by
    one sample on each side to the last zero before it and the first after.
    """
    size = np.abs(current)
    peak = float(np.max(size))
    if not peak > 0:
        raise PostError(f"{name} carries no current")

    above = np.flatnonzero(size > MARK_SHARE * peak)
    first, last = int(above[0]), int(above[-1])
    if above.size != last - first + 1:
        raise PostError(f"{name} holds more than one pulse")
    if first == 0 or last == time.size - 1:
        raise PostError(f"{name} is cut off by the end of the data")
    return float(time[first - 1]), float(time[last + 1])


def kick_spans(columns):
    """Each kick's span and the time its late window ends, in kick order.

    The kicks must be evenly spaced, and the run must last one spacing
    past the last kick, which gives the last kick its late window.
    """
    time = columns["time"]
    spans = sorted((kick_span(time, columns[current], current), current, node, suffix)
                   for current, node, suffix in KICKS)
    starts = np.array([span[0][0] for span in spans])

    spacings = np.diff(starts)
    if np.ptp(spacings) > SPACING_S:
        raise PostError("kicks are not evenly spaced "
                        f"({np.min(spacings) * 1e9:.4f} to {np.max(spacings) * 1e9:.4f} ns)")
    spacing = float(spacings[0])
    longest = max(end - start for (start, end), *_ in spans)
    if spacing - longest < 2 * WINDOW_S:
        raise PostError(f"kicks {spacing * 1e9:.4f} ns apart leave no room "
                        f"for two {WINDOW_S * 1e9:.2f} ns windows")

    stops = np.append(starts[1:], starts[-1] + spacing)
    if time[-1] < stops[-1] - SPACING_S:
        raise PostError(f"run ends at {time[-1] * 1e9:.4f} ns, before the last "
                        f"late window ends at {stops[-1] * 1e9:.4f} ns")
    return [(span, float(stop), current, node, suffix)
            for (span, current, node, suffix), stop in zip(spans, stops)]


# ---------------------------------------------------------------- figures

def swing(time, value, start, stop):
    """Peak-to-peak over [start, stop]."""
    try:
        return float(np.ptp(spectrum.clip(time, value, start, stop)[1]))
    except ValueError as error:
        raise PostError(str(error)) from None


def decay(time, value, kick_end, next_start, resolution=RESOLUTION_V):
    """Early swing, late swing and their ratio in dB.

    The early window starts at the end of the kick and the late window of
    equal length ends at the next kick.
    """
    early = swing(time, value, kick_end, kick_end + WINDOW_S)
    late = swing(time, value, next_start - WINDOW_S, next_start)
    return early, late, 20 * math.log10(early / max(late, resolution))


def core_decay(folder):
    """Early swing of Q1's collector current and its decay in dB."""
    path = Path(folder) / CORE_NAME
    columns = read_quiet(path, CORE_REQUIRED)
    time = columns["time"]

    _, end = kick_span(time, columns["kick_core"], "kick_core")
    stop = end + CORE_SPAN_S
    if time[-1] < stop - SPACING_S:
        raise PostError(f"core run ends at {time[-1] * 1e9:.4f} ns, before its "
                        f"late window ends at {stop * 1e9:.4f} ns")

    early, _, decay_db = decay(time, columns["core"], end, stop, RESOLUTION_A)
    if early < CORE_KICK_MIN_A:
        raise PostError(f"kick_core moved core by {early * 1e6:.4f} uA, "
                        f"under {CORE_KICK_MIN_A * 1e6:.0f} uA")
    return early, decay_db


def post(folder):
    """Report lines for the quiet.dat in folder."""
    path = Path(folder) / DATA_NAME
    columns = read_quiet(path)
    time = columns["time"]

    kicks = {}
    figures = {}
    for (_, end), stop, current, node, suffix in kick_spans(columns):
        early, _, decay_db = decay(time, columns[node], end, stop)
        if early < KICK_MIN_V:
            raise PostError(f"{current} moved {node} by {early * 1e3:.3f} mV, "
                            f"under {KICK_MIN_V * 1e3:.0f} mV")
        kicks[suffix] = early
        figures[suffix] = decay_db

    core_early, core_db = core_decay(folder)

    lines = [f"kick_{suffix}_mv = {kicks[suffix] * 1e3:.3f}" for _, _, suffix in KICKS]
    lines.append(f"kick_core_ua = {core_early * 1e6:.3f}")
    lines += [f"decay_{suffix}_db = {figures[suffix]:.3f}" for _, _, suffix in KICKS]
    lines.append(f"decay_core_db = {core_db:.3f}")
    lines += [f"decay_db = {figures[suffix]:.3f}" for _, _, suffix in KICKS]
    lines.append(f"decay_db = {core_db:.3f}")
    return lines


# ---------------------------------------------------------------- command line

def main():
    return report("quiet_post", post)


if __name__ == "__main__":
    sys.exit(main())
