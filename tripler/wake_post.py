# ----------------------------------------------------------------------------
# wake_post.py
# Settling figure after en rises, from the ngspice runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from tripler import startup_post
from tripler.chain_post import PostError, read_table, report
from tripler.startup_post import driven_references, stored_references

ON_RUN     = "wake_on.dat"
OFF_RUN    = "wake_off.dat"
DRIVEN_REF = "wake_ref.dat"
SETTLED_S  = 20e-9


# ---------------------------------------------------------------- settling

def edge_time(columns, path):
    """The time at which en rose, a positive constant."""
    edge = columns["edge"]
    if not edge[0] > 0 or np.ptp(edge) > 1e-9 * edge[0]:
        raise PostError(f"{path}: edge is not a positive constant")
    return float(edge[0])


def settle(columns, refs, path):
    """Worst settling error in percent from SETTLED_S after the edge."""
    return startup_post.settle(columns, refs, path, edge_time(columns, path) + SETTLED_S)


# ---------------------------------------------------------------- figures

def post(folder):
    """Report lines for the wake runs in folder."""
    folder = Path(folder)
    driven = read_table(folder / DRIVEN_REF, ("time", "fin"))
    on = read_table(folder / ON_RUN, ("time", "fin", "edge"))
    off = read_table(folder / OFF_RUN, ("time", "fin", "edge"))

    worst_on, errors_on = settle(on, driven_references(driven, folder / DRIVEN_REF),
                                 folder / ON_RUN)
    worst_off, errors_off = settle(off, stored_references(off, folder / OFF_RUN),
                                   folder / OFF_RUN)

    each = dict(errors_off)
    for name, error in errors_on.items():
        each[name] = max(error, each.get(name, 0.0))

    lines = [f"settle_pct = {max(worst_on, worst_off):.3f}",
             f"settle_on_pct = {worst_on:.3f}",
             f"settle_off_pct = {worst_off:.3f}"]
    lines += [f"error_{name}_pct = {error:.3f}" for name, error in sorted(each.items())]
    return lines


# ---------------------------------------------------------------- command line

def main():
    return report("wake_post", post)


if __name__ == "__main__":
    sys.exit(main())
