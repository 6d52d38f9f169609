"""Rule table, typed from the kit's DRC deck (libs.tech/klayout/tech/drc, extra rules on).

One row per rule: name as the deck reports it, value in um (um2 for areas), what it bounds.
This is the only place a number from the deck is written; tests/test_rules.py checks every
row against the kit's rule_decks/sg13g2_tech_default.json.
"""
from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    text: str


TABLE = [
    Rule("grid",   0.005, "layout grid"),
    # 5.1 NWell (thick-oxide variants: devices here all sit in ThickGateOx)
    Rule("NW.a",   0.62,  "min NWell width"),
    Rule("NW.c1",  0.62,  "min NWell enclosure of P+Activ inside ThickGateOx"),
    Rule("NW.d1",  0.62,  "min NWell space to external N+Activ inside ThickGateOx"),
    Rule("NW.e1",  0.62,  "min NWell enclosure of NWell tie (N+Activ) inside ThickGateOx"),
    Rule("NW.f1",  0.62,  "min NWell space to substrate tie (P+Activ) inside ThickGateOx"),
    # 5.5 Activ
    Rule("Act.a",  0.15,  "min Activ width"),
    Rule("Act.b",  0.21,  "min Activ space or notch"),
    Rule("Act.c",  0.23,  "min Activ drain/source extension beyond GatPoly"),
    Rule("Act.d",  0.122, "min Activ area (um2)"),
    # 5.7 ThickGateOx
    Rule("TGO.a",  0.27,  "min ThickGateOx extension over Activ"),
    Rule("TGO.c",  0.34,  "min ThickGateOx extension over GatPoly over Activ"),
    Rule("TGO.f",  0.86,  "min ThickGateOx width"),
    # 5.8 GatPoly
    Rule("Gat.a3", 0.45,  "min GatPoly width (channel length) of a 3.3 V NFET"),
    Rule("Gat.a4", 0.40,  "min GatPoly width (channel length) of a 3.3 V PFET"),
    Rule("Gat.b",  0.18,  "min GatPoly space or notch"),
    Rule("Gat.b1", 0.25,  "min space between unrelated 3.3 V GatPoly over Activ"),
    Rule("Gat.c",  0.18,  "min GatPoly extension over Activ (end cap)"),
    Rule("Gat.d",  0.07,  "min GatPoly space to Activ"),
    Rule("Gat.e",  0.09,  "min GatPoly area (um2)"),
    # 5.10 pSD
    Rule("pSD.a",  0.31,  "min pSD width"),
    Rule("pSD.b",  0.31,  "min pSD space or notch"),
    Rule("pSD.c",  0.18,  "min pSD enclosure of P+Activ in NWell"),
    Rule("pSD.c1", 0.03,  "min pSD enclosure of P+Activ in PWell"),
    Rule("pSD.d",  0.18,  "min pSD space to unrelated N+Activ in PWell"),
    Rule("pSD.d1", 0.03,  "min pSD space to N+Activ in NWell"),
    Rule("pSD.i1", 0.40,  "min pSD enclosure of PFET gate inside ThickGateOx"),
    Rule("pSD.j1", 0.40,  "min pSD space to NFET gate inside ThickGateOx"),
    # 5.14 Cont
    Rule("Cnt.a",  0.16,  "Cont width (min and max)"),
    Rule("Cnt.b",  0.18,  "min Cont space"),
    Rule("Cnt.c",  0.07,  "min Activ enclosure of Cont"),
    Rule("Cnt.d",  0.07,  "min GatPoly enclosure of Cont"),
    Rule("Cnt.e",  0.14,  "min Cont on GatPoly space to Activ"),
    Rule("Cnt.f",  0.11,  "min Cont on Activ space to GatPoly"),
    # 5.16 Metal1
    Rule("M1.a",   0.16,  "min Metal1 width"),
    Rule("M1.b",   0.18,  "min Metal1 space or notch"),
    Rule("M1.c",   0.0,   "min Metal1 enclosure of Cont"),
    Rule("M1.c1",  0.05,  "min Metal1 endcap enclosure of Cont"),
    Rule("M1.d",   0.09,  "min Metal1 area (um2)"),
    Rule("M1.e",   0.22,  "min Metal1 space when a line is wider than M1.e_w over a run of M1.e_cr"),
    Rule("M1.e_w", 0.3,   "width above which M1.e applies"),
    # 7.2 Latch-up: every P+Activ in NWell (N+Activ in PWell) within this of a well tie
    Rule("LU.a",   20.0,  "max space from P+Activ in NWell to an NWell tie"),
    Rule("LU.b",   20.0,  "max space from N+Activ in PWell to a substrate tie"),
    # 5.19 Via1 (pin access from Metal2)
    Rule("V1.a",   0.19,  "Via1 width (min and max)"),
    Rule("V1.c",   0.01,  "min Metal1 enclosure of Via1"),
    Rule("V1.c1",  0.05,  "min Metal1 endcap enclosure of Via1"),
]

RULES = {r.name: r for r in TABLE}
assert len(RULES) == len(TABLE), "duplicate rule name"


def um(name):
    """Rule value in um."""
    return RULES[name].value


def nm(name):
    """Rule value in database units (1 nm): layouts are drawn in integers."""
    return round(RULES[name].value * 1000)
