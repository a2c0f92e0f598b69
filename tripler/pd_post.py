# ----------------------------------------------------------------------------
# pd_post.py
# Powered-down supply current from the ngspice runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from tripler import spectrum
from tripler.chain_post import PostError, check_chain, read_table, report

RUNS      = {"on": "pd_on.dat", "off": "pd_off.dat", "ramp": "pd_ramp.dat"}
DRIVEN    = ("on",)
REQUIRED  = ("time", "fin", "edge", "ven", "vcc", "isup")
AFTER_S   = 100e-9
WINDOW_S  = 2e-9
EN_LOW    = 0.3
EN_SLACK  = 0.01
SLACK     = 1e-12


# ---------------------------------------------------------------- one run

def edge_time(columns, path):
    """The time at which en fell or the ramp ended, a positive constant."""
    edge = columns["edge"]
    if not edge[0] > 0 or np.ptp(edge) > 1e-9 * edge[0]:
        raise PostError(f"{path}: edge is not a positive constant")
    return float(edge[0])


def window(columns, driven, path):
    """Start and end of the reading, after the run's last whole input periods
    when the input is on."""
    time = columns["time"]
    end = float(time[-1])
    if end - edge_time(columns, path) < AFTER_S * (1 - SLACK):
        raise PostError(f"{path}: run ends {(end - edge_time(columns, path)) * 1e9:.3f} ns "
                        f"after the edge, short of {AFTER_S * 1e9:.0f} ns")
    if not driven:
        return end - WINDOW_S, end
    period = 1.0 / float(columns["fin"][0])
    return end - np.floor(WINDOW_S / period * (1 + SLACK)) * period, end


def current(columns, driven, path):
    """Mean supply current over the reading window, in amperes."""
    check_chain(columns)
    start, end = window(columns, driven, path)
    time = columns["time"]

    inside = (time >= start) & (time <= end)
    if np.any(columns["ven"][inside] > (EN_LOW + EN_SLACK) * columns["vcc"][inside]):
        raise PostError(f"{path}: en is above {EN_LOW} vcc in the reading window")

    try:
        return float(spectrum.average(time, columns["isup"], start, end))
    except ValueError as error:
        raise PostError(f"{path}: {error}") from None


# ---------------------------------------------------------------- figures

def post(folder):
    """Report lines for the powered-down runs in folder."""
    folder = Path(folder)
    readings = {}
    for name, file in RUNS.items():
        columns = read_table(folder / file, REQUIRED)
        readings[name] = current(columns, name in DRIVEN, folder / file) * 1e6

    lines = [f"pd_ua = {max(readings.values()):.4f}"]
    lines += [f"pd_{name}_ua = {value:.4f}" for name, value in readings.items()]
    return lines


# ---------------------------------------------------------------- command line

def main():
    return report("pd_post", post)


if __name__ == "__main__":
    sys.exit(main())
