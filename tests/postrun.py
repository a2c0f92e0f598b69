# ----------------------------------------------------------------------------
# postrun.py
# Runs a post-processing module from the command line, as signoff does
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_module(module, folder, *args):
    """python3 -m module in the project's root, reading the run in folder."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)
