# ----------------------------------------------------------------------------
# test_quiet_post.py
# Ringing decay after kicks, its floor and error exits
# ----------------------------------------------------------------------------

import math
import shutil
import sys
from functools import partial
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT))

from postrun import run_module
from tripler import quiet_post
from tripler.chain_post import PostError

STEP    = 1e-12
FIRST   = 0.5e-9
SPACING = 4e-9
KICK_S  = 40e-12
STOP    = FIRST + 4 * SPACING
NODES   = {"cm": "quad_cm", "diff": "quad_diff", "col": "col", "out": "out"}
OFFSET  = {"cm": 1.42, "diff": 0.0, "col": 1.43, "out": 0.0}

CORE_STEP  = 5e-12
CORE_STOP  = 30.5e-9
CORE_LEVEL = 150e-6
# From the end of the core kick to the start of its late window
CORE_SPAN  = quiet_post.CORE_SPAN_S - quiet_post.WINDOW_S

# From the end of one kick to the start of the next one's late window
SPAN  = SPACING - quiet_post.WINDOW_S - KICK_S
# 94 whole periods over SPAN, so both windows see the ring at the same phase
FREQ  = 94 / SPAN
DB    = 20 / math.log(10)


# ---------------------------------------------------------------- tables

def ring(time, start, amplitude, decay_db):
    """A sine from start whose envelope falls by decay_db over SPAN."""
    after = np.clip(time - start, 0, None)
    rate = decay_db / DB / SPAN
    value = amplitude * np.exp(-rate * after) * np.sin(2 * np.pi * FREQ * after)
    return np.where(time > start, value, 0.0)


def table(decays, amplitude=None, shape=ring):
    """Columns of a quiet run with a kick every SPACING and a ring after each."""
    amplitude = amplitude or {}
    time = np.arange(round(STOP / STEP) + 1) * STEP
    columns = {"time": time}
    for index, suffix in enumerate(NODES):
        start = FIRST + index * SPACING
        corners = start + np.array([0, 15e-12, 25e-12, KICK_S])
        columns[f"kick_{suffix}"] = np.interp(time, corners, [0, 1e-3, 1e-3, 0])
        columns[NODES[suffix]] = OFFSET[suffix] + shape(
            time, start + KICK_S, amplitude.get(suffix, 0.03), decays[suffix])
    return columns


def core_table(time_constant=5e-9, amplitude=20e-6, stop=CORE_STOP, shape=None):
    """Columns of a core run: one kick and an exponential settling after it.

    A negative time constant gives a growing deviation.
    """
    time = np.arange(round(stop / CORE_STEP) + 1) * CORE_STEP
    corners = FIRST + np.array([0, 15e-12, 25e-12, KICK_S])
    after = np.clip(time - FIRST - KICK_S, 0, None)
    deviation = amplitude * np.exp(-after / time_constant)
    if shape is not None:
        deviation = shape(time, after, amplitude)
    return {"time": time,
            "core": CORE_LEVEL + np.where(time > FIRST + KICK_S - CORE_STEP / 2, deviation, 0.0),
            "kick_core": np.interp(time, corners, [0, 20e-6, 20e-6, 0])}


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as file:
        file.write(" " + "".join(name.ljust(18) for name in names) + "\n")
        for row in data:
            file.write("".join(f"{value: .10e} " for value in row) + "\n")


def figures(lines):
    pairs = [line.split(" = ") for line in lines]
    return pairs, {name: float(value) for name, value in pairs}


def run(tmp_path, columns, core=None):
    write(tmp_path / "quiet.dat", columns)
    write(tmp_path / "quiet_core.dat", core or core_table())
    return figures(quiet_post.post(tmp_path))


# ---------------------------------------------------------------- decay

DECAYS = {"cm": 45.0, "diff": 55.0, "col": 65.0, "out": 75.0}


def test_damped_rings_give_their_decay(tmp_path):
    pairs, values = run(tmp_path, table(DECAYS))

    for suffix, decay_db in DECAYS.items():
        assert values[f"decay_{suffix}_db"] == pytest.approx(decay_db, abs=0.05)
        assert values[f"kick_{suffix}_mv"] == pytest.approx(60, rel=0.05)
    judged = [float(value) for name, value in pairs if name == "decay_db"]
    assert judged[:4] == pytest.approx(list(DECAYS.values()), abs=0.05)
    assert len(judged) == 5


def test_growing_ring_is_negative(tmp_path):
    _, values = run(tmp_path, table(dict(DECAYS, out=-20.0), amplitude={"out": 0.006}))

    assert values["decay_out_db"] == pytest.approx(-20.0, abs=0.05)
    assert values["decay_cm_db"] == pytest.approx(45.0, abs=0.05)


def test_silent_late_window_is_floored(tmp_path):
    def stopped(time, start, amplitude, decay_db):
        return np.where(time < start + 1e-9, ring(time, start, amplitude, decay_db), 0.0)

    columns = table(DECAYS, shape=stopped)
    _, values = run(tmp_path, columns)

    early = values["kick_col_mv"] * 1e-3
    expected = 20 * math.log10(early / quiet_post.RESOLUTION_V)
    assert math.isfinite(values["decay_col_db"])
    assert values["decay_col_db"] == pytest.approx(expected, abs=0.01)


def test_small_kick_fails(tmp_path):
    columns = table(DECAYS, amplitude={"col": 0.004})

    with pytest.raises(PostError, match="kick_col moved col by"):
        run(tmp_path, columns)


# ---------------------------------------------------------------- core

@pytest.mark.parametrize("time_constant", [4e-9, 6e-9])
def test_core_settling_gives_its_decay(tmp_path, time_constant):
    pairs, values = run(tmp_path, table(DECAYS), core_table(time_constant))

    expected = DB * CORE_SPAN / time_constant
    assert values["decay_core_db"] == pytest.approx(expected, abs=0.05)
    judged = [float(value) for name, value in pairs if name == "decay_db"]
    assert judged[4] == pytest.approx(expected, abs=0.05)
    early = 20e-6 * (1 - math.exp(-quiet_post.WINDOW_S / time_constant))
    assert values["kick_core_ua"] == pytest.approx(early * 1e6, rel=0.02)


def test_core_worst_is_judged_in_both_orders(tmp_path):
    _, slow_core = run(tmp_path, table(dict(DECAYS, cm=90.0)), core_table(12e-9, amplitude=60e-6))
    _, slow_ring = run(tmp_path, table(dict(DECAYS, cm=10.0)), core_table(3e-9))

    assert slow_core["decay_core_db"] < slow_core["decay_cm_db"]
    assert slow_ring["decay_cm_db"] < slow_ring["decay_core_db"]


def test_core_oscillation_is_negative(tmp_path):
    def growing(time, after, amplitude):
        return amplitude * 0.1 * np.exp(after / 20e-9) * np.sin(2 * np.pi * 2e9 * after)

    _, values = run(tmp_path, table(DECAYS), core_table(shape=growing))

    assert values["decay_core_db"] < 0


def test_silent_core_is_floored(tmp_path):
    _, values = run(tmp_path, table(DECAYS), core_table(0.2e-9))

    early = values["kick_core_ua"] * 1e-6
    expected = 20 * math.log10(early / quiet_post.RESOLUTION_A)
    assert values["decay_core_db"] == pytest.approx(expected, abs=0.01)


def test_small_core_kick_fails(tmp_path):
    with pytest.raises(PostError, match="kick_core moved core by"):
        run(tmp_path, table(DECAYS), core_table(amplitude=1e-6))


def test_short_core_run_fails(tmp_path):
    with pytest.raises(PostError, match="core run ends at"):
        run(tmp_path, table(DECAYS), core_table(stop=20e-9))


def test_missing_core_kick_fails(tmp_path):
    core = core_table()
    core["kick_core"] = np.zeros_like(core["time"])

    with pytest.raises(PostError, match="kick_core carries no current"):
        run(tmp_path, table(DECAYS), core)


# ---------------------------------------------------------------- kick timing

def test_uneven_kicks_fail(tmp_path):
    columns = table(DECAYS)
    columns["kick_col"] = np.roll(columns["kick_col"], 200)

    with pytest.raises(PostError, match="not evenly spaced"):
        run(tmp_path, columns)


def test_missing_kick_fails(tmp_path):
    columns = table(DECAYS)
    columns["kick_diff"] = np.zeros_like(columns["time"])

    with pytest.raises(PostError, match="kick_diff carries no current"):
        run(tmp_path, columns)


def test_double_kick_fails(tmp_path):
    columns = table(DECAYS)
    columns["kick_out"] = columns["kick_out"] + np.roll(columns["kick_out"], 1000)

    with pytest.raises(PostError, match="more than one pulse"):
        run(tmp_path, columns)


def test_run_ending_early_fails(tmp_path):
    columns = table(DECAYS)
    keep = columns["time"] < STOP - 0.2e-9
    columns = {name: value[keep] for name, value in columns.items()}

    with pytest.raises(PostError, match="run ends at"):
        run(tmp_path, columns)


# ---------------------------------------------------------------- end to end

run_post = partial(run_module, "tripler.quiet_post")


def test_good_run(tmp_path):
    write(tmp_path / "quiet.dat", table(DECAYS))
    write(tmp_path / "quiet_core.dat", core_table())

    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    pairs, values = figures(result.stdout.splitlines())
    names = [name for name, _ in pairs]
    assert names[:10] == [f"kick_{suffix}_mv" for suffix in NODES] + ["kick_core_ua"] + \
                         [f"decay_{suffix}_db" for suffix in NODES] + ["decay_core_db"]
    assert names[10:] == ["decay_db"] * 5
    assert values["decay_out_db"] == pytest.approx(75.0, abs=0.05)


@pytest.mark.parametrize("case, message", [
    (None, "quiet.dat: no such file"),
    ("quiet_short.dat", "fewer than two data rows"),
    ("quiet_truncated.dat", "run ends at"),
    ("quiet_truncated_midline.dat", "fields"),
    ("quiet_garbled.dat", "not a number"),
])
def test_bad_run_exits_1(tmp_path, case, message):
    write(tmp_path / "quiet_core.dat", core_table())
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "quiet.dat")

    result = run_post(tmp_path)

    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr


@pytest.mark.parametrize("case, message", [
    (None, "quiet_core.dat: no such file"),
    ("quiet_core_short.dat", "fewer than two data rows"),
    ("quiet_core_truncated.dat", "core run ends at"),
    ("quiet_core_garbled.dat", "not a number"),
    ("quiet_core_no_kick.dat", "no column kick_core"),
])
def test_bad_core_run_exits_1(tmp_path, case, message):
    write(tmp_path / "quiet.dat", table(DECAYS))
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "quiet_core.dat")

    result = run_post(tmp_path)

    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr
