"""The row template: whole Metal1 tracks, rules met by construction, documented."""
from pathlib import Path

from tech import template as T
from tech.rules import nm

REPO = Path(__file__).resolve().parents[1]


def test_invariants():
    assert T.check()


def test_row_is_twelve_tracks_and_site_is_a_metal2_pitch():
    assert T.ROW_H == 12 * 420 == 5040
    assert T.SITE_W == 480


def test_bands_follow_the_rules():
    assert T.NMOS_Y0 - (T.TIE_PSD) == nm("pSD.j1")
    assert T.PMOS_Y0 - T.NMOS_Y1 == nm("NW.d1") + nm("NW.c1")
    assert T.PIN_TRACKS == [1680, 2100, 2520]
    assert (T.NMOS_W_MAX, T.PMOS_W_MAX) == (820, 1820)


def test_every_template_value_is_documented():
    doc = (REPO / "docs" / "template.md").read_text()
    names = [n for n in vars(T) if n.isupper() and not n.startswith("_")]
    missing = [n for n in names if n not in doc]
    assert not missing, f"docs/template.md does not explain {missing}"
