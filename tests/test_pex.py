"""Post-extraction: Magic with parasitic caps, ngspice (kit .spiceinit, mos_tt, 3.3 V, 27 C,
pre_layout=0 on extracted devices). The extracted cell inverts and its delay lies within 25 %
of the schematic netlist's on the same bench, at two loads."""
import re
from pathlib import Path

from signoff import pex

REPO = Path(__file__).resolve().parents[1]


def test_extracted_inverter(gds, run_dir):
    cell = "hv_inv_x1"
    res = pex.run(gds(cell), cell, REPO / "cells" / cell / f"{cell}.cdl", run_dir / "pex")
    assert pex.check(res) == [], pex.table(res)
    ext = (run_dir / "pex" / f"{cell}_pex.spice").read_text()
    assert "pre_layout=0" not in ext                       # the file stays as Magic wrote it
    assert ext.count("sg13_hv_nmos") == 1 and ext.count("sg13_hv_pmos") == 1
    caps = [l for l in ext.splitlines() if l.startswith("C")]
    assert len(caps) >= 4, "no parasitic capacitances extracted"
    for load in pex.LOADS:
        r = res[f"extracted_{round(load * 1000)}fF"]
        # it inverts: both output edges were measured, at sensible delays (ns)
        assert 0.02 < r["cell_rise"] < 2 and 0.02 < r["cell_fall"] < 2
        assert r["rise_transition"] > 0 and r["fall_transition"] > 0
    # more load, more delay
    assert res["extracted_50fF"]["cell_fall"] > 2 * res["extracted_10fF"]["cell_fall"]
    # the README states the 10 fF figures
    readme = (REPO / "README.md").read_text()
    rise, fall = map(float, re.search(r"10 fF.*?\| rise ([\d.]+) ns, fall ([\d.]+) ns", readme).groups())
    r = res["extracted_10fF"]
    assert abs(rise / r["cell_rise"] - 1) < 0.03 and abs(fall / r["cell_fall"] - 1) < 0.03, r


def test_check_flags_a_slow_extraction():
    fast = {"cell_rise": 0.1, "cell_fall": 0.1}
    slow = {"cell_rise": 0.13, "cell_fall": 0.1}
    res = {"extracted_10fF": slow, "schematic_10fF": fast}
    bad = pex.check(res, loads=(0.01,))
    assert len(bad) == 1 and "cell_rise" in bad[0] and "+30%" in bad[0]
