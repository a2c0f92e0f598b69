# ----------------------------------------------------------------------------
# wake_post.py
# Settling figure after en rises, from the ngspice runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from tripler import spectrum
from tripler.chain_post import PostError, check_chain, read_table, report
from tripler.startup_post import (DEAD_RATIO, FAILED_PCT, FINAL_PCT, FINAL_S, currents,
                                  driven_references, final_start, period_means,
                                  stored_references)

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
    """Worst settling error in percent from SETTLED_S after the edge, and
    each current's own. A current whose mean over the last FINAL_S is off
    its reference by more than FINAL_PCT, or below DEAD_RATIO of it, makes
    the run read FAILED_PCT."""
    check_chain(columns)
    time = columns["time"]
    period = 1.0 / float(columns["fin"][0])
    end = float(time[-1])
    start = edge_time(columns, path) + SETTLED_S
    if end < start + FINAL_S:
        raise PostError(f"{path}: run ends at {end:.3e} s, before the final window")
    last = final_start(time, columns["fin"], path)

    values = currents(columns, path)
    if sorted(values) != sorted(refs):
        raise PostError(f"{path}: currents {sorted(values)} and references {sorted(refs)} differ")

    errors = {}
    failed = False
    for name, value in values.items():
        ref = refs[name]
        try:
            means = period_means(time, value, period, start, end)
            final = spectrum.average(time, value, last, end)
        except ValueError as error:
            raise PostError(f"{path}: {error}") from None
        errors[name] = float(np.max(np.abs(means - ref)) / ref * 100)
        if abs(final - ref) / ref * 100 > FINAL_PCT or final < DEAD_RATIO * ref:
            failed = True

    worst = FAILED_PCT if failed else max(errors.values())
    return worst, errors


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
