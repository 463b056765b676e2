# ----------------------------------------------------------------------------
# rhigh_layers.py   adds the rhigh layers that Magic leaves out
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

SALBLOCK = (28, 0)
MISSING  = [(7, 0), (111, 0)]   # nSD and EXTBlock

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
found = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    body = db.Region(cell.shapes(layout.layer(*SALBLOCK)))
    for layer in MISSING:
        cell.shapes(layout.layer(*layer)).insert(body)
    found += 1
if not found:
    sys.exit(f"{path}: no rhigh cell")
layout.write(path)
