"""Lab 1: draw hv_inv_x1, the 3.3 V thick-oxide inverter of the frost-trip library.

Run:    python hv_inv_x1.py OUT.gds        Grade:  make grade LAB=1 STUDENT=hv_inv_x1.py

Drawn for you: the cell boundary (3 sites x 12 tracks), the VSS/VDD rails with their pins,
and the well ties under the rails. Yours: the template bands (NWell, pSD, ThickGateOx), the
NFET (W 0.82 um, L 0.45 um) and the PFET (W 1.82 um, L 0.40 um), their contacts, and the
Metal1 wiring with the pins A and Y. Take every dimension from tech.rules (nm("Gat.a3"), ...)
and tech.template; the helpers in tech.draw may be used.
"""
import sys

import klayout.db as db  # noqa: F401  (yours to use)

from tech import template as T
from tech.draw import StdCell, rect, box, bands, mos, contacts, poly_contact, via_landing, write_gds  # noqa: F401
from tech.rules import nm  # noqa: F401

NAME = "hv_inv_x1"
PINS = {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"}
WIDTH = 3 * T.SITE_W


def draw(ly):
    c = StdCell(ly, NAME, WIDTH, with_bands=False)   # boundary, rails, ties
    cell = c.cell
    # TODO 1: the template bands (NWell, pSD, ThickGateOx).
    # TODO 2: the NFET in the band T.NMOS_Y0..T.NMOS_Y1 and the PFET in T.PMOS_Y0..T.PMOS_Y1,
    #         one gate line at x = WIDTH / 2.
    # TODO 3: contacts; Metal1 from the sources to the rails:  c.add("VSS", region) ...
    # TODO 4: input A: a gate contact on the pin track T.PIN_TRACKS[1], Metal1 reaching x = 0.48 um;
    #         output Y: both drains, reaching x = 0.96 um on T.PIN_TRACKS[0] and [2].
    return c.finish(PINS)


if __name__ == "__main__":
    write_gds(draw, sys.argv[1])
