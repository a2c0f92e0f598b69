# ----------------------------------------------------------------------------
# startup_post.py
# Start-up settling figure from the ngspice ramp runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from tripler import spectrum
from tripler.chain_post import PostError, check_chain, read_table, report

ON_RUN      = "startup_on.dat"
OFF_RUN     = "startup_off.dat"
DRIVEN_REF  = "startup_ref.dat"
SETTLED_S   = 30e-9
FINAL_S     = 10e-9
FINAL_PCT   = 1.0
DEAD_RATIO  = 0.5
FAILED_PCT  = 100.0
CURRENT     = "i_"
REFERENCE   = "ref_"


# ---------------------------------------------------------------- columns

def currents(columns, path):
    """Each current column, keyed by name."""
    table = {name[len(CURRENT):]: columns[name] for name in columns if name.startswith(CURRENT)}
    if not table:
        raise PostError(f"{path}: no current columns")
    return table


def stored_references(columns, path):
    """The constant reference column that goes with each current."""
    names = sorted(currents(columns, path))
    refs = sorted(name[len(REFERENCE):] for name in columns if name.startswith(REFERENCE))
    if names != refs:
        raise PostError(f"{path}: currents {names} and references {refs} differ")

    table = {}
    for name in names:
        ref = columns[REFERENCE + name]
        if np.ptp(ref) > 1e-9 * abs(ref[0]) or not ref[0] > 0:
            raise PostError(f"{path}: reference of {name} is not a positive constant")
        table[name] = float(ref[0])
    return table


def driven_references(columns, path):
    """Mean of each current over the last whole periods of the driven run."""
    check_chain(columns)
    time = columns["time"]
    start = final_start(time, columns["fin"], path)
    table = {}
    for name, value in currents(columns, path).items():
        mean = spectrum.average(time, value, start, float(time[-1]))
        if not mean > 0:
            raise PostError(f"{path}: driven reference of {name} is not positive")
        table[name] = float(mean)
    return table


# ---------------------------------------------------------------- settling

def period_means(time, value, period, start, stop):
    """Means over consecutive whole periods from start up to stop."""
    count = int(np.floor((stop - start) / period * (1 + 1e-12)))
    if count < 1:
        raise PostError(f"no whole period between {start:.3e} and {stop:.3e} s")
    return np.array([spectrum.average(time, value, start + k * period, start + (k + 1) * period)
                     for k in range(count)])


def final_start(time, fin, path):
    """Start of the last whole input periods within the final window."""
    period = 1.0 / float(fin[0])
    end = float(time[-1])
    if end - float(time[0]) < FINAL_S:
        raise PostError(f"{path}: run is shorter than the final window")
    return end - np.floor(FINAL_S / period * (1 + 1e-12)) * period


def settle(columns, refs, path, start=SETTLED_S):
    """Worst settling error in percent from start, and each current's own."""
    check_chain(columns)
    time = columns["time"]
    period = 1.0 / float(columns["fin"][0])
    end = float(time[-1])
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


def settle_lines(folder, files, settle_run, columns=("time", "fin")):
    """Report lines of a driven reference, an input-on and an input-absent
    run, the files named in that order, each judged by settle_run."""
    driven_ref, on_run, off_run = files
    driven = read_table(folder / driven_ref, ("time", "fin"))
    on = read_table(folder / on_run, columns)
    off = read_table(folder / off_run, columns)

    worst_on, errors_on = settle_run(on, driven_references(driven, folder / driven_ref),
                                     folder / on_run)
    worst_off, errors_off = settle_run(off, stored_references(off, folder / off_run),
                                       folder / off_run)

    each = dict(errors_off)
    for name, error in errors_on.items():
        each[name] = max(error, each.get(name, 0.0))

    lines = [f"settle_pct = {max(worst_on, worst_off):.3f}",
             f"settle_on_pct = {worst_on:.3f}",
             f"settle_off_pct = {worst_off:.3f}"]
    lines += [f"error_{name}_pct = {error:.3f}" for name, error in sorted(each.items())]
    return lines


def post(folder):
    """Report lines for the ramp runs in folder."""
    return settle_lines(Path(folder), (DRIVEN_REF, ON_RUN, OFF_RUN), settle)


# ---------------------------------------------------------------- command line

def main():
    return report("startup_post", post)


if __name__ == "__main__":
    sys.exit(main())
