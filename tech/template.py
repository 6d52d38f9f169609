"""Row template of frost-trip: every value derived from the rule table (tech/rules.py)
or from the kit's routing grid. Database units are nm. docs/template.md explains each value.
"""
from tech.rules import nm

# Routing grid of the kit's tech LEF (sg13g2_tech.lef): Metal1 horizontal pitch 0.42,
# Metal2 vertical pitch 0.48, both at offset 0. Not a DRC-deck number.
M1_PITCH = 420
M2_PITCH = 480

SITE_NAME = "frost_hv_site"
SITE_W = M2_PITCH                     # cell x positions fall on Metal2 tracks
N_TRACKS = 12                         # row height in Metal1 tracks (see docs/template.md)
ROW_H = N_TRACKS * M1_PITCH           # 5040

# Metal1 rails centred on the bottom (VSS) and top (VDD) cell edges: the widest line that
# is not "wide" under M1.e, so in-cell Metal1 keeps the plain M1.b space.
RAIL_W = nm("M1.e_w")                                   # 300

# Tap policy: every cell ties its wells. A tie strip of Activ runs under each rail, centred
# on the cell edge (shared with the flipped neighbour row): P+ under VSS, N+ under VDD.
# The kit's LU.a/LU.b need a tie near every device, so even a lone cell has one.
TIE_H = nm("Cnt.a") + 2 * nm("Cnt.c")                   # 300: one contact row
TIE_PSD = TIE_H // 2 + nm("pSD.c1")                     # 180: pSD over the P+ tie, each side of y=0

# Device bands (y). The NFET gate keeps pSD.j1 from the P+ tie's pSD; the PFET gate's pSD
# (pSD.i1) keeps pSD.d1 from the N+ tie. The NWell edge lies NW.d1 above the NFET band and
# NW.c1 below the PFET band.
NMOS_Y0 = TIE_PSD + nm("pSD.j1")                        # 580
NMOS_W_MAX = 820
NMOS_Y1 = NMOS_Y0 + NMOS_W_MAX                          # 1400
NWELL_Y0 = NMOS_Y1 + nm("NW.d1")                        # 2020
PMOS_Y0 = NWELL_Y0 + nm("NW.c1")                        # 2640
PMOS_Y1 = ROW_H - (TIE_H // 2 + nm("pSD.d1") + nm("pSD.i1"))   # 4460
PMOS_W_MAX = PMOS_Y1 - PMOS_Y0                          # 1820

# Template bands, the same in every cell so that abutted and flipped neighbours merge them.
# A lone cell meets NW.e1 around the N+ tie: the NWell reaches NW.e1 beyond the tie strip's
# top and ends; ThickGateOx covers the same, and TGO.a beyond the P+ tie below.
BAND_SIDE = nm("NW.e1")                                 # 620, beyond the left/right cell edge
NWELL_Y1 = ROW_H + TIE_H // 2 + nm("NW.e1")             # 5810
PSD_Y0, PSD_Y1 = NWELL_Y0, ROW_H - TIE_H // 2 - nm("pSD.d1")   # PFET pSD band
TGO_Y0 = -TIE_H // 2 - nm("TGO.a")                      # -420
TGO_Y1 = NWELL_Y1

# Metal1 pin tracks: tracks whose Via1 landing lies wholly between the device bands.
_LAND = (nm("V1.a") // 2 + nm("V1.c"))
PIN_TRACKS = [k * M1_PITCH for k in range(N_TRACKS + 1)
              if NMOS_Y1 <= k * M1_PITCH - _LAND and k * M1_PITCH + _LAND <= PMOS_Y0]

# DigiBnd: not drawn. The cells meet the full thick-oxide rules (NW.c1/d1/e1 0.62), so
# they are clean with or without the DigiBnd relaxations, and in Magic's DRC too.
DRAW_DIGIBND = False


def check():
    """Template invariants that follow from the rules (also run by tests)."""
    assert ROW_H % M1_PITCH == 0
    assert NWELL_Y0 - NMOS_Y1 >= nm("NW.d1") and PMOS_Y0 - NWELL_Y0 >= nm("NW.c1")
    assert PSD_Y0 - NMOS_Y1 >= nm("pSD.j1") and PMOS_Y0 - PSD_Y0 >= nm("pSD.i1")
    assert PSD_Y1 - PMOS_Y1 >= nm("pSD.i1")
    assert NWELL_Y1 - PMOS_Y1 >= nm("NW.c1")
    assert NMOS_Y0 - nm("Gat.c") - TIE_H // 2 >= nm("Gat.d")
    assert len(PIN_TRACKS) == 3
    assert 2 * BAND_SIDE + SITE_W >= nm("TGO.f")   # a one-site filler is TGO.f clean
    return True
