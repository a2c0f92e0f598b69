# ----------------------------------------------------------------------------
# test_lv_post.py
# sg13_lv terminal voltages at wake and their error exits
# ----------------------------------------------------------------------------

import re
import sys
from functools import partial
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT))

from postrun import grid as shared_grid, run_module
from tripler import lv_post
from tripler.chain_post import PostError

VDD  = 1.5
FIN  = 9e9
STOP = 20e-9

# Quiet levels of the on-state, every device well under 1.3 V
LEVELS = {"vcc": VDD, "pcore": VDD - 0.7, "p3": 0.6, "nref": 0.55, "ncopy": 0.9,
          "ibuf": 0.57, "lop": 0.8, "lon": 0.8, "iquad": 0.6, "ct": 0.3,
          "iout": 0.6, "e1": 0.4, "e2": 0.4}


# ---------------------------------------------------------------- helpers

def grid(seed=6):
    return shared_grid(STOP, seed)


def terminal_pairs(got, device):
    """VDS, VGS and VGD printed for one device, in that order."""
    return tuple(got[f"lv_{device}_{pair}_v"] for pair in lv_post.PAIRS)


def pulse(time, base, peak, start=2.4e-9, width=0.6e-9):
    """base with a trapezoid to peak, flat over the middle third of the width."""
    middle = start + width / 2
    shape = np.clip(3 * (1 - np.abs(time - middle) / (width / 2)), 0, 1)
    return base + (peak - base) * shape


def write(path, time, moved=None, drop=()):
    """A wrdata table of every node, quiet but for the nodes in moved."""
    moved = moved or {}
    names = ["time"] + [lv_post.NODES[name] for name in LEVELS if name not in drop]
    columns = [time] + [moved[name](time) if name in moved else np.full_like(time, level)
                        for name, level in LEVELS.items() if name not in drop]
    data = np.column_stack(columns)
    with open(path, "w") as file:
        file.write(" ".join(f"{n:>20s}" for n in names) + "\n")
        for row in data:
            file.write(" ".join(f"{x: .10e}" for x in row) + "\n")


def runs(folder, on=None, off=None):
    time = grid()
    write(folder / lv_post.RUNS["on"], time, on)
    write(folder / lv_post.RUNS["off"], time, off)


def figures(lines):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in lines)}


# ---------------------------------------------------------------- known answers

def test_quiet_runs_give_the_largest_static_voltage(tmp_path):
    runs(tmp_path)
    got = figures(lv_post.post(tmp_path))
    # MP1 sees 0.7 V as VSG and VSD, MN_copy 0.9 V across its drain
    assert got["lv_bias_mp1_v"] == pytest.approx(0.7, abs=1e-4)
    assert got["lv_bias_mn_copy_v"] == pytest.approx(0.9, abs=1e-4)
    assert got["lv_max_v"] == pytest.approx(0.9, abs=1e-4)


def test_each_terminal_pair_is_printed_on_its_own(tmp_path):
    # MN_copy: drain ncopy 0.9 V, gate nref 0.55 V, source gnd
    runs(tmp_path)
    got = figures(lv_post.post(tmp_path))
    assert terminal_pairs(got, "bias_mn_copy") == pytest.approx((0.9, 0.55, 0.35), abs=1e-4)
    # Msp: drain lop 0.8 V, gate ibuf 0.57 V
    assert terminal_pairs(got, "inbuf_msp") == pytest.approx((0.8, 0.57, 0.23), abs=1e-4)


def test_gate_pulse_moves_vgs_and_vgd_only(tmp_path):
    # nref lifted to 1.2 V: MN_copy's VGS 1.2 V and VDS stays 0.9 V; VGD is
    # 0.3 V in the pulse, so its largest stays the quiet 0.35 V
    runs(tmp_path, on={"nref": lambda t: pulse(t, 0.55, 1.2)})
    got = figures(lv_post.post(tmp_path))
    assert terminal_pairs(got, "bias_mn_copy") == pytest.approx((0.9, 1.2, 0.35), abs=1e-4)
    assert got["lv_bias_mn_copy_v"] == pytest.approx(1.2, abs=1e-4)


def test_drain_pulse_is_read_at_its_peak(tmp_path):
    runs(tmp_path, off={"ncopy": lambda t: pulse(t, 0.9, 1.47)})
    got = figures(lv_post.post(tmp_path))
    assert got["lv_bias_mn_copy_v"] == pytest.approx(1.47, abs=1e-4)
    assert got["lv_max_v"] == pytest.approx(1.47, abs=1e-4)
    assert got["lv_off_max_v"] == pytest.approx(1.47, abs=1e-4)
    assert got["lv_on_max_v"] == pytest.approx(0.9, abs=1e-4)


def test_sine_on_a_sink_drain_gives_level_plus_amplitude(tmp_path):
    swing = lambda t: 0.8 + 0.45 * np.sin(2 * np.pi * FIN * t)
    runs(tmp_path, on={"lop": swing})
    got = figures(lv_post.post(tmp_path))
    assert got["lv_inbuf_msp_v"] == pytest.approx(1.25, abs=2e-3)
    assert got["lv_inbuf_msn_v"] == pytest.approx(0.8, abs=1e-4)


def test_gate_to_drain_counts_with_the_drain_below_ground(tmp_path):
    # e1 dips to -0.8 V while iout sits at 0.6 V, so VGD is 1.4 V
    runs(tmp_path, on={"e1": lambda t: pulse(t, 0.4, -0.8)})
    got = figures(lv_post.post(tmp_path))
    assert got["lv_outbuf_mt1_v"] == pytest.approx(1.4, abs=1e-4)
    assert got["lv_max_v"] == pytest.approx(1.4, abs=1e-4)


def test_pmos_source_to_gate_counts(tmp_path):
    # pcore pulled to 0.1 V puts 1.4 V across MP1 and MP3's gate
    runs(tmp_path, off={"pcore": lambda t: pulse(t, VDD - 0.7, 0.1)})
    got = figures(lv_post.post(tmp_path))
    assert got["lv_bias_mp1_v"] == pytest.approx(1.4, abs=1e-4)
    assert got["lv_bias_mp3_v"] == pytest.approx(1.4, abs=1e-4)


# ---------------------------------------------------------------- worst of several

@pytest.mark.parametrize("first, second", [("on", "off"), ("off", "on")])
def test_worst_run_in_both_orders(tmp_path, first, second):
    high = {"ncopy": lambda t: pulse(t, 0.9, 1.35)}
    low = {"ncopy": lambda t: pulse(t, 0.9, 1.1)}
    runs(tmp_path, **{first: high, second: low})
    got = figures(lv_post.post(tmp_path))
    assert got["lv_max_v"] == pytest.approx(1.35, abs=1e-4)
    assert got[f"lv_{first}_max_v"] == pytest.approx(1.35, abs=1e-4)
    assert got[f"lv_{second}_max_v"] == pytest.approx(1.1, abs=1e-4)


@pytest.mark.parametrize("high, low", [("lop", "e2"), ("e2", "lop")])
def test_worst_device_in_both_orders(tmp_path, high, low):
    runs(tmp_path, on={high: lambda t: pulse(t, LEVELS[high], 1.32),
                       low: lambda t: pulse(t, LEVELS[low], 1.05, start=6e-9)})
    got = figures(lv_post.post(tmp_path))
    assert got["lv_max_v"] == pytest.approx(1.32, abs=1e-4)


# ---------------------------------------------------------------- device list

def lv_devices_in_schematics():
    """Every sg13_lv instance in cells/*.sch, as cell.name."""
    found = set()
    instance = re.compile(r"^C \{sg13g2_pr/sg13_lv_[np]mos\.sym\}[^{]*\{name=(\S+)", re.M)
    for schematic in sorted((ROOT / "cells").glob("*.sch")):
        for name in instance.findall(schematic.read_text()):
            found.add(f"{schematic.stem}.{name}")
    return found


def test_every_lv_device_of_the_schematics_is_read():
    assert lv_devices_in_schematics() == set(lv_post.DEVICES)


def test_every_terminal_has_a_column():
    for terminals in lv_post.DEVICES.values():
        for name in terminals:
            assert name == "gnd" or name in lv_post.NODES


# ---------------------------------------------------------------- error exits

def test_missing_column_fails(tmp_path):
    time = grid()
    write(tmp_path / lv_post.RUNS["on"], time)
    write(tmp_path / lv_post.RUNS["off"], time, drop=("ncopy",))
    with pytest.raises(PostError, match="no column"):
        lv_post.post(tmp_path)


run_post = partial(run_module, "tripler.lv_post")


@pytest.mark.parametrize("case", ["wake_lv_garbled", "wake_lv_short", "wake_lv_no_ncopy"])
def test_bad_files_exit_1_with_no_figure(tmp_path, case):
    runs(tmp_path)
    (tmp_path / lv_post.RUNS["on"]).write_text((CASES / f"{case}.dat").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("lv_post:")


def test_missing_run_exits_1(tmp_path):
    runs(tmp_path)
    (tmp_path / lv_post.RUNS["off"]).unlink()
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_good_runs_end_to_end(tmp_path):
    runs(tmp_path, off={"ncopy": lambda t: pulse(t, 0.9, 1.47)})
    result = run_post(tmp_path)
    assert result.returncode == 0
    got = figures(result.stdout.splitlines())
    assert got["lv_max_v"] == pytest.approx(1.47, abs=1e-4)
    assert len(got) == 3 + 4 * len(lv_post.DEVICES)
