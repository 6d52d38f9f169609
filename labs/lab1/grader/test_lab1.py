"""Lab 1 checks, one verdict each, in the order a student fixes them."""
import pytest

from char import bench, spice
from labs import grading
from signoff import drc, lvs, netlist

from conftest import CELL, LOAD, SLEW

TOLERANCE = 0.20      # extracted delay within 20 % of the reference cell's


def test_script_runs(lab):
    if lab.problem and lab.ly is None and not lab.gds.exists():
        pytest.fail(lab.problem, pytrace=False)


def test_cell_and_layers(lab):
    lab.need_layout()


def test_pins(lab):
    lab.need_layout()
    texts, pins = grading.labels(lab.ly, lab.cell)
    for name in lab.pins:
        if name not in texts:
            pytest.fail(f"pin {name}: no Metal1 label (8/25) named {name}", pytrace=False)
        if not any(p.inside(pt) for pt in texts[name] for p in pins.each()):
            pytest.fail(f"pin {name}: its label lies on no Metal1 pin shape (8/2)", pytrace=False)


def test_drc(lab):
    lab.need_layout()
    res = drc.run(lab.gds, CELL, lab.run / "drc")
    if res["rules"]:
        pytest.fail(drc.summary(res).replace("\n", ";"), pytrace=False)


def test_lvs(lab):
    lab.need_layout()
    res = lvs.klayout(lab.gds, CELL, lab.ref_cdl, lab.run / "lvs")
    if res["status"] == "PASS":
        return
    why = []
    if res["extracted"]:
        ports, ref = netlist.read(lab.ref_cdl.read_text(), CELL)
        try:
            got_ports, got = netlist.read(open(res["extracted"]).read(), CELL)
        except ValueError:
            got_ports, got = [], []            # no devices at all: KLayout writes no subckt
        why = netlist.differences(ref, got, set(ports))
        missing = sorted(set(ports) - set(got_ports))
        if missing:
            why.insert(0, f"nets not found in the layout: {', '.join(missing)}")
    pytest.fail(f"LVS {res['status']} against the reference netlist: "
                + ("; ".join(why) or "see " + res["log"]), pytrace=False)


def test_extracted_bench(lab):
    lab.need_layout()
    folder = lab.run / "pex"
    try:
        ext = lvs.magic_extract(lab.gds, CELL, folder, "pex")
        got = bench.arc(spice.post_layout(ext.read_text()), CELL, SLEW, LOAD, folder, "bench")
    except (RuntimeError, ValueError) as e:
        pytest.fail(f"extracted cell does not work as an inverter: {e}", pytrace=False)
    for k in ("cell_rise", "cell_fall"):
        ref = lab.ref_bench[k]
        dev = got[k] / ref - 1
        if abs(dev) > TOLERANCE:
            pytest.fail(f"{k} {got[k] * 1000:.1f} ps at {LOAD * 1000:g} fF vs reference "
                        f"{ref * 1000:.1f} ps ({dev:+.0%}, limit {TOLERANCE:.0%})", pytrace=False)
