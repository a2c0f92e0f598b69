# ----------------------------------------------------------------------------
# model.py
# Tripler model of harmonic levels, gain and noise
# ----------------------------------------------------------------------------
#
# At each input frequency f the output tone at k f is the product of the
# blocks' transfers, each taken from a block simulation at the run's corner:
#
#   V_lo       = a_in V_s                                input buffer
#   I_p        = g_dbl V_lo^2                            doubler, 2f into the primary
#   I_e        = t_x I_p                                 transformer, into the quad's emitters
#   I_d(k)     = c_k I_e,   I_c(k) = m_k I_e             quad, differential and common-mode
#   V_q(k)     = Z_d(k) I_d(k) + Z_c(k) I_c(k)           quad load with its trap
#   V_o(k)     = a_out(k) V_q(k)                         output buffer into 100 ohm
#   P(k)       = |V_o(k)|^2 / (2 R_load)
#
# CG is P(3) over the available input power, HRR1 and HRR2 are P(3) over
# P(1) and P(2), and flatness is the spread of CG over the band.

import csv
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tripler import blocks
from tripler.chain_post import EARLY_S, PostError, measure, read_chain

LOAD_OHM   = 100.0
ORDERS     = (1, 2, 3, 4, 5)
BAND       = (8.5e9, 9.5e9)
CHAIN_FINS = (8.5e9, 9.0e9, 9.5e9)
FLAT_MIN   = 5
SAME_HZ    = 1e3
CHAIN_DECK = Path("benches/chain.sp")
CSV_NAME   = "model.csv"
SUPPLY_NAME = "supply.csv"
JOBS       = 4              # ngspice runs side by side, one thread each


class ModelError(Exception):
    pass


# ---------------------------------------------------------------- block transfers

@dataclass
class Transfers:
    """The blocks' transfers at one input frequency, as phasors."""
    source:  complex                 # V_s, open-circuit differential source
    a_in:    complex                 # V_lo / V_s
    g_dbl:   complex                 # I_p(2f) / V_lo^2
    t_x:     complex                 # I_e(2f) / I_p(2f)
    c:       dict                    # I_d(kf) / I_e(2f)
    m:       dict                    # I_c(kf) / I_e(2f)
    z_d:     dict                    # V_q(kf) / I_d(kf)
    z_c:     dict                    # V_q(kf) / I_c(kf)
    a_out:   dict                    # V_o(kf) / V_q(kf)


def tones(t):
    """Output phasor at each harmonic."""
    v_lo = t.a_in * t.source
    i_p = t.g_dbl * v_lo ** 2
    i_e = t.t_x * i_p
    out = {}
    for k in ORDERS:
        v_q = t.z_d[k] * t.c[k] * i_e + t.z_c[k] * t.m[k] * i_e
        out[k] = t.a_out[k] * v_q
    return out


def power_w(phasor):
    return abs(phasor) ** 2 / (2 * LOAD_OHM)


def db(ratio, name):
    if not (ratio > 0 and math.isfinite(ratio)):
        raise ModelError(f"{name}: no finite positive ratio under the logarithm")
    return 10 * math.log10(ratio)


def figures(out, available_w):
    """CG, HRR1 and HRR2 of one set of output tones."""
    p = {k: power_w(out[k]) for k in ORDERS}
    return {
        "cg_db":    db(p[3] / available_w, "cg_db"),
        "hrr1_dbc": db(p[3] / p[1], "hrr1_dbc"),
        "hrr2_dbc": db(p[3] / p[2], "hrr2_dbc"),
    }


# ---------------------------------------------------------------- band figures

def flatness(cg_by_freq, band=BAND, least=FLAT_MIN):
    """Largest less smallest CG over the band's points."""
    inside = [cg for freq, cg in cg_by_freq.items() if band[0] - SAME_HZ <= freq <= band[1] + SAME_HZ]
    if len(inside) < least:
        raise ModelError(f"flatness needs {least} points in the band, got {len(inside)}")
    if not all(math.isfinite(cg) for cg in inside):
        raise ModelError("flatness: a CG in the band is not a number")
    return max(inside) - min(inside)


def cg_error(model_cg, chain_cg):
    """Largest absolute CG difference, model against transistors, at the chain's frequencies."""
    if not chain_cg:
        raise ModelError("cg_error: no chain run to compare with")
    errors = []
    for freq, chain in chain_cg.items():
        match = [cg for f, cg in model_cg.items() if abs(f - freq) <= SAME_HZ]
        if not match:
            raise ModelError(f"cg_error: the model has no point at {freq:.6g} Hz")
        if not (math.isfinite(chain) and math.isfinite(match[0])):
            raise ModelError(f"cg_error: a CG at {freq:.6g} Hz is not a number")
        errors.append(abs(match[0] - chain))
    return max(errors)


# ---------------------------------------------------------------- from the block runs

def differential(a, b):
    return (a - b) / 2


def common(a, b):
    return (a + b) / 2


def transfers(front, small, quad, outbuf, fin):
    """Each block's transfer from its own simulation at one input frequency."""
    try:
        v_s = phasor(front, "source", 1)
        v_lo = phasor(front, "lo", 1)
        i_p = phasor(front, "primary", 2)
        i_e = differential(phasor(quad, "second1", 2), phasor(quad, "second2", 2))

        c, m, z_d, z_c, a_out = {}, {}, {}, {}, {}
        for k in ORDERS:
            i_d = differential(phasor(quad, "sink_p", k), phasor(quad, "sink_n", k))
            i_c = common(phasor(quad, "sink_p", k), phasor(quad, "sink_n", k))
            load_p = blocks.at(small, "load_p", k * fin)
            load_n = blocks.at(small, "load_n", k * fin)
            c[k] = i_d / i_e
            m[k] = i_c / i_e
            z_d[k] = load_p - load_n
            z_c[k] = load_p + load_n
            a_out[k] = phasor(outbuf, "out", k) / phasor(outbuf, "quad_out", k)
        result = Transfers(source=v_s, a_in=v_lo / v_s, g_dbl=i_p / v_lo ** 2, t_x=i_e / i_p,
                           c=c, m=m, z_d=z_d, z_c=z_c, a_out=a_out)
    except ZeroDivisionError:
        raise ModelError(f"a block gave a zero phasor at {fin:.6g} Hz") from None
    except KeyError as error:
        raise ModelError(f"the small-signal run has no {error} at {fin:.6g} Hz") from None

    for name in ("a_in", "g_dbl", "t_x"):
        if not np.isfinite(getattr(result, name)):
            raise ModelError(f"{name} is not a number at {fin:.6g} Hz")
    return result


def phasor(run, name, order):
    """One harmonic of one probe of a block run, checked."""
    try:
        value = complex(run[name][order])
    except (KeyError, TypeError):
        raise ModelError(f"block run has no {name} at harmonic {order}") from None
    if not np.isfinite(value):
        raise ModelError(f"{name} at harmonic {order} is not a number")
    return value


def simulate(runner, fin, small):
    """The three large-signal block runs at one input frequency, in chain order."""
    front = blocks.front(runner, fin)
    quad = blocks.quad(runner, fin, front["primary"], small["levels"])
    outbuf = blocks.outbuf(runner, fin, quad["sink_p"], quad["sink_n"])
    return transfers(front, small, quad, outbuf, fin), front["mean"]


# ---------------------------------------------------------------- noise

def noise_terms(t, small, fin, densities):
    """Output noise densities near 3f (V^2/Hz), each referred from its block.

    Each density is taken at the operating point and referred to the output
    through the model's gains: the output section through the buffer's
    large-signal gain over its small-signal one, the doubler's noise current
    near 2f through the transformer, quad, load and buffer, and the noise at
    the doubler's input near f through the doubler's incremental gain.
    """
    v_lo = t.a_in * t.source
    buffer_ss = (blocks.at(small, "out_p", 3 * fin) - blocks.at(small, "out_n", 3 * fin)) / t.z_d[3]
    to_output = t.a_out[3] * t.z_d[3] * t.c[3] * t.t_x
    return {
        "output":  abs(t.a_out[3] / buffer_ss) ** 2 * densities["output"],
        "primary": abs(to_output) ** 2 * densities["primary"],
        "lo":      abs(to_output * 2 * t.g_dbl * v_lo) ** 2 * densities["lo"],
    }


def dbc_hz(density, carrier):
    """A noise density at the load over the carrier's power, per hertz."""
    return db(density / (abs(carrier) ** 2 / 2), "noise_dbc_hz")


def rppd_share(contributions, total):
    """Share of the output noise power made by rppd resistors (nr1 devices)."""
    if not total > 0:
        raise ModelError("noise: the output run gives no noise")
    rppd = sum(value for name, value in contributions.items() if re.fullmatch(r"n\..*\.nr1", name))
    if not rppd > 0:
        raise ModelError("noise: the rppd resistors make no noise in .noise")
    return rppd / total


# ---------------------------------------------------------------- chain on transistors

def chain_deck(fin, drive, passives, root="."):
    """benches/chain.sp at one frequency, with the model's source and passives."""
    text = (Path(root) / CHAIN_DECK).read_text()
    lines, replaced = [], 0
    for line in text.splitlines():
        words = line.split()
        if words[:1] in (["vinp"], ["vinn"], ["rinp"], ["rinn"]):
            replaced += 1
            continue
        if line.startswith(".include spice/passives.sp"):
            line = f".include {passives}"
        elif line.startswith(".include "):
            line = f".include {Path(root).resolve() / line.split()[1]}"
        lines.append(line)
    if replaced != 4:
        raise ModelError(f"{CHAIN_DECK}: expected the four source lines, found {replaced}")
    position = next(i for i, line in enumerate(lines) if line.startswith("xdut"))
    lines[position:position] = drive.source_lines(fin)
    return lines


def run_chain(runner, fin):
    folder = runner.folder / f"chain_{fin / 1e9:.3f}"
    folder.mkdir(exist_ok=True)
    lines = chain_deck(fin, runner.drive, runner.passives, runner.root)
    lines[1:1] = [f".include {runner.header}", f".include {runner.netlist}", f".param fin={fin:.6g}"]
    blocks.run_deck(folder, "chain", "\n".join(lines) + "\n")
    try:
        figures = measure(read_chain(folder / "chain.dat"), EARLY_S)
    except PostError as error:
        raise ModelError(f"chain at {fin:.6g} Hz: {error}") from None
    figures["cg_db"] -= runner.drive.drive_dbm
    return figures


# ---------------------------------------------------------------- run

def parameter(name, default):
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "")
    if text == "":
        return default
    try:
        return float(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_{name.upper()}={text!r} is not a number") from None


def required(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def frequencies(low, high, points):
    if points < 1 or points != int(points) or low > high or (points == 1 and low != high):
        raise ModelError(f"no frequency grid from {low:.6g} to {high:.6g} Hz in {points:g} points")
    return [float(f) for f in np.linspace(low, high, int(points))]


def write_supply(path, means, vdd, fin):
    """Mean current that each block draws from vcc under drive, and the whole supply's."""
    rows = [(block, means[f"supply_{block}"]) for block in blocks.BLOCKS]
    rows.append(("total", means["supply"]))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "fin_hz", "current_ma", "power_mw"])
        for block, current in rows:
            writer.writerow([block, f"{fin:.6g}", f"{1e3 * current:.3f}", f"{1e3 * current * vdd:.3f}"])


def label(fin):
    """8.75 GHz as 8g75, for figure names."""
    return f"{fin / 1e9:.2f}".replace(".", "g")


def run(folder, header, netlist, corner, vdd, drive, grid, root=".", jobs=JOBS):
    """Model and chain figures of one run, and the rows of its CSV file."""
    folder = Path(folder)
    runner = blocks.Runner(folder, header, netlist, drive, root)
    small = blocks.passives(runner, max(grid))
    centre = min(grid, key=lambda f: abs(f - sum(BAND) / 2))
    chain_fins = [fin for fin in CHAIN_FINS if any(abs(fin - f) <= SAME_HZ for f in grid)]

    # The block runs of each frequency, the noise run and the chain runs
    # need nothing of each other, so they run side by side in own folders.
    with ThreadPoolExecutor(jobs) as pool:
        block_jobs = {fin: pool.submit(simulate, runner.beside(f"fin_{label(fin)}"), fin, small)
                      for fin in grid}
        noise_job = pool.submit(blocks.noise, runner, centre)
        chain_jobs = {fin: pool.submit(run_chain, runner, fin) for fin in chain_fins}
        runs = {fin: job.result() for fin, job in block_jobs.items()}
        densities, contributions = noise_job.result()
        chain = {fin: job.result() for fin, job in chain_jobs.items()}

    model = {fin: t for fin, (t, _) in runs.items()}
    results = {fin: figures(tones(t), drive.available_w) for fin, t in model.items()}
    write_supply(folder / SUPPLY_NAME, runs[centre][1], vdd, centre)

    cg = {fin: r["cg_db"] for fin, r in results.items()}
    lines = [f"cg_db_{label(fin)} = {value:.3f}" for fin, value in cg.items()]
    lines += [f"chain_cg_db_{label(fin)} = {c['cg_db']:.3f}" for fin, c in chain.items()]
    in_band = [fin for fin in grid if BAND[0] - SAME_HZ <= fin <= BAND[1] + SAME_HZ]
    if len(in_band) >= FLAT_MIN:
        lines.append(f"flatness_db = {flatness(cg):.3f}")
    if in_band:
        lines.append(f"hrr1_dbc = {min(results[f]['hrr1_dbc'] for f in in_band):.3f}")
        lines.append(f"hrr2_dbc = {min(results[f]['hrr2_dbc'] for f in in_band):.3f}")
    if chain:
        lines.append(f"cg_error_db = {cg_error(cg, {f: c['cg_db'] for f, c in chain.items()}):.3f}")
    terms = noise_terms(model[centre], small, centre, densities)
    carrier = tones(model[centre])[3]
    lines.append(f"noise_dbc_hz = {dbc_hz(sum(terms.values()), carrier):.2f}")
    lines += [f"noise_{name}_dbc_hz = {dbc_hz(value, carrier):.2f}" for name, value in terms.items()]
    lines.append(f"rppd_noise_pct = {100 * rppd_share(contributions, densities['output']):.3f}")

    rows = []
    settings = [corner, drive.drive_dbm, drive.sec_l_pct, drive.sec_k_pct, drive.in_db, drive.in_deg]
    for fin, r in results.items():
        rows.append(settings + ["model", fin, r["cg_db"], r["hrr1_dbc"], r["hrr2_dbc"]])
    for fin, c in chain.items():
        rows.append(settings + ["chain", fin, c["cg_db"], c["hrr1_dbc"], c["hrr2_dbc"]])
    return lines, rows


def main():
    try:
        folder = Path(required("SIGNOFF_DIR"))
        drive = blocks.Drive(drive_dbm=parameter("drive_dbm", 0.0),
                             in_db=parameter("in_db", 0.0), in_deg=parameter("in_deg", 0.0),
                             sec_l_pct=parameter("sec_l_pct", 0.0), sec_k_pct=parameter("sec_k_pct", 0.0))
        grid = frequencies(parameter("fmin", BAND[0]), parameter("fmax", BAND[1]),
                           parameter("points", FLAT_MIN))
        lines, rows = run(folder, required("SIGNOFF_HEADER"), required("SIGNOFF_NETLIST"),
                          required("SIGNOFF_CORNER"), float(required("SIGNOFF_VDD")), drive, grid)
    except (ModelError, blocks.BlockError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    with open(folder / CSV_NAME, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "drive_dbm", "sec_l_pct", "sec_k_pct", "in_db", "in_deg",
                         "source", "fin_hz", "cg_db", "hrr1_dbc", "hrr2_dbc"])
        for row in rows:
            writer.writerow([f"{v:.6g}" if isinstance(v, float) else v for v in row])
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
