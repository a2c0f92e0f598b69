# ----------------------------------------------------------------------------
# test_model.py
# Tests of the tripler model's arithmetic
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from tripler import blocks, model

ROOT = Path(__file__).resolve().parent.parent
FIN  = 9e9


# ---------------------------------------------------------------- known chain

def known_chain():
    """A chain whose 3f output is worked by hand below."""
    ones = {k: 0j for k in model.ORDERS}
    transfers = model.Transfers(
        source=1.0, a_in=0.5, g_dbl=0.02, t_x=0.5,
        c=dict(ones), m=dict(ones), z_d=dict(ones), z_c=dict(ones), a_out=dict(ones))
    for k in model.ORDERS:
        transfers.c[k] = 0.1
        transfers.z_d[k] = 10.0
        transfers.a_out[k] = 1.0
    transfers.c[3], transfers.z_d[3], transfers.a_out[3] = 0.6, 100.0, 2.0
    return transfers


def test_known_chain_gain():
    # V_lo 0.5 V, I_p 5 mA, I_e 2.5 mA, I_d 1.5 mA, V_q 0.15 V, V_o 0.3 V,
    # so P(3) is 0.45 mW and CG -3.468 dB for 1 mW available.
    out = model.tones(known_chain())
    assert abs(out[3]) == pytest.approx(0.3, rel=1e-9)
    assert model.figures(out, 1e-3)["cg_db"] == pytest.approx(-3.468, abs=0.005)


def test_common_mode_adds_with_its_sign():
    # I_e is 2.5 mA. V_q(2) is (10 * 0.1 + 50 * 0.1) I_e = 15 mV, against
    # 5 mV for a swapped sign, so HRR2 is 20 log(0.3 / 0.015) = 26.02 dB.
    transfers = known_chain()
    transfers.m[2], transfers.z_c[2] = 0.1, 50.0
    out = model.tones(transfers)
    assert abs(out[2]) == pytest.approx(0.015, rel=1e-9)
    assert model.figures(out, 1e-3)["hrr2_dbc"] == pytest.approx(26.02, abs=0.01)


def test_drive_enters_squared():
    # The doubler squares V_lo, so 6 dB more source gives 12 dB more 3f.
    low, high = known_chain(), known_chain()
    high.source = 2.0
    ratio = abs(model.tones(high)[3]) / abs(model.tones(low)[3])
    assert ratio == pytest.approx(4.0, rel=1e-9)


# ---------------------------------------------------------------- transfers from block runs

def block_runs():
    """Phasor sets as the block runs return them, with known ratios."""
    harmonics = lambda values: {k: complex(values.get(k, 1e-6)) for k in model.ORDERS}
    front = {"source": harmonics({1: 0.8944}), "lo": harmonics({1: 0.4j}),
             "primary": harmonics({2: -6e-3, 4: 3e-4})}
    quad = {"second1": harmonics({2: 3e-3}), "second2": harmonics({2: -3e-3}),
            "sink_p": harmonics({1: 1e-3, 3: 2e-3}), "sink_n": harmonics({1: -1e-3, 3: -2e-3})}
    outbuf = {"quad_out": harmonics({1: 0.01, 3: 0.5}), "out": harmonics({1: 0.005, 3: 0.4})}
    grid = np.array([5e9, 50e9])
    small = {"frequency": grid, "load_p": np.array([50 + 0j, 50 + 0j]),
             "load_n": np.array([-50 + 0j, -50 + 0j])}
    return front, small, quad, outbuf


def test_transfers_ratios():
    front, small, quad, outbuf = block_runs()
    transfers = model.transfers(front, small, quad, outbuf, FIN)
    assert transfers.a_in == pytest.approx(0.4j / 0.8944)
    assert transfers.g_dbl == pytest.approx(-6e-3 / (0.4j) ** 2)
    assert transfers.t_x == pytest.approx(3e-3 / -6e-3)
    assert transfers.c[3] == pytest.approx(2e-3 / 3e-3)
    assert transfers.z_d[3] == pytest.approx(100)
    assert transfers.a_out[3] == pytest.approx(0.8)


def test_transfers_rebuild_the_quad_current():
    # The product up to the quad gives back the quad run's own current.
    front, small, quad, outbuf = block_runs()
    transfers = model.transfers(front, small, quad, outbuf, FIN)
    v_lo = transfers.a_in * transfers.source
    i_e = transfers.t_x * transfers.g_dbl * v_lo ** 2
    assert transfers.c[3] * i_e == pytest.approx(2e-3)


@pytest.mark.parametrize("run, key", [(0, "primary"), (2, "sink_p"), (3, "out")])
def test_missing_block_result_fails(run, key):
    runs = list(block_runs())
    del runs[run][key]
    with pytest.raises(model.ModelError):
        model.transfers(*runs, FIN)


def test_garbled_block_result_fails():
    front, small, quad, outbuf = block_runs()
    quad["second1"][2] = complex(math.nan, 0)
    with pytest.raises(model.ModelError):
        model.transfers(front, small, quad, outbuf, FIN)


def test_zero_block_result_fails():
    front, small, quad, outbuf = block_runs()
    front["lo"][1] = 0j
    with pytest.raises(model.ModelError):
        model.transfers(front, small, quad, outbuf, FIN)


# ---------------------------------------------------------------- flatness

BAND_POINTS = [8.5e9, 8.75e9, 9.0e9, 9.25e9, 9.5e9]


@pytest.mark.parametrize("values", [[-1.0, -3.0, 0.5, -2.0, -1.5], [-1.5, -2.0, 0.5, -3.0, -1.0],
                                    [0.5, -1.0, -2.0, -1.5, -3.0], [-3.0, -1.5, -2.0, -1.0, 0.5]])
def test_flatness_picks_both_extremes(values):
    assert model.flatness(dict(zip(BAND_POINTS, values))) == pytest.approx(3.5)


def test_flatness_ignores_points_outside_the_band():
    cg = dict(zip(BAND_POINTS, [-1.0, -1.2, -1.1, -1.3, -1.4]))
    cg[8.0e9] = -9.0
    assert model.flatness(cg) == pytest.approx(0.4)


def test_flatness_needs_five_points():
    with pytest.raises(model.ModelError):
        model.flatness(dict(zip(BAND_POINTS[:4], [-1.0, -2.0, -1.5, -1.0])))


def test_flatness_rejects_nan():
    with pytest.raises(model.ModelError):
        model.flatness(dict(zip(BAND_POINTS, [-1.0, math.nan, -1.5, -1.0, -2.0])))


def test_noise_over_carrier():
    # 1e-16 V^2/Hz against a 1 V peak carrier (0.5 V^2) is -156.99 dBc/Hz.
    assert model.dbc_hz(1e-16, 1.0) == pytest.approx(-156.99, abs=0.01)
    assert model.dbc_hz(1e-16, 2.0) == pytest.approx(-163.01, abs=0.01)


# ---------------------------------------------------------------- agreement

CHAIN = {8.5e9: -1.2, 9.0e9: 0.6, 9.5e9: 0.3}


@pytest.mark.parametrize("offset", [1.2, -1.2])
def test_cg_error_same_above_and_below(offset):
    model_cg = {freq: cg + offset for freq, cg in CHAIN.items()}
    model_cg[8.75e9] = 5.0
    assert model.cg_error(model_cg, CHAIN) == pytest.approx(1.2)


def test_cg_error_picks_the_largest_of_both_signs():
    model_cg = {8.5e9: -1.0, 9.0e9: -0.4, 9.5e9: 0.1}
    assert model.cg_error(model_cg, CHAIN) == pytest.approx(1.0)
    assert model.cg_error(CHAIN, model_cg) == pytest.approx(1.0)


def test_cg_error_without_model_point_fails():
    with pytest.raises(model.ModelError):
        model.cg_error({8.5e9: -1.0, 9.0e9: 0.5}, CHAIN)


def test_cg_error_without_chain_fails():
    with pytest.raises(model.ModelError):
        model.cg_error({8.5e9: -1.0}, {})


# ---------------------------------------------------------------- netlist pieces

def test_chain_deck_takes_the_model_source():
    drive = blocks.Drive(drive_dbm=6.0)
    lines = model.chain_deck(FIN, drive, "/tmp/passives.sp", ROOT)
    sources = [line for line in lines if line.split()[:1] in (["vinp"], ["vinn"])]
    assert len(sources) == 2
    assert "0.89" in sources[0]
    assert ".include /tmp/passives.sp" in lines


def test_chain_deck_without_a_source_line_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    text = (ROOT / model.CHAIN_DECK).read_text()
    kept = [line for line in text.splitlines() if not line.startswith("rinn")]
    (tmp_path / model.CHAIN_DECK).write_text("\n".join(kept))
    with pytest.raises(model.ModelError):
        model.chain_deck(FIN, blocks.Drive(), "/tmp/passives.sp", tmp_path)


def test_source_amplitude_and_imbalance():
    drive = blocks.Drive(drive_dbm=0.0, in_db=1.0, in_deg=10.0)
    plus, minus = drive.source_lines(FIN)[:2]
    plus_words = plus.rstrip(")").split()
    minus_words = minus.rstrip(")").split()
    assert float(plus_words[4]) == pytest.approx(0.4472)
    assert float(minus_words[4]) == pytest.approx(0.4472 * 10 ** (1 / 20), rel=1e-5)
    assert float(minus_words[-1]) == pytest.approx(190)


def test_secondary_imbalance_moves_one_half():
    text = blocks.passives_text(blocks.Drive(sec_l_pct=5.0, sec_k_pct=-5.0), ROOT)
    assert "Ls1   s1  sm1  {(ls/3)*1.05}" in text
    assert "Ls2   ct  sm2  {ls/3}" in text
    assert "Kps1  Lp  Ls1  0.57589" in text
    assert "Kps2  Lp  Ls2  0.6062" in text


def test_secondary_imbalance_without_its_line_fails(tmp_path):
    (tmp_path / "spice").mkdir()
    text = (ROOT / blocks.PASSIVES).read_text().replace("Kps1", "Kpx1")
    (tmp_path / blocks.PASSIVES).write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.passives_text(blocks.Drive(sec_k_pct=5.0), tmp_path)


def test_noise_print_garbled_fails(tmp_path):
    path = tmp_path / "noise_output.txt"
    path.write_text("onoise_spectrum = 8.4e-09\nonoise_n.xout.xrd.nr1 = 1.0e-0x9\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_prints(path)


def test_noise_print_missing_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_prints(tmp_path / "noise_output.txt")


def test_rppd_share_counts_only_rppd():
    share = model.rppd_share({"n.xout.xrd.nr1": 1.0, "n.xout.xmt1.nsg13_lv_nmos": 3.0,
                              "n.xout.xrd.nr1_body": 0.5, "n.xquad.x8.nr1": 0.25}, 5.0)
    assert share == pytest.approx(0.25)


def test_silent_rppd_fails():
    with pytest.raises(model.ModelError):
        model.rppd_share({"n.xout.xrd.nr1": 0.0, "q.xquad.xq1.qnpn13g2": 1e-18}, 1e-18)


# ---------------------------------------------------------------- block decks

def test_deck_with_bias_block_carries_on_state_guess():
    body = [["xbias", "ibuf", "idbl", "iquad", "iout", "vcc", "0", "en", "on", "bias"]]
    text = blocks.deck("t", "h", "n", "p", body, [], ["op"])
    assert text.count(blocks.ON_GUESS) == 1
    assert text.index(blocks.ON_GUESS) < text.index(".control")


def test_deck_without_bias_block_has_no_guess():
    body = [["xout", "qp", "qn", "outp", "outn", "vfo", "iout", "vcc", "0", "on", "outbuf"]]
    assert ".nodeset" not in blocks.deck("t", "h", "n", "p", body, [], ["op"])


# ---------------------------------------------------------------- runs side by side

def test_runner_beside_writes_in_its_own_folder(tmp_path):
    runner = blocks.Runner(tmp_path, "h.spice", "n.spice", blocks.Drive(), ROOT)
    other = runner.beside("fin_9g00")
    assert other.folder == tmp_path.resolve() / "fin_9g00"
    assert other.folder.is_dir()
    assert other.passives == runner.passives and runner.passives.is_file()
    assert runner.folder == tmp_path.resolve()
