# ----------------------------------------------------------------------------
# test_results.py
# README result tables from sign-off runs
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/results/demo.toml"

sys.path.insert(0, str(ROOT))

from tripler import results
from tripler.results import ResultError

HEADER = "row,where,value,unit,netlist\n"
STATUS = {"cg": "pass", "power": "fail", "flatness": "pass"}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def run(tmp_path, lines, status=STATUS):
    """Exit status and printed table of one run folder."""
    folder = tmp_path / "demo"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    items = [{"name": name, "status": state, "text": ""} for name, state in status.items()]
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    return results.main(["--signoff", str(tmp_path), CONFIG])


def row_of(text, name):
    for line in text.splitlines():
        if line.startswith(f"| {name} |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row {name}")


# ---------------------------------------------------------------- worst values

@pytest.mark.parametrize("order", [(-1.5, 2.0), (2.0, -1.5)])
def test_lower_bound_takes_smallest(tmp_path, capsys, order):
    lines = [f"cg,tt fin={fin},{value},dB,layout" for fin, value in zip((8.5e9, 9.5e9), order)]
    lines += ["cg,slow_cold fin=9e9,-3.25,dB,layout"]
    assert run(tmp_path, lines) == 0
    assert row_of(capsys.readouterr().out, "cg") == [
        "cg", "at least -6", "dB", "-1.5", "-3.25", "extracted", "pass"]


@pytest.mark.parametrize("order", [(47.5, 49.0), (49.0, 47.5)])
def test_upper_bound_takes_largest_over_samples(tmp_path, capsys, order):
    lines = [f"power,tt_sample_{index} fin=9e9,{value},mW,schematic"
             for index, value in enumerate(order, start=1)]
    assert run(tmp_path, lines) == 0
    assert row_of(capsys.readouterr().out, "power") == [
        "power", "at most 50", "mW", "49", "", "schematic", "fail"]


def test_model_rows_say_model(tmp_path, capsys):
    assert run(tmp_path, ["flatness,tt,1.88,dB,layout", "flatness,slow_cold,3.12,dB,layout"]) == 0
    assert row_of(capsys.readouterr().out, "flatness")[3:6] == ["1.88", "3.12", "model"]


def test_row_without_values_reads_not_run(tmp_path, capsys):
    assert run(tmp_path, ["cg,tt,1,dB,layout"]) == 0
    assert row_of(capsys.readouterr().out, "power")[3:5] == ["not run", "not run"]


# ---------------------------------------------------------------- broken input

@pytest.mark.parametrize("line", [
    "cg,tt,abc,dB,layout",
    "cg,tt,nan,dB,layout",
    "cg,tt,1.0,dB",
    "cg,hot_corner,1.0,dB,layout",
    "unknown,tt,1.0,dB,layout",
])
def test_garbled_values_fail(tmp_path, line):
    assert run(tmp_path, [line]) == 1


def test_missing_run_fails(tmp_path, capsys):
    assert results.main(["--signoff", str(tmp_path), CONFIG]) == 1
    assert "no such file" in capsys.readouterr().err


def test_report_without_spec_fails(tmp_path):
    run(tmp_path, ["cg,tt,1,dB,layout"])
    (tmp_path / "demo" / "report.json").write_text(json.dumps({"checks": {}}))
    assert results.main(["--signoff", str(tmp_path), CONFIG]) == 1


def test_empty_values_fail(tmp_path):
    assert run(tmp_path, []) == 1
