# ----------------------------------------------------------------------------
# wake_post.py
# Settling figure after en rises, from the ngspice runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from tripler import startup_post
from tripler.chain_post import PostError, report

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
    return startup_post.settle_lines(Path(folder), (DRIVEN_REF, ON_RUN, OFF_RUN), settle,
                                     ("time", "fin", "edge"))


# ---------------------------------------------------------------- command line

def main():
    return report("wake_post", post)


if __name__ == "__main__":
    sys.exit(main())
