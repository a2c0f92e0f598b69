# ----------------------------------------------------------------------------
# wrdata.py
# Writes a table in ngspice wrdata layout
# ----------------------------------------------------------------------------
import numpy as np


def write(path, cols, names, rows=None):
    lines = [" " + "".join((n + " ").ljust(18) for n in names).rstrip() + " "]
    data = np.column_stack(cols)
    if rows is not None:
        data = data[rows]
    for r in data:
        lines.append("".join(f"{x: .10e} " for x in r))
    path.write_text("\n".join(lines) + "\n")
