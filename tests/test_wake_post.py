# ----------------------------------------------------------------------------
# test_wake_post.py
# Settling figure after en rises and its error exits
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
from tripler import wake_post
from tripler.chain_post import PostError

FIN  = 9e9
EDGE = 1e-9
STOP = 41e-9


# ---------------------------------------------------------------- helpers

def grid(stop=STOP, seed=4):
    return shared_grid(stop, seed)


def waking(time, ref, tau, edge=EDGE, start=0.2, ripple=0.3):
    """Off before the edge, then rising to ref with time constant tau from
    start short of it, with a ripple at fin that whole-period means remove."""
    after = np.clip(time - edge, 0, None)
    value = np.where(time < edge, 0.0, ref * (1 - start * np.exp(-after / tau)))
    return value * (1 + ripple * np.sin(2 * np.pi * FIN * time))


def write(path, time, currents, edge=EDGE, refs=True):
    names = ["time", "fin"]
    cols = [time, np.full_like(time, FIN)]
    if edge is not None:
        names.append("edge")
        cols.append(np.full_like(time, edge))
    for name, (value, ref) in currents.items():
        names.append(f"i_{name}")
        cols.append(value)
        if refs:
            names.append(f"ref_{name}")
            cols.append(np.full_like(time, ref))
    data = np.column_stack(cols)
    with open(path, "w") as file:
        file.write(" ".join(f"{n:>18s}" for n in names) + "\n")
        for row in data:
            file.write(" ".join(f"{x: .10e}" for x in row) + "\n")


def both(folder, currents_on, currents_off=None, driven_refs=None, edge=EDGE):
    """The driven reference and the wake runs with the input on and absent."""
    time = grid()
    on = currents_on(time)
    off = (currents_off or currents_on)(time)
    refs = driven_refs or {name: ref for name, (_, ref) in on.items()}
    short = time[time <= 40e-9]
    write(folder / "wake_ref.dat", short,
          {name: (ref * (1 + 0.3 * np.sin(2 * np.pi * FIN * short)), ref)
           for name, ref in refs.items()}, edge=None, refs=False)
    write(folder / "wake_on.dat", time, on, edge=edge, refs=False)
    write(folder / "wake_off.dat", time, off, edge=edge)


def figures(lines):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in lines)}


def expected_pct(tau, start=0.2):
    """The first whole period from 20 ns after the edge holds the largest error."""
    return start * 100 * np.exp(-20e-9 / tau) * tau * FIN * (1 - np.exp(-1 / (tau * FIN)))


# ---------------------------------------------------------------- known answers

def test_exponential_wake_read_from_20_ns_after_the_edge(tmp_path):
    tau = 5e-9
    both(tmp_path, lambda t: {"core": (waking(t, 1e-4, tau), 1e-4)})
    got = figures(wake_post.post(tmp_path))["settle_pct"]
    assert got == pytest.approx(expected_pct(tau), rel=0.02)
    assert 0.3 < got < 0.4


def test_factor_of_two_in_tau_is_seen(tmp_path):
    both(tmp_path, lambda t: {"core": (waking(t, 1e-4, 10e-9), 1e-4)})
    got = figures(wake_post.post(tmp_path))["settle_pct"]
    assert got == pytest.approx(expected_pct(10e-9), rel=0.02)
    assert 2.5 < got < 2.8


def test_window_follows_the_edge(tmp_path):
    # the same wake 4 ns later, with the edge column saying so
    tau = 5e-9
    both(tmp_path, lambda t: {"core": (waking(t, 1e-4, tau, edge=5e-9), 1e-4)}, edge=5e-9)
    got = figures(wake_post.post(tmp_path))["settle_pct"]
    assert got == pytest.approx(expected_pct(tau), rel=0.02)

    # held to an edge at 1 ns, the window opens 4 ns early
    both(tmp_path, lambda t: {"core": (waking(t, 1e-4, tau, edge=5e-9), 1e-4)}, edge=1e-9)
    early = figures(wake_post.post(tmp_path))["settle_pct"]
    assert early == pytest.approx(expected_pct(tau) * np.exp(4e-9 / tau), rel=0.02)


def test_current_above_its_reference_counts(tmp_path):
    both(tmp_path, lambda t: {"tail": (waking(t, 4e-3, 5e-9, start=-0.2), 4e-3)})
    got = figures(wake_post.post(tmp_path))["settle_pct"]
    assert 0.3 < got < 0.4


def test_worst_current_and_run_in_both_orders(tmp_path):
    slow = lambda t: waking(t, 1e-4, 8e-9)
    fast = lambda t: waking(t, 2e-4, 2e-9)
    both(tmp_path, lambda t: {"a": (slow(t), 1e-4), "b": (fast(t), 2e-4)})
    first = figures(wake_post.post(tmp_path))
    both(tmp_path, lambda t: {"a": (fast(t) / 2, 1e-4), "b": (slow(t) * 2, 2e-4)})
    second = figures(wake_post.post(tmp_path))
    assert first["settle_pct"] == pytest.approx(second["settle_pct"], rel=1e-6)
    assert first["error_a_pct"] > first["error_b_pct"]
    assert second["error_b_pct"] > second["error_a_pct"]

    both(tmp_path, lambda t: {"a": (fast(t) / 2, 1e-4)}, lambda t: {"a": (slow(t), 1e-4)})
    third = figures(wake_post.post(tmp_path))
    assert third["settle_off_pct"] > third["settle_on_pct"]
    assert third["settle_pct"] == third["settle_off_pct"]

    both(tmp_path, lambda t: {"a": (slow(t), 1e-4)}, lambda t: {"a": (fast(t) / 2, 1e-4)})
    fourth = figures(wake_post.post(tmp_path))
    assert fourth["settle_on_pct"] > fourth["settle_off_pct"]
    assert fourth["settle_pct"] == fourth["settle_on_pct"]


# ---------------------------------------------------------------- dead or drifting

def test_current_that_never_wakes_prints_100(tmp_path):
    both(tmp_path, lambda t: {"core": (np.zeros_like(t), 1e-4)})
    assert figures(wake_post.post(tmp_path))["settle_pct"] == 100


def test_current_ending_below_half_prints_100(tmp_path):
    both(tmp_path, lambda t: {"core": (np.full_like(t, 0.4e-4), 1e-4)})
    assert figures(wake_post.post(tmp_path))["settle_pct"] == 100


def test_slow_drift_prints_100(tmp_path):
    drift = lambda t: 1e-4 * (1 - 0.025 * np.exp(-np.clip(t - EDGE, 0, None) / 1e-6))
    both(tmp_path, lambda t: {"core": (drift(t), 1e-4)})
    assert figures(wake_post.post(tmp_path))["settle_pct"] == 100


def test_on_run_is_held_to_the_driven_reference(tmp_path):
    dc = 1e-4
    both(tmp_path, lambda t: {"replica": (waking(t, 0.9 * dc, 5e-9), dc)},
         lambda t: {"replica": (waking(t, dc, 5e-9), dc)},
         driven_refs={"replica": 0.9 * dc})
    assert figures(wake_post.post(tmp_path))["settle_pct"] < 0.5

    both(tmp_path, lambda t: {"replica": (waking(t, 0.9 * dc, 5e-9), dc)},
         lambda t: {"replica": (waking(t, dc, 5e-9), dc)},
         driven_refs={"replica": dc})
    assert figures(wake_post.post(tmp_path))["settle_on_pct"] == 100


# ---------------------------------------------------------------- bad input

def test_run_too_short_for_the_window_fails(tmp_path):
    both(tmp_path, lambda t: {"core": (waking(t, 1e-4, 5e-9), 1e-4)}, edge=15e-9)
    with pytest.raises(PostError, match="before the final window"):
        wake_post.post(tmp_path)


def test_missing_edge_column_fails(tmp_path):
    both(tmp_path, lambda t: {"core": (waking(t, 1e-4, 5e-9), 1e-4)})
    time = grid()
    write(tmp_path / "wake_on.dat", time, {"core": (waking(time, 1e-4, 5e-9), 1e-4)},
          edge=None, refs=False)
    with pytest.raises(PostError, match="no column edge"):
        wake_post.post(tmp_path)


def test_reference_without_current_fails(tmp_path):
    both(tmp_path, lambda t: {"core": (waking(t, 1e-4, 5e-9), 1e-4)})
    text = (tmp_path / "wake_off.dat").read_text().replace("ref_core", "ref_cure")
    (tmp_path / "wake_off.dat").write_text(text)
    with pytest.raises(PostError, match="differ"):
        wake_post.post(tmp_path)


run_post = partial(run_module, "tripler.wake_post")


@pytest.mark.parametrize("case", ["wake_garbled", "wake_short"])
def test_bad_files_exit_1_with_no_figure(tmp_path, case):
    both(tmp_path, lambda t: {"core": (waking(t, 1e-4, 5e-9), 1e-4)})
    (tmp_path / wake_post.OFF_RUN).write_text((CASES / f"{case}.dat").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("wake_post:")


def test_missing_run_exits_1(tmp_path):
    both(tmp_path, lambda t: {"core": (waking(t, 1e-4, 5e-9), 1e-4)})
    (tmp_path / wake_post.DRIVEN_REF).unlink()
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_good_runs_end_to_end(tmp_path):
    both(tmp_path, lambda t: {"core": (waking(t, 1e-4, 5e-9), 1e-4)})
    result = run_post(tmp_path)
    assert result.returncode == 0
    assert figures(result.stdout.splitlines())["settle_pct"] < 0.5
