# ----------------------------------------------------------------------------
# test_pd_post.py
# Powered-down supply current and its error exits
# ----------------------------------------------------------------------------

import sys
from functools import partial
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT))

from postrun import grid as shared_grid, run_module
from tripler import pd_post
from tripler.chain_post import PostError

FIN  = 9e9
VDD  = 1.5
EDGE = 1e-9
STOP = 101e-9


# ---------------------------------------------------------------- helpers

def grid(stop=STOP, seed=5):
    return shared_grid(stop, seed)


def write(path, time, isup, edge=EDGE, ven=None, drop=()):
    columns = {"time": time, "fin": np.full_like(time, FIN), "edge": np.full_like(time, edge),
               "ven": np.where(time < edge, 0.7 * VDD, 0.3 * VDD) if ven is None else ven,
               "vcc": np.full_like(time, VDD), "isup": isup}
    names = [name for name in columns if name not in drop]
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as file:
        file.write(" ".join(f"{n:>18s}" for n in names) + "\n")
        for row in data:
            file.write(" ".join(f"{x: .10e}" for x in row) + "\n")


def leak(time, amps, ripple=0.0):
    """A constant current with a ripple at fin that whole periods remove."""
    return amps + ripple * np.sin(2 * np.pi * FIN * time + 0.3)


def three(folder, on, off, ramp):
    """The three runs, each a function of time."""
    time = grid()
    write(folder / "pd_on.dat", time, on(time))
    write(folder / "pd_off.dat", time, off(time))
    ramp_time = grid(110e-9, seed=6)
    write(folder / "pd_ramp.dat", ramp_time, ramp(ramp_time), edge=10e-9)


def figures(lines):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in lines)}


# ---------------------------------------------------------------- known answers

def test_constant_leakage_under_ripple(tmp_path):
    # 3 uA beneath a 4 mA ripple, read to within 0.3 uA on steps of up to 4 ps
    three(tmp_path, lambda t: leak(t, 3e-6, 4e-3), lambda t: leak(t, 2e-6), lambda t: leak(t, 1e-6))
    got = figures(pd_post.post(tmp_path))
    assert got["pd_on_ua"] == pytest.approx(3.0, abs=0.3)
    assert got["pd_off_ua"] == pytest.approx(2.0, abs=1e-6)
    assert got["pd_ramp_ua"] == pytest.approx(1.0, abs=1e-6)
    assert got["pd_ua"] == pytest.approx(3.0, abs=0.3)


def test_decay_is_read_100_ns_after_the_edge(tmp_path):
    # 1 mA falling with 20 ns over 1 uA of leakage: the last 2 ns before
    # 100 ns after the edge hold a mean of 1 uA plus the tail below.
    tau = 20e-9
    decay = lambda t: 1e-6 + 1e-3 * np.exp(-np.clip(t - EDGE, 0, None) / tau)
    three(tmp_path, lambda t: leak(t, 1e-6), decay, lambda t: leak(t, 1e-6))
    got = figures(pd_post.post(tmp_path))["pd_off_ua"]
    start, end = STOP - 2e-9 - EDGE, STOP - EDGE
    expected = 1 + 1e3 * tau / 2e-9 * (np.exp(-start / tau) - np.exp(-end / tau))
    assert got == pytest.approx(expected, rel=1e-3)
    assert 8.0 < got < 8.2


def test_current_into_the_supply_reads_negative(tmp_path):
    three(tmp_path, lambda t: leak(t, -4e-6), lambda t: leak(t, -5e-6), lambda t: leak(t, -6e-6))
    got = figures(pd_post.post(tmp_path))
    assert got["pd_on_ua"] == pytest.approx(-4.0, abs=1e-6)
    assert got["pd_ua"] == pytest.approx(-4.0, abs=1e-6)


@pytest.mark.parametrize("order", [(5e-6, 3e-6, 1e-6), (1e-6, 5e-6, 3e-6), (3e-6, 1e-6, 5e-6)])
def test_worst_case_in_every_order(tmp_path, order):
    on, off, ramp = order
    three(tmp_path, lambda t: leak(t, on, 1e-3), lambda t: leak(t, off), lambda t: leak(t, ramp))
    got = figures(pd_post.post(tmp_path))
    assert got["pd_ua"] == pytest.approx(5.0, abs=0.1)
    assert got["pd_ramp_ua"] == pytest.approx(ramp * 1e6, abs=1e-6)


# ---------------------------------------------------------------- bad runs

def test_run_ending_before_100_ns_fails(tmp_path):
    three(tmp_path, lambda t: leak(t, 1e-6), lambda t: leak(t, 1e-6), lambda t: leak(t, 1e-6))
    time = grid(60e-9)
    write(tmp_path / "pd_off.dat", time, leak(time, 1e-6))
    with pytest.raises(PostError, match="short of 100 ns"):
        pd_post.post(tmp_path)


def test_en_left_high_fails(tmp_path):
    three(tmp_path, lambda t: leak(t, 1e-6), lambda t: leak(t, 1e-6), lambda t: leak(t, 1e-6))
    time = grid()
    write(tmp_path / "pd_on.dat", time, leak(time, 1e-6), ven=np.full_like(time, 0.7 * VDD))
    with pytest.raises(PostError, match="en is above"):
        pd_post.post(tmp_path)


def test_missing_edge_column_fails(tmp_path):
    three(tmp_path, lambda t: leak(t, 1e-6), lambda t: leak(t, 1e-6), lambda t: leak(t, 1e-6))
    time = grid()
    write(tmp_path / "pd_ramp.dat", time, leak(time, 1e-6), drop=("edge",))
    with pytest.raises(PostError, match="no column edge"):
        pd_post.post(tmp_path)


# ---------------------------------------------------------------- command line

run_post = partial(run_module, "tripler.pd_post")


@pytest.mark.parametrize("case", ["pd_garbled", "pd_truncated_midline", "pd_short"])
def test_bad_files_exit_1_with_no_figure(tmp_path, case):
    three(tmp_path, lambda t: leak(t, 1e-6), lambda t: leak(t, 1e-6), lambda t: leak(t, 1e-6))
    (tmp_path / "pd_off.dat").write_text((CASES / f"{case}.dat").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("pd_post:")


def test_missing_run_exits_1(tmp_path):
    three(tmp_path, lambda t: leak(t, 1e-6), lambda t: leak(t, 1e-6), lambda t: leak(t, 1e-6))
    (tmp_path / "pd_ramp.dat").unlink()
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_good_runs_end_to_end(tmp_path):
    three(tmp_path, lambda t: leak(t, 2e-6, 1e-3), lambda t: leak(t, 1e-6), lambda t: leak(t, 1e-6))
    result = run_post(tmp_path)
    assert result.returncode == 0
    assert figures(result.stdout.splitlines())["pd_ua"] == pytest.approx(2.0, abs=0.1)
