"""hv_inv_x1: 3.3 V thick-oxide inverter, one NFET and one PFET finger on one gate line.

Usage: python cells/hv_inv_x1/hv_inv_x1.py OUT.gds
"""
import sys

from tech import template as T
from tech.draw import StdCell, box, contacts, mos, poly_contact, rect, via_landing, write_gds
from tech.rules import nm

NAME = "hv_inv_x1"
PINS = {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"}
FUNCTION = {"Y": "!A"}                     # Liberty syntax
WIDTH = 3 * T.SITE_W                       # 1.44 um
WN, LN = T.NMOS_W_MAX, nm("Gat.a3")        # 0.82 / 0.45
WP, LP = T.PMOS_W_MAX, nm("Gat.a4")        # 1.82 / 0.40


def draw(ly):
    c = StdCell(ly, NAME, WIDTH)
    cell = c.cell
    xg = WIDTH // 2
    s_n, d_n = mos(cell, xg, LN, T.NMOS_Y0, WN)
    s_p, d_p = mos(cell, xg, LP, T.PMOS_Y0, WP, span=LN)   # columns in line with the NFET's
    box(cell, "GatPoly", xg - LP // 2, T.NMOS_Y1, xg + LP - LP // 2, T.PMOS_Y0)   # joins the gates
    y_lo, y_a, y_hi = T.PIN_TRACKS
    x_a, x_y = T.SITE_W, 2 * T.SITE_W      # Metal2 tracks that reach the pins

    # A: gate contact on the middle pin track, pad out to the Metal2 track at x = 0.48.
    pad = poly_contact(cell, xg, y_a)
    c.add("A", pad + via_landing(x_a, y_a) + rect(x_a, pad.bbox().bottom, xg, pad.bbox().top))

    # Y: the drains, joined across the gap, with Via1 landings on the outer pin tracks at x = 0.96.
    nd = contacts(cell, d_n, T.NMOS_Y0, T.NMOS_Y1)
    pd = contacts(cell, d_p, T.PMOS_Y0, T.PMOS_Y1)
    h = nm("Cnt.a") // 2
    y = nd + pd + rect(d_n - h, nd.bbox().bottom, d_n + h, pd.bbox().top)
    for yt in (y_lo, y_hi):
        land = via_landing(x_y, yt)
        y += land + rect(x_y, land.bbox().bottom, d_n, land.bbox().top)
    c.add("Y", y)

    # Sources strap to the rails.
    ns = contacts(cell, s_n, T.NMOS_Y0, T.NMOS_Y1)
    ps = contacts(cell, s_p, T.PMOS_Y0, T.PMOS_Y1)
    c.add("VSS", ns + rect(s_n - h, 0, s_n + h, ns.bbox().top))
    c.add("VDD", ps + rect(s_p - h, ps.bbox().bottom, s_p + h, T.ROW_H))
    return c.finish(PINS)


if __name__ == "__main__":
    write_gds(draw, sys.argv[1])
