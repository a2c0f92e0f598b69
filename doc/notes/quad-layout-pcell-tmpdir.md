# Kit PCells lost when two layouts are built together

## Symptom

While the quad and the doubler generated their PCells at the same time,
layout/pcell.py stopped in `import sg13g2_pycell_lib` with
`FileNotFoundError: [Errno 2] No such file or directory: '/tmp/bondpad_code_pre.py'`,
and no GDS was written for that device.

## Cause

On import, the kit's PCell library preprocesses each of its device sources
into a file named after the device in the system's temporary folder, loads
it and deletes it. Two imports running at once share those file names, so
one deletes the file that the other is about to load. `make -j layout`
builds the two layouts in parallel and meets the same race.

## Fix

layout/quad.tcl runs layout/pcell.py with TMPDIR set to its own folder,
build/layout/pcells/quad_tmp, which Python's `tempfile` and so the kit use.
The doubler's script calls layout/pcell.py without it, so the race remains
possible until that script, or layout/pcell.py itself, does the same.
