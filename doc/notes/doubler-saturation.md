# Doubler pair driven into saturation

## Symptom

With an Nx = 4 pair at three times the replica's area ratio the doubler
drew 5.7 mA under drive. The 80 ohm feed then held the collectors 0.46 V
below vcc and the primary's 0.44 V peak swing pulled them to 0.52 V while
the driven base stood at 1.0 V, 0.44 V of forward B-C bias.

## Cause

The pair's current under drive was 40 percent above the plan's 4 mA, and
the swing on the primary grows with it, as does the feed's drop.

## Fix

Each side of the pair is Nx = 3. Under drive the collectors then swing from
0.76 to 1.40 V at tt with B-C forward under 0.19 V, and the peak VCE at
fast_hot and 8.5 GHz is 1.46 V. A smaller feed resistor was tried and
rejected, because it put the peak VCE at 1.65 V at fast_hot.
