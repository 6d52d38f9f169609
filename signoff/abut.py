"""Abutment test layout: a row of copies abutted left to right, and the same row flipped
(mirrored about x) abutted above it, as rows alternate in a block.

    python -m signoff.abut GDS CELL OUT.gds [N]
"""
import sys

import klayout.db as db

from tech import template as T
from tech.layers import layer


def build(gds, cell, out, n=3):
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"{gds} has no cell {cell}")
    w = c.bbox_per_layer(layer(ly, "prBoundary")).width()
    top = ly.create_cell(f"{cell}_abut")
    for i in range(n):
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Trans.R0, i * w, 0)))
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Trans.M0, i * w, 2 * T.ROW_H)))
    ly.write(str(out))
    return top.name


if __name__ == "__main__":
    print(build(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]) if len(sys.argv) > 4 else 3))
