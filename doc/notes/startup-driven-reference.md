# Start-up with the input on held to the wrong reference

## Symptom

The first startup run at tt printed 100 with the input on. The doubler's
replica read 10 percent off its reference and the quad tail 7 percent,
although every current was flat from 15 ns on.

## Cause

The reference was the DC operating point. With the input on, the doubler's
rectified base current is drawn through its base feeds from the replica
node, and the quad's tail sees the 2f swing on its drain, so their final
values differ from DC. The run had settled, but to the driven state.

## Fix

With the input on, the reference is now a driven run of 40 ns that starts
from the operating point solved with the nodeset on the on-state, read over
its last 10 ns. The ramp with the input absent is still held to the DC
operating point, so a core that never starts or a slow bias path still
prints 100. The startup row then read 0.76 to 0.93 percent over the three
corners.

A second cause showed in the same run: ngspice's reset clears the save
list, so the current probes of the later runs were single values. The deck
sets the list again after each reset.
