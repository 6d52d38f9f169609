"""LVS against the CDL: the kit's KLayout LVS reads PASS in its Status line, and Magic +
netgen match uniquely without property errors; a wrong CDL fails both."""
from pathlib import Path

from signoff import lvs, netlist

REPO = Path(__file__).resolve().parents[1]
CELLS = ["hv_inv_x1"]


def test_klayout_lvs_passes(gds, run_dir):
    for cell in CELLS:
        cdl = REPO / "cells" / cell / f"{cell}.cdl"
        res = lvs.klayout(gds(cell), cell, cdl, run_dir / f"klayout_{cell}")
        assert res["status"] == "PASS", f"{cell}: Status {res['status']} (see {res['log']})"
        ports, ref = netlist.read(cdl.read_text(), cell)
        _, got = netlist.read(Path(res["extracted"]).read_text(), cell)
        assert netlist.differences(ref, got, set(ports)) == []
        assert len(got) == len(ref) == 2


def test_magic_netgen_lvs_passes(gds, run_dir):
    for cell in CELLS:
        cdl = REPO / "cells" / cell / f"{cell}.cdl"
        res = lvs.netgen(gds(cell), cell, cdl, run_dir / f"netgen_{cell}")
        assert res["match"] and not res["property_errors"], f"{cell}: see {res['report']}"


def test_wrong_width_fails_both(gds, run_dir):
    """The same layout against a CDL whose NFET is 1 um wide: both tools must object."""
    cell = "hv_inv_x1"
    bad = run_dir / "bad.cdl"
    text = (REPO / "cells" / cell / f"{cell}.cdl").read_text()
    assert "W=0.82u" in text
    bad.write_text(text.replace("W=0.82u", "W=1u"))
    layout = gds(cell)
    k = lvs.klayout(layout, cell, bad, run_dir / "klayout")
    assert k["status"] == "FAIL"
    n = lvs.netgen(layout, cell, bad, run_dir / "netgen")
    assert n["property_errors"] and not n["ok"]
