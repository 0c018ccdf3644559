# ------------------------------------------------------------------
# stale_lef.py    Deliberate test bug: a stale committed LEF
# ------------------------------------------------------------------
#
# This is a deliberate test bug, planted by signoff's faults check in a copy
# of the project. It moves the first RECT of the committed LEF by one grid
# step, as a view left behind after the layout changed would be, and check
# rebuilt must then fail.

import re
import sys

path = sys.argv[1]
with open(path) as handle:
    text = handle.read()

match = re.search(r"RECT (-?\d+\.\d+) ", text)
if match is None:
    sys.exit(f"{path}: no RECT to move")
moved = f"RECT {float(match.group(1)) + 0.005:.3f} "
with open(path, "w") as handle:
    handle.write(text[:match.start()] + moved + text[match.end():])
