# ------------------------------------------------------------------
# liberty_halved.py    Deliberate test bug: a Liberty delay halved
# ------------------------------------------------------------------
#
# This is a deliberate test bug, planted by signoff's faults check in a copy
# of the project. It halves every entry of the first cell_fall table of the
# Liberty file it is given, as a characteriser that lost a factor of two on
# one arc would write it, and check arcs must then fail.

import re
import sys

path = sys.argv[1]
with open(path) as handle:
    text = handle.read()

table = re.search(r"cell_fall \([^)]*\) \{.*?values \((.*?)\);", text, re.S)
if table is None:
    sys.exit(f"{path}: no cell_fall table to halve")
halved = re.sub(r"\d+\.?\d*(?:e[-+]?\d+)?", lambda number: f"{float(number.group(0)) / 2:.6g}", table.group(1))
with open(path, "w") as handle:
    handle.write(text[:table.start(1)] + halved + text[table.end(1):])
