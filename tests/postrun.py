# ----------------------------------------------------------------------------
# postrun.py
# Helpers of the post tests: a non-uniform time grid, and a run of a
# post-processing module from the command line, as signoff does
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def run_module(module, folder, *args):
    """python3 -m module in the project's root, reading the run in folder."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)


def grid(stop, seed):
    """Non-uniform time steps of 1 to 4 ps from 0 to stop, as ngspice takes."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 4e-12, int(stop / 2e-12) + 100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)
