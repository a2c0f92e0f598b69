# ----------------------------------------------------------------------------
# make_cases.py
# Writes the chain_*.dat cases for the post's tests
# ----------------------------------------------------------------------------
import numpy as np
from pathlib import Path

from wrdata import write

OUT = Path(__file__).resolve().parent
FIN = 9e9
AMP = {1: 0.005, 2: 0.01, 3: 0.3162, 4: 0.02, 5: 0.005}
PHASE = {1: 0.4, 2: -1.1, 3: 0.7, 4: 2.0, 5: -2.6}
NAMES = ["time", "vout", "isup", "vsup", "fin", "vce_q1", "vce_q2", "vbc_q1", "vbc_q2"]

rng = np.random.default_rng(20)
coarse = np.arange(0, 4.9e-9, 25e-12)
fine = 4.9e-9 + np.cumsum(rng.uniform(1.0e-12, 2.0e-12, 3000))
fine = fine[fine < 9.06e-9]
t = np.concatenate((coarse, fine))

w = 2 * np.pi * FIN
env = 1 - np.exp(-t / 0.4e-9)
vout = env * sum(AMP[k] * np.cos(k * w * t + PHASE[k]) for k in AMP)
isup = 0.02 * (1 + 0.05 * np.clip(t - 5e-9, 0, None) / 4e-9) + 0.001 * env * np.cos(2 * w * t)
isup = np.where(t < 5e-9, 0.02 * env, isup)
vsup = np.full_like(t, 1.5)
fin = np.full_like(t, FIN)
# start-up overshoot at 1 ns, ahead of both windows
vce_q1 = 1.1 + env * 0.5 * np.cos(w * t) + 1.2 * np.exp(-((t - 1e-9) / 0.1e-9) ** 2)
vce_q2 = 1.1 + env * 0.45 * np.cos(w * t + np.pi)
# forward B-C peaks at 0.25 V on q2, under a 0.5 V spike at 1 ns
vbc_q1 = -0.6 + env * 0.3 * np.cos(w * t) + 1.1 * np.exp(-((t - 1e-9) / 0.1e-9) ** 2)
vbc_q2 = -0.1 + env * 0.35 * np.cos(w * t + np.pi)

cols = [t, vout, isup, vsup, fin, vce_q1, vce_q2, vbc_q1, vbc_q2]
write(OUT / "chain_good.dat", cols, NAMES)

# ---------------------------------------------------------------- bad cases
# missing vout: columns reordered, short
order = [0, 3, 2, 4, 6, 5, 8, 7]
write(OUT / "chain_no_vout.dat", [cols[i] for i in order], [NAMES[i] for i in order], rows=slice(0, 40))
# truncated at 8.2 ns on a coarse grid, at a line boundary and mid-line
tc = np.arange(0, 8.2e-9, 25e-12)
ec = 1 - np.exp(-tc / 0.4e-9)
cc = [tc, ec * sum(AMP[k] * np.cos(k * w * tc + PHASE[k]) for k in AMP), np.full_like(tc, 0.02),
      np.full_like(tc, 1.5), np.full_like(tc, FIN), 1.1 + ec * 0.5 * np.cos(w * tc), 1.1 - ec * 0.45 * np.cos(w * tc),
      -0.6 + ec * 0.3 * np.cos(w * tc), -0.1 - ec * 0.35 * np.cos(w * tc)]
write(OUT / "chain_truncated.dat", cc, NAMES)
text = (OUT / "chain_truncated.dat").read_text()
(OUT / "chain_truncated_midline.dat").write_text(text[: len(text) - 70])
# garbled field in row 30
write(OUT / "chain_garbled.dat", cols, NAMES, rows=slice(0, 40))
lines = (OUT / "chain_garbled.dat").read_text().split("\n")
lines[30] = lines[30].replace("1.5000000000e+00", "1.50000O0000e+00", 1)
(OUT / "chain_garbled.dat").write_text("\n".join(lines))
