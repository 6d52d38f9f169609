"""LEF from the layout: SIZE = prBoundary in whole sites, VDD/VSS on the rails, A and Y from
the Metal1 pin shapes; the committed view is current; OpenROAD reads it cleanly."""
import re
import subprocess
from pathlib import Path

from gen import lef
from signoff import kit
from tech import cells, template as T

REPO = Path(__file__).resolve().parents[1]
VIEW = REPO / "views" / "frost_hv.lef"


def test_lef_is_current_and_sane(gds, run_dir):
    out = run_dir / "frost_hv.lef"
    lef.write(out, [(gds(c), c, cells.load(c).PINS) for c in cells.CELLS])
    text = out.read_text()
    assert text == VIEW.read_text(), "views/frost_hv.lef is stale: run `make lef`"
    m = re.search(r"MACRO hv_inv_x1\n(.*?)END hv_inv_x1", text, re.S).group(1)
    w, h = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+)", m).groups())
    assert (w, h) == (1.44, 5.04) and round(w * 1000) % T.SITE_W == 0
    readme = (REPO / "README.md").read_text()
    assert f"hv_inv_x1 area | {w} x {h} um = {w * h:.2f} um2" in readme
    assert f"row height | {T.N_TRACKS} Metal1 tracks = {T.ROW_H / 1000} um" in readme
    for pin, use in (("A", "SIGNAL"), ("Y", "SIGNAL"), ("VDD", "POWER"), ("VSS", "GROUND")):
        assert re.search(rf"PIN {pin}\n.*?USE {use} ;.*?END {pin}", m, re.S), pin
    vdd = re.search(r"PIN VDD.*?END VDD", m, re.S).group(0)
    assert "RECT 0 4.89 1.44 5.19" in vdd
    vss = re.search(r"PIN VSS.*?END VSS", m, re.S).group(0)
    assert "RECT 0 -0.15 1.44 0.15" in vss


def test_lef_without_labels_is_refused(run_dir, pdk):
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    mod = cells.load("hv_inv_x1")
    cell = mod.draw(ly)
    cell.shapes(ly.layer(8, 25)).clear()
    try:
        lef.macro(ly, cell, mod.PINS)
    except ValueError as e:
        assert "no label for pin" in str(e)
    else:
        raise AssertionError("a cell without pin labels gave a LEF")


def test_openroad_reads_it_without_warning(run_dir, pdk):
    tech = kit.kit("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    tcl = run_dir / "read.tcl"
    tcl.write_text(f"read_lef {tech}\nputs FROST_BEGIN\nread_lef {VIEW}\nputs FROST_END\nexit\n")
    p = subprocess.run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, cwd=run_dir)
    log = p.stdout + p.stderr
    ours = log.split("FROST_BEGIN", 1)[1].split("FROST_END", 1)[0]
    assert not re.search(r"WARNING|ERROR", ours), ours
    assert p.returncode == 0 and f"created {len(cells.CELLS)} library cells" in ours
