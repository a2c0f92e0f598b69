# ----------------------------------------------------------------------------
# make_pd_cases.py
# Writes the broken pd_*.dat and wake_*.dat cases for the posts' tests
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

import wrdata

OUT  = Path(__file__).resolve().parent

sys.path.insert(0, str(OUT.parents[1]))

from tripler.lv_post import NODES  # noqa: E402

FIN  = 9e9
VDD  = 1.5
EDGE = 1e-9

# ---------------------------------------------------------------- pd
PD_NAMES = ["time", "fin", "edge", "ven", "vcc", "isup"]

t = np.arange(0, 101e-9 + 1e-13, 0.5e-9)
pd = [t, np.full_like(t, FIN), np.full_like(t, EDGE), np.where(t < EDGE, 0.7 * VDD, 0.3 * VDD),
      np.full_like(t, VDD), np.full_like(t, 2e-6)]

wrdata.write(OUT / "pd_truncated.dat", pd, PD_NAMES)
text = (OUT / "pd_truncated.dat").read_text()
(OUT / "pd_truncated.dat").unlink()
(OUT / "pd_truncated_midline.dat").write_text(text[: len(text) // 2 - 7])

# a letter O in place of a zero
lines = text.splitlines()
lines[150] = lines[150].replace("2.0000000000e-06", "2.00000O0000e-06")
(OUT / "pd_garbled.dat").write_text("\n".join(lines) + "\n")

wrdata.write(OUT / "pd_short.dat", pd, PD_NAMES, rows=slice(0, 1))

# ---------------------------------------------------------------- wake
WAKE_NAMES = ["time", "fin", "edge", "i_core", "ref_core"]

t = np.arange(0, 41e-9 + 1e-13, 0.5e-9)
wake = [t, np.full_like(t, FIN), np.full_like(t, EDGE), np.full_like(t, 1e-4), np.full_like(t, 1e-4)]

wrdata.write(OUT / "wake_garbled.dat", wake, WAKE_NAMES)
lines = (OUT / "wake_garbled.dat").read_text().splitlines()
lines[60] = lines[60].replace("1.0000000000e-04", "1.0000000000e-0x", 1)
(OUT / "wake_garbled.dat").write_text("\n".join(lines) + "\n")

wrdata.write(OUT / "wake_short.dat", wake, WAKE_NAMES, rows=slice(0, 1))

# ---------------------------------------------------------------- wake, lv terminals
LV_NAMES = ["time"] + list(NODES.values())
LV_LEVELS = [VDD, VDD - 0.7, 0.6, 0.55, 0.9, 0.57, 0.8, 0.8, 0.6, 0.3, 0.6, 0.4, 0.4]

lv = [t] + [np.full_like(t, level) for level in LV_LEVELS]

wrdata.write(OUT / "wake_lv_garbled.dat", lv, LV_NAMES)
lines = (OUT / "wake_lv_garbled.dat").read_text().splitlines()
lines[40] = lines[40].replace("9.0000000000e-01", "9.0000000000e-O1", 1)
(OUT / "wake_lv_garbled.dat").write_text("\n".join(lines) + "\n")

wrdata.write(OUT / "wake_lv_short.dat", lv, LV_NAMES, rows=slice(0, 1))

no_ncopy = [column for name, column in zip(LV_NAMES, lv) if name != NODES["ncopy"]]
wrdata.write(OUT / "wake_lv_no_ncopy.dat", no_ncopy,
             [name for name in LV_NAMES if name != NODES["ncopy"]])
