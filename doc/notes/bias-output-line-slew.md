# Bias output line slow to come down after the copy was changed

## Symptom

With the bipolar copy of Q1 (QRA to QRD) replaced by an NMOS copy of the
core's PMOS, the bias block alone (10 ns supply ramp, block-like loads)
still read 16 percent error at 30 ns at tt and 35 percent at slow_cold.
The output line pout rose to within 0.2 V of vcc during the ramp and then
fell at about 40 mV/ns.

## Cause

pout carries the gates of every output device and of MP2, about 1.2 pF.
The bipolar copy pulled it down with a current that grew exponentially with
the start-up kick on vb. The NMOS copy pulls with MN_copy's current only,
about 50 uA while its own gates are still charging, and Q1 is now fed from
pout, so the core cannot settle until pout does.

## Fix

While sense is low, the start-up circuit now also pulls pout down (MN_pull,
through the node kick), charges the copy gates (MP_kref) and pulls the core
diode from vcc with about 15 uA (MN_kcore). All of them stop once the
output line carries 35 to 45 percent of its final current. The reference
line was also given five units (100 uA) in place of four, with L = 0.7u in
place of 0.8u, which shortens its time constant to about 2 ns. The error at
30 ns fell to 0.33, 0.55 and 0.15 percent at tt, slow_cold and fast_hot.

A second cause showed in the same runs: the first run switch in the drain
of MP3 (4 um wide) dropped 0.55 V, which put MP3 in triode and cut the copy
by 20 percent. It is now 20 um wide and drops under 50 mV.
