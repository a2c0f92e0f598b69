# Bias outputs spread over mismatch

## Symptom

Over 60 fixed-seed samples at tt (schematic, input absent) the chain's
supply current had a sigma of 12.6 percent, and the four bias outputs about
15 percent. Over 60 samples at 9.5 GHz the supply power ran from 34.8 to
58.9 mW.

## Cause

The output line was fed by four unit npn13G2 (QRA to QRD) copying the
single unit Q1. The kit draws the emitter area of every npn13G2 instance
with a sigma of 10 percent, whatever its Nx, so that copy alone spread by
about 10 percent. The PTAT core added 6.9 percent, because Q1's own draw
moves VBE by 2.6 mV against a delta-VBE of only VT ln 8 = 54 mV.

## Fix

The output line is now fed from the core's PMOS through an NMOS copy
(MP3, MN_ref, MN_copy into MP_ref), and Q1 is fed from the output line by
MP2 at about 9.5 times the current of the Q2 bank, which raises delta-VBE
to VT ln 76 = 112 mV. The core diode and MP3 are sg13_lv_pmos in strong
inversion, whose threshold spread is half that of sg13_hv_pmos, and which
keep the Q2 collectors high. The NMOS copy is sg13_lv_nmos with long
channels. Both lv groups sit behind sg13_hv run switches, so they never see
vcc when powered down.

The sigma of ibuf over 60 samples at tt with one group of devices drawn at
a time is listed below (schematic, bias block alone with block-like loads).

| Devices drawn | Sigma of ibuf (percent) |
|---|---|
| npn13G2 (Q1, Q2A to Q2H) | 1.20 |
| R1 | 0.23 |
| core PMOS (MP1, MP3) | 0.47 |
| NMOS copy (MN_ref, MN_copy) | 0.45 |
| output mirror (MP_ref, MP2, outputs) | 0.98 |
| all | 1.69 |

The outputs idbl, iquad and iout read 1.99, 1.62 and 1.77 percent with
every device drawn. The block's own supply current rose from 0.99 to
1.26 mA at tt, because the core now carries about 175 uA and the copy and
reference lines about 165 uA.
