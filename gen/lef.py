"""LEF written from the layout itself: SIZE from prBoundary (a whole number of sites), pins
from the Metal1 pin shapes (8/2) under each label (8/25), OBS for the other Metal1.

    python -m gen.lef OUT.lef GDS [GDS ...]
"""
import sys

import klayout.db as db

from tech import template as T
from tech.layers import layer

USE = {"input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"),
       "power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND")}


def _um(v):
    return f"{v / 1000:.3f}".rstrip("0").rstrip(".")


def _rects(region):
    return [p.bbox() for p in region.merged().decompose_trapezoids_to_region().each()]


def macro(ly, cell, pins):
    """LEF MACRO text of `cell`; `pins` maps pin name to input/output/power/ground."""
    bnd = cell.bbox_per_layer(layer(ly, "prBoundary"))
    if bnd.empty() or bnd.left != 0 or bnd.bottom != 0:
        raise ValueError(f"{cell.name}: prBoundary must start at the origin")
    if bnd.width() % T.SITE_W or bnd.height() != T.ROW_H:
        raise ValueError(f"{cell.name}: {bnd.width()} x {bnd.height()} nm is not whole sites of "
                         f"{T.SITE_W} x {T.ROW_H}")
    m1 = db.Region(cell.begin_shapes_rec(layer(ly, "Metal1"))).merged()
    pin_shapes = db.Region(cell.begin_shapes_rec(layer(ly, "Metal1.pin"))).merged()
    labels = {}
    it = cell.begin_shapes_rec(layer(ly, "Metal1.text"))
    while not it.at_end():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            labels.setdefault(t.string, []).append(t.position())
        it.next()
    out = [f"MACRO {cell.name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN {cell.name} 0 0 ;\n",
           f"  SIZE {_um(bnd.width())} BY {_um(bnd.height())} ;\n  SYMMETRY X Y ;\n  SITE {T.SITE_NAME} ;\n"]
    used = db.Region()
    for name, kind in pins.items():
        if name not in labels:
            raise ValueError(f"{cell.name}: no label for pin {name}")
        shapes = db.Region()
        for p in pin_shapes.each():
            if any(p.inside(pt) for pt in labels[name]):
                shapes.insert(p)
        if shapes.is_empty():
            raise ValueError(f"{cell.name}: label {name} is on no Metal1 pin shape")
        used += shapes
        d, use = USE[kind]
        out.append(f"  PIN {name}\n    DIRECTION {d} ;\n    USE {use} ;\n")
        if kind in ("power", "ground"):
            out.append("    SHAPE ABUTMENT ;\n")
        out.append("    PORT\n      LAYER Metal1 ;\n")
        out += [f"        RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;\n" for b in _rects(shapes)]
        out.append(f"    END\n  END {name}\n")
    obs = m1 - used
    if not obs.is_empty():
        out.append("  OBS\n    LAYER Metal1 ;\n")
        out += [f"      RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;\n" for b in _rects(obs)]
        out.append("  END\n")
    out.append(f"END {cell.name}\n\n")
    return "".join(out)


def header():
    return (f"VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            f"SITE {T.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {_um(T.SITE_W)} BY {_um(T.ROW_H)} ;\nEND {T.SITE_NAME}\n\n")


def write(out, items):
    """items: (gds path, cell name, pins) for each cell."""
    text = header()
    for gds, name, pins in items:
        ly = db.Layout()
        ly.read(str(gds))
        cell = ly.cell(name)
        if cell is None:
            raise ValueError(f"{gds} has no cell {name}")
        text += macro(ly, cell, pins)
    text += "END LIBRARY\n"
    with open(out, "w") as f:
        f.write(text)
    return out


if __name__ == "__main__":
    from tech import cells
    from pathlib import Path
    write(sys.argv[1], [(g, Path(g).stem, cells.load(Path(g).stem).PINS) for g in sys.argv[2:]])
