# ----------------------------------------------------------------------------
# pcell.py
# One kit PCell written to its own GDS file
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/pcell.py DEVICE OUT.gds NAME=VALUE ...
# The GDS cell takes the file's stem as its name, so that several sizes of
# one device can sit in one layout.

import os
import sys

library = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [library, os.path.join(library, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: pcell.py DEVICE OUT.gds NAME=VALUE ...")
    device, out = argv[0], argv[1]
    params = {}
    for item in argv[2:]:
        name, equals, value = item.partition("=")
        if not equals or not name:
            sys.exit(f"pcell.py: {item!r} is not NAME=VALUE")
        params[name] = value

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(device, "SG13_dev", params)
    if cell is None or cell.bbox().empty():
        sys.exit(f"pcell.py: the kit drew nothing for {device} {params}")
    cell.name = os.path.splitext(os.path.basename(out))[0]
    layout.write(out)


if __name__ == "__main__":
    main(sys.argv[1:])
