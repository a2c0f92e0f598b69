# ----------------------------------------------------------------------------
# test_typical.py
# Tests of the typical chain run's verdict
# ----------------------------------------------------------------------------

from pathlib import Path

from tripler import typical

CASES   = Path(__file__).resolve().parent / "cases"
MISSED  = (CASES / "typical_missed_pending.txt").read_text()
BROKEN  = (CASES / "typical_failed_run.txt").read_text()
PENDING = {"tripler:spec:vbc_max": "out of reach, forward B-C bias",
           "crossings:spec:cg_margin": "another configuration"}


def test_missed_pending_row_is_named_and_passes():
    lines, code = typical.judge(MISSED, 1, PENDING)
    assert code == 0
    assert lines == ["row vbc_max missed, pending: out of reach, forward B-C bias"]


def test_missed_row_without_pending_entry_fails():
    lines, code = typical.judge(MISSED, 1, {"crossings:spec:vbc_max": "other configuration"})
    assert code == 1
    assert lines == ["row vbc_max missed, not on signoff/pending"]


def test_wildcard_pending_key_covers_the_row():
    lines, code = typical.judge(MISSED, 1, {"trip*:spec:vbc_*": "any"})
    assert code == 0 and lines == ["row vbc_max missed, pending: any"]


def test_key_without_item_covers_every_row_of_the_check():
    assert typical.judge(MISSED, 1, {"tripler:spec": "every row"}) == (
        ["row vbc_max missed, pending: every row"], 0)
    assert typical.judge(MISSED, 1, {"tripler:faults": "other check"})[1] == 1


def test_only_star_is_special_in_a_key():
    assert typical.judge(MISSED, 1, {"tripler:spec:vbc_ma?": "not a wildcard"})[1] == 1


def test_failed_run_fails_even_with_its_row_pending():
    lines, code = typical.judge(BROKEN, 1, PENDING)
    assert code == 1
    assert lines[0].startswith("failed run: chain tt fin=9000000000.0 temp=85: ngspice stopped")
    assert "row vbc_max not measured" in lines


def test_cut_output_fails():
    head = "\n".join(MISSED.splitlines()[:3]) + "\n"
    lines, code = typical.judge(head, 1, PENDING)
    assert code == 1
    assert "failed run: signoff printed no closing line" in lines
    assert "failed run: signoff printed no row" in lines


def test_empty_output_fails():
    assert typical.judge("", 2, PENDING)[1] == 1


def test_nonzero_exit_without_a_miss_fails():
    met = "\n".join(line for line in MISSED.splitlines() if not line.startswith("row vbc_max")) + "\n"
    assert typical.judge(met, 0, PENDING) == ([], 0)
    lines, code = typical.judge(met, 1, PENDING)
    assert code == 1 and lines == ["failed run: signoff exited with 1 and no row missed"]


def test_pending_file_comments_and_reasons():
    entries = typical.read_pending("# header\n\ntripler:spec:a   first reason\nqpath   not built yet\n")
    assert entries == {"tripler:spec:a": "first reason", "qpath": "not built yet"}
