# ----------------------------------------------------------------------------
# test_startup_post.py
# Start-up settling figure and its error exits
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
from tripler import startup_post
from tripler.chain_post import PostError

FIN  = 9e9
RAMP = 10e-9
STOP = 60e-9


# ---------------------------------------------------------------- helpers

def grid(seed=3):
    return shared_grid(STOP, seed)


def settling(time, ref, tau, start=0.2, ripple=0.3):
    """A current that rises to ref with time constant tau after the ramp,
    with a ripple at fin that whole-period means remove."""
    after = np.clip(time - RAMP, 0, None)
    value = ref * (1 - start * np.exp(-after / tau))
    value = np.where(time < RAMP, ref * time / RAMP * (1 - start), value)
    return value * (1 + ripple * np.sin(2 * np.pi * FIN * time))


def write(path, time, currents, refs=True):
    names = ["time", "fin"]
    cols = [time, np.full_like(time, FIN)]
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


def driven(time, ref, ripple=0.3):
    """A settled current with ripple at fin, as the driven reference run gives."""
    return ref * (1 + ripple * np.sin(2 * np.pi * FIN * time))


def both(folder, currents_on, currents_off=None, driven_refs=None):
    """The three runs: a driven reference from the on-state, and the ramps
    with the input on and absent. The driven reference defaults to each
    current's stored reference."""
    time = grid()
    on = currents_on(time)
    off = (currents_off or currents_on)(time)
    refs = driven_refs or {name: ref for name, (_, ref) in on.items()}
    short = time[time <= 40e-9]
    write(folder / "startup_ref.dat", short,
          {name: (driven(short, ref), ref) for name, ref in refs.items()}, refs=False)
    write(folder / "startup_on.dat", time, on, refs=False)
    write(folder / "startup_off.dat", time, off)


def figures(lines):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in lines)}


# ---------------------------------------------------------------- known answers

def test_exponential_settling_read_at_30_ns(tmp_path):
    # 20 percent short at the ramp's end, tau 5 ns: the first whole period
    # after 30 ns holds the largest error, near 20 exp(-4) percent.
    tau = 5e-9
    both(tmp_path, lambda t: {"core": (settling(t, 1e-4, tau), 1e-4)})
    got = figures(startup_post.post(tmp_path))["settle_pct"]
    expected = 20 * np.exp(-20e-9 / tau) * tau * FIN * (1 - np.exp(-1 / (tau * FIN)))
    assert got == pytest.approx(expected, rel=0.02)
    assert 0.3 < got < 0.4


def test_factor_of_two_in_tau_is_seen(tmp_path):
    both(tmp_path, lambda t: {"core": (settling(t, 1e-4, 10e-9), 1e-4)})
    got = figures(startup_post.post(tmp_path))["settle_pct"]
    assert got == pytest.approx(20 * np.exp(-2), rel=0.05)


def test_current_above_its_reference_counts(tmp_path):
    both(tmp_path, lambda t: {"tail": (settling(t, 4e-3, 5e-9, start=-0.2), 4e-3)})
    got = figures(startup_post.post(tmp_path))["settle_pct"]
    assert 0.3 < got < 0.4


def test_worst_current_and_run_in_both_orders(tmp_path):
    slow = lambda t: settling(t, 1e-4, 8e-9)
    fast = lambda t: settling(t, 2e-4, 2e-9)
    both(tmp_path, lambda t: {"a": (slow(t), 1e-4), "b": (fast(t), 2e-4)})
    first = figures(startup_post.post(tmp_path))
    both(tmp_path, lambda t: {"a": (fast(t) / 2, 1e-4), "b": (slow(t) * 2, 2e-4)})
    second = figures(startup_post.post(tmp_path))
    assert first["settle_pct"] == pytest.approx(second["settle_pct"], rel=1e-6)
    assert first["error_a_pct"] > first["error_b_pct"]
    assert second["error_b_pct"] > second["error_a_pct"]

    # the input-absent run alone is slow
    both(tmp_path, lambda t: {"a": (fast(t) / 2, 1e-4)}, lambda t: {"a": (slow(t), 1e-4)})
    third = figures(startup_post.post(tmp_path))
    assert third["settle_off_pct"] > third["settle_on_pct"]
    assert third["settle_pct"] == third["settle_off_pct"]


# ---------------------------------------------------------------- dead or drifting

def test_dead_bias_prints_100(tmp_path):
    both(tmp_path, lambda t: {"core": (np.zeros_like(t), 1e-4)})
    assert figures(startup_post.post(tmp_path))["settle_pct"] == 100


def test_current_ending_below_half_prints_100(tmp_path):
    both(tmp_path, lambda t: {"core": (np.full_like(t, 0.4e-4), 1e-4)})
    assert figures(startup_post.post(tmp_path))["settle_pct"] == 100


def test_slow_drift_prints_100(tmp_path):
    # a 1 us tail that is still 2 percent off in the last 10 ns
    drift = lambda t: 1e-4 * (1 - 0.025 * np.exp(-np.clip(t - RAMP, 0, None) / 1e-6))
    both(tmp_path, lambda t: {"core": (drift(t), 1e-4)})
    assert figures(startup_post.post(tmp_path))["settle_pct"] == 100


# ---------------------------------------------------------------- bad input

def test_reference_without_current_fails(tmp_path):
    both(tmp_path, lambda t: {"core": (settling(t, 1e-4, 5e-9), 1e-4)})
    text = (tmp_path / "startup_off.dat").read_text().replace("ref_core", "ref_cure")
    (tmp_path / "startup_off.dat").write_text(text)
    with pytest.raises(PostError, match="differ"):
        startup_post.post(tmp_path)


def test_zero_reference_fails(tmp_path):
    both(tmp_path, lambda t: {"core": (settling(t, 1e-4, 5e-9), 0.0)},
         driven_refs={"core": 1e-4})
    with pytest.raises(PostError, match="positive constant"):
        startup_post.post(tmp_path)


def test_on_run_is_held_to_the_driven_reference(tmp_path):
    # The drive pulls this current 10 percent below its DC operating point.
    # The input-on ramp settles there and passes, while the same ramp held
    # to the DC reference would read 10 percent.
    dc = 1e-4
    both(tmp_path, lambda t: {"replica": (settling(t, 0.9 * dc, 5e-9), dc)},
         lambda t: {"replica": (settling(t, dc, 5e-9), dc)},
         driven_refs={"replica": 0.9 * dc})
    got = figures(startup_post.post(tmp_path))
    assert got["settle_on_pct"] < 0.5
    assert got["settle_pct"] < 0.5

    both(tmp_path, lambda t: {"replica": (settling(t, 0.9 * dc, 5e-9), dc)},
         lambda t: {"replica": (settling(t, dc, 5e-9), dc)},
         driven_refs={"replica": dc})
    assert figures(startup_post.post(tmp_path))["settle_on_pct"] == 100


def test_on_run_without_its_driven_reference_fails(tmp_path):
    both(tmp_path, lambda t: {"core": (settling(t, 1e-4, 5e-9), 1e-4)},
         driven_refs={"tail": 4e-3})
    with pytest.raises(PostError, match="differ"):
        startup_post.post(tmp_path)


run_post = partial(run_module, "tripler.startup_post")


@pytest.mark.parametrize("case", ["startup_garbled", "startup_short"])
def test_bad_files_exit_1_with_no_figure(tmp_path, case):
    for run in (startup_post.ON_RUN, startup_post.OFF_RUN, startup_post.DRIVEN_REF):
        (tmp_path / run).write_text((CASES / f"{case}.dat").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("startup_post:")


def test_missing_run_exits_1(tmp_path):
    both(tmp_path, lambda t: {"core": (settling(t, 1e-4, 5e-9), 1e-4)})
    (tmp_path / "startup_off.dat").unlink()
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_good_runs_end_to_end(tmp_path):
    both(tmp_path, lambda t: {"core": (settling(t, 1e-4, 5e-9), 1e-4)})
    result = run_post(tmp_path)
    assert result.returncode == 0
    assert figures(result.stdout.splitlines())["settle_pct"] < 0.5
