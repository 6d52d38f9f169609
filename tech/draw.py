"""Drawing primitives of the frost-trip template (klayout.db only, nm database units).

Everything here places shapes from the rule table and the template; a cell script calls
these and adds its own wiring, collecting Metal1 per net; `finish` draws the pins.
"""
import klayout.db as db

from tech import template as T
from tech.layers import layer
from tech.rules import nm


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(cell.layout(), name)).insert(db.Box(x0, y0, x1, y1))


def rect(x0, y0, x1, y1):
    return db.Region(db.Box(x0, y0, x1, y1))


class StdCell:
    """A template cell: prBoundary, rails with their well ties, and the template bands.
    Metal1 is collected per net in `nets` and drawn, with pin shapes and labels, by finish()."""

    def __init__(self, ly, name, width, with_bands=True):
        if width % T.SITE_W:
            raise ValueError(f"{name}: width {width} nm is not a whole number of sites")
        self.cell = ly.create_cell(name)
        self.width = width
        self.nets = {}
        frame(self.cell, width)
        ties(self.cell, width)
        if with_bands:
            bands(self.cell, width)
        h = T.RAIL_W // 2
        self.add("VSS", rect(0, -h, width, h))
        self.add("VDD", rect(0, T.ROW_H - h, width, T.ROW_H + h))

    def add(self, net, region):
        self.nets.setdefault(net, db.Region())
        self.nets[net] += region

    def finish(self, pins):
        """Draw Metal1 of every net; nets named in `pins` also get pin shapes and a label."""
        ly = self.cell.layout()
        for net, region in self.nets.items():
            region = region.merged()
            self.cell.shapes(layer(ly, "Metal1")).insert(region)
            if net in pins:
                # as rectangles: Magic makes a port only of a text on a whole pin rectangle
                self.cell.shapes(layer(ly, "Metal1.pin")).insert(region.decompose_trapezoids_to_region())
                label(self.cell, net, region)
        return self.cell


def write_gds(draw, path):
    """A cell script's main: draw into a fresh layout (1 nm database unit) and write GDS;
    returns the layout (which owns the cell)."""
    ly = db.Layout()
    ly.dbu = 0.001
    draw(ly)
    ly.write(str(path))
    return ly


def label(cell, net, region):
    """Label `net` at the centre of the largest rectangle of its pin clear of contacts
    (Magic attaches a label to the layer under it)."""
    cont = db.Region(cell.begin_shapes_rec(layer(cell.layout(), "Cont")))
    parts = (region - cont.sized(nm("M1.c1"))).decompose_trapezoids_to_region()
    c = max(parts.each(), key=lambda p: p.area()).bbox().center()
    g = nm("grid")                                  # off-grid text makes Magic rescale
    anchor = db.Point(c.x - c.x % g, c.y - c.y % g)
    cell.shapes(layer(cell.layout(), "Metal1.text")).insert(db.Text(net, db.Trans(anchor)))


def frame(cell, width):
    box(cell, "prBoundary", 0, 0, width, T.ROW_H)


def ties(cell, width):
    """Well ties under the rails: P+ Activ with pSD under VSS, N+ Activ under VDD,
    one contact per site."""
    t = T.TIE_H // 2
    box(cell, "Activ", 0, -t, width, t)
    box(cell, "pSD", -T.BAND_SIDE, -T.TIE_PSD, width + T.BAND_SIDE, T.TIE_PSD)
    box(cell, "Activ", 0, T.ROW_H - t, width, T.ROW_H + t)
    h = nm("Cnt.a") // 2
    for x in range(T.SITE_W // 2, width, T.SITE_W):
        for y in (0, T.ROW_H):
            box(cell, "Cont", x - h, y - h, x + h, y + h)


def bands(cell, width):
    """NWell, pSD and ThickGateOx bands of the template."""
    s = T.BAND_SIDE
    box(cell, "NWell", -s, T.NWELL_Y0, width + s, T.NWELL_Y1)
    box(cell, "pSD", -s, T.PSD_Y0, width + s, T.PSD_Y1)
    box(cell, "ThickGateOx", -s, T.TGO_Y0, width + s, T.TGO_Y1)


def cont_column(y0, y1):
    """Centres (y) of the contacts that fit in [y0, y1] at minimum pitch, centred."""
    a, b = nm("Cnt.a"), nm("Cnt.b")
    n = (y1 - y0 + b) // (a + b)
    if n < 1:
        raise ValueError(f"no contact fits in {y1 - y0} nm")
    used = n * a + (n - 1) * b
    start = y0 + (y1 - y0 - used) // 2 + a // 2
    start -= start % nm("grid")
    return [start + i * (a + b) for i in range(n)]


def contacts(cell, x, y0, y1):
    """A column of contacts centred on x in Activ that spans [y0, y1] (Cnt.c inside it);
    returns the Metal1 strap over the column (M1.c1 end caps)."""
    h = nm("Cnt.a") // 2
    ys = cont_column(y0 + nm("Cnt.c"), y1 - nm("Cnt.c"))
    for y in ys:
        box(cell, "Cont", x - h, y - h, x + h, y + h)
    cap = nm("M1.c1")
    return rect(x - h, ys[0] - h - cap, x + h, ys[-1] + h + cap)


def mos(cell, x_gate, length, y0, width, span=None):
    """One transistor finger: Activ from y0 up `width`, a GatPoly gate of `length` centred on
    x_gate with end caps; returns the x of its two source/drain contact columns. The columns
    sit Cnt.f beside a gate `span` long (default `length`), so that an NFET and a PFET on one
    gate line can share column positions."""
    gap = nm("Cnt.f") + nm("Cnt.a") // 2          # gate edge to contact centre
    span = max(span or length, length)
    xl = x_gate - span // 2 - gap
    xr = x_gate + span - span // 2 + gap
    enc = nm("Cnt.c") + nm("Cnt.a") // 2          # Activ edge to contact centre
    box(cell, "Activ", xl - enc, y0, xr + enc, y0 + width)
    cap = nm("Gat.c")
    box(cell, "GatPoly", x_gate - length // 2, y0 - cap, x_gate + length - length // 2, y0 + width + cap)
    return xl, xr


def poly_contact(cell, x, y):
    """A gate contact centred at (x, y) with its GatPoly enclosure (Cnt.d); returns the
    contact's Metal1 (M1.c1 end caps left and right)."""
    h = nm("Cnt.a") // 2
    e = h + nm("Cnt.d")
    box(cell, "Cont", x - h, y - h, x + h, y + h)
    box(cell, "GatPoly", x - e, y - e, x + e, y + e)
    cap = nm("M1.c1")
    return rect(x - h - cap, y - h, x + h + cap, y + h)


def via_landing(x, y):
    """Metal1 a Via1 at (x, y) lands on, as the tech LEF's Via1_XX: V1.c1 end caps left and
    right, V1.c above and below."""
    h = nm("V1.a") // 2 + nm("V1.c1")
    v = nm("V1.a") // 2 + nm("V1.c")
    return rect(x - h, y - v, x + h, y + v)
