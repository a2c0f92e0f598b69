# Layout script stopped at the first port

## Symptom

Magic stopped reading layout/doubler.tcl at the first labelled port with
`wrong # args: should be "port name layer x1 y1 x2 y2"`, and wrote no GDS.

## Cause

The helper that paints and labels a port was named `port`. It replaced
Magic's own `port` command, which the helper itself calls (`port make`).

## Fix

The helper is named `pin`. None of the helpers (pcell, place, rect, stack,
pin, label_net) is a Magic command, which should hold too when the doubler
and quad scripts are merged into one.
