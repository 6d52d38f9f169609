# Row template

Every value is computed in `tech/template.py` from the rule table (`tech/rules.py`, typed from
the kit's deck) or from the kit's routing grid (`sg13g2_tech.lef`). Database unit: 1 nm.
y is measured from the bottom cell edge (the VSS rail centre).

## Site and height

| value | nm | from |
|---|---|---|
| `M1_PITCH` | 420 | tech LEF: Metal1 horizontal pitch, offset 0 |
| `M2_PITCH` | 480 | tech LEF: Metal2 vertical pitch, offset 0 |
| `SITE_NAME` | `frost_hv_site` | our own SITE (declared in `views/frost_hv.lef`); does not abut sg13g2_stdcell |
| `SITE_W` | 480 | one Metal2 pitch, so every cell x position and pin column is on a Metal2 track |
| `N_TRACKS` | 12 | smallest height with three pin tracks (below) and X1 devices in one finger |
| `ROW_H` | 5040 | `N_TRACKS` x `M1_PITCH` |

Height budget (bottom to top): P+ tie half strip and its pSD (180) + pSD.j1 (400) + NFET band
+ NW.d1 (620) + NW.c1 (620) + PFET band + pSD.i1 (400) + pSD.d1 (30) + N+ tie half strip (150).
The fixed part is 2400 nm; the two device bands share the rest. With 12 tracks the bands are
820 / 1820 nm: an X1 inverter is one finger each (Wp/Wn = 2.2, switching point near
mid-supply), and the NFET band top (1400) lies so that three Metal1 tracks (1680, 2100, 2520)
fit their Via1 landings in the 1240 nm gap. 11 tracks leave two pin tracks, which the
two-input gates and the Schmitt cells (feedback nets V_INT, V_P, V_N) cannot route in;
larger drives and the Schmitt devices fold into fingers of these bands.

## Rails and ties (tap policy)

| value | nm | from |
|---|---|---|
| `RAIL_W` | 300 | M1.e_w: the widest line that is not "wide" under M1.e, so in-cell Metal1 keeps M1.b (180) from the rail |
| `TIE_H` | 300 | Cnt.a + 2 Cnt.c: a one-contact Activ strip |
| `TIE_PSD` | 180 | TIE_H/2 + pSD.c1: pSD over the P+ tie, each side of the VSS edge |

Tap policy: **every cell ties its own wells**. A P+ Activ strip with pSD runs under the VSS
rail and an N+ Activ strip under the VDD rail, centred on the cell edge and shared with the
flipped neighbour row; one contact per site. The kit's latch-up rules LU.a/LU.b (a tie within
20 um of every device) fire on a lone cell without ties, so a lone cell signs off clean only
with its own ties; it also makes the bodies VDD/VSS in every LVS. The TAP cell of the
library is then a filler with ties only, for rows that need well continuity.

## Device bands

| value | nm | from |
|---|---|---|
| `NMOS_Y0` | 580 | TIE_PSD + pSD.j1: NFET gate from the P+ tie's pSD |
| `NMOS_W_MAX` | 820 | chosen: NFET finger width, puts the first pin track 280 above the band |
| `NMOS_Y1` | 1400 | NMOS_Y0 + NMOS_W_MAX |
| `NWELL_Y0` | 2020 | NMOS_Y1 + NW.d1 |
| `PMOS_Y0` | 2640 | NWELL_Y0 + NW.c1 |
| `PMOS_Y1` | 4460 | ROW_H - (TIE_H/2 + pSD.d1 + pSD.i1): PFET gate's pSD stops pSD.d1 short of the N+ tie |
| `PMOS_W_MAX` | 1820 | PMOS_Y1 - PMOS_Y0 |

## Template bands

NWell, pSD and ThickGateOx are the same rectangles in every cell, so abutted and flipped
neighbours merge them exactly; they overhang the cell so that a lone cell is clean.

| value | nm | from |
|---|---|---|
| `BAND_SIDE` | 620 | NW.e1: the NWell reaches this far past the N+ tie strip's ends (the cell's sides) |
| `NWELL_Y1` | 5810 | ROW_H + TIE_H/2 + NW.e1 (enclosure of the N+ tie) |
| `PSD_Y0`, `PSD_Y1` | 2020, 4860 | PFET pSD band: from the NWell edge (pSD.j1, pSD.i1 hold with 620) to pSD.d1 below the N+ tie |
| `TGO_Y0` | -420 | -(TIE_H/2 + TGO.a): ThickGateOx over the P+ tie |
| `TGO_Y1` | 5810 | = NWELL_Y1 |

A one-site filler keeps ThickGateOx 480 + 2 x 620 wide, above TGO.f (860).

## Pin tracks

`PIN_TRACKS` = 1680, 2100, 2520: the Metal1 tracks whose Via1 landing (V1.a + 2 V1.c tall,
V1.a + 2 V1.c1 wide, as the tech LEF's Via1_XX) lies wholly between the NFET and PFET bands.
Input pins sit on them at a Metal2 track (x = k x 480); outputs cross them.

## DigiBnd

`DRAW_DIGIBND` = False. DigiBnd (16/0) would relax NW.c1/d1/e1 to 0.31/0.31/0.24 and Cnt.c to
0.05, but Magic's DRC does not know it and the kit's own cells do not draw it. Our cells meet
the full thick-oxide rules, so they are clean with or without it.
