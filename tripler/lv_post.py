# ----------------------------------------------------------------------------
# lv_post.py
# Largest terminal voltage of every sg13_lv device at wake
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from tripler.chain_post import PostError, read_table, report

RUNS = {"on": "wake_lv_on.dat", "off": "wake_lv_off.dat"}
PAIRS = ("vds", "vgs", "vgd")

# ---------------------------------------------------------------- devices
# Column of each terminal node in the wake deck's tables. gnd is node 0.
NODES = {
    "vcc":   "v(vcc)",
    "pcore": "v(xdut.xbias.pcore)",
    "p3":    "v(xdut.xbias.p3)",
    "nref":  "v(xdut.xbias.nref)",
    "ncopy": "v(xdut.xbias.ncopy)",
    "ibuf":  "v(xdut.ibuf)",
    "lop":   "v(xdut.lop)",
    "lon":   "v(xdut.lon)",
    "iquad": "v(xdut.iquad)",
    "ct":    "v(xdut.ct)",
    "iout":  "v(xdut.iout)",
    "e1":    "v(xdut.xout.e1)",
    "e2":    "v(xdut.xout.e2)",
}

# Drain, gate and source. Each body is tied to its source (NMOS to gnd,
# PMOS to vcc), so VDS also covers the drain-body junction.
DEVICES = {
    "bias.MP1":     ("pcore", "pcore", "vcc"),
    "bias.MP3":     ("p3",    "pcore", "vcc"),
    "bias.MN_ref":  ("nref",  "nref",  "gnd"),
    "bias.MN_copy": ("ncopy", "nref",  "gnd"),
    "inbuf.Md":     ("ibuf",  "ibuf",  "gnd"),
    "inbuf.Msp":    ("lop",   "ibuf",  "gnd"),
    "inbuf.Msn":    ("lon",   "ibuf",  "gnd"),
    "quad.Md":      ("iquad", "iquad", "gnd"),
    "quad.Mt":      ("ct",    "iquad", "gnd"),
    "outbuf.Md":    ("iout",  "iout",  "gnd"),
    "outbuf.Mt1":   ("e1",    "iout",  "gnd"),
    "outbuf.Mt2":   ("e2",    "iout",  "gnd"),
}


# ---------------------------------------------------------------- figures

def node(columns, name):
    if name == "gnd":
        return np.zeros_like(columns["time"])
    return columns[NODES[name]]


def stress(columns):
    """Largest |VDS|, |VGS| and |VGD| of each device over the run, in volts."""
    worst = {}
    for device, (drain, gate, source) in DEVICES.items():
        d, g, s = (node(columns, name) for name in (drain, gate, source))
        worst[device] = {"vds": float(np.max(np.abs(d - s))),
                         "vgs": float(np.max(np.abs(g - s))),
                         "vgd": float(np.max(np.abs(g - d)))}
    return worst


def figure_name(device, pair=None):
    stem = "lv_" + device.lower().replace(".", "_")
    return f"{stem}_{pair}_v" if pair else f"{stem}_v"


def post(folder):
    """Report lines for the wake runs in folder."""
    folder = Path(folder)
    required = ["time"] + [NODES[name] for name in sorted(NODES)]
    runs = {run: stress(read_table(folder / file, required)) for run, file in RUNS.items()}

    each = {device: {pair: max(run[device][pair] for run in runs.values()) for pair in PAIRS}
            for device in DEVICES}
    lines = [f"lv_max_v = {max(max(v.values()) for v in each.values()):.4f}"]
    lines += [f"lv_{run}_max_v = {max(max(v.values()) for v in worst.values()):.4f}"
              for run, worst in runs.items()]
    lines += [f"{figure_name(device)} = {max(value.values()):.4f}" for device, value in each.items()]
    lines += [f"{figure_name(device, pair)} = {value[pair]:.4f}"
              for device, value in each.items() for pair in PAIRS]
    return lines


# ---------------------------------------------------------------- command line

def main():
    return report("lv_post", post)


if __name__ == "__main__":
    sys.exit(main())
