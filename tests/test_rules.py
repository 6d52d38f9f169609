"""The rule table is the deck's: every row matches the kit's rule values, and no layout
source holds a number from the deck."""
import io
import json
import tokenize
from pathlib import Path

from signoff import kit
from tech.rules import RULES, TABLE

REPO = Path(__file__).resolve().parents[1]


def test_rows_match_the_kit_deck(pdk):
    deck = json.loads(kit.kit("libs.tech", "klayout", "tech", "drc", "rule_decks",
                              "sg13g2_tech_default.json").read_text())["drc_rules"]
    wrong = {r.name: (r.value, deck.get(r.name.replace(".", "_"))) for r in TABLE
             if deck.get(r.name.replace(".", "_")) != r.value}
    assert not wrong, f"rule table differs from the kit (ours, kit's): {wrong}"
    assert len(TABLE) >= 40


def test_rows_are_complete():
    for r in TABLE:
        assert r.name and r.text and r.value >= 0


def _numbers(path):
    toks = tokenize.generate_tokens(io.StringIO(path.read_text()).readline)
    return [(t.string, t.start[0]) for t in toks if t.type == tokenize.NUMBER]


def test_no_deck_number_outside_the_table():
    """Layout code (tech/, cells/, lab stubs; not the layer table's GDS numbers) writes no
    deck value, in um or in nm."""
    values_nm = {round(r.value * 1000) for r in TABLE if r.value * 1000 >= 5}
    values_um = {r.value for r in TABLE if r.value > 0}
    sources = [p for p in (REPO / "tech").glob("*.py") if p.name not in ("rules.py", "layers.py")]
    sources += list((REPO / "cells").glob("*/*.py")) + list((REPO / "labs").glob("*/stub/*.py"))
    hits = []
    for src in sources:
        for text, line in _numbers(src):
            v = float(text)
            if ("." in text and v in values_um) or ("." not in text and int(v) in values_nm):
                hits.append(f"{src.relative_to(REPO)}:{line}: {text}")
    assert not hits, "numbers from the deck outside tech/rules.py:\n" + "\n".join(hits)
