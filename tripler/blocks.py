# ----------------------------------------------------------------------------
# blocks.py
# Block simulations that the tripler model is built from
# ----------------------------------------------------------------------------

import copy
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from tripler import spectrum
from tripler.chain_post import PostError, read_table

TOP       = Path("spice/tripler.sp")
PASSIVES  = Path("spice/passives.sp")
SOURCE_V  = 0.4472          # peak open-circuit volts per side at 0 dBm
SOURCE_R  = 50.0
SETTLE_S  = 5e-9            # base coupling settles by 4 ns
PERIODS   = 9
STEP_S    = 0.5e-12
ORDERS    = (1, 2, 3, 4, 5)
AC_STEP   = 25e6
OPTIONS   = ".options method=gear reltol=1e-4"
ON_GUESS  = ".nodeset v(xbias.vb)=0.8 v(xbias.pcore)={vdd-0.7} v(xbias.pout)={vdd-0.7}"
BLOCKS    = {"bias": "xbias", "inbuf": "xin", "doubler": "xdbl", "quad": "xquad", "outbuf": "xout"}


class BlockError(Exception):
    pass


# ---------------------------------------------------------------- conditions

class Drive:
    """Input drive and the imbalances that the records sweep.

    in_db and in_deg put the gain and phase error on the inn side.
    sec_l_pct and sec_k_pct set the first secondary half's inductance and
    its coupling to the primary off by that many percent.
    """

    def __init__(self, drive_dbm=0.0, in_db=0.0, in_deg=0.0, sec_l_pct=0.0, sec_k_pct=0.0):
        self.drive_dbm = drive_dbm
        self.in_db = in_db
        self.in_deg = in_deg
        self.sec_l_pct = sec_l_pct
        self.sec_k_pct = sec_k_pct

    @property
    def amplitude(self):
        return SOURCE_V * 10 ** (self.drive_dbm / 20)

    @property
    def available_w(self):
        return 1e-3 * 10 ** (self.drive_dbm / 10)

    def source_lines(self, fin):
        """The two antiphase sources behind 50 ohm, with any imbalance on inn."""
        negative = self.amplitude * 10 ** (self.in_db / 20)
        return [
            f"vinp    sp   0     sin(0 {self.amplitude:.6g} {fin:.6g})",
            f"vinn    sn   0     sin(0 {negative:.6g} {fin:.6g} 0 0 {180 + self.in_deg:.6g})",
            f"rinp    sp   inp   {SOURCE_R:g}",
            f"rinn    sn   inn   {SOURCE_R:g}",
        ]


def idle_source_lines():
    """Both source sides at 0 V behind 50 ohm."""
    return ["vinp    sp   0     0", "vinn    sn   0     0",
            f"rinp    sp   inp   {SOURCE_R:g}", f"rinn    sn   inn   {SOURCE_R:g}"]


# ---------------------------------------------------------------- netlist pieces

def passives_text(drive, root="."):
    """spice/passives.sp, with the secondary imbalance written into xfmr.

    The first half's inductance and its loss move together, so that its Q
    stays, and its coupling to the primary moves on its own.
    """
    text = (Path(root) / PASSIVES).read_text()
    if drive.sec_l_pct == 0 and drive.sec_k_pct == 0:
        return text

    scale_l = 1 + drive.sec_l_pct / 100
    scale_k = 1 + drive.sec_k_pct / 100
    for element in ("Ls1", "Rs1"):
        text = one_edit(text, rf"(?m)^({element}\s+\S+\s+\S+\s+)\{{([^}}]*)\}}",
                        lambda found: f"{found[1]}{{({found[2]})*{scale_l:.6g}}}")
    return one_edit(text, r"(?m)^(Kps1\s+\S+\s+\S+\s+)(\S+)",
                    lambda found: f"{found[1]}{float(found[2]) * scale_k:.6g}")


def one_edit(text, pattern, replace):
    """Apply replace to the single match of pattern, which must exist."""
    found = list(re.finditer(pattern, text))
    if len(found) != 1:
        raise BlockError(f"{PASSIVES}: {len(found)} lines match {pattern!r}, expected one")
    return text[:found[0].start()] + replace(found[0]) + text[found[0].end():]


def top_body(root="."):
    """Instance lines of the tripler subcircuit, with gnd taken to node 0."""
    lines = (Path(root) / TOP).read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt tripler"))
        stop = next(i for i, line in enumerate(lines) if i > start and line.lower().startswith(".ends"))
    except StopIteration:
        raise BlockError(f"{TOP}: no .subckt tripler ... .ends") from None

    body = []
    for line in lines[start + 1:stop]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        body.append(["0" if word == "gnd" else word for word in words])
    return body


def rewire(body, instance, nodes):
    """Move an instance's pins from one net to another."""
    for words in body:
        if words[0] == instance:
            missing = set(nodes) - set(words[1:])
            if missing:
                raise BlockError(f"{TOP}: {instance} has no pin on {sorted(missing)}")
            words[1:] = [nodes.get(word, word) for word in words[1:]]
            return
    raise BlockError(f"{TOP}: no instance {instance}")


def drop(body, instance):
    """Take an instance out of the body."""
    kept = [words for words in body if words[0] != instance]
    if len(kept) != len(body) - 1:
        raise BlockError(f"{TOP}: no instance {instance}")
    body[:] = kept


def sine_line(name, plus, minus, phasor, freq):
    """A current or voltage source whose value is Re(phasor exp(j w t))."""
    phase = math.degrees(np.angle(phasor)) + 90
    return f"{name} {plus} {minus} sin(0 {abs(phasor):.6g} {freq:.6g} 0 0 {phase:.6g})"


def deck(title, header, netlist, passives, body, extra, control):
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f".include {passives}"]
    lines += [" ".join(words) for words in body]
    lines += ["vsup    vsup 0     {vdd}", "rsup    vsup vcc   0.1", "ven     en   vcc   0",
              "rload   outp outn  100"]
    # Without an on-state guess the operating point of a deck that holds the
    # bias block fails to converge since the timed doubler boost was added.
    if any(words[0] == BLOCKS["bias"] for words in body):
        lines.append(ON_GUESS)
    lines += extra + [OPTIONS, ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- running

def run_deck(folder, name, text):
    """Write NAME.sp in folder and run it, failing on any ngspice error."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                              stdout=out, stderr=subprocess.STDOUT)
    bad = [line for line in log.read_text(errors="replace").splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {done.returncode}"
        raise BlockError(f"{name}: ngspice failed ({reason}); see {log}")


class Runner:
    """Writes and runs the decks of one model run in one folder."""

    def __init__(self, folder, header, netlist, drive, root="."):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.drive = drive
        self.root = Path(root)
        self.passives = self.folder / "model_passives.sp"
        self.passives.write_text(passives_text(drive, root))

    def beside(self, name):
        """A runner in its own subfolder, sharing this one's netlists and passives.

        Runs started side by side each write their decks and data files in
        their own folder.
        """
        other = copy.copy(self)
        other.folder = self.folder / name
        other.folder.mkdir(exist_ok=True)
        return other

    def run(self, name, text, data):
        run_deck(self.folder, name, text)
        if data is None:
            return None
        try:
            return read_table(self.folder / data, ("time",) if data.endswith("tran.dat") else ("frequency",))
        except PostError as error:
            raise BlockError(f"{name}: {error}") from None

    def deck(self, title, body, extra, control):
        return deck(title, self.header, self.netlist, self.passives, body, extra, control)

    def transient(self, name, fin, body, extra, saves, lets, means=()):
        """Harmonic phasors of each let over the window, and the means of some."""
        stop = SETTLE_S + PERIODS / fin + 20e-12
        control = [f"save {' '.join(saves)}", f"tran {STEP_S:g} {stop:.6g} 0 {STEP_S:g}"]
        control += [f"let {key} = {value}" for key, value in lets.items()]
        control += ["set wr_singlescale", "set wr_vecnames",
                    f"wrdata {name}_tran.dat {' '.join(lets)}"]
        columns = self.run(name, self.deck(f"{name} at {fin:.6g} Hz", body, extra, control),
                           f"{name}_tran.dat")
        try:
            found = {key: spectrum.harmonics(columns["time"], columns[key], fin, SETTLE_S,
                                             ORDERS, PERIODS) for key in lets}
            found["mean"] = {key: spectrum.average(columns["time"], columns[key], SETTLE_S,
                                                   SETTLE_S + PERIODS / fin) for key in means}
            return found
        except ValueError as error:
            raise BlockError(f"{name}: {error}") from None


# ---------------------------------------------------------------- front: inbuf and doubler

def front(runner, fin):
    """Input buffer and doubler, loaded by the quad and the transformer.

    The output buffer idles with its coupling capacitors taken to vcc, off
    the quad, so this run holds the two front blocks and their loads only.
    """
    body = top_body(runner.root)
    rewire(body, "xout", {"qp": "vcc", "qn": "vcc"})
    rewire(body, "xxfmr", {"col": "p1"})
    extra = runner.drive.source_lines(fin) + ["vp      col  p1    0"]
    saves = ["v(lop)", "v(lon)", "i(vp)", "v(sp)", "v(sn)", "i(vsup)"]
    lets = {"lo": "v(lop) - v(lon)", "source": "v(sp) - v(sn)", "primary": "i(vp)"}

    # Each block's supply is read at its vcc pin, the quad's with its load
    # coils. ngspice ties every node named gnd to ground, so gnd pins can't.
    means = ["supply"]
    lets["supply"] = "-i(vsup)"
    for block, instance in BLOCKS.items():
        rewire(body, instance, {"vcc": f"vcc_{block}"})
        extra.append(f"vv_{block} vcc vcc_{block} 0")
        saves.append(f"i(vv_{block})")
        lets[f"supply_{block}"] = f"i(vv_{block})"
        means.append(f"supply_{block}")
    for coil in ("xlqp", "xlqn"):
        rewire(body, coil, {"vcc": "vcc_quad"})
    return runner.transient("front", fin, body, extra, saves, lets, means)


# ---------------------------------------------------------------- quad load, small signal

def passives(runner, fmax):
    """Small-signal transfers of the quad load at the operating point, input idle.

    A unit current sunk from each quad collector in turn gives the load's
    transimpedance with its trap, the quad's own capacitance and the output
    buffer's input, and the buffer's small-signal output with it.
    """
    body = top_body(runner.root)
    extra = [*idle_source_lines(),
             "iqp     qp   0     dc 0 ac 0",
             "iqn     qn   0     dc 0 ac 0"]
    points = int(math.ceil((5 * fmax - 5e9) / AC_STEP)) + 1
    stop = 5e9 + (points - 1) * AC_STEP
    sweep = f"ac lin {points} 5e9 {stop:.6g}"
    differences = ["let zr = real(v(qp) - v(qn))", "let zi = imag(v(qp) - v(qn))",
                   "let outr = real(v(outp) - v(outn))", "let outi = imag(v(outp) - v(outn))"]
    control = [
        "op",
        "let op_qp = v(qp)", "let op_qn = v(qn)",
        "print op_qp op_qn",
        "set wr_singlescale", "set wr_vecnames",
        "alter @iqp[acmag] = 1", sweep, *differences,
        "wrdata loadp_ac.dat zr zi outr outi",
        "alter @iqp[acmag] = 0", "alter @iqn[acmag] = 1", sweep, *differences,
        "wrdata loadn_ac.dat zr zi outr outi",
    ]
    load_p = runner.run("passives", runner.deck("passives", body, extra, control), "loadp_ac.dat")
    found = re.findall(r"(?m)^op_q([pn])\s*=\s*(\S+)", (runner.folder / "passives.log").read_text())
    levels = {side: float(value) for side, value in found}
    if set(levels) != {"p", "n"}:
        raise BlockError("passives: no operating point of the quad collectors printed")
    try:
        load_n = read_table(runner.folder / "loadn_ac.dat", ("frequency",))
    except PostError as error:
        raise BlockError(f"passives: {error}") from None

    return {
        "frequency": load_p["frequency"],
        "load_p":    load_p["zr"] + 1j * load_p["zi"],
        "load_n":    load_n["zr"] + 1j * load_n["zi"],
        "out_p":     load_p["outr"] + 1j * load_p["outi"],
        "out_n":     load_n["outr"] + 1j * load_n["outi"],
        "levels":    levels,
    }


def at(table, key, freq):
    """A small-signal transfer at freq, interpolated between sweep points."""
    grid = table["frequency"]
    if not grid[0] <= freq <= grid[-1]:
        raise BlockError(f"{freq:.4g} Hz lies outside the small-signal sweep")
    values = table[key]
    return complex(np.interp(freq, grid, values.real) + 1j * np.interp(freq, grid, values.imag))


# ---------------------------------------------------------------- quad

def quad(runner, fin, primary, levels):
    """Quad switched from the input buffer, its emitters fed through the transformer.

    The doubler stays on the input buffer as its load, with its collectors
    on their feed. The primary is driven at its port by the doubler's
    current, given as phasors by harmonic, and the quad's collectors are held
    at their operating levels, so the run gives the quad's short-circuit
    output current. The wire load on the doubler's side of the primary goes
    with the doubler, because the front run reads the primary current past it.
    """
    body = top_body(runner.root)
    rewire(body, "xdbl", {"col": "vfeed"})
    drop(body, "cwcol")
    rewire(body, "xxfmr", {"col": "p1", "s1": "t1", "s2": "t2"})
    rewire(body, "xquad", {"qp": "hp", "qn": "hn", "trapp": "hp", "trapn": "hn"})
    extra = runner.drive.source_lines(fin) + [
        "vs1     t1   s1    0",
        "vs2     t2   s2    0",
        f"vhp     hp   0     {levels['p']:.6g}",
        f"vhn     hn   0     {levels['n']:.6g}",
    ]
    for order, phasor in primary.items():
        extra.append(sine_line(f"idbl{order}", "p1", "0", -phasor, order * fin))
    saves = ["v(lop)", "v(lon)", "i(vs1)", "i(vs2)", "i(vhp)", "i(vhn)"]
    lets = {"lo": "v(lop) - v(lon)", "second1": "i(vs1)", "second2": "i(vs2)",
            "sink_p": "-i(vhp)", "sink_n": "-i(vhn)"}
    return runner.transient("quad", fin, body, extra, saves, lets)


# ---------------------------------------------------------------- output buffer

def outbuf(runner, fin, sink_p, sink_n):
    """Output buffer into its tank and 100 ohm, fed by the quad's output current.

    The quad's short-circuit currents, harmonic by harmonic, are sunk from
    the quad load while the rest of the chain idles at its operating point,
    so the buffer sees its real source impedance.
    """
    body = top_body(runner.root)
    extra = idle_source_lines()
    for order in ORDERS:
        extra.append(sine_line(f"iqp{order}", "qp", "0", sink_p[order], order * fin))
        extra.append(sine_line(f"iqn{order}", "qn", "0", sink_n[order], order * fin))
    saves = ["v(qp)", "v(qn)", "v(outp)", "v(outn)"]
    lets = {"quad_out": "v(qp) - v(qn)", "out": "v(outp) - v(outn)"}
    return runner.transient("outbuf", fin, body, extra, saves, lets)


# ---------------------------------------------------------------- noise

SENSE_OHM = 0.01

def noise(runner, fin):
    """Output noise densities at each block's operating point, input idle.

    Three .noise runs at the operating point: the output at 3f, the
    current into the primary near 2f through a noiseless sense resistor,
    and the voltage at the doubler's input near f. Each returns its
    density and, for the first, every device's share.
    """
    body = top_body(runner.root)
    rewire(body, "xxfmr", {"col": "p1"})
    extra = ["vinp    sp   0     dc 0 ac 1", "vinn    sn   0     0",
             f"rinp    sp   inp   {SOURCE_R:g}", f"rinn    sn   inn   {SOURCE_R:g}",
             f"rsense  col  p1    {SENSE_OHM:g} noisy=0"]
    runs = {"output": ("v(outp,outn)", 3 * fin), "primary": ("v(col,p1)", 2 * fin),
            "lo": ("v(lop,lon)", fin)}
    control = []
    for name, (output, freq) in runs.items():
        control += [f"noise {output} vinp lin 1 {freq:.6g} {freq:.6g} 1",
                    f"print onoise_spectrum > noise_{name}.txt"]
        if name == "output":
            control.append("print all >> noise_output.txt")
    runner.run("noise", runner.deck("noise", body, extra, control), None)

    densities, contributions = {}, {}
    for name in runs:
        values = read_prints(runner.folder / f"noise_{name}.txt")
        if "onoise_spectrum" not in values:
            raise BlockError(f"noise: no output density in noise_{name}.txt")
        densities[name] = values["onoise_spectrum"] ** 2
        if name == "output":
            contributions = {key[len("onoise_"):]: value ** 2 for key, value in values.items()
                             if key.startswith("onoise_") and key != "onoise_spectrum"}
    densities["primary"] /= SENSE_OHM ** 2
    return densities, contributions


def read_prints(path):
    """The lines 'name = number' that ngspice's print wrote."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise BlockError(f"{path}: not written") from None
    values = {}
    for line in text.splitlines():
        found = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not found:
            continue
        try:
            values[found[1]] = float(found[2])
        except ValueError:
            raise BlockError(f"{path}: {line.strip()!r} is not a number") from None
    return values
