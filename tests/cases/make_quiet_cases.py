# ----------------------------------------------------------------------------
# make_quiet_cases.py
# Writes the broken quiet_*.dat cases for the post's tests
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

import wrdata

OUT = Path(__file__).resolve().parent
NAMES = ["time", "out", "quad_cm", "quad_diff", "col",
         "kick_cm", "kick_diff", "kick_col", "kick_out"]
FIRST = 0.5e-9
SPACING = 4e-9
KICK = 1e-3
FREQ = 27e9
TAU = 0.1e-9

def columns(t):
    """Four kicks and a damped ring after each, on grid t."""
    kicks, rings = [], []
    for k in range(4):
        start = FIRST + k * SPACING
        kicks.append(np.interp(t, start + np.array([0, 15e-12, 25e-12, 40e-12]), [0, KICK, KICK, 0]))
        after = np.clip(t - start - 40e-12, 0, None)
        rings.append(np.where(t > start + 40e-12, 0.04 * np.exp(-after / TAU) * np.sin(2 * np.pi * FREQ * after), 0))
    return [t, rings[3], 1.42 + rings[0], rings[1], 1.43 + rings[2], *kicks]

def write(path, cols, rows=None, names=NAMES):
    wrdata.write(path, cols, names, rows)

def core_columns(t):
    """One core kick at FIRST and Q1's current settling after it, on grid t."""
    kick = np.interp(t, FIRST + np.array([0, 15e-12, 25e-12, 40e-12]), [0, 20e-6, 20e-6, 0])
    after = np.clip(t - FIRST - 40e-12, 0, None)
    core = 150e-6 + np.where(t > FIRST + 40e-12, 20e-6 * np.exp(-after / 3e-9), 0)
    return [t, core, kick]

# truncated at 14 ns, inside the last kick's spacing, at a line boundary and mid-line
t = np.arange(0, 14e-9, 25e-12)
write(OUT / "quiet_truncated.dat", columns(t))
text = (OUT / "quiet_truncated.dat").read_text()
(OUT / "quiet_truncated_midline.dat").write_text(text[: len(text) - 60])

# one data row only
write(OUT / "quiet_short.dat", columns(t), rows=slice(0, 1))

# garbled field in row 30
write(OUT / "quiet_garbled.dat", columns(t), rows=slice(0, 40))
lines = (OUT / "quiet_garbled.dat").read_text().split("\n")
lines[30] = lines[30].replace("e", "q", 1)
(OUT / "quiet_garbled.dat").write_text("\n".join(lines))

# core runs: cut short at 20 ns, one data row, a garbled field, and no kick column
CORE_NAMES = ["time", "core", "kick_core"]
tc = np.arange(0, 20e-9, 25e-12)
write(OUT / "quiet_core_truncated.dat", core_columns(tc), names=CORE_NAMES)
write(OUT / "quiet_core_short.dat", core_columns(tc), rows=slice(0, 1), names=CORE_NAMES)
write(OUT / "quiet_core_garbled.dat", core_columns(tc), rows=slice(0, 40), names=CORE_NAMES)
lines = (OUT / "quiet_core_garbled.dat").read_text().split("\n")
lines[30] = lines[30].replace("e", "q", 1)
(OUT / "quiet_core_garbled.dat").write_text("\n".join(lines))
write(OUT / "quiet_core_no_kick.dat", core_columns(tc)[:2], names=CORE_NAMES[:2])
