# Doubler pair driven into saturation

## Symptom

With an Nx = 4 pair the doubler drew 5.7 mA under drive. The 80 ohm feed
held the collectors 0.46 V below vcc, and the primary's 0.44 V peak swing
pulled them to 0.52 V while the driven base stood at 1.0 V, 0.44 V of
forward B-C bias.

## Cause

The pair's current under drive was 40 percent above the plan's 4 mA, and
the swing on the primary grows with it, as does the feed's drop.

## Fix and what is still open

Each side of the pair is now Nx = 3. The 150 fF that later tunes the
primary (see primary-phase.md) raised the swing again, and the peak VCE at
fast_hot and 8.5 GHz reached 1.657 V, so the feed was raised to 100 ohm.
The chain bench then gives a peak VCE on the doubler of 1.556 V at
fast_hot and 8.5 GHz.

The forward B-C bias at the bottom of the swing is still 0.42 V at tt and
0.45 V at slow_cold, both at 8.5 GHz (scratch copies of the chain runs with
the bases saved, schematic). The plan's headroom table asks for under
0.1 V. The chain now prints it as vbc_max_v, held by the row vbc_max, and
forward-bc-bias.md records what was tried.
