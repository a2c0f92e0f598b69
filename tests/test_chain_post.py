# ----------------------------------------------------------------------------
# test_chain_post.py
# Chain bench figures, window rule and error exits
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

# Put the project root on the path so a bare pytest finds the package
sys.path.insert(0, str(ROOT))

from postrun import run_module
from tripler import chain_post
from tripler.chain_post import PostError

FIN   = 9e9
OMEGA = 2 * np.pi * FIN
EARLY = 5e-9
LATE  = 7e-9
NAMES = ("time", "vout", "isup", "vsup", "fin", "vce_q1", "vce_q2", "vbc_q1", "vbc_q2")


# ---------------------------------------------------------------- waveforms

def random_grid(stop=9.2e-9, largest=0.5e-12, seed=11, marks=()):
    """Time from 0 past stop in random steps up to largest, plus marks."""
    rng = np.random.default_rng(seed)
    count = int(2.5 * stop / largest) + 100
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.01 * largest, largest, count))))
    time = time[: np.searchsorted(time, stop) + 1]
    return np.unique(np.concatenate((time, marks)))


def chain(amplitude, time=None):
    """Columns of a quiet chain with the given vout harmonics."""
    time = random_grid() if time is None else time
    phase = {1: 0.5, 2: -0.8, 3: 1.9, 4: -2.2, 5: 2.8}
    return {
        "time":   time,
        "vout":   sum(amplitude[k] * np.cos(k * OMEGA * time + phase[k]) for k in amplitude),
        "isup":   np.full_like(time, 0.02),
        "vsup":   np.full_like(time, 1.5),
        "fin":    np.full_like(time, FIN),
        "vce_q1": np.full_like(time, 1.0),
        "vce_q2": np.full_like(time, 1.0),
        "vbc_q1": np.full_like(time, -0.5),
        "vbc_q2": np.full_like(time, -0.5),
    }


def write_chain(path, columns, names):
    """Columns in wrdata layout, in the order of names."""
    lines = [" " + "".join(name.ljust(18) for name in names)]
    for row in np.column_stack([columns[name] for name in names]):
        lines.append("".join(f"{value: .10e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def db(ratio):
    return 10 * math.log10(ratio)


# ---------------------------------------------------------------- harmonic figures

@pytest.mark.parametrize("start", [EARLY, LATE])
def test_cg_db_known_third(start):
    figures = chain_post.measure(chain({1: 0.01, 2: 0.01, 3: 0.3162, 4: 0.01, 5: 0.01}), start)

    assert figures["cg_db"] == pytest.approx(-3.01, abs=0.02)


@pytest.mark.parametrize("amplitude, hrr1, hrr2", [
    ({1: 0.5, 2: 0.01, 3: 0.1, 4: 0.001, 5: 0.001}, -13.98, 20.00),
    ({1: 0.001, 2: 0.3, 3: 0.1, 4: 0.001, 5: 0.001}, 40.00, -9.54),
])
def test_rejection_signs(amplitude, hrr1, hrr2):
    figures = chain_post.measure(chain(amplitude), EARLY)

    assert figures["hrr1_dbc"] == pytest.approx(hrr1, abs=0.05)
    assert figures["hrr2_dbc"] == pytest.approx(hrr2, abs=0.05)


@pytest.mark.parametrize("amplitude, strongest", [
    ({1: 0.01, 2: 0.05, 3: 0.3, 4: 0.02, 5: 0.01}, 2),
    ({1: 0.01, 2: 0.02, 3: 0.3, 4: 0.05, 5: 0.01}, 4),
    ({1: 0.06, 2: 0.02, 3: 0.3, 4: 0.03, 5: 0.01}, 1),
    ({1: 0.01, 2: 0.02, 3: 0.3, 4: 0.03, 5: 0.07}, 5),
])
def test_lead_picks_strongest(amplitude, strongest):
    figures = chain_post.measure(chain(amplitude), EARLY)

    want = 20 * math.log10(amplitude[3] / amplitude[strongest])
    assert figures["lead_db"] == pytest.approx(want, abs=0.05)


def test_zero_harmonic_is_an_error():
    columns = chain({3: 0.0})

    with pytest.raises(PostError, match="zero power"):
        chain_post.measure(columns, EARLY)


# ---------------------------------------------------------------- supply and vce

def bump(time, centre, height, width=20e-12):
    return height * np.maximum(0.0, 1 - np.abs(time - centre) / width)


@pytest.mark.parametrize("first, second", [(0.6, 0.4), (0.4, 0.6)])
def test_vce_max_per_window(first, second):
    # A 2.0 V start-up spike at 2 ns lies ahead of both windows
    time = random_grid(marks=[2e-9, 6e-9, 6.5e-9, 8e-9, 8.4e-9])
    columns = chain({3: 0.3, 1: 0.01, 2: 0.01, 4: 0.01, 5: 0.01}, time)
    columns["vce_q1"] = 1.0 + bump(time, 2e-9, 1.0) + bump(time, 6e-9, first) + bump(time, 8e-9, second / 2)
    columns["vce_q2"] = 1.0 + bump(time, 6.5e-9, second) + bump(time, 8.4e-9, first / 2)
    columns["vce_q3"] = np.full_like(time, 0.9)

    early = chain_post.measure(columns, EARLY)
    late = chain_post.measure(columns, LATE)

    assert early["vce_max_v"] == pytest.approx(1.6)
    assert late["vce_max_v"] == pytest.approx(1.3)


@pytest.mark.parametrize("first, second", [(0.35, 0.15), (0.15, 0.35)])
def test_vbc_max_per_window(first, second):
    # Forward bias is positive. A 0.8 V spike at 2 ns lies ahead of both
    # windows, and the reverse-biased q3 must not count by its magnitude.
    time = random_grid(marks=[2e-9, 6e-9, 6.5e-9, 8e-9, 8.4e-9])
    columns = chain({3: 0.3, 1: 0.01, 2: 0.01, 4: 0.01, 5: 0.01}, time)
    columns["vbc_q1"] = -0.1 + bump(time, 2e-9, 0.9) + bump(time, 6e-9, first) + bump(time, 8e-9, second / 2)
    columns["vbc_q2"] = -0.1 + bump(time, 6.5e-9, second) + bump(time, 8.4e-9, first / 2)
    columns["vbc_q3"] = np.full_like(time, -1.2)

    early = chain_post.measure(columns, EARLY)
    late = chain_post.measure(columns, LATE)

    assert early["vbc_max_v"] == pytest.approx(0.25)
    assert late["vbc_max_v"] == pytest.approx(0.075)


def test_power_mw_is_time_weighted_product():
    columns = chain({3: 0.3, 1: 0.01, 2: 0.01, 4: 0.01, 5: 0.01})
    time = columns["time"]
    columns["vsup"] = 1.5 + 0.1 * np.cos(OMEGA * time)
    columns["isup"] = 0.02 + 0.004 * np.cos(OMEGA * time) + 0.002 * (time > 7e-9)

    early = chain_post.measure(columns, EARLY)
    late = chain_post.measure(columns, LATE)

    assert early["power_mw"] == pytest.approx(30.2, abs=0.01)
    assert late["power_mw"] == pytest.approx(33.2, abs=0.01)


@pytest.mark.parametrize("names", [
    NAMES,
    ("time", "vbc_q2", "vce_q2", "fin", "vsup", "vbc_q1", "vce_q1", "isup", "vout"),
])
def test_column_order_is_free(tmp_path, names):
    time = random_grid(stop=9.05e-9, largest=1e-12, marks=[6e-9])
    columns = chain({1: 0.01, 2: 0.02, 3: 0.3, 4: 0.03, 5: 0.01}, time)
    columns["isup"] = np.full_like(time, 0.024)
    columns["vsup"] = np.full_like(time, 1.45)
    columns["vce_q1"] = 1.0 + bump(time, 6e-9, 0.7)
    columns["vce_q2"] = np.full_like(time, 1.2)
    write_chain(tmp_path / "chain.dat", columns, names)

    read = chain_post.read_chain(tmp_path / "chain.dat")
    chain_post.check_chain(read)
    figures = chain_post.measure(read, EARLY)

    assert figures["power_mw"] == pytest.approx(34.8, abs=1e-6)
    assert figures["vce_max_v"] == pytest.approx(1.7)
    assert figures["lead_db"] == pytest.approx(20.0, abs=0.05)


# ---------------------------------------------------------------- window rule

LIMITS = {"hrr1_dbc": 30.0, "hrr2_dbc": 25.0}
EARLY_FIGURES = {"cg_db": -3.0, "hrr1_dbc": 60.0, "hrr2_dbc": 31.0, "lead_db": 20.0, "power_mw": 30.0}


def test_far_rejection_is_left_out():
    late = dict(EARLY_FIGURES, cg_db=-3.2, hrr1_dbc=52.0)

    assert chain_post.window_change(EARLY_FIGURES, late, LIMITS) == pytest.approx(0.2)


def test_near_rejection_is_counted():
    late = dict(EARLY_FIGURES, cg_db=-3.2, hrr2_dbc=34.0)

    assert chain_post.window_change(EARLY_FIGURES, late, LIMITS) == pytest.approx(3.0)


def test_power_change_in_db():
    late = dict(EARLY_FIGURES, power_mw=33.0, lead_db=20.3)

    assert chain_post.window_change(EARLY_FIGURES, late, LIMITS) == pytest.approx(db(1.1))


def test_read_limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "hrr2"\nmin = 22\n\n'
                    '[[spec]]\nname = "hrr1"\nmin = 31.5\n\n'
                    '[[spec]]\nname = "hrr1_stretch"\nmin = 36\n')

    assert chain_post.read_limits(path) == {"hrr1_dbc": 31.5, "hrr2_dbc": 22.0}

    path.write_text('[[spec]]\nname = "hrr1"\nmin = 30\n')
    with pytest.raises(PostError, match="hrr2"):
        chain_post.read_limits(path)


# ---------------------------------------------------------------- input checks

HEADER = " time  vout  isup  vsup  fin  vce_q1  vbc_q1\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (HEADER + "0 0 0 1.5 9e9 1 -0.5\n1e-12 nan 0 1.5 9e9 1 -0.5\n", "not a finite"),
    (HEADER + "0 0 0 1.5 9e9 1 -0.5\n1e-12 0 0 1.5 9e9 1\n", "fields"),
    (HEADER + "0 0 0 1.5 9e9 1 -0.5\n1e-12 0 0 1.5 9e9 1 -0.5.0\n", "not a number"),
    (" time vout isup vsup fin vbc_q1\n0 0 0 1.5 9e9 0\n1e-12 0 0 1.5 9e9 0\n", "vce_"),
    (" time vout isup vsup fin vce_q1\n0 0 0 1.5 9e9 1\n1e-12 0 0 1.5 9e9 1\n", "vbc_"),
    (" time vout vout isup vsup fin vce_q1 vbc_q1\n", "repeated"),
])
def test_read_rejects(tmp_path, text, message):
    path = tmp_path / "chain.dat"
    path.write_text(text)

    with pytest.raises(PostError, match=message):
        chain_post.read_chain(path)


@pytest.mark.parametrize("rows, message", [
    ("0 0 0 1.5 9e9 1 -0.5\n2e-12 0 0 1.5 9e9 1 -0.5\n2e-12 0 0 1.5 9e9 1 -0.5\n", "time does not increase"),
    ("0 0 0 1.5 9e9 1 -0.5\n2e-12 0 0 1.5 9e9 1 -0.5\n1e-12 0 0 1.5 9e9 1 -0.5\n", "time does not increase"),
    ("0 0 0 1.5 0 1 -0.5\n1e-12 0 0 1.5 0 1 -0.5\n", "fin is not positive"),
    ("0 0 0 1.5 -9e9 1 -0.5\n1e-12 0 0 1.5 -9e9 1 -0.5\n", "fin is not positive"),
    ("0 0 0 1.5 9e9 1 -0.5\n1e-12 0 0 1.5 9.5e9 1 -0.5\n", "fin is not constant"),
])
def test_check_rejects(tmp_path, rows, message):
    path = tmp_path / "chain.dat"
    path.write_text(HEADER + rows)

    with pytest.raises(PostError, match=message):
        chain_post.check_chain(chain_post.read_chain(path))


# ---------------------------------------------------------------- end to end

run_post = partial(run_module, "tripler.chain_post")


def staged(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "chain.dat")
    return tmp_path


def test_good_chain(tmp_path):
    # chain_good.dat holds vout = sum of Vk cos(2 pi k fin t + phase), fin = 9 GHz,
    # with V1..V5 = 5, 10, 316.2, 20, 5 mV, in random 1 to 2 ps steps from
    # 4.9 ns. isup rises 5 % from 20 mA over 5 to 9 ns at 1.5 V, and vce_q1
    # peaks at 1.6 V after a 2.3 V start-up overshoot at 1 ns, vbc_q2 at
    # 0.25 V and vbc_q1 at 0.5 V only in that overshoot. The steps are
    # coarser than the deck's to keep the file small, so the dB figures are
    # held to 0.2 dB.
    result = run_post(staged(tmp_path, "chain_good.dat"))

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    figures = {name: float(value) for name, value in pairs}
    order = list(chain_post.FIGURES) + [name + "_late" for name in chain_post.FIGURES] + ["window_db"]
    assert [name for name, _ in pairs] == order

    p1, p2, p3, p4 = (amplitude**2 / 200 for amplitude in (0.005, 0.01, 0.3162, 0.02))
    for suffix, power in (("", 30.375), ("_late", 31.125)):
        assert figures["cg_db" + suffix] == pytest.approx(db(p3 / 1e-3), abs=0.2)
        assert figures["hrr1_dbc" + suffix] == pytest.approx(db(p3 / p1), abs=0.2)
        assert figures["hrr2_dbc" + suffix] == pytest.approx(db(p3 / p2), abs=0.2)
        assert figures["lead_db" + suffix] == pytest.approx(db(p3 / p4), abs=0.2)
        assert figures["power_mw" + suffix] == pytest.approx(power, abs=0.002)
        assert figures["vce_max_v" + suffix] == pytest.approx(1.6, abs=0.002)
        assert figures["vbc_max_v" + suffix] == pytest.approx(0.25, abs=0.002)
    assert figures["window_db"] == pytest.approx(db(31.125 / 30.375), abs=0.002)


@pytest.mark.parametrize("case, message", [
    (None, "no such file"),
    ("chain_no_vout.dat", "no column vout"),
    ("chain_garbled.dat", "not a number"),
    ("chain_truncated.dat", "not covered"),
    ("chain_truncated_midline.dat", "fields"),
])
def test_bad_chain_exits_1(tmp_path, case, message):
    folder = tmp_path if case is None else staged(tmp_path, case)

    result = run_post(folder)

    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr


def test_missing_limits_exits_1(tmp_path):
    result = run_post(staged(tmp_path, "chain_good.dat"), "--limits", str(tmp_path / "none.toml"))

    assert result.returncode == 1
    assert result.stdout == ""
    assert "none.toml" in result.stderr


def test_unset_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert chain_post.main([]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "SIGNOFF_DIR" in err
